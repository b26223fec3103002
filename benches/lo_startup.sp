* octave-phase LO generator starting from a supply ramp with no operating point
.include ../circuits/octave_top.sp
.include mixer_load.sp

.param vdd=1.2 fin=860e6 vin=0.4
.param ramp=20n points=50
* In 200 ns runs the outputs fell into the lagging order, all eight in place over four periods, at 135 and
* 139 ns at ss_hot (860 and 470 MHz) and at 80 and 94 ns at ff_cold. The receiver wakes 40 to 50 ns after the
* ramp, and the bias then takes about as long as the lo bench waits for it. The stop leaves 20 ns past the
* slowest.
.param stop=160n
.param record={stop-4.5/fin}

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

* Steps of a 50th of a period at the lo bench's tolerance found the order at the same time as a 100th at
* ss_hot, 860 MHz, and moved the largest phase error at 160 ns by 0.12 degrees, in two thirds of the time.
* Only the last four and a half periods are kept.
.options reltol=1e-3
.tran {1/(points*fin)} {stop} {record} {1/(points*fin)} uic
.save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) i(vdd)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata lo.txt v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) i(vdd)
.endc

.end
