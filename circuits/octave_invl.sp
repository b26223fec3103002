.subckt octave_invl in out vbn vbp vdd vss
* Six fingers, the same fingers as octave_invr and octave_invc, so the 6:5:1 current ratio holds at every
* corner. A limit finger is 1.44 times the bias rails' diode finger (0.5 um nmos, 1 um pmos): the drawn node
* carries about 25 fF of wire, and the current must follow it.
xmpl high vbp vdd vdd sg13_lv_pmos w=8.64u l=0.5u ng=6
xmp out in high vdd sg13_lv_pmos w=6u l=0.13u ng=6
xmn out in low vss sg13_lv_nmos w=3u l=0.13u ng=6
xmnl low vbn vss vss sg13_lv_nmos w=4.32u l=0.5u ng=6
.ends octave_invl
