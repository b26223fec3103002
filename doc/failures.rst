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

**The correction weakens at the low end of the band.** Each first-cut stage corrected well only while its
own speed matched the input's period, and a fixed stage's speed spreads about four times over band and
corners. Fixed by current limiting from the tracking bias, below.

**The cascade stops at 860 MHz at 1.08 V.** The first cut's nodes were too slow for 860 MHz at low supply.
Fixed by the same change: the stage's current follows the period.

First-cut attempts on phase_typ
-------------------------------

The first cut's limit was missed in three recorded attempts, kept here as they were run.

1. Ring from node i+1 with two complement inverters, 0.13 um devices (the plan's stage). 120 degrees at
   860 MHz and 76 degrees at 470 MHz on the cascade alone. Wrong sequence, as above.
2. Ring from node i+3, one or two complement inverters, 0.13 um devices. 40 degrees at 860 MHz and
   52 degrees at 470 MHz on the cascade alone.
3. Ring from node i+3, channel length 0.26 to 0.6 um, complement weight 0 to 5, wire load 4 to 80 fF,
   and p/n ratios of 2:1 and 3.7:1 to 4.4:1, about 80 transient runs of the cascade alone. The best
   stable points were 2.3 degrees at 860 MHz with 11.6 degrees at 470 MHz, and 3.8 degrees at 860 MHz
   with 18.2 degrees at 470 MHz.

Tracking corrector
------------------

Figures in this section are schematic, from scratch transient runs of three stages and a load stage fed with
error patterns through seed chains (the stage bench before it took octave_bias, with a bench current of
I_unit fin/860 MHz vdd/1.2 V into unit diodes), or from whole-IP runs of the lo bench, as named.

**Long limit devices vote instead of averaging.** With 2 um by 1 um limit units the plain seed's error decayed
by 0.61 to 0.85 a stage at tt, ff_cold and ss_hot, against 0.36 to 0.42 with 1 um by 0.5 um units at the
same current. Cause: a stiff limit gives the node the same current far from its rail as near it, so the
ring's edge changes the slope less. Fix: 0.5 um limits, whose extra current away from the rail is what lets
the ring average.

**Mismatch of about 1 degree a stage.** With 0.13 um switches and 0.5 um limits the third stage's rms phase
read 0.93 degrees over eight seeds (tt, 860 MHz); switch mismatch alone gave 0.66 and limit mismatch alone
0.61. Larger switches (twice the width, or twice the length) slowed the stage and moved it out of its
window at ss_hot. Not reduced further: the whole-IP mismatch row is judged in signoff run.

**A dead band at 1.08 V.** At ss_cold a 1.5 um switch passes the 100 uA limit of octave_invl only above
0.89 V of gate drive, so at the slow corners the switches, not the limits, set the start of each ramp and the
stage's delay grew to 77 degrees at 860 MHz against 46 degrees at tt, 470 MHz. Switches two and three times
wider added node load and made it slower still. Fix: a heavier ring (2.5 units against octave_invl's 3), which
took the plain seed's decay at ss_hot, 860 MHz from 0.47 to 0.34, and the bias's C_sc centred between the
window's ends.

**No complement, or a full-unit complement.** Without the complement the 135-degree mode decayed by only 0.87
a stage at tt, 470 MHz. A complement of one unit on a ring of two held the pairs as a latch (the plain seed
grew by 1.01 at tt, 470 MHz). Fix: half a unit.

**The last stage ran slow.** The driver's first stage still copied the first cut's 0.33 um octave_invl, 2.4
times the gate area of a stage input, and with 8 fF of wire the last stage ran 20 degrees slower than the
others and raised the error from 7.5 to 11 degrees at ss_hot, 860 MHz (whole IP). Fix: the driver's first
stage takes octave_invl's switch devices, and the drivers abut the cascade (4 fF).

**Half-unit cells are not half.** A complement inverter made by halving the unit's widths carried 0.46 to
0.51 of a unit in its nmos and 0.52 to 0.53 in its pmos over the corners (probe of gates on a unit diode).
Fix: every limit is built from 0.5 um and 1 um fingers, one for octave_invc, two for a unit, five for the
ring and six for octave_invl.

**The ring and complement match octave_invl.** With their weights summing to octave_invl's, a stage with its
bias held and its inputs stopped leaves its nodes 0.3 V from the rail, and the next stage then toggled. With
octave_bias the current falls to zero when the input stops, and while running, early and late single-node
errors both decay (rows stage_decay_typ and stage_decay_corners).

**The cascade runs free while the bias decays after a stop.** At ss_cold, 860 MHz the stage bench with its
inputs and bias clock stopped (pattern 4) counted one edge in its last four periods (row stage_stopped, signoff
run). Scratch runs of the same bench to 100 ns at tt and ss_cold, 860 MHz, saving the rails and every node,
showed more: after the last input edge, stages 2 and 3 went on turning as a ring for 15 to 25 ns, until the
bias had died. At tt this ended before the row's window, so the row read 0 there. Cause: with every
first-stage input held, each node sees equal inputs and its octave_invl ties with its ring and complement
(3 units against 3). After the stop the rails decayed through their own diodes over about 30 ns, at ss_cold
vbn from 0.67 V to 0.03 V and vbp from 0.31 V to 1.07 V, not in step, so one polarity outweighed the other and
the ring ran on it.
First try, not kept: a heavier octave_invl, seven limit fingers against six (3.5 units against 3). The stage
bench then read 3 edges at ss_cold and 4 at ss_hot, 860 MHz, since the rails' imbalance during the decay
outgrows a 17 % margin, and the decay at tt, 470 MHz rose to 0.59 to 0.67 (signoff sim, tt, ss_cold, ss_hot
and ff_cold).
Fix: a stop detector in octave_bias. Each phase empties a node, quiet, in every half-period; once both stay
off, a 2 uA copy of the bias diode charges quiet past vdd/2 about 2 ns after the last input edge, and both
rails are pulled off at once: vbn falls under 50 mV 1.1 to 1.5 ns later and vbp comes within 50 mV of vdd 2.5
to 3.6 ns later. The same 100 ns runs then show the last node edge 3 to 4 ns after the last input edge, which
is the last input edges passing through the three stages, and none after it.
While the input runs the detector only loads each phase with one small gate: the bias bench's tracking moved
by at most 0.09 points of percent and its settling by at most 0.03 ns (tt, ss_cold, sf_low, ff_cold, 470 and
860 MHz, signoff sim).

**The stop detector missed a receiver at rest.** The detector above pulled the rails off only when both
phases stayed off, but a receiver with no input rests at opposite rails with one phase on (design review,
R-17). The bias bench's own receiver does so as well, with outp low at tt and ff_cold and high at ss_cold.
After such a stop at tt, 470 MHz the units still carried 14.0 uA (nmos) and 18.0 uA (pmos) 4 ns later, and
the pmos unit 5.9 uA after 20 ns (scratch run of the bias bench, schematic). Cause: both phases emptied one
node, which the held phase kept empty.
Fix: each phase empties a node of its own, charged by a 1 uA copy of the bias diode (1 um by 2 um), and a NOR
of the two nodes pulls both rails off when either trips. Each phase still carries one 0.5 um gate. Scratch
runs of the bias bench at 470 MHz with the detector's nodes saved (schematic) give the margin below. The
timeout is taken from the held-off phase's last edge to the fall of clocked.

.. list-table::
   :header-rows: 1

   * - Corner
     - Longest off time while running (ns)
     - Node peak while running (V)
     - Lowest clocked while running (V)
     - Timeout (ns)
   * - tt
     - 1.14
     - 0.26
     - 1.171
     - 3.65
   * - ss_cold
     - 1.18
     - 0.21
     - 1.058
     - 4.65
   * - ss_hot
     - 1.19
     - 0.22
     - 1.058
     - 4.34
   * - ff_cold
     - 1.13
     - 0.33
     - 1.284
     - 3.04
   * - fs_low
     - 1.19
     - 0.24
     - 1.054
     - 3.56
   * - sf_low
     - 1.19
     - 0.24
     - 1.058
     - tripped while the receiver settled

First try, not kept: the 2 uA copy (1 um by 1 um) on each node tripped 1.6 ns after the phase's last edge at
ff_cold, 470 MHz, but while running its node reached 0.65 V and clocked fell to 1.24 V of 1.32 V, too near
the trip.
With the 4 um pull-up on vbp, driven from clocked, the pmos unit still carried 0.060 uA at tt, 860 MHz and
0.259 uA at ss_cold, 470 MHz 8 to 10 ns after the last input edge, over the 0.05 uA of bias_no_input (bias,
signoff sim). Fix: a 16 um pull-up driven by an inverter of its own, and a 4 um pull-down on vbn. The bias
bench then reads at most 0.0044 uA in that window (ss_hot, 860 MHz, held phase) at tt, ss_cold, ss_hot and
ff_cold, 470 and 860 MHz (signoff sim). The tracking, ripple, settling and power of those runs are in the
design review (R-17). Against the detector before it, tracking moved by at most 0.02 points of percent, and
settling grew by 0.8 ns at tt, 860 MHz (31.08 to 31.88 ns) and by 1.2 ns at ss_hot, 470 MHz (53.97 to 55.20
ns, the slowest point), with the receiver now starting from rest at opposite rails (bias, signoff sim).

**The cascade runs on while the detector times out.** With the input stopped after the bias has settled,
and node edges counted from the last input edge plus three stage delays (one period) for 30 ns,
stage_stopped counts 0 to 27 edges (stage_transfer, tt, ss_cold and ff_cold, 470 and 860 MHz, patterns 4
and 5, signoff sim, schematic). The last node edge comes up to 4.4 ns into that window (ss_cold, 860 MHz,
phase1 held) and never later. Cause: with its inputs held and the rails still on, every stage's octave_invl
ties with its ring and complement, so the ring runs at about the input's frequency until the detector has
pulled the rails off. The detector cannot trip sooner than a phase's off time at 470 MHz (up to 1.19 ns),
and it trips 2.0 to 4.7 ns after the last input edge on this bench. With the stop held with phase1 on, the
cascade stops cleanly at 470 MHz at all three corners and at ff_cold, 860 MHz.
Not fixed. A stage that stops when its inputs hold needs octave_invl to outweigh its ring, which was tried
above (3.5 units) and cost decay. The row stays pending with these figures.

**C_sc of 50 fF ran the stage too fast at 470 MHz.** The whole IP read 1.66 degrees at tt and 1.81 at
ff_cold at 470 MHz, over the 1.5-degree limit at tt, with 1.0 and 0.9 degrees at ss_hot and ss_cold at
860 MHz. With 45 fF the ends swapped (0.94 and 0.89 against 1.42 and 1.55). Fix: 47 fF, which read 1.16 to
1.18 degrees at all four points.

**45 fF fails the slow crossing.** With 47 fF the worst points of phase_corners lie at the skewed corners at
470 MHz and 0.2 Vpp (sf_high 2.30 and sf_low 2.01 degrees, signoff run), and 45 fF brings them to 1.93 and
1.41, tt at 470 MHz to 0.95 and the stage bench at tt, 470 MHz to 0.54 (signoff sim, with the stop
detector). But at ss, 1.08 V, -20 C with rppd and cap_cmim at bcs, a crossing outside the corner set, the
whole IP at 860 MHz then reads 3.53 and 3.37 degrees at 0.2 and 1.0 Vpp, over the 3 of phase_corners, with
the last stage swinging 89.3 % of vdd, under 90. 46 fF reads 2.33 to 2.47 degrees and 90.6 %, and 47 fF 1.76
to 1.87 degrees and 91.8 % (lo, signoff sim). Cause: the smaller capacitor of the bcs corner takes the
current down with it, while the slow cold transistors already leave the stage at the slow end of its window.
Not changed: 47 fF stays, the only one of the three that holds the locked rows at that crossing.

Attempts on stage_decay_typ
---------------------------

The stage bench's own limit is 0.55 a stage at tt. At 470 MHz the stage runs fast against the period, and the
late node and the alternating and leading content decay least. Each attempt below was simulated.

1. Ring of two units and a complement of half a unit, a bench current of 28 to 36 uA a unit at 860 MHz:
   the plain seed decayed by 0.29 to 0.55 at 470 MHz as the current rose, and the whole IP at ss_hot and
   ss_cold, 860 MHz read 2.76 and 4.86 degrees at the current that kept 470 MHz at 1.76 degrees.
2. Ring of 2.5 units (the chosen stage) with 2.4 and 2.5 units tried: the 135-degree mode decayed by 0.51
   to 0.66 at tt, 470 MHz on a bench current, whatever the ring's weight.
3. The same stage on octave_bias with C_sc of 45, 47 and 50 fF (whole IP): 47 fF balances the four points
   above at 1.16 to 1.18 degrees, and its stage bench reads 0.49 to 0.56 at tt, 470 MHz.
4. An octave_invl of seven limit fingers (3.5 units), tried against the running-free fault above: 0.59 to
   0.67 at tt, 470 MHz, worse.
5. C_sc of 45 fF with the stop detector: 0.45 to 0.54 at tt, 470 MHz and 0.36 to 0.49 at 860 MHz, and 0.28 to
   0.54 at ss_hot, ss_cold and ff_cold (stage_transfer, signoff sim), which meets the row, but the whole IP
   then fails phase_corners at the slow crossing (above).

The row stayed pending with its best figure at 47 fF. The stage resized for the drawn cascade (Drawn cascade,
below) meets it: 0.27 to 0.51 at tt over both frequencies and the four patterns (signoff run).

Attempts on cascade_selection_phase
-----------------------------------

The cascade alone, from the plan's seed and two spoiled seeds, is held to the design target of 0.5 degrees
at tt. 470 MHz misses with every C_sc tried (cascade_select, tt, signoff sim):

1. 47 fF: 0.52 to 0.81 degrees at 470 MHz, 0.22 to 0.31 at 860 MHz (signoff run).
2. 50 fF: 0.81 to 1.21 degrees at 470 MHz, 0.37 to 0.54 at 860 MHz.
3. 45 fF: 0.39 to 0.63 degrees at 470 MHz, 0.10 to 0.40 at 860 MHz, and the slow crossing fails (above).

The stage runs fast against the period at 470 MHz, and the C_sc that would slow it there takes the slow end
out of its window. The row stays pending with its figure at 47 fF; all eight outputs are in place from every
seed (row cascade_selection).

Tracking bias
-------------

Figures are schematic, from the bias and bias_loop benches at the corners named.

**Amplifier output ceiling.** A five-transistor amplifier with a pmos pair cannot lift the follower's gate above
x plus the pair's source-gate voltage, so x sat 15 to 30 mV low with a loop gain of 7. Fix: a two-stage
amplifier.

**Idle instability of the x loop.** The follower's pole scales with its tiny idle current. Fix: the amplifier's
tail copies the sense diode, so its bandwidth scales with the current.

**Start-up overshoot.** Feeding the second stage's load from the sense diode made a positive-feedback path.
Fix: that load uses a fixed bias.

**Phases too short at ss, 860 MHz.** The cross-coupled NOR gates and two inverters took half of each phase,
and the plates ended 10 % short of their charge. Fix: faster gates and uncoupled NOR gates.

**Switch channel charge.** The capacitors drew 11 % (tt) to 18 % (ff_cold) more charge than 2 alpha C vdd f.
Fix: alpha from 0.2 to 0.3, a smaller C_sc and a fill switch twice the dump switch.

**Reference diodes against loads at vdd/2.** Unit nmos loads read 0.97 to 1.07 of the diode, and the pmos pulls
lost up to 12 % at 1.08 V with only 0.2 V across them. Common-gate diodes had no headroom, and long-channel
pulls read 12 % high at ff_cold. Fix: two replica trim loops.

**Trim margin used up at idle.** Channel-length modulation of the copies ate a 12.5 % trim margin and left
about 0.1 uA a unit with no input. Fix: a one-to-one trim and inverter-driven holds, kept weak (1 um by
1 um), since a strong hold delayed start-up by 30 ns.

**Coupled trim loops.** The two trims oscillated together at 110 to 125 MHz. Fix: a lower nmos trim gain, and
capacitors that make the nmos trim faster than the pmos trim.

**Static equal inputs.** ck and ckb held equal and high, or at 0.6 to 0.7 vdd, gave 14 to 118 uA, because the
NOR latch's symmetric state held both phases half on, which also started the operating point with 20 uA
flowing. Fix: the NOR gates are not cross-coupled.

**Start-up is longer than wanted.** The rails settle within 2 % in 19 to 49 ns (bias bench, every corner, 470
and 860 MHz), set by the droop and recovery of x at the slow corners and by the pmos rail slewing about 3 pF.
A faster amplifier loop (phase margin down to 55 degrees) and a larger keep current gained at most 2 ns, and a
fixed amplifier tail current or a pull-down boost on the pmos rail gained at most 6 ns at sf_low, 470 MHz.
Every whole-IP bench waits for it. Whole-IP runs that waited only 20 or 30 ns read 21.6 and 3.4 degrees at
sf_low, 470 MHz, so the wait is not shortened.

**A second state with static inputs at half supply.** With ck and ckb held at 0.5 vdd at ss_cold, the
bias_loop bench read 5.88 uA on a unit, where every other level and corner read under 0.02 uA. The idle
holds came to rest with the rails partly on. Fix: the stop detector (Tracking corrector, above), which holds
both rails off whenever neither phase switches, so at every static level of ck and ckb.

Simulation
----------

**Three inverters into each node cost simulation time.** The ring as two octave_invs and an octave_invc, each
with its own limit pair, made a whole-IP run take 4.5 minutes for 40 ns. Fix: the ring is one inverter of five
half-unit fingers on one limit pair, which is the same circuit with 448 fewer devices in the cascade.

**Operating point fails with the bias.** At ss_cold the operating point of the whole IP ended with a singular
matrix at the receiver's gate node under KLU, and dynamic and true gmin stepping and source stepping all
failed. Fix: rshunt=1e12 in the spice options, 1.2 pA at 1.2 V on every node.

**ss_cold runs six times slower.** A whole-IP run at ss_cold took 519 s against about 100 s at ss_hot, 385 s of
it in factoring the matrix with the default solver. Fix: KLU, which gave the same figures to every printed
digit in 81 s. The project runs no .noise analysis, which KLU breaks.

**CI over 45 minutes.** A run of .ci/run on a clean clone took 2807 s on 8 cores, with the sign-off spec
check at 2557 s; its runs added up to about 337 CPU minutes, 224 of them in 54 whole-IP runs. A step of a 150th
of a period alone gained 8 to 32 % on a lo run, and the stage bench gained nothing from it, since the
tolerance sets its steps. Fix: the lo bench alone runs at a relative tolerance of 1e-3 with steps of a 150th of
a period, which takes a run at tt, 860 MHz from 208 s to 106 s (each timed among six runs at once) and moves the
largest phase error by at most 0.026 degrees at six points. The clean-clone run of .ci/run then took 1741 s,
and 1576 s after the stop detector was added.

**lo_startup took 33 minutes of CI.** Its two 300 ns runs stepped at a hundredth of a period at the
configuration's tolerance of 1e-4. Fix: 200 ns runs at the lo bench's tolerance of 1e-3 (signoff sim,
extracted, ss_hot and ff_cold, 470 and 860 MHz, a hundredth of a period, 2.9 to 6.4 minutes each with two to
four runs at once) showed every output in place from 135 and 139 ns at ss_hot and from 80 and 94 ns at ff_cold
(860 and 470 MHz), judged by octave.measure over the four periods before each time. A 50th of a period found
the order at the same 135 ns at ss_hot, 860 MHz and moved the largest phase error at 160 ns by 0.12 degrees,
in 179 s against 274 s. The bench now stops at 160 ns, steps at a 50th of a period and keeps only the last
four and a half periods of the eight outputs and the supply current.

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

Drawn cascade
-------------

Figures in this section come from Magic's extraction of layout/octave_cascade.tcl (signoff extract, fingers
merged by make pex) and from scratch ``signoff sim`` runs of the lo bench with that netlist in place of the
schematic cascade, as named.

**The node wiring is twice the estimate.** The schematic carried 12 fF of wire on each node (one 42 um track
between shields). The drawn stage, before its devices were widened, reads 23.6 fF on every node of a middle stage (23.60 to 23.65 fF) and 20.4 fF
on the output tracks, of which 8.5 fF is to vss and the rest couples to other nodes and to the inverters'
inner nodes. Cause: the estimate left out the three full-height stubs of each node in its bus and the wiring
inside the slice. Other floorplans read more: a 6.45 um slice with one row for each device kind 30.7 fF, a
4.2 um slice in four levels 31.5 to 34.3 fF over two versions (its Metal3 links cost more than the shorter track saved), the final
folded 4.6 um slice 26.35 fF with tracks 0.42 um from their shields and 36.5 fF at 0.21 um. Kept: the folded
slice with tracks 0.8 um from their shields.

**The corrector stops on the extracted cascade.** With the stage as sized for 12 fF (C_sc of 47 fF), the whole
IP on the first extraction (34.3 fF a node) gave no ordered output at tt, 860 MHz (phase error 129 degrees,
outputs_ok 0) and no rising edge on lo0 at 470 MHz. Grounding every coupling capacitor gave the same, and
12 fF to ground in place of the extracted wiring gave 1.67 degrees, so the load itself, not the coupling, moves
the stage out of its window: the limited current was set for about 30 fF a node and now meets about 50.
On the final drawing (23.6 fF) the fast end
recovers and the slow end does not: at tt, 0.4 Vpp the whole IP reads 0.23 degrees at 470 MHz and 0.93 at
860 MHz, and over 0.2 and 1.0 Vpp ff_cold, ss_cold, ss_hot and sf_low read 0.38 to 0.88 degrees at 470 MHz and
ff_cold 0.44 at 860 MHz, but at 860 MHz ss_hot and ss_cold order at most one output (129 to 154 degrees) and
sf_low three (22.7 degrees at 1.0 Vpp; no rising edge on lo0 at 0.2 Vpp). fs_low, fs_high and sf_high were not
run. The cascade alone (cascade_select, the analog configuration) gives no edge at ss_cold, 860 MHz.

**Attempts at resizing for the extracted load.** Each attempt scaled the widths of the extracted netlist
(limit fingers by L, switch fingers by S, C_sc at 47 fF unless named), at 0.2 Vpp, with the lo deck's
settling raised to 87 ns so that the bias had settled, except where marked (max phase error in degrees):

=========================================  ========  =============  ===========================
Design                                      tt 470    sf_high 470    ss_hot 860
=========================================  ========  =============  ===========================
34.3 fF extraction, C_sc 82 fF              0.93 (1)  not run        not run
34.3 fF, L 1.6                              0.88 (1)  2.55 (2)       outputs static after 75 ns
34.3 fF, L 1.7                              1.33      3.14           outputs static
34.3 fF, L 1.75                             1.55      3.80           outputs static
34.3 fF, L 1.7, S 1.3                       1.00      2.79           12.4
34.3 fF, L 1.9, S 1.3                       1.90      5.00           1.94
34.3 fF, L 1.7, S 1.6                       0.57      1.89           8.66
34.3 fF, L 1.7, S 2.0                       0.35      0.61           19.4
26.35 fF, L 1.8, S 2.0                      2.77      6.62           0.67
26.35 fF, L 2.1, S 2.0                      7.90      13.4           0.75
26.35 fF, L 1.55, S 2.0                     1.18      no op. point   1.06
26.35 fF, L 1.65, S 2.0                     1.75      3.77           0.79
=========================================  ========  =============  ===========================

(1) at 0.4 Vpp and (2) with the deck's own settling. C_sc of 82 fF met the phase rows at tt (0.93 and 0.62
degrees) but took octave_bias to 1.37 mW at 860 MHz (bias bench, tt), over bias_power, so the extra current
must come from the stage's mirror ratio, not from C_sc. Wider limits speed the slow end and slow the fast end;
wider switches do the reverse, since they pass the limited current at 1.08 V but load the node. On the
23.6 fF drawing, L 1.45 with S 2.0 sits between the two ends, and over the other corners it read 0.21 to 0.46
degrees at ff_cold, fs_high and fs_low and 1.86 at sf_low, 860 MHz (0.2 Vpp, same settling).

