.subckt octave_node_wires n0 n1 n2 n3 n4 n5 n6 n7 vss
* Simulation only, beside a schematic octave_stage. The drawn cascade carries its own extracted wires, and
* LVS refuses these ideal loads, so they stay out of the stage's netlist.
* Each node is one 42 um Metal2 track between grounded shields 0.42 um away (about 0.25 fF/um from the
* kit's extraction coefficients), plus 1.5 fF of taps to the slices. The drawn stage reads 23.6 fF a node,
* so this estimate is low (design failures, Drawn cascade).
xw0 n0 vss cparasitic c=12f
xw1 n1 vss cparasitic c=12f
xw2 n2 vss cparasitic c=12f
xw3 n3 vss cparasitic c=12f
xw4 n4 vss cparasitic c=12f
xw5 n5 vss cparasitic c=12f
xw6 n6 vss cparasitic c=12f
xw7 n7 vss cparasitic c=12f
.ends octave_node_wires
