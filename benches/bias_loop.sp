Loop gain of the tracking bias's amplifier, and its current with static inputs

.param vdd=1.2 fin=860e6
.param csc=54.4f
.include ../circuits/octave_bias.sp

* SWITCHED-CAPACITOR LOAD
* With ck high and ckb low, phase1 holds one capacitor on x and the other on vss. The capacitors' average
* conductance 2 csc fin is represented by a kit rppd of the equivalent value, attached in this bench only
* through the hierarchical node name xrun.x. Its length comes from the typical sheet resistance of a
* 0.5 um stripe (25.5 kOhm for 50 um), so it follows the resistor corner rather than the capacitor corner.
.param rload={1/(2*csc*fin)}
.param lload={50u*rload/25.5k}

* SUPPLIES
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vhigh high 0 {vdd}

.subckt rail_load vbn vbp mid vdd vss
xloadn mid vbn vss vss sg13_lv_nmos w=0.72u l=0.5u m=670
xloadp mid vbp vdd vdd sg13_lv_pmos w=1.44u l=0.5u m=670
xrailn vbn vss cparasitic c=353f    ; the drawn cascade's rails
xrailp vbp vss cparasitic c=349f
vsensen mid drainn 0
xunitn drainn vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=2
vsensep drainp mid 0
xunitp drainp vbp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
.ends rail_load

* RUNNING AND IDLE
* The running copy carries the average current of fin through the rppd, the idle copy only its keep current.
xrun high 0 vbnrun vbprun vdd 0 octave_bias
xsc xrun.x 0 0 rppd w=0.5u l={lload}
xloadrun vbnrun vbprun mid vdd 0 rail_load
xidle high 0 vbnidle vbpidle vdd 0 octave_bias
xloadidle vbnidle vbpidle mid vdd 0 rail_load

* INJECTION
* An AC current into the divider tap moves the reference. The amplifier compares it with x and drives x
* through the follower, so the closed-loop ratio x/reference is H = T/(1+T) and the loop gain is H/(1-H).
iinjrun 0 xrun.reference dc 0 ac 1u
iinjidle 0 xidle.reference dc 0 ac 1u

* STATIC INPUTS
* ck and ckb held at equal levels from vss to vdd, across the inverters' trip and the receiver's rest level.
vlevel1 level1 0 {0.5*vdd}
vlevel2 level2 0 {0.6*vdd}
vlevel3 level3 0 {0.7*vdd}
xstatic0 0 0 vbn0 vbp0 vdd 0 octave_bias
xload0 vbn0 vbp0 mid vdd 0 rail_load
xstatic1 level1 level1 vbn1 vbp1 vdd 0 octave_bias
xload1 vbn1 vbp1 mid vdd 0 rail_load
xstatic2 level2 level2 vbn2 vbp2 vdd 0 octave_bias
xload2 vbn2 vbp2 mid vdd 0 rail_load
xstatic3 level3 level3 vbn3 vbp3 vdd 0 octave_bias
xload3 vbn3 vbp3 mid vdd 0 rail_load
xstatic4 high high vbn4 vbp4 vdd 0 octave_bias
xload4 vbn4 vbp4 mid vdd 0 rail_load

.control
set num_threads=1
save v(xrun.x) v(xrun.reference) v(xidle.x) v(xidle.reference)
op
ac dec 50 1e5 1e10

* LOOP GAIN
let hrun = v(xrun.x)/v(xrun.reference)
let hidle = v(xidle.x)/v(xidle.reference)
let looprun = hrun/(1 - hrun)
let loopidle = hidle/(1 - hidle)
let magrun = mag(looprun)
let magidle = mag(loopidle)
let phaserun = 180/pi*cph(looprun)
let phaseidle = 180/pi*cph(loopidle)
meas ac loop_gain_dc find magrun at=1e5
echo "loop_gain_dc = $&loop_gain_dc"

* Each crossing is preset to -1, so a loop that never reaches unity leaves its margin unprinted.
let unity_run = -1
let unity_idle = -1
meas ac unity_run when magrun=1 fall=1
meas ac unity_idle when magidle=1 fall=1
if unity_run > 0
  meas ac phase_run find phaserun when magrun=1 fall=1
  let phase_margin_running_deg = 180 + phase_run
  let unity_gain_mhz = unity_run/1e6
  echo "unity_gain_mhz = $&unity_gain_mhz"
  echo "phase_margin_running_deg = $&phase_margin_running_deg"
  echo "phase_margin_deg = $&phase_margin_running_deg"
end
if unity_idle > 0
  meas ac phase_idle find phaseidle when magidle=1 fall=1
  let phase_margin_idle_deg = 180 + phase_idle
  let unity_gain_idle_mhz = unity_idle/1e6
  echo "unity_gain_idle_mhz = $&unity_gain_idle_mhz"
  echo "phase_margin_idle_deg = $&phase_margin_idle_deg"
  echo "phase_margin_deg = $&phase_margin_idle_deg"
end

* STATIC CURRENT
* Taken from a transient, so a latch that an operating point left half way would show.
destroy all
save i(v.xload0.vsensen) i(v.xload0.vsensep) i(v.xload1.vsensen) i(v.xload1.vsensep) i(v.xload2.vsensen) i(v.xload2.vsensep) i(v.xload3.vsensen) i(v.xload3.vsensep) i(v.xload4.vsensen) i(v.xload4.vsensep)
tran 0.5n 100n
meas tran static0n avg i(v.xload0.vsensen) from=90n to=100n
meas tran static0p avg i(v.xload0.vsensep) from=90n to=100n
meas tran static1n avg i(v.xload1.vsensen) from=90n to=100n
meas tran static1p avg i(v.xload1.vsensep) from=90n to=100n
meas tran static2n avg i(v.xload2.vsensen) from=90n to=100n
meas tran static2p avg i(v.xload2.vsensep) from=90n to=100n
meas tran static3n avg i(v.xload3.vsensen) from=90n to=100n
meas tran static3p avg i(v.xload3.vsensep) from=90n to=100n
meas tran static4n avg i(v.xload4.vsensen) from=90n to=100n
meas tran static4p avg i(v.xload4.vsensep) from=90n to=100n
let static_ua = 0
let current = 1e6*static0n
echo "no_input_ua = $&current"
if abs(current) > static_ua
  let static_ua = abs(current)
end
let current = 1e6*static0p
echo "no_input_ua = $&current"
if abs(current) > static_ua
  let static_ua = abs(current)
end
let current = 1e6*static1n
echo "no_input_ua = $&current"
if abs(current) > static_ua
  let static_ua = abs(current)
end
let current = 1e6*static1p
echo "no_input_ua = $&current"
if abs(current) > static_ua
  let static_ua = abs(current)
end
let current = 1e6*static2n
echo "no_input_ua = $&current"
if abs(current) > static_ua
  let static_ua = abs(current)
end
let current = 1e6*static2p
echo "no_input_ua = $&current"
if abs(current) > static_ua
  let static_ua = abs(current)
end
let current = 1e6*static3n
echo "no_input_ua = $&current"
if abs(current) > static_ua
  let static_ua = abs(current)
end
let current = 1e6*static3p
echo "no_input_ua = $&current"
if abs(current) > static_ua
  let static_ua = abs(current)
end
let current = 1e6*static4n
echo "no_input_ua = $&current"
if abs(current) > static_ua
  let static_ua = abs(current)
end
let current = 1e6*static4p
echo "no_input_ua = $&current"
if abs(current) > static_ua
  let static_ua = abs(current)
end
echo "static_ua = $&static_ua"
.endc

.end
