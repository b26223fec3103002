* three fingers of one device, one lone device, a shorted dummy and two capacitors, as Magic extracts them
.subckt cell a b c vbn vss
X0 a b mid vss sg13_lv_nmos ad=0.1p pd=1.3u as=0.05p ps=0.7u w=0.5u l=0.13u
X1 mid b a vss sg13_lv_nmos ad=0.07p pd=0.9u as=0.03p ps=0.5u w=0.5u l=0.13u
X2 a b mid vss sg13_lv_nmos ad=0.05p pd=0.7u as=0.3p
+ ps=1.3u w=0.5u l=0.13u
X3 mid vbn vss vss sg13_lv_nmos ad=0.2p pd=2u as=0.2p ps=2u w=1u l=0.5u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.2p pd=2u as=900p ps=3000u w=1u l=0.5u
C0 a vss 1.5f
C1 a mid 0.25f
.ends
