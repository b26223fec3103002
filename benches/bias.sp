Tracking bias driven by the receiver and loaded by the cascade's limit devices

.param vdd=1.2 fin=860e6 vin=0.4
.param alpha=0.3 csc_side=5.97u
.param start=10n burst=80n finish=220n tedge=60p
.param periods={floor(burst*fin)} stop={start + periods/fin}
.param after=8n window=2n     ; short no-input window after the last input edge
.csparam fin_value={fin}
.csparam vdd_value={vdd}
.csparam alpha_value={alpha}
.csparam start_value={start}
.csparam stop_value={stop}
.csparam finish_value={finish}
.csparam after_value={after}
.csparam window_value={window}
.csparam off_edge_value={stop + tedge}
.include ../circuits/octave_rx.sp
.include ../circuits/octave_seed.sp
.include ../circuits/octave_bias.sp
.include seed_drivers.sp

* SUPPLIES
vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
vmid mid 0 {vdd/2}

* SOURCE
* The second sine cancels the first after a whole number of periods, so the input stops at a zero crossing.
vburst source middle sin(0 {vin/2} {fin} {start})
vcancel middle 0 sin(0 {-vin/2} {fin} {stop})
rsource source lo_in 50

* RECEIVER OFFSET
* With no input the receiver's chain rests at the rails, which way set by its offset. 0.1 uA through the
* 210 kOhm feedback resistor is an offset of about 21 mV at the gain inverters, a mismatch that a real
* receiver has, and leaves ck high and ckb low at rest, so phase1 stays on after the stop.
ioffset 0 xrx.gate dc 100n

* RECEIVER AND ITS LOAD
xrx lo_in outp outn vdd 0 octave_rx
xwirep outp 0 cparasitic c=15f
xwiren outn 0 cparasitic c=15f
xseedp1 outp seedp1 vdd 0 octave_seed
xseedp2 outp seedp2 vdd 0 octave_seed
xseedp3 outp seedp3 vdd 0 octave_seed
xseedp4 outp seedp4 vdd 0 octave_seed
xseedn1 outn seedn1 vdd 0 octave_seed
xseedn2 outn seedn2 vdd 0 octave_seed
xseedn3 outn seedn3 vdd 0 octave_seed
xseedn4 outn seedn4 vdd 0 octave_seed
xwiresp1 seedp1 0 cparasitic c=8f
xwiresp2 seedp2 0 cparasitic c=8f
xwiresp3 seedp3 0 cparasitic c=8f
xwiresp4 seedp4 0 cparasitic c=8f
xwiresn1 seedn1 0 cparasitic c=8f
xwiresn2 seedn2 0 cparasitic c=8f
xwiresn3 seedn3 0 cparasitic c=8f
xwiresn4 seedn4 0 cparasitic c=8f

xdut outp outn vbn vbp vdd_bias 0 octave_bias

* RAIL LOAD
* The cascade's 672 limit fingers of each kind less two, with their drains at vdd/2, and one bias unit of each
* kind (two diode fingers) whose current is measured.
xloadn mid vbn 0 0 sg13_lv_nmos w=0.72u l=0.5u m=670
xloadp mid vbp vdd vdd sg13_lv_pmos w=1.44u l=0.5u m=670
xrailn vbn 0 cparasitic c=353f    ; the drawn cascade's rails
xrailp vbp 0 cparasitic c=349f
vsensen mid drainn 0
xunitn drainn vbn 0 0 sg13_lv_nmos w=1u l=0.5u ng=2
vsensep drainp mid 0
xunitp drainp vbp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2

