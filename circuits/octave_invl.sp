.subckt octave_invl in out vdd vss
* as, ad, ps and pd are left off: the kit's sg13_lv subcircuits compute the junction areas from w and ng when as=0
* Long channels slow every node edge to a sizeable part of the period. The ring can only move an edge while it
* is still in transition, so fast nodes leave most of the seed's error in place.
xmp out in vdd vdd sg13_lv_pmos w=3.3u l=0.33u ng=3  ; 3.7:1 puts the trip point near 0.58 V at this length and evens rise and fall
xmn out in vss vss sg13_lv_nmos w=0.9u l=0.33u ng=1  ; drives the next node three times as hard as its ring inverter
.ends octave_invl
