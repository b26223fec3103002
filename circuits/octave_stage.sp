.include octave_invl.sp
.include octave_invs.sp

.subckt octave_stage in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7 vdd vss

* DRIVE
xl0 in0 out0 vdd vss octave_invl
xl1 in1 out1 vdd vss octave_invl
xl2 in2 out2 vdd vss octave_invl
xl3 in3 out3 vdd vss octave_invl
xl4 in4 out4 vdd vss octave_invl
xl5 in5 out5 vdd vss octave_invl
xl6 in6 out6 vdd vss octave_invl
xl7 in7 out7 vdd vss octave_invl

* RING
* The inverter into node i is fed from node i+3, the complement of the leading neighbour i-1, so each node
* is pulled toward a copy of its leading neighbour delayed by one inverter. Fed from node i+1 instead, the
* same pull favours 135-degree steps, and the cascade locks into that sequence.
xr0 out3 out0 vdd vss octave_invs
xr1 out4 out1 vdd vss octave_invs
xr2 out5 out2 vdd vss octave_invs
xr3 out6 out3 vdd vss octave_invs
xr4 out7 out4 vdd vss octave_invs
xr5 out0 out5 vdd vss octave_invs
xr6 out1 out6 vdd vss octave_invs
xr7 out2 out7 vdd vss octave_invs

* COMPLEMENT
* Three octave_invs from node i+4 hold each pair complementary and cancel most of the drive of octave_invl
* early in a transition, which gives the ring inverter more say over the edge. A fourth holds the pair as a
* latch at 860 MHz, and with longer channels the pairs lose their complementary timing at 860 MHz.
xc0a out4 out0 vdd vss octave_invs
xc0b out4 out0 vdd vss octave_invs
xc0c out4 out0 vdd vss octave_invs
xc1a out5 out1 vdd vss octave_invs
xc1b out5 out1 vdd vss octave_invs
xc1c out5 out1 vdd vss octave_invs
xc2a out6 out2 vdd vss octave_invs
xc2b out6 out2 vdd vss octave_invs
xc2c out6 out2 vdd vss octave_invs
xc3a out7 out3 vdd vss octave_invs
xc3b out7 out3 vdd vss octave_invs
xc3c out7 out3 vdd vss octave_invs
xc4a out0 out4 vdd vss octave_invs
xc4b out0 out4 vdd vss octave_invs
xc4c out0 out4 vdd vss octave_invs
xc5a out1 out5 vdd vss octave_invs
xc5b out1 out5 vdd vss octave_invs
xc5c out1 out5 vdd vss octave_invs
xc6a out2 out6 vdd vss octave_invs
xc6b out2 out6 vdd vss octave_invs
xc6c out2 out6 vdd vss octave_invs
xc7a out3 out7 vdd vss octave_invs
xc7b out3 out7 vdd vss octave_invs
xc7c out3 out7 vdd vss octave_invs

* WIRES
* Each node is one 42 um Metal2 track between grounded shields 0.42 um away (about 0.25 fF/um from the
* kit's extraction coefficients), plus 1.5 fF of taps to the slices.
xw0 out0 vss cparasitic c=12f
xw1 out1 vss cparasitic c=12f
xw2 out2 vss cparasitic c=12f
xw3 out3 vss cparasitic c=12f
xw4 out4 vss cparasitic c=12f
xw5 out5 vss cparasitic c=12f
xw6 out6 vss cparasitic c=12f
xw7 out7 vss cparasitic c=12f
.ends octave_stage
