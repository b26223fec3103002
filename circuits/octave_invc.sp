.subckt octave_invc in out vbn vbp vdd vss
* One finger of the octave_invl devices
xmpl high vbp vdd vdd sg13_lv_pmos w=1.44u l=0.5u
xmp out in high vdd sg13_lv_pmos w=1u l=0.13u
xmn out in low vss sg13_lv_nmos w=0.5u l=0.13u
xmnl low vbn vss vss sg13_lv_nmos w=0.72u l=0.5u
.ends octave_invc
