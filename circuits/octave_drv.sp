.subckt octave_drv in out vdd vss

* Three stages, so the output's rising edge, which sets the phase, starts from the first
* stage's pmos. Its mismatch is far lower than that of the nmos of the same input load.
* The kit draws a length mismatch of fixed size for each instance whatever its width, so
* every device is split into repeated instances to average it.

* FIRST STAGE
* The switch devices of octave_invl (six 0.5 um and six 1 um fingers), so the last corrector node carries the
* same load as every other node.
* as/ad/ps/pd are left off: the kit's sg13_lv subcircuits compute them from w and ng when as=0.
xn1a mid1 in vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xn1b mid1 in vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xn1c mid1 in vss vss sg13_lv_nmos w=1u l=0.13u ng=2
xp1a mid1 in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xp1b mid1 in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xp1c mid1 in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* SECOND STAGE
* A light load on the first stage keeps its edge fast and its share of the mismatch small
xn2a mid2 mid1 vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1
xn2b mid2 mid1 vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1
xp2a mid2 mid1 vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2
xp2b mid2 mid1 vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=2

* OUTPUT STAGE
* The nmos is made wider than half the pmos because the mixer gate holds its channel charge
* above the vdd/2 crossing and slows the falling edge. This centres the duty cycle at tt and
* splits the sf and fs imbalance evenly.
xn3a out mid2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xn3b out mid2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xn3c out mid2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xn3d out mid2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xp3a out mid2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
xp3b out mid2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
xp3c out mid2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2
xp3d out mid2 vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=2

.ends octave_drv
