.subckt octave_invl in out vbn vbp vdd vss
* Six half-unit fingers, the same fingers as octave_invr and octave_invc, so the 6:5:1 current ratio holds at
* every corner. The bias rails' diodes are two of these fingers.
xmpl high vbp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=6
xmp out in high vdd sg13_lv_pmos w=3u l=0.13u ng=6
xmn out in low vss sg13_lv_nmos w=1.5u l=0.13u ng=6
xmnl low vbn vss vss sg13_lv_nmos w=3u l=0.5u ng=6
.ends octave_invl
