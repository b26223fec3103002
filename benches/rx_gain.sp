Receiver gain at the LO and rail-to-rail check

.param vdd=1.2
.param vin=0.2
.param fin=860e6
.csparam fin_value={fin}
.csparam vdd_value={vdd}
.include ../circuits/octave_rx.sp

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

* SUPPLY AND SOURCE
vsupply vdd 0 {vdd}
vsource source 0 dc 0 ac 1 sin(0 {vin/2} {fin})
rsource source lo_in 50

xrx lo_in outp outn vdd 0 octave_rx
xloadp outp vdd 0 seed_input
xloadn outn vdd 0 seed_input

.control
set num_threads=1
let period = 1/fin_value
let half = vdd_value/2

* SMALL-SIGNAL GAIN
save v(xrx.fb) v(outp) v(lo_in) i(vsource)
op
ac dec 40 1e5 1e10
let gain_fb = mag(v(xrx.fb))
let gain_outp = mag(v(outp))
let input_cap = imag(-i(vsource)/v(lo_in))/(2*pi*frequency)
meas ac rx_gain_fb find gain_fb at=860e6
meas ac rx_gain_outp find gain_outp at=860e6
meas ac rx_input_cap find input_cap at=860e6

* High-pass corner, 3 dB under the first-stage peak
meas ac gain_fb_peak max gain_fb
let corner_gain = 0.7071*gain_fb_peak
meas ac rx_highpass_hz when gain_fb=corner_gain cross=1
let rx_input_cap_ff = rx_input_cap*1e15
let rx_highpass_mhz = rx_highpass_hz/1e6
echo "rx_input_cap_ff = $&rx_input_cap_ff"
echo "rx_highpass_mhz = $&rx_highpass_mhz"

* TRANSIENT AT THE INPUT SWING
* The operating point sets the bias, so 20 periods settle the coupling and the last 4 are measured.
destroy all
save v(outp) v(outn) i(vsupply)
let tstop = 24*period
let tstart = 20*period
let tmax = period/200
tran $&tmax $&tstop 0 $&tmax
meas tran outp_max max v(outp) from=$&tstart to=$&tstop
meas tran outp_min min v(outp) from=$&tstart to=$&tstop
meas tran outn_max max v(outn) from=$&tstart to=$&tstop
meas tran outn_min min v(outn) from=$&tstart to=$&tstop
let rx_outp_swing_pct = 100*(outp_max-outp_min)/vdd_value
let rx_outn_swing_pct = 100*(outn_max-outn_min)/vdd_value
echo "rx_outp_swing_pct = $&rx_outp_swing_pct"
echo "rx_outn_swing_pct = $&rx_outn_swing_pct"

* Edges of one period, outp rising first
meas tran rise1 when v(outp)=half rise=1 td=$&tstart
let tfrom = rise1-period/4
meas tran fall_n1 when v(outn)=half fall=1 td=$&tfrom
meas tran fall1 when v(outp)=half fall=1 td=$&rise1
let tfrom = fall1-period/4
meas tran rise_n1 when v(outn)=half rise=1 td=$&tfrom
meas tran rise2 when v(outp)=half rise=1 td=$&fall1
let rx_skew_rise_ps = 1e12*(fall_n1-rise1)
let rx_skew_fall_ps = 1e12*(rise_n1-fall1)
let rx_duty_outp_pct = 100*(fall1-rise1)/(rise2-rise1)
let rx_duty_outn_pct = 100*(fall_n1+period-rise_n1)/(rise2-rise1)
echo "rx_skew_rise_ps = $&rx_skew_rise_ps"
echo "rx_skew_fall_ps = $&rx_skew_fall_ps"
echo "rx_duty_outp_pct = $&rx_duty_outp_pct"
echo "rx_duty_outn_pct = $&rx_duty_outn_pct"

* Supply current over whole periods
let tend = tstart+4*period
meas tran supply_avg avg i(vsupply) from=$&tstart to=$&tend
let rx_supply_ma = -1000*supply_avg
let rx_power_mw = rx_supply_ma*vdd_value
echo "rx_supply_ma = $&rx_supply_ma"
echo "rx_power_mw = $&rx_power_mw"
.endc

.end
