.subckt octave_rxamp gate fb outp outn vdd vss

* SELF-BIASED INVERTER
* Junction areas are left to the kit: sg13_lv subcircuits compute as, ad, ps and pd from w and ng when as=0.
* Every inverter here is built from the same 0.5u/1u finger pair, so all trip points equal the bias
* at fb and the chain stays at its trip point with no input. At ss and -20 C both devices of the
* first inverter sit below threshold and its gain at the LO is gm over the fb node capacitance.
xn1 fb gate vss vss sg13_lv_nmos w=8u l=0.13u ng=16       ; gain above 4 at ss_cold, 860 MHz
xp1 fb gate vdd vdd sg13_lv_pmos w=16u l=0.13u ng=16      ; 1:2 sets the trip point near vdd/2

* GAIN INVERTERS
xn2 mid fb vss vss sg13_lv_nmos w=0.5u l=0.13u            ; one finger, to load fb lightly
xp2 mid fb vdd vdd sg13_lv_pmos w=1u l=0.13u
xn3 split mid vss vss sg13_lv_nmos w=1.5u l=0.13u ng=3    ; fanout 3 into both paths
xp3 split mid vdd vdd sg13_lv_pmos w=3u l=0.13u ng=3

* TRUE PATH
* An always-on transmission gate stands in for the first inverter of the complement path, so both
* paths have two delays of similar kind and the skew tracks over corners.
xnpass split vdd truemid vss sg13_lv_nmos w=1u l=0.13u
xppass split vss truemid vdd sg13_lv_pmos w=3u l=0.13u ng=3   ; rising pass matched to xnc1 pull-down
xnp outp truemid vss vss sg13_lv_nmos w=2u l=0.13u ng=4   ; four seed inputs and 15 fF
xpp outp truemid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4

* COMPLEMENT PATH
xnc1 compmid split vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xpc1 compmid split vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xnc2 outn compmid vss vss sg13_lv_nmos w=2u l=0.13u ng=4  ; same driver as the true path
xpc2 outn compmid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4

* ALIGNING LATCHES
* Weak cross-coupled pairs between the complementary nodes pull the two edges together.
xnl1 compmid truemid vss vss sg13_lv_nmos w=0.5u l=0.13u  ; half of the stage driving the node
xpl1 compmid truemid vdd vdd sg13_lv_pmos w=1u l=0.13u
xnl2 truemid compmid vss vss sg13_lv_nmos w=0.5u l=0.13u
xpl2 truemid compmid vdd vdd sg13_lv_pmos w=1u l=0.13u
xnl3 outn outp vss vss sg13_lv_nmos w=0.5u l=0.13u        ; a quarter of the output driver
xpl3 outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u
xnl4 outp outn vss vss sg13_lv_nmos w=0.5u l=0.13u
xpl4 outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u

.ends octave_rxamp
