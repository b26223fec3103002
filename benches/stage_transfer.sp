* Three corrector stages in a row, fed with a known error pattern
.include ../circuits/octave_stage.sp
.include ../circuits/octave_node_wires.sp
.include seed_drivers.sp
.include ../circuits/octave_bias.sp

.param vdd=1.2 fin=860e6 pattern=0
.param tper={1/fin} tedge=60p cascade=6
* The bias bench reads at most 44 ns to settle at 860 MHz and 57 ns at 470 MHz over the corners.
.param settle={47n + 13n*(860e6 - fin)/390e6}

* STOP TIMING
* Patterns 4 and 5 stop the input once the bias has settled. Edges are counted for 30 ns from the last input
* edge plus three stage delays, where the saved window starts. The three delays are taken as one period,
* since the last edge of stage 3 came 0.67 to 0.74 of a period after the last source edge where nothing ran on.
.param stopped={pattern==4 || pattern==5} held={pattern==5}
.param count={floor(settle*fin) + 1} last_edge={(count + 1)*tper + tedge} quiet_from={last_edge + tper}
.param measured={stopped ? floor(30n*fin) + 1 : 4}
.param tstop={stopped ? quiet_from + (measured+0.5)*tper : settle + (cascade+measured)*tper}

* INPUT PATTERNS
* Degrees of lag at the first stage's inputs. 0 is the plain seed (true on 7, 0, 1, 2, complement on 3 to 6).
* 1 adds 15 degrees alternating between neighbours, the mark of the 135-degree sequence, and 15 degrees of the
* leading sequence. 2 and 3 are the lagging pattern with node 3 early or late by 30 degrees. 4 and 5 are the
* plain seed, stopped. 4 leaves every source low, so neither phase of the bias is on. 5 leaves the true sources
* and ck high and the complements and ckb low, as a receiver resting at opposite rails leaves its outputs,
* with phase1 held on. Its true sources start high and run half a period late, so they end high.
.param seed={pattern==0 || stopped}
.param alt={pattern==1 ? 15 : 0} lead={pattern==1 ? 15 : 0}
.param single={pattern==2 ? -30 : pattern==3 ? 30 : 0}
.param ph0={seed ? 0 : 0 + alt}
.param ph1={seed ? 0 : 45 - alt + lead}
.param ph2={seed ? 0 : 90 + alt}
.param ph3={seed ? 180 : 135 - alt - lead + single}
.param ph4={seed ? 180 : 180 + alt}
.param ph5={seed ? 180 : 225 - alt + lead}
.param ph6={seed ? 180 : 270 + alt}
.param ph7={seed ? 0 : 315 - alt - lead}
.param cycles={stopped ? count : 1000}

* SUPPLIES
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}

* SOURCES
vs0 p0 0 pulse({held*vdd} {(1-held)*vdd} {(1 + ph0/360 + held/2)*tper} {tedge} {tedge} {tper/2-tedge} {tper} {cycles})
vs1 p1 0 pulse({held*vdd} {(1-held)*vdd} {(1 + ph1/360 + held/2)*tper} {tedge} {tedge} {tper/2-tedge} {tper} {cycles})
vs2 p2 0 pulse({held*vdd} {(1-held)*vdd} {(1 + ph2/360 + held/2)*tper} {tedge} {tedge} {tper/2-tedge} {tper} {cycles})
vs3 p3 0 pulse(0 {vdd} {(1 + ph3/360)*tper} {tedge} {tedge} {tper/2-tedge} {tper} {cycles})
vs4 p4 0 pulse(0 {vdd} {(1 + ph4/360)*tper} {tedge} {tedge} {tper/2-tedge} {tper} {cycles})
vs5 p5 0 pulse(0 {vdd} {(1 + ph5/360)*tper} {tedge} {tedge} {tper/2-tedge} {tper} {cycles})
vs6 p6 0 pulse(0 {vdd} {(1 + ph6/360)*tper} {tedge} {tedge} {tper/2-tedge} {tper} {cycles})
vs7 p7 0 pulse({held*vdd} {(1-held)*vdd} {(1 + ph7/360 + held/2)*tper} {tedge} {tedge} {tper/2-tedge} {tper} {cycles})
xseeds p0 p1 p2 p3 p4 p5 p6 p7 a0 a1 a2 a3 a4 a5 a6 a7 vaux 0 seed_drivers

