* Drawn devices of stage 4's node 0 correctors, as the extraction names them
.subckt octave_cascade in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7 vbn vbp vdd vss
Xf25 xs4_xl0_low s3_0 s4_0 vss sg13_lv_nmos w=3u l=0.13u ng=6 ad=0.72p as=0.57p pd=6.88u ps=5.28u pre_layout=0
Xf196 xs4_xl0_low vbn vss vss sg13_lv_nmos w=4.32u l=0.5u ng=6 ad=1.0368p as=1.0368p pd=8.64u ps=8.64u pre_layout=0
Xf206 xs4_xl0_high s3_0 s4_0 vdd sg13_lv_pmos w=6u l=0.13u ng=6 ad=1.44p as=1.14p pd=10.88u ps=8.28u pre_layout=0
Xf500 vdd vbp xs4_xl0_high vdd sg13_lv_pmos w=8.64u l=0.5u ng=6 ad=2.0736p as=2.0736p pd=14.4u ps=14.4u pre_layout=0
Xf156 s4_0 s4_3 xs4_xr0_high vdd sg13_lv_pmos w=5u l=0.13u ng=5 ad=1.1p as=1.1p pd=8.2u ps=8.2u pre_layout=0
Xf188 xs4_xr0_high vbp vdd vdd sg13_lv_pmos w=7.2u l=0.5u ng=5 ad=2.016p as=1.584p pd=14.32u ps=10.84u pre_layout=0
Xf205 vss vbn xs4_xr0_low vss sg13_lv_nmos w=3.6u l=0.5u ng=5 ad=0.792p as=1.008p pd=6.52u ps=8.56u pre_layout=0
Xf399 vss vbn xs4_xc0_low vss sg13_lv_nmos w=0.72u l=0.5u ng=1 ad=0.2448p as=0.2448p pd=2.12u ps=2.12u pre_layout=0
Xf597 s4_0 s4_5 xs4_xc0_low vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u pre_layout=0
Xf646 s4_0 s4_4 xs4_xc0_high vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u pre_layout=0
Cw1307 s4_0 xs4_xl0_high 1.04154e-15 scale={cap_cpara}
.ends octave_cascade
