.subckt octave_invs in out vdd vss
* Same length and p/n ratio as octave_invl, so the 3:1 width ratio is also the drive ratio at every corner
xmp out in vdd vdd sg13_lv_pmos w=1.1u l=0.33u ng=1  ; a third of octave_invl
xmn out in vss vss sg13_lv_nmos w=0.3u l=0.33u ng=1  ; a third of octave_invl, sets the ring weight
.ends octave_invs
