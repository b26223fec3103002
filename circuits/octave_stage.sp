.include octave_invl.sp
.include octave_invr.sp
.include octave_invc.sp

.subckt octave_stage in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7 vbn vbp vdd vss

* DRIVE
xl0 in0 out0 vbn vbp vdd vss octave_invl
xl1 in1 out1 vbn vbp vdd vss octave_invl
xl2 in2 out2 vbn vbp vdd vss octave_invl
xl3 in3 out3 vbn vbp vdd vss octave_invl
xl4 in4 out4 vbn vbp vdd vss octave_invl
xl5 in5 out5 vbn vbp vdd vss octave_invl
xl6 in6 out6 vbn vbp vdd vss octave_invl
xl7 in7 out7 vbn vbp vdd vss octave_invl

* RING
* Node i is pulled toward a copy of its leading neighbour i-1, delayed by one ring delay, through an inverter
* from node i+3, which is that neighbour's complement. Ring and complement together carry octave_invl's
* current. The limits are soft, so a node held at a rail by octave_invl still leaves it on its own input, and
* the ring then sets the slope of its ramp.
xr0 out3 out0 vbn vbp vdd vss octave_invr
xr1 out4 out1 vbn vbp vdd vss octave_invr
xr2 out5 out2 vbn vbp vdd vss octave_invr
xr3 out6 out3 vbn vbp vdd vss octave_invr
xr4 out7 out4 vbn vbp vdd vss octave_invr
xr5 out0 out5 vbn vbp vdd vss octave_invr
xr6 out1 out6 vbn vbp vdd vss octave_invr
xr7 out2 out7 vbn vbp vdd vss octave_invr

* COMPLEMENT
* From node i+4, keeping each pair complementary
xc0 out4 out0 vbn vbp vdd vss octave_invc
xc1 out5 out1 vbn vbp vdd vss octave_invc
xc2 out6 out2 vbn vbp vdd vss octave_invc
xc3 out7 out3 vbn vbp vdd vss octave_invc
xc4 out0 out4 vbn vbp vdd vss octave_invc
xc5 out1 out5 vbn vbp vdd vss octave_invc
xc6 out2 out6 vbn vbp vdd vss octave_invc
xc7 out3 out7 vbn vbp vdd vss octave_invc

.ends octave_stage