Fix: limit fingers of 0.72 um (nmos) and 1.44 um (pmos), 1.44 times the bias diodes' fingers, and switch
fingers of 0.5 and 1.0 um, twice the old ones. The slice grows from 17.05 to 19.94 um, and a node of a middle
stage reads 25.21 to 25.26 fF (21.9 fF on the output tracks). Most of the added 1.6 fF couples to the
inverters' own inner nodes beside the longer switch strips. The whole-IP figures on this drawing are in the
design review (Drawn cascade).

**No operating point at the cold corners.** The extracted cascade with wider devices gave "singular matrix"
at a switch's gate and no operating point at ss_cold and sf_high (gmin and source stepping both failed). Cause:
with no input the bias holds every limit device off, so the cascade's nodes hang on leakage alone, which at
-20 C leaves the matrix nearly singular. Fix: rshunt of 1e10 ohm in both configurations' options, at most
0.13 nA on a node against tens of microamps of limited current; the schematic runs are unchanged by it.
With the stop detector that fires on one held phase, the rails are pulled off harder at the operating point,
and mismatch sample 1 of the lo bench (tt, 860 MHz, 0.4 Vpp) found no operating point again, with the matrix
singular at a limit device's inner node and the step failing at the receiver's output (signoff run of
signoff/octave.toml in .ci/run of commit 14acae1). Fix: rshunt of 1e9 ohm in signoff/octave.toml, at most
1.3 nA on a node. All 20 samples then ran: sigma of phi_k 0.87 degrees on average, HR3 and HR5 at least
41.09 and 40.96 dB (signoff sim of lo, tt, 860 MHz, 0.4 Vpp, extracted). The nominal run's max |phi_k| moved
from 0.309 to 0.331 degrees.

