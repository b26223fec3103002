* extracted cascade, a few wiring capacitors of each kind
.subckt octave_cascade in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7 vbn vbp vdd vss
Cw0 in0 in4 1.5e-15 scale={cap_cpara}
Cw1 in0 vss 7.5e-15 scale={cap_cpara}
Cw2 s1_0 xs1_xl0_high 4e-16 scale={cap_cpara}
Cw3 vbn s3_5 2e-16 scale={cap_cpara}
Cw4 xs2_xr1_low xs2_xr1_high 3e-16 scale={cap_cpara}
Cw5 vdd vss 9e-15 scale={cap_cpara}
Cw6 s6_7 out7 6e-16 scale={cap_cpara}
Xf0 xs1_xl0_low in0 s1_0 vss sg13_lv_nmos w=3u l=0.13u ng=6
.ends octave_cascade
