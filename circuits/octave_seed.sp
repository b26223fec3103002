.subckt octave_seed in out vdd vss

* FIRST STAGE
* Fixed size, the receiver output is designed for this load.
* as/ad/ps/pd are left off: the kit's sg13_lv subcircuits compute them from w and ng when as=0.
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* SECOND STAGE
* Twice the first, for a fanout near 5 into octave_invl and its wire
xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends octave_seed