**The bias settles later with the heavier rails.** The rails now carry 1.44 times the gate area and the drawn
cascade's 350 fF of wiring, and the bias bench settles in up to 56.7 ns (ss_hot, 470 MHz) against 49.2 ns.
With the lo deck's 37 ns of settling at 860 MHz, the extracted IP read 4.76 and 3.78 degrees at ss_hot and
ss_cold, 0.2 Vpp, against 1.88 and 1.84 with 47 ns. Fix: 47 ns of settling at 860 MHz (60 ns at 470 MHz) in
lo, cascade_select and stage_transfer.

**The cascade stays static from a seed with leading content.** With the resized stage, cascade_select from the
seed that carries 20 degrees of the leading sequence (seedcase 2) leaves every output static at tt, 470 and
860 MHz, on the extracted cascade and on the schematic one with its estimated wire alike, while the plan's
seed and the alternating one give eight outputs within 0.33 degrees. Cause, as far as measured: the wider
switches leave the limit devices more of the headroom, so the limits are harder, and the ring and complement
(five and one fingers) then hold a node against octave_invl (six fingers) instead of being outvoted by its
softer limit. The scaled extraction with switches 1.5 times as wide instead of twice (limits 1.45 times)
selects from that seed (1.07 degrees), but that sizing read 3.27 degrees at sf_high, 470 MHz, over
phase_corners. Not mended yet: the next step is octave_invl's share of the current (fewer ring fingers), which
moves the drawing too.

