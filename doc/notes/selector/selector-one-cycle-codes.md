# One cycle a code skips codes in the down sweep

Superseded by the present bench (`selector-walks-side-by-side.md`). Both walks now step one code an
output cycle, the down walk must read every code or the bench stops, the steps run from the last
edge of a code to the first edge of the next in the up walk, and the edge move, shortest pulse and
reset start are taken over both walks.

With the Gray code stepped down once every output cycle, a 10-code run at tt never tagged an output edge with code 7. The edge after the 8 to 7 step had the delay of a code-7 first edge (about 13 ps late, as after any coarse step) but the select lines already read 6 a quarter period before it. A code held for about one output cycle can be latched and replaced before an output edge reads it, so the one-cycle down sweep cannot give a delay for every code. The bench uses the down sweep for the shortest pulse only. It checks that the down walk keeps its order, visits every ring interval and ends on its last code, and it prints how many codes were skipped. Delays and steps come from the up sweep, where every code is held for at least two output cycles and its second edge is used.
