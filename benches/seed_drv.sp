Seed and output driver edges, duty cycle and current

.param fin=860e6 vdd=1.2
.include ../circuits/octave_seed.sp
.include ../circuits/octave_drv.sp
.include ../circuits/octave_invl.sp

* SUPPLIES
vseed vdd_seed 0 {vdd}
vdrv vdd_drv 0 {vdd}
vsource vdd_source 0 {vdd}
vmid mid 0 {vdd/2}

* LIMIT BIAS
* octave_invl drives the driver's input as the last corrector node does, from a bench current at its tt value
.param iunit={32u*(fin/860e6)*(vdd/1.2)}
ibiasn vdd_source vbn {10*iunit}
xdiodn vbn vbn 0 0 sg13_lv_nmos w=1u l=0.5u ng=2 m=10
ibiasp vbp 0 {10*iunit}
xdiodp vbp vbp vdd_source vdd_source sg13_lv_pmos w=2u l=0.5u ng=2 m=10

* INPUT EDGES
* Input edges fall at the start and the middle of each period, so every output edge lands
* in the period of its input edge while the delay stays under half a period.
vpulse edge 0 pulse(0 {vdd} 0 60p 60p {0.5/fin-60p} {1/fin})
xsn seed_in edge 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xsp seed_in edge vdd_source vdd_source sg13_lv_pmos w=1u l=0.13u ng=1
xnodedrive edge drv_in vbn vbp vdd_source 0 octave_invl
xdw drv_in 0 cparasitic c=8f

* SEED AND ITS CASCADE INPUT
xseed seed_in seed_out vdd_seed 0 octave_seed
xsw seed_out 0 cparasitic c=8f
xload seed_out node vbn vbp vdd_source 0 octave_invl
xnode node 0 cparasitic c=45f

* DRIVER AND MIXER SWITCH
xdrv drv_in drv_out vdd_drv 0 octave_drv
xwc drv_out 0 cparasitic c=30f
xwr drv_out gate Rparasitic r=40
xmix mid gate mid 0 sg13_lv_nmos w=20u l=0.13u ng=10

.save v(seed_in) v(seed_out) v(drv_in) v(drv_out) i(vseed) i(vdrv)
.tran 0.5p {5/fin}

* EDGES OF THE MEASURED PERIOD
.meas tran seed_in_rise when v(seed_in)={vdd/2} rise=1 td={3/fin}
.meas tran seed_in_fall when v(seed_in)={vdd/2} fall=1 td={3/fin}
.meas tran seed_out_rise when v(seed_out)={vdd/2} rise=1 td={3/fin}
.meas tran seed_out_fall when v(seed_out)={vdd/2} fall=1 td={3/fin}
.meas tran drv_in_rise when v(drv_in)={vdd/2} rise=1 td={3/fin}
.meas tran drv_in_fall when v(drv_in)={vdd/2} fall=1 td={3/fin}
.meas tran drv_out_rise when v(drv_out)={vdd/2} rise=1 td={3/fin}
.meas tran drv_out_fall when v(drv_out)={vdd/2} fall=1 td={3/fin}
.meas tran drv_out_10 when v(drv_out)={0.1*vdd} rise=1 td={3/fin}
.meas tran drv_out_90 when v(drv_out)={0.9*vdd} rise=1 td={3/fin}

* DELAYS AND DUTY CYCLE
* The seed follows its input and the driver inverts it. Duty is taken from the delays of the
* two output edges, so it is the one that a 50 % input would give.
.meas tran seed_delay_ps param='0.5e12*(seed_out_rise-seed_in_rise+seed_out_fall-seed_in_fall)'
.meas tran seed_duty_pct param='50+100*fin*(seed_out_fall-seed_in_fall-seed_out_rise+seed_in_rise)'
.meas tran drv_delay_rise_ps param='1e12*(drv_out_rise-drv_in_fall)'
.meas tran drv_delay_fall_ps param='1e12*(drv_out_fall-drv_in_rise)'
.meas tran drv_duty_pct param='50+100*fin*(drv_out_fall-drv_in_rise-drv_out_rise+drv_in_fall)'
.meas tran drv_out_rise_ps param='1e12*(drv_out_90-drv_out_10)'

* SUPPLY CURRENT
.meas tran seed_current avg i(vseed) from={3/fin} to={5/fin}
.meas tran drv_current avg i(vdrv) from={3/fin} to={5/fin}
.meas tran seed_ma param='-1e3*seed_current'
.meas tran drv_ma param='-1e3*drv_current'

.end
