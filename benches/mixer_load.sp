.subckt mixer_load lo mid vss
xwire lo gate Rparasitic r=40
xwirec gate vss cparasitic c=30f
xswitch mid gate mid vss sg13_lv_nmos w=20u l=0.13u ng=10
.ends mixer_load
