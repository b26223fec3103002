Receiver start-up from a supply ramp with the input applied

* The defaults of input level and frequency are the slowest case. At 0.2 Vpp and 860 MHz the first
* stage has the least gain and the least overdrive, so the outputs reach both rails last while the
* coupling capacitor charges to the trip point. That charging goes on during the 200 ns supply ramp,
* so the figure holds for this ramp: a faster ramp starts the receiver later.
.param vdd=1.2
.param vin=0.2
.param fin=860e6
.param delay=10n
.param ramp=200n
.csparam fin_value={fin}
.csparam vdd_value={vdd}
.csparam delay_value={delay}
.csparam ramp_value={ramp}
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

* SUPPLY RAMP AND SOURCE
vsupply vdd 0 pwl(0 0 {delay} 0 {delay+ramp} {vdd})
vsource source 0 sin(0 {vin/2} {fin})
rsource source lo_in 50

xrx lo_in outp outn vdd 0 octave_rx
xloadp outp vdd 0 seed_input
xloadn outn vdd 0 seed_input

.control
set num_threads=1
let period = 1/fin_value
let supply_90 = delay_value+0.9*ramp_value

* RAMP
* The operating point is taken with the supply at zero, so every node starts from ground.
* The grid holds 40 points a period, and the run covers 600 ns after the supply reaches 90 percent.
let points = 40
let grid = period/points
let tstop = supply_90+600e-9
let tmax = period/50
save v(outp)
tran $&grid $&tstop 0 $&tmax
linearize v(outp)

* PERIOD SCAN
* Every period from the start of the ramp is checked for both crossings. The last failing one
* sets the start-up time, and a failing period among the last 40 leaves the figure unprinted.
let high = 0.9*vdd_value
let low = 0.1*vdd_value
let periods = floor(length(v(outp))/points)
let last_bad = -1
let k = 0
while k < periods
  let lo = k*points
  let hi = lo+points-1
  let top = vecmax(v(outp)[lo,hi])
  let bottom = vecmin(v(outp)[lo,hi])
  if top < high
    let last_bad = k
  end
  if bottom > low
    let last_bad = k
  end
  let k = k+1
end
let settled = periods-40
if last_bad < settled
  let swing_from_ramp_ns = 1e9*((last_bad+1)*period-delay_value)
  let startup_ns = 1e9*((last_bad+1)*period-supply_90)
  if startup_ns < 0
    let startup_ns = 0
  end
  echo "swing_from_ramp_ns = $&swing_from_ramp_ns"
  echo "startup_ns = $&startup_ns"
end
.endc

.end
