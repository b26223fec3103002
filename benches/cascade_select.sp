octave_cascade sequence selection from three seeds

.include ../circuits/octave_cascade_estimated.sp
.include ../circuits/octave_drv.sp
.include ../circuits/octave_bias.sp
.include seed_drivers.sp

.param vdd=1.2 fin=860e6 seedcase=0
.param tper={1/fin} tedge=60p cascade=6 measured=4
* The bias bench reads at most 44 ns to settle at 860 MHz and 57 ns at 470 MHz over the corners.
.param settle={47n + 13n*(860e6 - fin)/390e6}
.param tstop={settle + (cascade+measured)*tper}
.csparam measure_from={tstop - measured*tper}
.csparam fin={fin}
.csparam vhalf={vdd/2}

* SEED PHASES
* Phases are degrees of lag. The plan's seed puts inputs 7, 0, 1 and 2 at 0 and inputs 3 to 6 at 180.
* seedcase 1 adds 135-degree content: even inputs are delayed by 20 degrees and odd inputs advanced by 20.
* seedcase 2 adds leading content: input k is advanced by 20 degrees times its offset (0, 1, 2, -1) from
* the polarity's reference input (0 or 4), which moves it 4/9 of the way toward the leading sequence.
.param alt={seedcase==1 ? 20 : 0} lead={seedcase==2 ? 20 : 0}
.param ph0={360 + alt}
.param ph1={360 - alt - lead}
.param ph2={360 + alt - 2*lead}
.param ph3={540 - alt + lead}
.param ph4={540 + alt}
.param ph5={540 - alt - lead}
.param ph6={540 + alt - 2*lead}
.param ph7={360 - alt + lead}

* SUPPLIES
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}

* SEED DRIVERS
vs0 p0 0 pulse(0 {vdd} {ph0/360*tper} {tedge} {tedge} {tper/2-tedge} {tper})
vs1 p1 0 pulse(0 {vdd} {ph1/360*tper} {tedge} {tedge} {tper/2-tedge} {tper})
vs2 p2 0 pulse(0 {vdd} {ph2/360*tper} {tedge} {tedge} {tper/2-tedge} {tper})
vs3 p3 0 pulse(0 {vdd} {ph3/360*tper} {tedge} {tedge} {tper/2-tedge} {tper})
vs4 p4 0 pulse(0 {vdd} {ph4/360*tper} {tedge} {tedge} {tper/2-tedge} {tper})
vs5 p5 0 pulse(0 {vdd} {ph5/360*tper} {tedge} {tedge} {tper/2-tedge} {tper})
vs6 p6 0 pulse(0 {vdd} {ph6/360*tper} {tedge} {tedge} {tper/2-tedge} {tper})
vs7 p7 0 pulse(0 {vdd} {ph7/360*tper} {tedge} {tedge} {tper/2-tedge} {tper})
xseeds p0 p1 p2 p3 p4 p5 p6 p7 c0 c1 c2 c3 c4 c5 c6 c7 vaux 0 seed_drivers

* BIAS
* Clocked by the plan's true and complement, as the receiver clocks it in the IP
vck pck 0 pulse(0 {vdd} {tper} {tedge} {tedge} {tper/2-tedge} {tper})
vckb pckb 0 pulse(0 {vdd} {1.5*tper} {tedge} {tedge} {tper/2-tedge} {tper})
xck pck ck vaux 0 seed_chain
xckb pckb ckb vaux 0 seed_chain
xbias ck ckb vbn vbp vdd 0 octave_bias

* CASCADE
xdut c0 c1 c2 c3 c4 c5 c6 c7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vbn vbp vdd 0 octave_cascade

* OUTPUT DRIVERS
xld0 lo0 q0 vaux 0 octave_drv
xld1 lo1 q1 vaux 0 octave_drv
xld2 lo2 q2 vaux 0 octave_drv
xld3 lo3 q3 vaux 0 octave_drv
xld4 lo4 q4 vaux 0 octave_drv
xld5 lo5 q5 vaux 0 octave_drv
xld6 lo6 q6 vaux 0 octave_drv
xld7 lo7 q7 vaux 0 octave_drv
xwo0 lo0 0 cparasitic c=4f
xwo1 lo1 0 cparasitic c=4f
xwo2 lo2 0 cparasitic c=4f
xwo3 lo3 0 cparasitic c=4f
xwo4 lo4 0 cparasitic c=4f
xwo5 lo5 0 cparasitic c=4f
xwo6 lo6 0 cparasitic c=4f
xwo7 lo7 0 cparasitic c=4f

* The bias starts from zero, so only the last 4.5 periods are kept.
* Steps of at most a 150th of a period at a relative tolerance of 1e-3 (the configuration's 1e-4 elsewhere) halve
* the run against a 300th at 1e-4. At tt, 470 MHz max |phi_k| drops by 0.018 and 0.025 degrees (seedcases 0 and
* 2), the rms by at most 0.017 and every output stays in place. A 200th moved it by 0.01 and saved a quarter, and
* 1e-3 at a 300th moved it by 0.0002 and saved a tenth.
.options reltol=1e-3
.tran {tper/150} {tstop} {tstop-(measured+0.5)*tper} {tper/150}

.control
save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata lo.txt v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) i(vdd)

* PHASES
* Each output's phase is the mean of its four rising edges, and its duty cycle that of the first three. Stale values are cleared first, so that an
* output with a missing edge stops the run instead of reusing the previous result.
let tper = 1/fin
let tstart = measure_from
let x = vector(8)
let duty = vector(8)
let swing = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let edges = 0
  let high = 0
  foreach n 1 2 3
    unlet trise tfall
    meas tran trise when v(lo$k)=$&vhalf rise=$n from=$&tstart
    meas tran tfall when v(lo$k)=$&vhalf fall=1 from=trise
    let edges = edges + trise*fin - $n
    let high = high + (tfall - trise)*fin
  end
  unlet trise
  meas tran trise when v(lo$k)=$&vhalf rise=4 from=$&tstart
  let edges = edges + trise*fin - 4
  meas tran vmax max v(lo$k) from=$&tstart
  meas tran vmin min v(lo$k) from=$&tstart
  let x[$k] = edges/4 - $k/8
  let duty[$k] = 100*high/3
  let swing[$k] = (vmax - vmin)/(2*vhalf)
end

* phases about the circular mean, in degrees
let sinsum = mean(sin(2*pi*x))
let cossum = mean(cos(2*pi*x))
let centre = atan(sinsum/cossum)/(2*pi) + (cossum lt 0)*0.5
let x = x - floor(x - centre + 0.5)
let phi = 360*(x - mean(x))
let max_phase_deg = vecmax(abs(phi))
let min_swing = vecmin(swing)
let max_duty_error_pct = vecmax(abs(duty - 50))
meas tran supply avg i(vdd) from=$&tstart
let supply_ma = -1000*supply
print max_phase_deg
foreach k 0 1 2 3 4 5 6 7
  let phase_deg_$k = phi[$k]
  print phase_deg_$k
end
print min_swing max_duty_error_pct supply_ma
.endc

.end
