.subckt octave_bias ck ckb vbn vbp vdd vss

* PHASES
* phase1 needs ck high and ckb low, phase2 the reverse, so they are never on together at any static level
* of ck and ckb. The input inverters trip near 0.7 vdd, above the NOR threshold and above the receiver's rest
* level, and their slow falling edge makes the gap between the phases.
xckn ck_inverted ck vss vss sg13_lv_nmos w=0.5u l=0.26u       ; weak pull-down, high trip
xckp ck_inverted ck vdd vdd sg13_lv_pmos w=2u l=0.13u
xckbn ckb_inverted ckb vss vss sg13_lv_nmos w=0.5u l=0.26u
xckbp ckb_inverted ckb vdd vdd sg13_lv_pmos w=2u l=0.13u

xnor1pa nor1_mid ckb vdd vdd sg13_lv_pmos w=4u l=0.13u
xnor1pb phase1 ck_inverted nor1_mid vdd sg13_lv_pmos w=4u l=0.13u
xnor1na phase1 ck_inverted vss vss sg13_lv_nmos w=1.5u l=0.13u
xnor1nb phase1 ckb vss vss sg13_lv_nmos w=1.5u l=0.13u
xnor2pa nor2_mid ck vdd vdd sg13_lv_pmos w=4u l=0.13u
xnor2pb phase2 ckb_inverted nor2_mid vdd sg13_lv_pmos w=4u l=0.13u
xnor2na phase2 ckb_inverted vss vss sg13_lv_nmos w=1.5u l=0.13u
xnor2nb phase2 ck vss vss sg13_lv_nmos w=1.5u l=0.13u

* SWITCHED CAPACITORS
* Each capacitor is emptied to vss on one half-period and filled from x on the other, so each draws
* alpha C_sc vdd f and the two draw I_sc = 2 alpha C_sc vdd f, with alpha = 3/10 from the divider.
* The fill switch is twice the dump switch, so their channel charges largely cancel.
xchargea plate_a phase1 x vss sg13_lv_nmos w=3u l=0.13u      ; fills C_sc within the phase at ss, 1.08 V, 860 MHz
xdumpa plate_a phase2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xcapa plate_a vss cap_cmim w=5.97u l=5.97u                    ; C_sc, 54 fF
xchargeb plate_b phase2 x vss sg13_lv_nmos w=3u l=0.13u
xdumpb plate_b phase1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xcapb plate_b vss cap_cmim w=5.97u l=5.97u
xreservoir x vss cap_cmim w=12.5u l=12.5u                    ; four times C_sc

* FOLLOWER AND SENSE
xfollow sense drive x vss sg13_lv_nmos w=16u l=0.13u ng=4     ; weak inversion, low gate voltage
xkeep x bias_n vss vss sg13_lv_nmos w=2u l=2u                 ; 2 uA keeps the follower alive with no input
xsense sense sense vdd vdd sg13_lv_pmos w=8.3u l=0.5u ng=4    ; 4 % wider than its copies, see the nmos rail

* AMPLIFIER
* Its tail is a copy of the sense diode, so the loop's unity-gain frequency scales with the current as the
* follower's pole at x does, and the phase margin holds from no input to 860 MHz.
xr1 vdd divider1 vss rppd w=0.5u l=25u
xr2 divider1 divider2 vss rppd w=0.5u l=25u
xr3 divider2 divider3 vss rppd w=0.5u l=25u
xr4 divider3 divider4 vss rppd w=0.5u l=25u
xr5 divider4 half vss rppd w=0.5u l=25u
xr6 half divider6 vss rppd w=0.5u l=25u
xr7 divider6 reference vss rppd w=0.5u l=25u                  ; alpha = 3/10
xr8 reference divider8 vss rppd w=0.5u l=25u
xr9 divider8 divider9 vss rppd w=0.5u l=25u
xr10 divider9 vss vss rppd w=0.5u l=25u
xtail tail sense vdd vdd sg13_lv_pmos w=2u l=0.5u             ; a quarter of the sense current
xinx mirror x tail vdd sg13_lv_pmos w=4u l=1u
xinref first reference tail vdd sg13_lv_pmos w=4u l=1u
xmird mirror mirror vss vss sg13_lv_nmos w=2u l=2u
xmiro first mirror vss vss sg13_lv_nmos w=2u l=2u
xgain drive first vss vss sg13_lv_nmos w=4u l=2u ng=2         ; second stage, so drive can rise above the pair
xgainload drive bias_p vdd vdd sg13_lv_pmos w=2u l=1u
xmiller first miller vss rppd w=0.5u l=50u                    ; moves the zero into the left half-plane
xmillerc drive miller cap_cmim w=9u l=9u

