Receiver feedback loop gain, opened at fb

.param vdd=1.2
.include ../circuits/octave_rxbias.sp
.include ../circuits/octave_rxamp.sp

* SEED INPUT LOAD
* Four first inverters of octave_seed and the estimated wire to them.
.subckt seed_input in vdd vss
xn1 out1 in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1 out1 in vdd vdd sg13_lv_pmos w=1u l=0.13u
xc1 out1 vss cparasitic c=3f
xn2 out2 in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2 out2 in vdd vdd sg13_lv_pmos w=1u l=0.13u
xc2 out2 vss cparasitic c=3f
xn3 out3 in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3 out3 in vdd vdd sg13_lv_pmos w=1u l=0.13u
xc3 out3 vss cparasitic c=3f
xn4 out4 in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp4 out4 in vdd vdd sg13_lv_pmos w=1u l=0.13u
xc4 out4 vss cparasitic c=3f
xwire in vss cparasitic c=15f
.ends seed_input

vsupply vdd 0 {vdd}

* The loop is opened at fb by Tian's method, which is exact for a bilateral loop. Two copies of the
* receiver share one AC run: the first takes a series voltage and the second a shunt current. Both
* probes are zero at DC, so each copy keeps its own bias.

* VOLTAGE INJECTION
vsource1 source1 0 0
rsource1 source1 in1 50
xbias1 in1 gate1 fbbias1 0 octave_rxbias
xamp1 gate1 fbamp1 outp1 outn1 vdd 0 octave_rxamp
vinject fbamp1 fbbias1 dc 0 ac 1
xloadp1 outp1 vdd 0 seed_input
xloadn1 outn1 vdd 0 seed_input

* CURRENT INJECTION
vsource2 source2 0 0
rsource2 source2 in2 50
xbias2 in2 gate2 fbbias2 0 octave_rxbias
xamp2 gate2 fbamp2 outp2 outn2 vdd 0 octave_rxamp
vsense fbamp2 fbbias2 0
iinject 0 fbbias2 dc 0 ac 1
xloadp2 outp2 vdd 0 seed_input
xloadn2 outn2 vdd 0 seed_input

.control
set num_threads=1
save v(fbamp1) v(fbbias1) i(vsense)
op
ac dec 50 1e4 1e11

* LOOP GAIN
let voltage_ratio = -v(fbamp1)/v(fbbias1)
let current_ratio = -i(vsense)/(i(vsense)+1)
let loop = (voltage_ratio*current_ratio-1)/(voltage_ratio+current_ratio+2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)

meas ac rx_loop_gain_dc find loop_mag at=1e4
meas ac unity_hz when loop_mag=1 fall=1
meas ac phase_at_unity find loop_phase when loop_mag=1 fall=1
let phase_margin_deg = 180+phase_at_unity
let unity_gain_mhz = unity_hz/1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_gain_mhz"
.endc

.end
