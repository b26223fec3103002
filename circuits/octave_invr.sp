.subckt octave_invr in out vbn vbp vdd vss
* The ring into one node, five fingers of the octave_invl devices, so its current holds at 5/6 of
* octave_invl's at every corner. The limits sit at the rails and the switches at the output, and the 0.5 um
* limit channel keeps the limit soft: a node far from its rail draws a little more, which lets the ring average
* the edges instead of voting for the later one.
xmpl high vbp vdd vdd sg13_lv_pmos w=7.2u l=0.5u ng=5
xmp out in high vdd sg13_lv_pmos w=5u l=0.13u ng=5
xmn out in low vss sg13_lv_nmos w=2.5u l=0.13u ng=5
xmnl low vbn vss vss sg13_lv_nmos w=3.6u l=0.5u ng=5
.ends octave_invr
