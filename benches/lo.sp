* octave-phase LO generator from a 50-ohm sine source
.include ../circuits/octave_top.sp
.include mixer_load.sp

.param vdd=1.2 fin=860e6 vin=0.4
.param settle=10 measured=4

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

* Steps stay under a thousandth of a period (0.36 degrees), because edges are interpolated linearly between time points.
.tran {1/(1000*fin)} {(settle+measured)/fin} 0 {1/(1000*fin)}
.save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) i(vdd)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata lo.txt v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) i(vdd)
.endc

.end