* BIAS
xrb1 vdd bias_r1 vss rppd w=0.5u l=50u
xrb2 bias_r1 bias_r2 vss rppd w=0.5u l=50u
xrb3 bias_r2 bias_r3 vss rppd w=0.5u l=50u
xrb4 bias_r3 bias_n vss rppd w=0.5u l=50u
xbn bias_n bias_n vss vss sg13_lv_nmos w=8u l=2u ng=4
xbc bias_p bias_n vss vss sg13_lv_nmos w=2u l=2u
xbp bias_p bias_p vdd vdd sg13_lv_pmos w=1u l=1u

* NMOS RAIL
* I_unit = 2 alpha C_sc vdd f, 0.62 uA for each fF of C_sc at 1.2 V and 860 MHz, so C_sc is the knob and the
* divider's alpha is the other. Eight copies feed seven unit diodes and a trim sink that rests at one unit.
* The switch junctions and channel charge add 5 to 8 % to each packet. The sense diode is made 4 % wider than
* its copies to take part of that back, which centres the tracking error over the corners.
xcopy1 vbn_diode sense vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xcopy2 vbn_diode sense vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xcopy3 vbn_diode sense vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xcopy4 vbn_diode sense vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xcopy5 vbn_diode sense vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xcopy6 vbn_diode sense vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xcopy7 vbn_diode sense vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xcopy8 vbn_diode sense vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xtrim vbn_diode bias_n vss vss sg13_lv_nmos w=16u l=2u ng=8   ; eight keep currents
xdn1 vbn_diode vbn_diode vss vss sg13_lv_nmos w=1u l=0.5u ng=2
xdn2 vbn_diode vbn_diode vss vss sg13_lv_nmos w=1u l=0.5u ng=2
xdn3 vbn_diode vbn_diode vss vss sg13_lv_nmos w=1u l=0.5u ng=2
xdn4 vbn_diode vbn_diode vss vss sg13_lv_nmos w=1u l=0.5u ng=2
xdn5 vbn_diode vbn_diode vss vss sg13_lv_nmos w=1u l=0.5u ng=2
xdn6 vbn_diode vbn_diode vss vss sg13_lv_nmos w=1u l=0.5u ng=2
xdn7 vbn_diode vbn_diode vss vss sg13_lv_nmos w=1u l=0.5u ng=2
xfiltern vbn_diode vbn vss rppd w=0.5u l=1u                   ; second pole with the rail's gates

* With no input the copies still leave a few tenths of a uA over the trim. This inverter then turns on a weak
* pull-down that holds vbn_diode near vss, so no unit conducts. Running, vbn_diode sits above its trip.
xidlenp idle_n vbn_diode vdd vdd sg13_lv_pmos w=0.5u l=4u
xidlenn idle_n vbn_diode vss vss sg13_lv_nmos w=1u l=1u
xholdn vbn_diode idle_n vss vss sg13_lv_nmos w=1u l=1u

* PMOS RAIL
* Six pulls and a two-unit trim sink feed eight unit diodes.
xpull1 vbp_diode vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=2
xpull2 vbp_diode vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=2
xpull3 vbp_diode vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=2
xpull4 vbp_diode vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=2
xpull5 vbp_diode vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=2
xpull6 vbp_diode vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=2
xdp1 vbp_diode vbp_diode vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
xdp2 vbp_diode vbp_diode vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
xdp3 vbp_diode vbp_diode vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
xdp4 vbp_diode vbp_diode vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
xdp5 vbp_diode vbp_diode vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
xdp6 vbp_diode vbp_diode vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
xdp7 vbp_diode vbp_diode vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
xdp8 vbp_diode vbp_diode vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
xfilterp vbp_diode vbp vss rppd w=0.5u l=1u

* idle hold
xidlepp idle_p vbp_diode vdd vdd sg13_lv_pmos w=1u l=1u
xidlepn idle_p vbp_diode vss vss sg13_lv_nmos w=0.5u l=4u
xholdp vbp_diode idle_p vdd vdd sg13_lv_pmos w=1u l=1u

