.include octave_stage.sp
.include octave_node_wires.sp

.subckt octave_cascade in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7 vbn vbp vdd vss
* Simulation only. The drawn cascade's schematic (octave_cascade.sp) has no wire loads, since LVS refuses
* them, and its extraction replaces this netlist wherever the layout is simulated.
xw0 in0 in1 in2 in3 in4 in5 in6 in7 vss octave_node_wires  ; the input bus above the first stage
xs1 in0 in1 in2 in3 in4 in5 in6 in7
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 vbn vbp vdd vss octave_stage
xw1 s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 vss octave_node_wires
xs2 s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7
+ s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 vbn vbp vdd vss octave_stage
xw2 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 vss octave_node_wires
xs3 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7
+ s3_0 s3_1 s3_2 s3_3 s3_4 s3_5 s3_6 s3_7 vbn vbp vdd vss octave_stage
xw3 s3_0 s3_1 s3_2 s3_3 s3_4 s3_5 s3_6 s3_7 vss octave_node_wires
xs4 s3_0 s3_1 s3_2 s3_3 s3_4 s3_5 s3_6 s3_7
+ s4_0 s4_1 s4_2 s4_3 s4_4 s4_5 s4_6 s4_7 vbn vbp vdd vss octave_stage
xw4 s4_0 s4_1 s4_2 s4_3 s4_4 s4_5 s4_6 s4_7 vss octave_node_wires
xs5 s4_0 s4_1 s4_2 s4_3 s4_4 s4_5 s4_6 s4_7
+ s5_0 s5_1 s5_2 s5_3 s5_4 s5_5 s5_6 s5_7 vbn vbp vdd vss octave_stage
xw5 s5_0 s5_1 s5_2 s5_3 s5_4 s5_5 s5_6 s5_7 vss octave_node_wires
xs6 s5_0 s5_1 s5_2 s5_3 s5_4 s5_5 s5_6 s5_7
+ s6_0 s6_1 s6_2 s6_3 s6_4 s6_5 s6_6 s6_7 vbn vbp vdd vss octave_stage
xw6 s6_0 s6_1 s6_2 s6_3 s6_4 s6_5 s6_6 s6_7 vss octave_node_wires
xs7 s6_0 s6_1 s6_2 s6_3 s6_4 s6_5 s6_6 s6_7
+ out0 out1 out2 out3 out4 out5 out6 out7 vbn vbp vdd vss octave_stage
xw7 out0 out1 out2 out3 out4 out5 out6 out7 vss octave_node_wires
.ends octave_cascade