**The extracted wiring overloads the schematic stage.** Put into octave_node_wires as extracted (16.5 fF to
ground and the couplings to the other nodes), the schematic cascade in the whole IP read 11.4 degrees at tt,
860 MHz, and three outputs out of place at ss_hot, while the extracted cascade reads 0.36 and 2.29 degrees
there. Cause: schematic devices carry the kit's pre-layout estimate (a longer overlap and junctions from the
width), which the extracted devices replace by the layout's own, and the couplings to nodes 135 and 180
degrees away then count twice. Fix: octave_node_wires is 15 fF to ground, the value at which the schematic
cascade reads as the extracted one at ss_hot, 860 MHz, 0.2 Vpp (2.33 degrees; 14 fF reads 1.76, 16 fF 3.16,
12 fF 1.22).

Capacitor corners and seeds
---------------------------

Figures in this section are whole-IP runs of the lo bench on the drawn cascade, extracted and merged by
make pex with its wiring scaled by cap_cpara, from scratch ``signoff sim`` runs at 0.2 Vpp (one run each).
Where the current is scaled, the limit widths of octave_invl, octave_invr and octave_invc were scaled in a
scratch copy of the schematic and of the extraction alike.

**The extraction ignored the capacitance corner.** Magic writes its wiring as plain capacitors, which no
corner moves, while cap_cmim and the kit's cparasitic follow cap_carea and cap_cpara. The stage's speed
against the period is C_sc, a MIM, over the node's wiring, so at the ss corners (both at wcs) the landed
design ran with C_sc 10 % high against its wiring. Fix: make pex writes every wiring capacitor with
``scale={cap_cpara}``. Three corners of signoff/octave.toml put the MIM and the wiring at opposite ends
(ss_cold_mimlow, ss_hot_mimlow and ff_cold_mimhigh). The design as landed then read 137.9 degrees with no
output in order at ss_cold_mimlow, 860 MHz and 1.58 degrees at ff_cold_mimhigh, 470 MHz.

