* octave-phase LO generator starting from a supply ramp with no operating point
.include ../circuits/octave_top.sp
.include mixer_load.sp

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
xload0 lo0 mid 0 mixer_load
xload1 lo1 mid 0 mixer_load
xload2 lo2 mid 0 mixer_load
xload3 lo3 mid 0 mixer_load
xload4 lo4 mid 0 mixer_load
xload5 lo5 mid 0 mixer_load
xload6 lo6 mid 0 mixer_load
xload7 lo7 mid 0 mixer_load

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