* BIAS
* Clocked by the plain true and complement, as the receiver clocks it, and stopped with the inputs
vck pck 0 pulse({held*vdd} {(1-held)*vdd} {(1 + held/2)*tper} {tedge} {tedge} {tper/2-tedge} {tper} {cycles})
vckb pckb 0 pulse(0 {vdd} {1.5*tper} {tedge} {tedge} {tper/2-tedge} {tper} {cycles})
xck pck ck vaux 0 seed_chain
xckb pckb ckb vaux 0 seed_chain
xbias ck ckb vbn vbp vaux 0 octave_bias

* STAGES
* The fourth stage loads the third as the cascade does.
xs1 a0 a1 a2 a3 a4 a5 a6 a7 s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 vbn vbp vdd 0 octave_stage
xs2 s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 vbn vbp vdd 0 octave_stage
xs3 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 s3_0 s3_1 s3_2 s3_3 s3_4 s3_5 s3_6 s3_7 vbn vbp vdd 0 octave_stage
xs4 s3_0 s3_1 s3_2 s3_3 s3_4 s3_5 s3_6 s3_7 s4_0 s4_1 s4_2 s4_3 s4_4 s4_5 s4_6 s4_7 vbn vbp vaux 0 octave_stage
xw1 s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 0 octave_node_wires
xw2 s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 0 octave_node_wires
xw3 s3_0 s3_1 s3_2 s3_3 s3_4 s3_5 s3_6 s3_7 0 octave_node_wires
xw4 s4_0 s4_1 s4_2 s4_3 s4_4 s4_5 s4_6 s4_7 0 octave_node_wires

* Every node starts from the level that the static first input gives it, so the operating point does not have
* to resolve the ring's latch.
.nodeset v(s1_0)={vdd} v(s1_1)={vdd} v(s1_2)={vdd} v(s1_3)={vdd} v(s1_4)={vdd} v(s1_5)={vdd} v(s1_6)={vdd} v(s1_7)={vdd}
.nodeset v(s2_0)=0 v(s2_1)=0 v(s2_2)=0 v(s2_3)=0 v(s2_4)=0 v(s2_5)=0 v(s2_6)=0 v(s2_7)=0
.nodeset v(s3_0)={vdd} v(s3_1)={vdd} v(s3_2)={vdd} v(s3_3)={vdd} v(s3_4)={vdd} v(s3_5)={vdd} v(s3_6)={vdd} v(s3_7)={vdd}
.nodeset v(s4_0)=0 v(s4_1)=0 v(s4_2)=0 v(s4_3)=0 v(s4_4)=0 v(s4_5)=0 v(s4_6)=0 v(s4_7)=0

* Steps of at most a 150th of a period at a relative tolerance of 1e-3 (the configuration's 1e-4 elsewhere) take
* 40 percent off the run against a 300th at 1e-4. The decay moves by at most 0.003 and the swing by at most 0.05
* points (tt at 470 and 860 MHz, ss_cold at 860 MHz and ff_cold at 470 MHz, patterns 0 and 1). A 100th moved the
* decay at ff_cold, 470 MHz, pattern 1 by 0.02.
.options reltol=1e-3
.tran {tper/150} {tstop} {tstop-(measured+0.5)*tper} {tper/150}
.save v(s1_0) v(s1_1) v(s1_2) v(s1_3) v(s1_4) v(s1_5) v(s1_6) v(s1_7) v(s2_0) v(s2_1) v(s2_2) v(s2_3) v(s2_4) v(s2_5) v(s2_6) v(s2_7) v(s3_0) v(s3_1) v(s3_2) v(s3_3) v(s3_4) v(s3_5) v(s3_6) v(s3_7)

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
run
wrdata transfer.txt v(s1_0) v(s1_1) v(s1_2) v(s1_3) v(s1_4) v(s1_5) v(s1_6) v(s1_7) v(s2_0) v(s2_1) v(s2_2) v(s2_3) v(s2_4) v(s2_5) v(s2_6) v(s2_7) v(s3_0) v(s3_1) v(s3_2) v(s3_3) v(s3_4) v(s3_5) v(s3_6) v(s3_7)
.endc

.end