**Seeds at their targets open the slow end.** With ideal pulses at the eight targets in place of the seeds
(60 ps edges), max \|phi_k\| against the stage's current scale s:

=====================================  ========  ========  ========  ========  ========  ========
Point                                   s 1.0     s 1.15    s 1.3     s 1.5     s 1.7     s 2.0
=====================================  ========  ========  ========  ========  ========  ========
ss_cold_mimlow, 860 MHz                 106.3     1.14      0.39      not run   not run   not run
ss_hot_mimlow, 860 MHz                  not run   0.35      0.36      not run   not run   not run
ff_cold_mimhigh, 470 MHz                not run   not run   0.29      0.26      0.22      0.14
=====================================  ========  ========  ========  ========  ========  ========

Seeds at their targets leave the fast end nothing to correct, so these runs bound only the slow end.

**The alike seeds hold no current at both crossings.** With the seeds as built:

=====================================  ========  ========
Point                                   s 1.15    s 1.3
=====================================  ========  ========
ss_cold, 860 MHz                        1.29      0.72
ss_hot, 860 MHz                         not run   0.93
ss_cold_mimlow, 860 MHz                 34.97     1.69
ff_cold, 470 MHz                        not run   2.80
sf_high, 470 MHz                        2.72      6.76
ff_cold_mimhigh, 470 MHz                4.75      10.02
=====================================  ========  ========

