.subckt seed_chain in out vdd vss
xmp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xmn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u
xwire out vss cparasitic c=8f
.ends seed_chain

.subckt seed_drivers p0 p1 p2 p3 p4 p5 p6 p7 c0 c1 c2 c3 c4 c5 c6 c7 vdd vss
xd0 p0 c0 vdd vss seed_chain
xd1 p1 c1 vdd vss seed_chain
xd2 p2 c2 vdd vss seed_chain
xd3 p3 c3 vdd vss seed_chain
xd4 p4 c4 vdd vss seed_chain
xd5 p5 c5 vdd vss seed_chain
xd6 p6 c6 vdd vss seed_chain
xd7 p7 c7 vdd vss seed_chain
.ends seed_drivers
