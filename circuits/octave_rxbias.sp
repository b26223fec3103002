.subckt octave_rxbias in gate fb vss

* INPUT COUPLING
* The top plate (PLUS) faces the gate, so the larger bottom-plate parasitic loads the 50-ohm input
* instead of dividing the signal at the high-impedance gate.
xcouple gate in cap_cmim w=16u l=16u      ; 0.39 pF, several times the gate with its Miller part
xbottom in vss cparasitic c=10f           ; Metal5 bottom plate to substrate, estimated and rounded up

* FEEDBACK RESISTOR
* 210 kOhm in eight 50 um stripes, as the folded resistor is drawn. The model lumps each stripe's
* capacitance at its ends, so one long instance would put half of it on fb and cost first-stage gain.
* The first inverter's Miller gain lowers the resistance seen at the gate about 17 times, so the
* high-pass corner is set near 25 MHz by this value and not by its plain RC.
xfeedback1 fb feedback1 vss rppd w=0.5u l=50u
xfeedback2 feedback1 feedback2 vss rppd w=0.5u l=50u
xfeedback3 feedback2 feedback3 vss rppd w=0.5u l=50u
xfeedback4 feedback3 feedback4 vss rppd w=0.5u l=50u
xfeedback5 feedback4 feedback5 vss rppd w=0.5u l=50u
xfeedback6 feedback5 feedback6 vss rppd w=0.5u l=50u
xfeedback7 feedback6 feedback7 vss rppd w=0.5u l=50u
xfeedback8 feedback7 gate vss rppd w=0.5u l=50u

.ends octave_rxbias
