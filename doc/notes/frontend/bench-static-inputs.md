# Static inputs written as numbers became floating nodes

The first front-end bench tied the pump code, the divider select and the preset tap select to "1.8" on the instance lines. In a subcircuit call that is a node name, not a voltage, so those inputs floated together on one node. The pump then delivered no current at two of three sweep points and the high preset tap stopped at 0.62 VDD. Every deck now holds a node vhi at the supply and ties high inputs to it.
