.subckt octave_node_wires n0 n1 n2 n3 n4 n5 n6 n7 vss
* Simulation only, beside a schematic octave_stage. The drawn cascade carries its own extracted wires, and
* LVS refuses these ideal loads, so they stay out of the stage's netlist.
* The drawn node reads 25.2 fF in extraction, a third of it coupling to other nodes and to inner nodes of
* the inverters, and its devices carry the layout's junctions. Schematic devices add their own pre-layout
* estimate, so the figure here is the one at which the schematic cascade in the whole IP reads as the
* extracted one does at ss_hot, 860 MHz (design failures, Drawn cascade).
xw0 n0 vss cparasitic c=15f
xw1 n1 vss cparasitic c=15f
xw2 n2 vss cparasitic c=15f
xw3 n3 vss cparasitic c=15f
xw4 n4 vss cparasitic c=15f
xw5 n5 vss cparasitic c=15f
xw6 n6 vss cparasitic c=15f
xw7 n7 vss cparasitic c=15f
.ends octave_node_wires
