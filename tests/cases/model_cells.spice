.subckt octave_cascade in0 out0 vbn vbp vdd vss
.ends octave_cascade
.subckt octave_invl in out vbn vbp vdd vss
.ends octave_invl
.subckt octave_invr in out vbn vbp vdd vss
.ends octave_invr
.subckt octave_invc in out vbn vbp vdd vss
.ends octave_invc
.subckt octave_seed in out vdd vss
.ends octave_seed
.subckt octave_drv in out vdd vss
.ends octave_drv
.subckt octave_rxamp gate fb outp outn vdd vss
.ends octave_rxamp
.subckt octave_rxbias in gate fb vss
.ends octave_rxbias
.subckt octave_bias ck ckb vbn vbp vdd vss
.ends octave_bias
