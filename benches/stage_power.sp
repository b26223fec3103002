octave_stage supply current between two loading stages

.include ../circuits/octave_stage.sp
.include ../circuits/octave_node_wires.sp
.include seed_drivers.sp
.include ../circuits/octave_bias.sp

.param vdd=1.2 fin=860e6
.param tper={1/fin} tedge=60p
.csparam fin={fin}
.csparam vsupply={vdd}

* SUPPLIES
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}

* SEED DRIVERS
* The eight inputs carry the ideal lagging pattern, as in a late stage of the cascade.
vs0 p0 0 pulse(0 {vdd} {(1 + 0/8)*tper} {tedge} {tedge} {tper/2-tedge} {tper})
vs1 p1 0 pulse(0 {vdd} {(1 + 1/8)*tper} {tedge} {tedge} {tper/2-tedge} {tper})
vs2 p2 0 pulse(0 {vdd} {(1 + 2/8)*tper} {tedge} {tedge} {tper/2-tedge} {tper})
vs3 p3 0 pulse(0 {vdd} {(1 + 3/8)*tper} {tedge} {tedge} {tper/2-tedge} {tper})
vs4 p4 0 pulse(0 {vdd} {(1 + 4/8)*tper} {tedge} {tedge} {tper/2-tedge} {tper})
vs5 p5 0 pulse(0 {vdd} {(1 + 5/8)*tper} {tedge} {tedge} {tper/2-tedge} {tper})
vs6 p6 0 pulse(0 {vdd} {(1 + 6/8)*tper} {tedge} {tedge} {tper/2-tedge} {tper})
vs7 p7 0 pulse(0 {vdd} {(1 + 7/8)*tper} {tedge} {tedge} {tper/2-tedge} {tper})
xseeds p0 p1 p2 p3 p4 p5 p6 p7 a0 a1 a2 a3 a4 a5 a6 a7 vaux 0 seed_drivers

* BIAS
vck pck 0 pulse(0 {vdd} {tper} {tedge} {tedge} {tper/2-tedge} {tper})
vckb pckb 0 pulse(0 {vdd} {1.5*tper} {tedge} {tedge} {tper/2-tedge} {tper})
xck pck ck vaux 0 seed_chain
xckb pckb ckb vaux 0 seed_chain
xbias ck ckb vbn vbp vaux 0 octave_bias

* STAGES
xdrive a0 a1 a2 a3 a4 a5 a6 a7
+ b0 b1 b2 b3 b4 b5 b6 b7 vbn vbp vaux 0 octave_stage
xwb b0 b1 b2 b3 b4 b5 b6 b7 0 octave_node_wires
xdut b0 b1 b2 b3 b4 b5 b6 b7
+ c0 c1 c2 c3 c4 c5 c6 c7 vbn vbp vdd 0 octave_stage
xwc c0 c1 c2 c3 c4 c5 c6 c7 0 octave_node_wires
xload c0 c1 c2 c3 c4 c5 c6 c7
+ d0 d1 d2 d3 d4 d5 d6 d7 vbn vbp vaux 0 octave_stage
xwd d0 d1 d2 d3 d4 d5 d6 d7 0 octave_node_wires

* CAPACITANCE PROBE
* A static copy of the stage under test and its load, with inputs 0 to 3 low and 4 to 7 high.
* The node capacitance is taken from the admittance at fin of node 0 (high) and node 4 (low), averaged.
xprobe 0 0 0 0 vaux vaux vaux vaux
+ q0 q1 q2 q3 q4 q5 q6 q7 vbn vbp vaux 0 octave_stage
xwq q0 q1 q2 q3 q4 q5 q6 q7 0 octave_node_wires
xprobeload q0 q1 q2 q3 q4 q5 q6 q7
+ r0 r1 r2 r3 r4 r5 r6 r7 vbn vbp vaux 0 octave_stage
xwr r0 r1 r2 r3 r4 r5 r6 r7 0 octave_node_wires
iprobe0 0 q0 dc 0 ac 1
iprobe4 0 q4 dc 0 ac 0

.control
* The bias starts from zero and settles in 37 ns at 860 MHz, so four periods are measured after six more.
let tstep = 1/(300*fin)
let tstop = 37e-9 + 10/fin
let tkeep = tstop - 4.5/fin
let tstart = tstop - 4/fin
save i(vdd)
tran $&tstep $&tstop $&tkeep $&tstep
meas tran istage avg i(vdd) from=$&tstart to=$&tstop

save v(q0) v(q4)
ac lin 1 $&fin $&fin
let chigh = imag(1/v(q0))/(2*pi*fin)
alter iprobe0 ac=0
alter iprobe4 ac=1
ac lin 1 $&fin $&fin
let clow = imag(1/v(q4))/(2*pi*fin)

let stage_ma = -1000*tran1.istage
let node_ff = 1e15*(ac1.chigh + clow)/2
let cvf_ma = 1000*8*(ac1.chigh + clow)/2*vsupply*fin
let contention_ma = stage_ma - cvf_ma
print stage_ma node_ff cvf_ma contention_ma
.endc

.end