* STOP WITH BOTH PHASES OFF
* A second bias, clocked through seed chains for the same burst. ck and ckb stop low together, so neither
* phase is on after the stop.
vckoff pckoff 0 pulse(0 {vdd} {start} {tedge} {tedge} {0.5/fin-tedge} {1/fin} {periods})
vckboff pckboff 0 pulse(0 {vdd} {start + 0.5/fin} {tedge} {tedge} {0.5/fin-tedge} {1/fin} {periods})
xckoff pckoff ckoff vdd 0 seed_chain
xckboff pckboff ckboff vdd 0 seed_chain
xdutoff ckoff ckboff vbnoff vbpoff vdd 0 octave_bias
xloadnoff mid vbnoff 0 0 sg13_lv_nmos w=0.72u l=0.5u m=670
xloadpoff mid vbpoff vdd vdd sg13_lv_pmos w=1.44u l=0.5u m=670
xrailnoff vbnoff 0 cparasitic c=353f
xrailpoff vbpoff 0 cparasitic c=349f
vsensenoff mid drainnoff 0
xunitnoff drainnoff vbnoff 0 0 sg13_lv_nmos w=1u l=0.5u ng=2
vsensepoff drainpoff mid 0
xunitpoff drainpoff vbpoff vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2

* CAPACITANCE PROBE
* A copy of one switched capacitor on a slow ramp, so its value at the corner is its current over the slope.
vramp ramp 0 pwl(0 0 {finish} {vdd})
xprobe ramp 0 cap_cmim w={csc_side} l={csc_side}

.control
set num_threads=1
let period = 1/fin_value
let tstep = period/200
save i(vsensen) i(vsensep) i(vbias) i(vramp) i(vsensenoff) i(vsensepoff) v(outp)
tran $&tstep $&finish_value 0 $&tstep

* TRACKING
* Figures are taken at the end of the burst: the last eight periods give the current and the last four its
* ripple. The law is I_unit = 2 alpha C_sc vdd f, with C_sc as measured here.
meas tran probe_current avg i(vramp) from=$&start_value to=$&finish_value
let csc = -probe_current*finish_value/vdd_value
let expected = 2*alpha_value*csc*vdd_value*fin_value
let from_time = stop_value - 8*period
let ripple_from = stop_value - 4*period
meas tran unit_n avg i(vsensen) from=$&from_time to=$&stop_value
meas tran unit_p avg i(vsensep) from=$&from_time to=$&stop_value
meas tran top_n max i(vsensen) from=$&ripple_from to=$&stop_value
meas tran bottom_n min i(vsensen) from=$&ripple_from to=$&stop_value
meas tran top_p max i(vsensep) from=$&ripple_from to=$&stop_value
meas tran bottom_p min i(vsensep) from=$&ripple_from to=$&stop_value
let csc_ff = 1e15*csc
let expected_ua = 1e6*expected
let unit_n_ua = 1e6*unit_n
let unit_p_ua = 1e6*unit_p
let tracking_n_pct = 100*(unit_n/expected - 1)
let tracking_p_pct = 100*(unit_p/expected - 1)
let ripple_n_pct = 100*(top_n - bottom_n)/unit_n
let ripple_p_pct = 100*(top_p - bottom_p)/unit_p
echo "csc_ff = $&csc_ff"
echo "expected_ua = $&expected_ua"
echo "unit_n_ua = $&unit_n_ua"
echo "unit_p_ua = $&unit_p_ua"
echo "tracking_n_pct = $&tracking_n_pct"
echo "tracking_p_pct = $&tracking_p_pct"
echo "tracking_pct = $&tracking_n_pct"
echo "tracking_pct = $&tracking_p_pct"
echo "ripple_n_pct = $&ripple_n_pct"
echo "ripple_p_pct = $&ripple_p_pct"
echo "ripple_pct = $&ripple_n_pct"
echo "ripple_pct = $&ripple_p_pct"

* SETTLING
* The last crossing of either edge of the 2 % band after the input starts. A current that never overshoots
* has no crossing of the upper edge, so each crossing is preset to the start, which is what a failed
* measure then leaves.
let high_n = 1.02*unit_n
let low_n = 0.98*unit_n
let high_p = 1.02*unit_p
let low_p = 0.98*unit_p
let cross_high_n = start_value
let cross_low_n = start_value
let cross_high_p = start_value
let cross_low_p = start_value
meas tran cross_high_n when i(vsensen)=$&high_n cross=LAST from=$&start_value to=$&stop_value
meas tran cross_low_n when i(vsensen)=$&low_n cross=LAST from=$&start_value to=$&stop_value
meas tran cross_high_p when i(vsensep)=$&high_p cross=LAST from=$&start_value to=$&stop_value
meas tran cross_low_p when i(vsensep)=$&low_p cross=LAST from=$&start_value to=$&stop_value
let settle_n = cross_high_n
if cross_low_n > settle_n
  let settle_n = cross_low_n