The slow crossing needs about 1.3 times the current, the fast one and sf_high at 470 MHz less than 1.15
times. This is the window that tracked seed steps are meant to widen.

**First tracked seeds.** Each seed had a first inverter, three delay cells of two opposite ramps (one bias
unit into a cap_cmim of 2.35 or 5.2 fF, the larger in the cells that step), a sense device against half a
bias unit, finishers that short the limits once the crossing is sensed, a keeper on each sense node, and an
output inverter. The two opposite ramps take the sense threshold out of the step. On a seed bench with the
real octave_bias the worst step error over the eleven corners was 15.0 % (ss_hot and ss_cold, 860 MHz,
rising edges long) and 10.3 to 10.8 % at ff_cold and ff_cold_mimhigh, 470 MHz (short), against the 10 % aimed
at, for 1.6 mW in eight seeds. Without the keepers the worst was 12.3 %, but the whole IP found no operating
point. Earlier forms of the cell read worse: a plain squaring inverter after each ramp gave steps 29 % long
at ss_cold, 860 MHz, because the lv inverter trips near 0.6 V at ss and 1.08 V and switches slowly there,
and 0.3 um switches left the limits in their knee (12 % less current at ss_cold). In the whole IP:

=====================================  ====================  ====================
Point                                   s 1.15                s 1.3
=====================================  ====================  ====================
ss_cold, 860 MHz                        no operating point    no operating point
ss_hot, 860 MHz                         7.90 (duty 28 to 75)  lo3 without an edge
ss_hot_mimlow, 860 MHz                  not run               10.12 (duty 35 to 65)
ff_cold, 470 MHz                        0.51                  1.65
sf_high, 470 MHz                        2.04                  4.38
fs_high, 470 MHz                        not run               0.94
ff_cold_mimhigh, 470 MHz                2.32                  4.01
=====================================  ====================  ====================

