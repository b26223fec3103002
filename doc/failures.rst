Design failures
===============

Each entry gives what failed, the cause and the fix. Figures are schematic, from ``signoff sim`` runs of
the named bench or from scratch transient runs of the cascade alone (eight ideal pulse seeds through
two-inverter chains, the seed pattern of the plan, tt, 1.2 V, 27 C) where so marked.

Corrector cascade
-----------------

**The ring fed from node i+1 picks the 135-degree sequence.**
With the ring inverter into node i fed from node i+1 and two octave_invs from node i+4, the cascade ended
76 to 123 degrees from equal spacing after seven stages (cascade_select, tt, 470 and 860 MHz, three seed
cases) and outputs_ok was 0. A split into modes showed the lagging sequence falling from 0.67 to 0.28 over
seven stages while a 135-degree sequence grew from 0.29 to 0.80.
Cause: an inverter from node i+1 injects a copy of node i-3, so the ring behaves as an eight-hop ring with
hops of three nodes. Its own preferred pattern has 45 degrees per hop, which is 135 degrees between
neighbouring nodes. In the linear model of the paper's Section II this is the mode with the fastest growth
(``python3 -m octave.selection``), and a steady-state comparison of driven gains hides it.
Fix: the ring inverter into node i is fed from node i+3, the complement of the leading neighbour i-1.
The preferred pattern is then 45 degrees between neighbours in the lagging direction.

**Fast nodes leave most of the seed error in place.**
With the ring from i+3 and 0.13 um devices the error still read 40 degrees at 860 MHz and 52 degrees at
470 MHz after seven stages (cascade alone). Each stage removed a nearly fixed 3 to 4 degrees.
Cause: the ring inverter can only move an edge while the node is in transition, and 0.13 um inverters
switch a node in a few percent of the period.
Fix: 0.33 um channels in octave_invl and octave_invs, and three octave_invs in the complement coupling,
which cancel most of the drive of octave_invl early in a transition.

**Duty cycle of 42 % on every node.**
At 0.39 um the 2:1 p/n ratio left the trip point at 0.53 V, and every node ran at 42 to 44 % duty
(cascade alone, 860 MHz). The whole IP showed 40 to 61 % at its outputs.
Cause: at long channel length the pmos loses more drive than the nmos.
Fix: a 3.7:1 p/n ratio at 0.33 um, which puts the trip point at 0.58 V. Nodes then run at 48.6 to 49.4 %.

**Strong coupling makes the stage ring unstable.**
Four or five complement inverters at 0.39 um, or three at 0.42 um and above, held the pairs as a latch at
860 MHz, and the nodes from stage 3 on toggled about once in four periods. Balanced 4:1 devices at 0.39 um
with three complement inverters broke the complementary timing of the pairs from stage 5 on (duty 33 to
66 %). Cause: the ring and the latch oscillate by themselves once they outweigh octave_invl.
Fix: no more than three complement inverters, and 0.33 um channels. These stayed locked at 860 MHz at ss,
1.08 V, -20 C on the cascade alone (5.8 degrees), though not in the whole IP (below).

**The correction weakens at the low end of the band.** Not fixed, see the attempts below.

**The cascade stops at 860 MHz at 1.08 V.** At ss_hot, ss_cold, sf_low and fs_low no output toggles. At
ss_cold, the one corner probed inside, the node swing shrinks from stage to stage (0.76 V at stage 3 and
nothing from stage 5 on).
Cause: 0.33 um channels and three complement inverters per node make the nodes too slow for 860 MHz at
low supply. Not fixed: a faster stage (0.26 um, tried at tt only) leaves 31 degrees of error at
470 MHz on the cascade alone, which would lose function_typ.

Attempts on phase_typ
---------------------

The specification's limit is 1.5 degrees at 470 and 860 MHz at tt. Each attempt below was simulated, and
none meets it. The row stays pending.

1. Ring from node i+1 with two complement inverters, 0.13 um devices (the plan's stage). 120 degrees at
   860 MHz and 76 degrees at 470 MHz on the cascade alone. Wrong sequence, as above.
2. Ring from node i+3, one or two complement inverters, 0.13 um devices. 40 degrees at 860 MHz and
   52 degrees at 470 MHz on the cascade alone.
3. Ring from node i+3, channel length 0.26 to 0.6 um, complement weight 0 to 5, wire load 4 to 80 fF,
   and p/n ratios of 2:1 and 3.7:1 to 4.4:1, about 80 transient runs of the cascade alone. The best
   stable points were 2.3 degrees at 860 MHz with 11.6 degrees at 470 MHz (0.39 um, 2:1, duty 42 %),
   and 3.8 degrees at 860 MHz with 18.2 degrees at 470 MHz (0.33 um, 3.7:1, the chosen stage). Every
   stage that corrects well at 470 MHz loses lock at 860 MHz, because the correction is strongest just
   below the frequency at which the stage ring stops following its input, and the band is an octave wide.

The whole IP at tt reads the figures in the README, from ``make typ``.

Receiver
--------

**No gain to outp at tt.** The 0.5u/1u gain inverter tripped at another voltage than the 2u/4u fingers of
the input inverter, so with no input the chain sat at a rail. Fix: every inverter of octave_rxamp is built
from the same 0.5u/1u finger pair.

**First-stage gain of 3.27 at ss_cold, under the plan's 4.** The rppd model puts its parasitic capacitance
at its two ends, so one 400 um instance put half of it on fb. A 100 kOhm value also loaded the first
inverter, whose output resistance is high below threshold at ss and -20 C. Fix: 210 kOhm as eight 50 um
stripes in series. The gain is 5.06 (rx_gain, ss_cold).

**High-pass corner at 90 MHz.** The Miller gain of the first inverter (about 17) divides the feedback
resistance seen at the gate. Fix: 210 kOhm, which gives 20 to 29 MHz over the corners.

**Edge skew of -10.6 ps between outp and outn at ss_cold.** The pmos of the transmission gate in the true
path passed rising edges too slowly. Fix: 3u instead of 2u. The skew is within 3.2 ps at every corner.

Output driver
-------------

**Duty cycle of 51.4 % at sf.** The mixer gate holds its channel charge above vdd/2, which delays the
falling edge. Fix: an output nmos wider than half the pmos (6.4u against 10u).

**Phase sigma of 0.71 degrees with two stages.** The nmos of the first stage set the phase edge, and the
kit draws one length mismatch for each instance whatever its width. Fix: three stages, so the phase edge
starts from the first stage's pmos, and every device split into repeated instances. The driver alone
read 0.47 degrees (100 scratch samples at 860 MHz, first stage at 0.13 um), still over its 0.4-degree
share. The first stage now copies octave_invl at 0.33 um, and its mismatch has not been simulated again.

Benches
-------

**Static outputs after a supply ramp.** The first lo_startup run stopped at 80 ns and showed static outputs.
Likely cause, not examined further: with every node at 0 V the receiver's gate charges to its trip point
through the 210 kOhm feedback resistor. Fix: the run lasts 300 ns, and all eight outputs then toggle in
order.

**A negative delay in seed_drv at ss.** The input edges sat at T/4 and 3T/4, so a slow falling edge landed
after the start of the measured period. Fix: input edges at the start and the middle of each period.