end
let settle_p = cross_high_p
if cross_low_p > settle_p
  let settle_p = cross_low_p
end
let settling_n_ns = 1e9*(settle_n - start_value)
let settling_p_ns = 1e9*(settle_p - start_value)
echo "settling_n_ns = $&settling_n_ns"
echo "settling_p_ns = $&settling_p_ns"
echo "settling_ns = $&settling_n_ns"
echo "settling_ns = $&settling_p_ns"

* NO INPUT
* Before the input starts, with the receiver at rest, shortly after each kind of stop and over the last 5 ns
* of the run, about 125 ns after the input stopped. The receiver's last edge can come a few ns after the
* input stops, as its coupling settles, so the held stop is timed from the last crossing of ck.
let idle_from = start_value - 5e-9
let stopped_from = finish_value - 5e-9
let half = vdd_value/2
meas tran last_edge when v(outp)=$&half cross=LAST
let held_from = last_edge + after_value
let held_to = held_from + window_value
let off_from = off_edge_value + after_value
let off_to = off_from + window_value
meas tran idle_n avg i(vsensen) from=$&idle_from to=$&start_value
meas tran idle_p avg i(vsensep) from=$&idle_from to=$&start_value
meas tran held_n avg i(vsensen) from=$&held_from to=$&held_to
meas tran held_p avg i(vsensep) from=$&held_from to=$&held_to
meas tran off_n avg i(vsensenoff) from=$&off_from to=$&off_to
meas tran off_p avg i(vsensepoff) from=$&off_from to=$&off_to
meas tran stopped_n avg i(vsensen) from=$&stopped_from to=$&finish_value
meas tran stopped_p avg i(vsensep) from=$&stopped_from to=$&finish_value
meas tran stopped_off_n avg i(vsensenoff) from=$&stopped_from to=$&finish_value
meas tran stopped_off_p avg i(vsensepoff) from=$&stopped_from to=$&finish_value
let last_edge_ns = 1e9*(last_edge - stop_value)
let idle_n_ua = 1e6*idle_n
let idle_p_ua = 1e6*idle_p
let held_n_ua = 1e6*held_n
let held_p_ua = 1e6*held_p
let off_n_ua = 1e6*off_n
let off_p_ua = 1e6*off_p
let stopped_n_ua = 1e6*stopped_n
let stopped_p_ua = 1e6*stopped_p
let stopped_off_n_ua = 1e6*stopped_off_n
let stopped_off_p_ua = 1e6*stopped_off_p
echo "last_edge_ns = $&last_edge_ns"
echo "idle_n_ua = $&idle_n_ua"
echo "idle_p_ua = $&idle_p_ua"
echo "held_n_ua = $&held_n_ua"
echo "held_p_ua = $&held_p_ua"
echo "off_n_ua = $&off_n_ua"
echo "off_p_ua = $&off_p_ua"
echo "stopped_n_ua = $&stopped_n_ua"
echo "stopped_p_ua = $&stopped_p_ua"
echo "stopped_off_n_ua = $&stopped_off_n_ua"
echo "stopped_off_p_ua = $&stopped_off_p_ua"
echo "no_input_ua = $&idle_n_ua"
echo "no_input_ua = $&idle_p_ua"
echo "no_input_ua = $&held_n_ua"
echo "no_input_ua = $&held_p_ua"
echo "no_input_ua = $&off_n_ua"
echo "no_input_ua = $&off_p_ua"
echo "no_input_ua = $&stopped_n_ua"
echo "no_input_ua = $&stopped_p_ua"
echo "no_input_ua = $&stopped_off_n_ua"
echo "no_input_ua = $&stopped_off_p_ua"

* POWER
meas tran bias_current avg i(vbias) from=$&from_time to=$&stop_value
let power_mw = -1000*bias_current*vdd_value
echo "power_mw = $&power_mw"
.endc

.end