* STOP DETECTOR
* Left to decay through their diodes, the rails fall out of step over about 30 ns after the input stops, and
* a ring whose nodes all see equal inputs runs free on whichever polarity stays on. Each phase empties its own
* quiet node in every period, and a half-size copy of the bias diode charges it. A phase that stays off past
* the timeout, about twice its longest off time at 470 MHz, lets its node rise and the NOR pulls both rails
* off. A receiver at rest sits at opposite rails with one phase held on, so the other phase's node trips.
* Each phase carries one equal gate.
xquieta quiet1 phase1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xquietupa quiet1 bias_p vdd vdd sg13_lv_pmos w=1u l=2u       ; 1 uA
xquietb quiet2 phase2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xquietupb quiet2 bias_p vdd vdd sg13_lv_pmos w=1u l=2u
xclockedpa clocked_mid quiet1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xclockedpb clocked quiet2 clocked_mid vdd sg13_lv_pmos w=2u l=0.13u
xclockedna clocked quiet1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xclockednb clocked quiet2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xstoppedp stopped clocked vdd vdd sg13_lv_pmos w=2u l=0.13u
xstoppedn stopped clocked vss vss sg13_lv_nmos w=1u l=0.13u
xreleasedp released stopped vdd vdd sg13_lv_pmos w=4u l=0.13u
xreleasedn released stopped vss vss sg13_lv_nmos w=2u l=0.13u
xstopn vbn stopped vss vss sg13_lv_nmos w=4u l=0.13u ng=2     ; vbn under 50 mV within 2 ns
xstopp vbp released vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4   ; vbp within 50 mV of vdd within 2 ns

* NMOS RAIL TRIM
* A diode sits at Vds = Vgs while the loads sit near vdd/2, and 0.5 um devices make that a 5 % error over the
* corners. So one unit on vbn_diode and one more copy of the sense diode meet at nreplica, which is compared
* with vdd/2. The amplifier moves the trim sink from its one-unit rest point until the unit at vdd/2 carries
* the copy's current. Its tail and its load both hang on vbn_diode, so with no input it is off and rests there.
xnreplicap nreplica sense vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xnreplican nreplica vbn_diode vss vss sg13_lv_nmos w=1u l=0.5u ng=2
xnreplicak nreplica bias_n vss vss sg13_lv_nmos w=2u l=2u     ; one keep current
xntrimtail ntrim_tail vbn_diode vss vss sg13_lv_nmos w=1u l=2u
xntrima ntrim_mirror half ntrim_tail vss sg13_lv_nmos w=1u l=0.5u
xntrimb ntrim_gate nreplica ntrim_tail vss sg13_lv_nmos w=1u l=0.5u
xntrimmird ntrim_mirror ntrim_mirror vdd vdd sg13_lv_pmos w=1u l=1u
xntrimmiro ntrim_gate ntrim_mirror vdd vdd sg13_lv_pmos w=1u l=1u
xntrimload1 ntrim_gate ntrim_load1 vss rppd w=0.5u l=25u
xntrimload2 ntrim_load1 ntrim_load2 vss rppd w=0.5u l=25u
xntrimload3 ntrim_load2 ntrim_load3 vss rppd w=0.5u l=25u
xntrimload4 ntrim_load3 vbn_diode vss rppd w=0.5u l=25u
xntrimcap ntrim_gate vss cap_cmim w=12u l=12u                 ; faster than the pmos trim
xntrimsink vbn_diode ntrim_gate vss vss sg13_lv_nmos w=1u l=0.5u ng=2

* PMOS RAIL TRIM
* The pulls sit at vbp_diode, only 0.2 V at 1.08 V and 860 MHz, and lose up to 12 % there. A pmos unit and an
* nmos unit in series meet at vdd/2 only when they carry the same current, so this trim makes the pmos units
* match the nmos units at the loads' drain voltage. It settles after the nmos trim, since each moves the other.
xreplicap replica vbp_diode vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
xreplican replica vbn_diode vss vss sg13_lv_nmos w=1u l=0.5u ng=2
xreplicaup replica bias_p vdd vdd sg13_lv_pmos w=0.5u l=4u    ; holds replica high with no input
xtrimtail trim_tail vbn_diode vss vss sg13_lv_nmos w=1u l=2u
xtrima trim_mirror half trim_tail vss sg13_lv_nmos w=1u l=0.5u
xtrimb trim_gate replica trim_tail vss sg13_lv_nmos w=1u l=0.5u
xtrimmird trim_mirror trim_mirror vdd vdd sg13_lv_pmos w=1u l=1u
xtrimmiro trim_gate trim_mirror vdd vdd sg13_lv_pmos w=1u l=1u
xtrimload1 trim_gate trim_load1 vss rppd w=0.5u l=25u
xtrimload2 trim_load1 trim_load2 vss rppd w=0.5u l=25u
xtrimload3 trim_load2 trim_load3 vss rppd w=0.5u l=25u
xtrimload4 trim_load3 trim_load4 vss rppd w=0.5u l=25u
xtrimload5 trim_load4 trim_load5 vss rppd w=0.5u l=25u
xtrimload6 trim_load5 trim_load6 vss rppd w=0.5u l=25u
xtrimload7 trim_load6 vbn_diode vss rppd w=0.5u l=25u
xtrimcap trim_gate vss cap_cmim w=10u l=10u
xtrimsink vbp_diode trim_gate vss vss sg13_lv_nmos w=2u l=0.5u ng=4

.ends octave_bias
