# Flop copy in refbuf lost an edge after a short pulse

The first settling run with the new refbuf in front of the PFD on both inputs never settled: its
first phase error read -10 ns. The behavioural divider's output started high and fell 0.5 ns into
the run, so the flop copy on the feedback side saw a high pulse shorter than its 2 ns delay. Its
output rose, the delayed reset never came, and the output stayed high until 2 ns after the next
rising edge, so that edge was lost. The settling run now starts its reference 8 ns in, which lets
the divided output start low, and both flop copies start with their output low.

On silicon this can cost one reference edge at power-up, while the pin runs at 50 % duty cycle
after that. The logic and the PFD see the edge that follows.
