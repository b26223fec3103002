* octave-phase LO generator starting from a supply ramp with no operating point
.include ../circuits/octave_top.sp

.param vdd=1.2 fin=860e6 vin=0.4
.param ramp=20n stop=300n

* SUPPLY AND SOURCE
* Every node starts at 0 V (uic), so the cascade must find its sequence from the ramp and the input alone.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vmid mid 0 pwl(0 0 {ramp} {vdd/2})
vsource source 0 sin(0 {vin/2} {fin})
rsource source lo_in 50

xdut lo_in lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd 0 octave_top

* MIXER SWITCH LOADS
xr0 lo0 gate0 Rparasitic r=40
xr1 lo1 gate1 Rparasitic r=40
xr2 lo2 gate2 Rparasitic r=40
xr3 lo3 gate3 Rparasitic r=40
xr4 lo4 gate4 Rparasitic r=40
xr5 lo5 gate5 Rparasitic r=40
xr6 lo6 gate6 Rparasitic r=40
xr7 lo7 gate7 Rparasitic r=40
xc0 gate0 0 cparasitic c=30f
xc1 gate1 0 cparasitic c=30f
xc2 gate2 0 cparasitic c=30f
xc3 gate3 0 cparasitic c=30f
xc4 gate4 0 cparasitic c=30f
xc5 gate5 0 cparasitic c=30f
xc6 gate6 0 cparasitic c=30f
xc7 gate7 0 cparasitic c=30f
xm0 mid gate0 mid 0 sg13_lv_nmos w=20u l=0.13u ng=10
xm1 mid gate1 mid 0 sg13_lv_nmos w=20u l=0.13u ng=10
xm2 mid gate2 mid 0 sg13_lv_nmos w=20u l=0.13u ng=10
xm3 mid gate3 mid 0 sg13_lv_nmos w=20u l=0.13u ng=10
xm4 mid gate4 mid 0 sg13_lv_nmos w=20u l=0.13u ng=10
xm5 mid gate5 mid 0 sg13_lv_nmos w=20u l=0.13u ng=10
xm6 mid gate6 mid 0 sg13_lv_nmos w=20u l=0.13u ng=10
xm7 mid gate7 mid 0 sg13_lv_nmos w=20u l=0.13u ng=10

* Steps of a hundredth of a period are enough to tell the order of the outputs at the end of the run.
.tran {1/(100*fin)} {stop} 0 {1/(100*fin)} uic
.save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) i(vdd)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata lo.txt v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) i(vdd)
.endc

.end
