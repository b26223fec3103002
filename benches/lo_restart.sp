* octave-phase LO generator restarted after its input stops
.include ../circuits/octave_top.sp
.include mixer_load.sp

.param vdd=1.2 fin=860e6 vin=0.4
.param cascade=6 measured=4 quiet=200n points=50
* The lo bench's wait for the bias, which a restart must also meet.
.param settle={47n + 13n*(860e6 - fin)/390e6}
.param periods={ceil((settle + (cascade+measured)/fin)*fin)}
.param stop={periods/fin}
.param restart={stop + quiet}
.param tstop={restart + settle}
.csparam stop_value={stop}
.csparam restart_value={restart}
.csparam vdd_value={vdd}

* SUPPLY AND SOURCE
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* The input runs for the lo bench's whole run and stops at a zero crossing, where the second sine cancels the
* first. The third starts it again from a zero crossing after the quiet time.
vrun source cancel sin(0 {vin/2} {fin})
vcancel cancel again sin(0 {-vin/2} {fin} {stop})
vagain again 0 sin(0 {vin/2} {fin} {restart})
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

* octave.measure judges the last four periods of the file, which end one settling time after the restart.
* Steps of a 50th of a period found the order at the same time as the lo bench's 150th at tt and ss_cold,
* moved the largest phase error by 0.03 and 0.33 degrees, and took 297 and 227 s against 511 s.
.options reltol=1e-3
.tran {1/(points*fin)} {tstop} 0 {1/(points*fin)}
.save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) i(vdd) v(xdut.vbn) v(xdut.vbp) v(xdut.outp)

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
run

* QUIET TIME
* The rails and the receiver's true output 5, 20 and 100 ns into the stop and at the restart. The pmos rail is
* given as its distance from vdd, so both read 0 V when the correctors carry no current.
let moment = stop_value + 5e-9
meas tran vbn_5ns_v find v(xdut.vbn) at=$&moment
meas tran vbp_5ns find v(xdut.vbp) at=$&moment
meas tran outp_5ns_v find v(xdut.outp) at=$&moment
let vbp_gate_5ns_v = vdd_value - vbp_5ns
echo "vbp_gate_5ns_v = $&vbp_gate_5ns_v"
let moment = stop_value + 20e-9
meas tran vbn_20ns_v find v(xdut.vbn) at=$&moment
meas tran vbp_20ns find v(xdut.vbp) at=$&moment
meas tran outp_20ns_v find v(xdut.outp) at=$&moment
let vbp_gate_20ns_v = vdd_value - vbp_20ns
echo "vbp_gate_20ns_v = $&vbp_gate_20ns_v"
let moment = stop_value + 100e-9
meas tran vbn_100ns_v find v(xdut.vbn) at=$&moment
meas tran vbp_100ns find v(xdut.vbp) at=$&moment
meas tran outp_100ns_v find v(xdut.outp) at=$&moment
let vbp_gate_100ns_v = vdd_value - vbp_100ns
echo "vbp_gate_100ns_v = $&vbp_gate_100ns_v"
meas tran vbn_restart_v find v(xdut.vbn) at=$&restart_value
meas tran vbp_restart find v(xdut.vbp) at=$&restart_value
meas tran outp_restart_v find v(xdut.outp) at=$&restart_value
let vbp_gate_restart_v = vdd_value - vbp_restart
echo "vbp_gate_restart_v = $&vbp_gate_restart_v"
let quiet_from = restart_value - 20e-9
meas tran quiet_supply avg i(vdd) from=$&quiet_from to=$&restart_value
let quiet_supply_ua = -1e6*quiet_supply
echo "quiet_supply_ua = $&quiet_supply_ua"

wrdata lo.txt v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) i(vdd) v(xdut.vbn) v(xdut.vbp) v(xdut.outp)
.endc

.end