The fast end improves, and the slow end fails. Causes, from the seeds saved in these runs:

- A seed's chain delay is over a period, and the rails still drift by about 1 mV/ns at the end of the lo
  bench's 47 ns of settling, the nmos and pmos unit currents moving apart. The seeds with larger steps move
  most and their duty bends (the step-3 seed read 40 to 44 % at ss_hot_mimlow). With 40 ns more settling
  ss_hot_mimlow read 1.15 degrees at s 1.3.
- Steps read about 8 % short on both edges at ff_cold_mimhigh, 470 MHz and up to 12 % long on rising edges at
  ss, 860 MHz. The sense device needs an overdrive past its threshold that scales with the thermal voltage,
  not with vdd, and the MIMs were set at tt with that share included.
- The sense nodes hang on the keeper alone while the bias is off, and at ss_cold the operating point failed.
- Cross-coupled inverters between seeds k and k+4, as large as the seeds' output stage, left ss_hot_mimlow at
  12.7 degrees.

A second round on the seed bench alone found why the rising steps run long at ss, 860 MHz. The sense node's
slow edge (half a bias unit into about 3 fF) gives the sense 0.5 to 0.7 V of hysteresis, so a rising ramp
is sensed only near 0.9 V, where the pmos limit and its switch are in triode (vbp at 0.26 V) and the slope
falls from 5 to 1.3 V/ns. The ramps of the larger capacitors also do not reset within the half-period, so
falling steps come out short and the shortfall grows from cell to cell. Two pmos in series on each sense
node, gated by the next stage's input and by the previous sense node, finish the slow edge without moving
its crossing. With them and larger stepping MIMs (5.3 and 5.4 fF) 20 of the 22 points read within 10 %, but
ss_cold and ss_hot_mimlow at 860 MHz read 12.3 and 15.7 %, for 1.76 mW in eight seeds. Other sense stages
(wider nmos, a pmos sense, an inverter) stopped the seeds at ss_hot, 860 MHz, where the chain runs out of
time. Not tried yet: faster resets that add no ramp capacitance, and a smaller base MIM.

Not kept: the alike seeds stay until a tracked seed holds its steps at every corner, settles with the bias
and starts from no bias (signoff/pending, tracked_seeds).

Behavioural model
-----------------

The model bench fits the Verilog-A cells at its own corner and runs the model IP and the transistor IP (drawn
cascade extracted) side by side. Figures are ``signoff sim`` runs of the model bench, one run each, and
agreement is the difference of the two max \|phi_k\|.

