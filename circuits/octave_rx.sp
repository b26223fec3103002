.include octave_rxbias.sp
.include octave_rxamp.sp

.subckt octave_rx in outp outn vdd vss
xbias in gate fb vss octave_rxbias
xamp gate fb outp outn vdd vss octave_rxamp
.ends octave_rx
