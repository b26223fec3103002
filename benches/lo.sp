* octave-phase LO generator from a 50-ohm sine source
.include ../circuits/octave_top.sp
.include mixer_load.sp

.param vdd=1.2 fin=860e6 vin=0.4
.param cascade=6 measured=4
* The bias bench reads at most 44 ns to settle at 860 MHz and 57 ns at 470 MHz over the corners.
.param settle={47n + 13n*(860e6 - fin)/390e6}
.param tstop={settle + (cascade+measured)/fin}

* SUPPLY AND SOURCE
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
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

* The bias starts from zero with the input, so the run waits for it and a few periods for the cascade.
* A relative tolerance of 1e-3 (the configuration's 1e-4 elsewhere) with steps of at most a 150th of a period
* halves the run against 1e-4 and a 300th, and moves the largest phase error by at most 0.026 degrees (tt at
* 470 and 860 MHz, ss_cold and fs_low at 860 MHz, sf_high at 470 MHz, ss_hot at 860 MHz).
.options reltol=1e-3
.tran {1/(150*fin)} {tstop} {tstop-(measured+0.5)/fin} {1/(150*fin)}
.save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) i(vdd) v(xdut.xcascade.s4_0) v(xdut.xcascade.s4_1) v(xdut.xcascade.s4_2) v(xdut.xcascade.s4_3) v(xdut.xcascade.s4_4) v(xdut.xcascade.s4_5) v(xdut.xcascade.s4_6) v(xdut.xcascade.s4_7)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata lo.txt v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) i(vdd) v(xdut.xcascade.s4_0) v(xdut.xcascade.s4_1) v(xdut.xcascade.s4_2) v(xdut.xcascade.s4_3) v(xdut.xcascade.s4_4) v(xdut.xcascade.s4_5) v(xdut.xcascade.s4_6) v(xdut.xcascade.s4_7)
.endc

.end