=========================  ===========================  ===========================  ===========================
Point                      First fit                    Stage bench, one lag         Stage bench, three shifts
=========================  ===========================  ===========================  ===========================
tt, 860 MHz, 0.4 Vpp       0.028 (0.282 against 0.310)  0.050 (0.359 against 0.310)  0.110 (0.420 against 0.310)
tt, 470 MHz, 0.4 Vpp       0.94                         0.608 (0.539 against 1.147)  0.642 (0.505 against 1.147)
sf_high, 470 MHz, 0.2 Vpp  not run (2.36 at 0.4 Vpp)    1.124 (1.449 against 2.573)  1.124 (1.449 against 2.573)
=========================  ===========================  ===========================  ===========================

**First fit.** Each cell's DC transfer and output curves, and its capacitances, at 860 MHz's unit current.
The model's nodes switched slower than the transistors' and the cascade corrected too well, about 0.3 of an
error passed on per stage against 0.45 to 0.7, so the 470 MHz error came out small. The 1.08 V corners lost
the phase order in the sweep and the fit failed at ss_hot. The mismatch histogram read a mean sigma of 3.58
degrees against 0.98 on the transistors.

**Stage bench, one lag.** The cells are fitted at the bench's own frequency, and a stage bench then sets
three scales of the corrector drive (pull-up limit, pull-down limit, gm). The bench is one whole stage of
drawn devices between ideal drive edges, with every node loaded by a next-stage octave_invl, and the scales
are chosen so that node 0's crossings, its edges and the share of a 20-degree drive lag that it passes on
match the transistors. This is the fit that stands.

**Stage bench, three shifts.** The share passed on was matched also for a 45-degree lag and a 45-degree lead,
since the seeds start nodes up to 45 degrees off. The shares already agreed within 0.02 with the one-lag fit
(0.756 against 0.763 and 0.314 against 0.310 at sf_high, 470 MHz), and the scales hardly moved. Not kept.

What is left at 470 MHz lies outside what the stage bench holds:

- The modes of one stage agree on the stage bench: a drive lag in the pattern of the first and third
  harmonics around the ring passes 0.350 and 0.568 of itself on the transistors, 0.354 and 0.589 on the model
  (tt, 470 MHz).
- In the IP the transistor cascade keeps 1.5 to 2 times the model's error from the third stage on (largest
  node error 1.67 against 1.14 degrees at the sixth stage, 1.27 against 0.34 at the cascade's output).
- Settling is not the cause: 140 ns of settling in place of 60 ns moved the transistors' max \|phi_k\| from
  1.147 to 1.159 degrees.
- Not examined: what the stage bench leaves out, namely each drawn device's own junctions, the extracted
  coupling to device-internal nodes (grounded in the model) and the real bias rails.

model_agreement (860 MHz) is met. model_agreement_low and model_agreement_corner stay open with the stage
bench's figures.

Output driver
-------------

**Duty cycle of 51.4 % at sf.** The mixer gate holds its channel charge above vdd/2, which delays the
falling edge. Fix: an output nmos wider than half the pmos (6.4u against 10u).

**Phase sigma of 0.71 degrees with two stages.** The nmos of the first stage set the phase edge, and the
kit draws one length mismatch for each instance whatever its width. Fix: three stages, so the phase edge
starts from the first stage's pmos, and every device split into repeated instances. The driver alone read
0.47 degrees (100 scratch samples at 860 MHz, first stage at 0.13 um).

**The driver's share of mismatch is 0.60 degrees.** With its first stage now the switch devices of
octave_invl, whose gates see the corrector's slow ramp, the rising output edge reads a sigma of 1.94 ps
(0.60 degrees at 860 MHz) in 100 samples of seed_drv at tt, which also draw the octave_invl that feeds the
driver and the mixer switch. The plan allows 0.4 degrees. Not fixed: a larger first stage loads the last
corrector node, which the stage's tuning counts on being like every other node. The whole-IP row
phase_sigma judges the sum.

**The driver's duty is 3.3 points off at sf on its own bench.** seed_drv reads a driver duty of 53.30 and
53.18 % at sf_low and 52.79 and 52.84 % at sf_high (470 and 860 MHz), 49.49 to 49.88 % at fs_low and
fs_high and 51.09 to 51.42 % at the other seven corners (signoff sim, schematic), against the plan's share of
1.5 points for the drivers. The whole IP stays within 49.06 and 51.77 % at every corner of the set
(duty_corners), so the bench's input, one octave_invl on a fixed bench current switched from a sharp
pulse, may be harsher than the cascade's last node. Likely cause, not examined further: the
first stage, now octave_invl's switch devices (design review, R-19), trips on a slow ramp at a level that
moves with the nmos against pmos strength. Not fixed.

Benches
-------

**Static outputs after a supply ramp.** The first lo_startup run stopped at 80 ns and showed static outputs.
Likely cause, not examined further: with every node at 0 V the receiver's gate charges to its trip point
through the 210 kOhm feedback resistor. Fix: a longer run. On the extracted cascade the receiver wakes 40 to
50 ns after the 20 ns ramp and the outputs stand in order from 135 ns at ss_hot (860 MHz) and from 80 ns at
ff_cold (860 MHz), so the run now stops at 160 ns (see Simulation).

**A negative delay in seed_drv at ss.** The input edges sat at T/4 and 3T/4, so a slow falling edge landed
after the start of the measured period. Fix: input edges at the start and the middle of each period.
