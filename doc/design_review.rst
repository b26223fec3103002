Design review
=============

The plan was reviewed before design by reading, a second reading later added two cases, and a review of the
first circuit added R-01 to R-15, and a review of the drawn cascade R-16 to R-21 (R-16 to R-19 and R-21 are
taken up here, R-20 in part). This table keeps each finding with its failing case, its severity, what was
done and what covers it. Figures are schematic.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR-01
     - Ring contention at 100 fF nodes would take the IP to about 28 mW at 860 MHz, tt.
     - serious
     - The budget counts C vdd^2 f, the ring inverter's saturation current for three quarters of the period
       and crowbar. With current-limited inverters one stage draws 0.314 mA, of which 0.247 mA is 8 C vdd f
       with C = 29.9 fF and 0.067 mA is contention (stage_power, tt, 860 MHz, signoff run). The first cut drew 0.73 mA.
     - Row stage_current (at most 1.19 mA, a seventh of 10 mW) and power_typ.
   * - DR-02
     - With one weight for every coupling the lagging and leading sequences tie, and the linear model's
       135-degree modes are unstable, so no steady state shows selection.
     - serious
     - The review's own fix, the ring fed from node i+1 with a complement weight of its own, locks into the
       135-degree sequence in transient (120 degrees of error after seven stages). The ring is fed from node
       i+3 instead, the complement of the leading neighbour. ``python3 -m octave.selection`` prints the growth
       rate of each mode and the intrinsic gain (A0 = 30.5): the lagging mode grows fastest with this
       ring, and the 135-degree mode with the ring from i+1.
     - Rows cascade_selection and cascade_selection_phase (cascade_select at 470 and 860 MHz from the plan's
       seed and from seeds with extra 135-degree and leading content), and the fault coupling_neighbour
       (caught by stage_decay_typ). On the stage resized for the drawn cascade the seed with leading
       content leaves the outputs static; both rows are pending (signoff/pending).
   * - DR-03
     - Edges straddling a period boundary give phi_0 = 315 degrees on a correct circuit.
     - serious
     - x_k is moved to the branch nearest the circular mean of the eight before phi_k is taken.
     - tests/test_measure.py: straddle (0.000 at 0, 0.5 T and 0.9 T) and straddle_lo3 (1.75).
   * - DR-04
     - The rms of phi_k over seven degrees of freedom reads sqrt(8/7) high.
     - moderate
     - The rms divides by 8, then by c4(8) = 0.965.
     - tests/test_measure.py: alternating (1.036) and a seeded run of 400 independent 1-degree sets (0.935).
   * - Second reading, case 1
     - Once the cascade is drawn, the whole-IP rows would run on a schematic cascade with no wire loads.
     - serious
     - The cascade is drawn, and signoff/octave.toml names its extraction (make pex, fingers merged, wiring
       on the capacitance corner) as octave_cascade, so every bench that instantiates the cascade (lo,
       cascade_select, lo_startup and the model bench's transistor run) runs on the drawn cascade. The
       schematic cascade keeps its estimated node wires in octave_cascade_estimated.sp, outside LVS.
     - signoff/octave_cascade.toml (DRC, LVS, extraction and cascade_outputs on the extraction) and every lo
       row of signoff/octave.toml.
   * - Second reading, case 2
     - No corner skews nmos against pmos, although the duty budget rests on that skew.
     - moderate
     - signoff/octave.toml adds sf and fs corners at 1.08 V, 85 C and at 1.32 V, -20 C. Every row without
       its own corner list, the phase, harmonic and duty rows among them, runs there with its locked limit.
     - Corners sf_low, sf_high, fs_low and fs_high of the models configuration.
   * - R-01
     - The ring into node i fed from node i+1 ended 76 to 123 degrees from equal spacing after seven stages.
     - serious
     - The ring into node i is fed from node i+3, the complement of the leading neighbour (first cut, kept).
     - Rows cascade_selection and phase_typ, and the fault coupling_neighbour, which the stage bench catches
       (stage_decay_typ, decay 0.78 to 2.14 at all eight points, signoff sim of stage_transfer at tt, schematic
       stage).
   * - R-02
     - A ring of one small inverter left 20.9 and 4.3 degrees at 470 and 860 MHz, tt.
     - serious
     - The ring carries 2.5 units against octave_invl's 3, as one octave_invr of five half-unit fingers; the complement is one finger (octave_invc).
     - Rows stage_decay_typ and phase_typ.
   * - R-03
     - With a fixed ring of three, ff_cold at 470 MHz read 8.8 degrees and ss_hot at 860 MHz a wrong pattern.
     - serious
     - Every inverter of the stage is current-limited from octave_bias, so its speed follows the period (R-11).
     - Rows stage_decay_corners, phase_corners and function_corners.
   * - R-04
     - Alike seed drivers start nodes 2, 3, 6 and 7 about 67 degrees from their places, and 4/9 of leading content took the first cut into the leading sequence.
     - serious
     - No seed steps: the tracking ring rejects the leading sequence from the plan's and the spoiled seeds.
     - Row cascade_selection (three seed cases, 470 and 860 MHz).
   * - R-05
     - The linear model's table gave the 135-degree mode a larger driven gain than the lagging one, yet the transient settles lagging.
     - moderate
     - The linear model (``python3 -m octave.selection``) stays a record of the first cut's mode growth rates only; the stage was designed in transient on three stages.
     - The stage_transfer bench.
   * - R-06
     - Seed steps sized at tt would carry ss at 1.08 V and 860 MHz toward the 135-degree sequence.
     - serious
     - No seed steps are used.
     - Rows phase_corners and function_corners at ss_hot and ss_cold, 860 MHz.
   * - R-07
     - One fixed sizing cannot hold the ring's delay inside its window over band and corners.
     - serious
     - Superseded by R-11: no band pin; the current tracks the period.
     - Rows stage_decay_corners and phase_corners.
   * - R-08
     - More coupling adds node load where the 1.08 V corners already stopped.
     - serious
     - The node load stays near the first cut's (switches at 0.13 um). Nodes of stages 3 and 7 are held above 90 % of vdd at 1.08 V. With every input held, octave_invl ties with the ring and complement, and the ring ran free for 15 to 25 ns while the rails decayed out of step after a stop. A stop detector in octave_bias pulls both rails off 2.0 to 4.7 ns after the last input edge, and no node moves later than 5.6 ns after that edge (R-17, R-18).
     - Rows stage_swing_low_supply, last_stage_swing_low_supply and stage_stopped.
   * - R-09
     - Series-switched width would slow the upper band.
     - serious
     - Moot: no band switch is built.
     - Nothing; kept for the VHF III mode.
   * - R-10
     - The simulation-time budget omitted the extracted rows.
     - moderate
     - KLU; the lo bench runs at a relative tolerance of 1e-3 with steps of a 150th of a period, half the time of 1e-4 and a 300th for at most 0.026 degrees of change. The stage and selection benches run the same way, for at most 0.003 of decay and 0.025 degrees of max \|phi_k\|. The CI time of this configuration is recorded in the README. Timed once on the extracted cascade (tt, 860 MHz, one run each): 89 s on the schematic, 346 s with every finger a device of its own, 93 s with the fingers merged into one device as the schematic draws them, so make pex merges them.
     - The CI time in the README.
   * - R-11
     - No fixed sizing holds both ends of band and corners.
     - serious
     - octave_bias makes I = 2 alpha C_sc vdd f from two 47 fF cap_cmim and mirrors it into every inverter in the stage's 6:5:1 finger ratio.
     - Rows bias_tracking, stage_decay_typ, stage_decay_corners, phase_typ and phase_corners.
   * - R-12
     - With hard-limited currents a node votes for the later edge, and mismatch adds up over the stages.
     - serious
     - The 0.5 um limits stay soft. Ring and complement together equal octave_invl's current, a choice made because a ring of two units read 0.47 against 0.34 at ss_hot; early and late single-node errors both decay (tt: 0.53 and 0.56 at 470 MHz, 0.38 and 0.41 at 860 MHz). With every input held, the tie let the ring run free while the bias decayed after a stop; the stop detector of R-08 ends that.
     - Rows stage_decay_typ and stage_decay_corners (patterns 2 and 3) and phase_sigma.
   * - R-13
     - A capacitor dumped into a diode tracks vdd - Vgs, and overlapping clocks pass charge.
     - serious
     - C_sc is emptied to vss and refilled from x, servoed to 0.3 vdd by a two-stage amplifier; the phases are NOR gates of ck and ckb, never on together, with equal loads. When either phase stops switching, a stop detector holds both rails off.
     - Rows bias_tracking, bias_stability, bias_static_input and bias_no_input.
   * - R-14
     - One filter pole cannot give low ripple and fast settling.
     - serious
     - Two capacitors on alternate half-periods, a second pole from an rppd into each rail, and replica trims; ripple is at most 0.94 % on the nmos rail (bias, eight corners, signoff run).
     - Rows bias_ripple and bias_startup.
   * - R-15
     - Benches start with the bias unsettled, and runs grow.
     - moderate
     - Every bench starts the bias from zero and waits as long as the bias bench reads over the corners (47 ns at 860 MHz, 60 ns at 470 MHz, since the drawn cascade loads the rails more); runs that waited 20 or 30 ns read 21.6 and 3.4 degrees at sf_low, 470 MHz. The ring trio is one device pair on one limit pair.
     - Row bias_startup, and the CI time in the README.

   * - R-16
     - The extracted wiring followed no capacitance corner while C_sc, a MIM, did, so the ss corners ran with
       C_sc 10 % high against the wiring. With the wiring at 1.1, ss_cold at 860 MHz read 10.0 degrees.
     - serious
     - make pex scales every extracted wiring capacitor by cap_cpara, and three own corners put the MIM and the
       wiring at opposite ends (ss_cold_mimlow and ss_hot_mimlow at 1.08 V, ff_cold_mimhigh at 1.32 V). C_sc goes
       from 47 to 54 fF (bias power 0.959 mW at tt, 860 MHz). The window at those corners is recorded below;
       with the alike seeds it does not hold at both ends.
     - Every row without its own corner list runs at the three crossing corners (phase_corners, hr3_corners,
       hr5_corners, duty_corners, function_corners and the bias rows), and middle_stage_swing_low_supply at the
       two at 1.08 V.
   * - R-17
     - The stop detector emptied the rails only when both phases stayed off, while a receiver at rest holds one
       phase on (16 of 16 mismatch samples at tt), so the units still carried 11.3 and 21.8 uA 5 ns after such
       a stop at ss_cold, 860 MHz.
     - serious
     - Each phase empties a node of its own, and either node tripping pulls both rails off, so the bias stops
       when either phase holds still. The timeout is 3.0 to 4.7 ns against at most 1.19 ns that a phase stays
       off at 470 MHz, and a running input leaves clocked within 36 mV of vdd (scratch bias runs at six
       corners, doc/failures.rst, Tracking corrector). The vbp pull-up is 16 um, so the rails are off within
       8 ns of the last input edge. The bias bench stops its receiver held (ck high, ckb low, from a 21 mV
       offset at the gain inverters) and a second bias with both phases off, and reads the no-input current 8
       to 10 ns after each stop: at most 0.0044 uA. Tracking -7.76 to +6.23 %, ripple at most 0.48 %,
       settling at most 55.2 ns (ss_hot, 470 MHz), power 0.960 mW at tt, 860 MHz (bias, tt, ss_cold, ss_hot
       and ff_cold, 470 and 860 MHz); bias_loop at tt: 0.0002 uA with static inputs, phase margin 69.3 to 72.0
       degrees. At the seven other corners of signoff/octave.toml the bias bench reads at most 0.0064 uA with
       no input (fs_low, 860 MHz) and tracking -7.76 to +6.23 %, ripple at most 0.53 % and settling at most
       55.2 ns over all eleven. The whole IP at tt, 860 MHz, 0.4 Vpp reads 0.309 degrees (lo, extracted
       cascade, signoff sim), as before.
     - Rows bias_no_input (both stops) and stage_stopped (patterns 4 and 5).
   * - R-18
     - stage_stopped counted edges 24 to 30 ns after the input stopped, so a run-on of 15 to 25 ns passed.
     - serious
     - The input stops after the bias has settled, and edges are counted for 30 ns from the last input edge
       plus three stage delays (one period), with both phases off (pattern 4) and with phase1 held (pattern
       5). With the detector taken out (scratch copy, stage_transfer at ss_cold, 860 MHz) the row reads 64
       edges running on for 20.0 ns (pattern 4) and 9 edges for 6.8 ns (pattern 5); at tt, 860 MHz 56 and 9.
       With the detector it still reads 0 to 27 edges (stage_transfer, tt, ss_cold, ff_cold, 470 and 860 MHz),
       since the stage's ring runs on until the detector has timed out, at most 4.4 ns into the window. Not
       met.
     - Row stage_stopped, pending (signoff/pending).
   * - R-19
     - The drivers' first stage was octave_invl's old switch, so the seventh stage was lighter than the
       others and last_stage_swing measured the fastest stage. The seeds carried 8 fF of top-level wire on top
       of the extracted input bus.
     - moderate
     - octave_drv's first stage takes octave_invl's switch devices (six 0.5 um and six 1 um fingers). The lo
       bench judges the swing of the fourth stage (row middle_stage_swing_low_supply), and the top-level seed
       wires are gone; the simulation-only estimated cascade carries the input bus instead.
     - Row middle_stage_swing_low_supply at ss_hot, ss_cold, sf_low, fs_low, ss_cold_mimlow and
       ss_hot_mimlow.
   * - R-20
     - lo_startup ran in CI with no row, and rx_gain and seed_drv had none either, so a start in a wrong or
       static sequence passed. CI took 62 minutes against 45.
     - moderate
     - Rows on each bench. lo_startup stops at 160 ns, about 20 ns after the slowest start (ss_hot), steps at a
       50th of a period at a tolerance of 1e-3 and keeps only its last periods, so a run takes 1.5 to 5
       minutes. seed_drv judges the driver's current against its power budget. A new bench, lo_restart, stops
       the input for 200 ns and starts it again. The README records the CI time.
     - Rows startup_order (ss_hot and ff_cold, 470 and 860 MHz), restart_order (tt and ss_cold, 860 MHz),
       rx_gain_cold and driver_current. The CI time in the README.
   * - R-21
     - The alike seeds start nodes up to 45 degrees off, which a stage corrects only near its window's centre.
     - serious
     - Not fixed yet. A first tracked seed (ramps of one bias unit into MIMs, a tracked sense stage) improved
       the fast end but failed the slow one (doc/failures.rst, Capacitor corners and seeds). The alike seeds
       stay, and the current was set between the ends that they allow.
     - Pending (signoff/pending, tracked_seeds); the window's record below.

Limits and start-up
-------------------

The review did not cover limits and start-up, so these were run once, outside CI, on the schematic, with
``signoff sim`` on a configuration that adds the crossings below to the corners of signoff/octave.toml.

Crossings of the specification's ranges beyond the corner set:

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 10 12 12

   * - Crossing
     - process
     - vdd
     - temp
     - rppd
     - cap_cmim
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - bcs
   * - ss_hot_high
     - ss
     - 1.32 V
     - 85 C
     - wcs
     - wcs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -20 C
     - bcs
     - bcs
   * - ff_cold_wcs
     - ff
     - 1.32 V
     - -20 C
     - wcs
     - wcs
   * - tt_wcs
     - tt
     - 1.2 V
     - 27 C
     - wcs
     - wcs
   * - tt_bcs
     - tt
     - 1.2 V
     - 27 C
     - bcs
     - bcs

- Receiver (rx_loop, rx_startup, rx_gain at each crossing): phase margin 75.1 to 83.6 degrees, start-up 0 to
  19.3 ns from the bench's 200 ns supply ramp (ss_cold_bcs), gain to fb 4.81 at ss_cold_bcs and 8.4 to 10.0
  elsewhere, outp and outn swing 101.6 to 105.0 % of vdd, edge skew within 4.0 ps. Rows rx_stability and
  rx_startup hold there.
- Bias (bias and bias_loop at 470 and 860 MHz, run again with the stop detector): tracking -3.9 to +6.7 %,
  ripple at most 0.81 %, settling at most 51.1 ns (ss_cold_bcs, 470 MHz, against the row's 60 ns), phase
  margin 65.3 to 83.5 degrees, at most 0.041 uA on a unit with no input and 0.012 uA with a static input
  (ff_hot_low). The bias rows hold there.
These runs are of the stage as first sized, on the schematic cascade. On the stage resized for the drawn
cascade only ff_cold_wcs was run again, on the stage bench: decay 0.34 to 0.47 (patterns 1 and 3, 470 and
860 MHz), within stage_decay_corners, so the miss below is gone. The whole IP was not run again at the
crossings.

- Stage (stage_transfer, patterns 0 and 3, 470 and 860 MHz): decay 0.28 to 0.61 except 0.656 at
  ff_cold_wcs, 470 MHz with a late node (pattern 3), over the 0.65 of stage_decay_corners. The bias follows
  cap_cmim (52 fF at wcs) while the stage's load is mostly transistor capacitance, so the stage runs fast
  against the period there. A C_sc of 45 fF that mended it (0.626) failed phase_corners at ss_cold_bcs
  (doc/failures.rst). tt_wcs reads 0.591
  at 470 MHz, pattern 3, under the corner row's limit. With the stop detector, pattern 4 shows no node edge
  after the stop at any crossing, 470 and 860 MHz.
- Seed and driver (seed_drv): seed delay 56.5 to 126.0 ps, driver duty 50.7 to 51.4 %.
- Whole IP at every crossing (lo, 470 and 860 MHz, 0.2 and 1.0 Vpp, with the stop detector): largest phase
  error 2.66 degrees at ff_cold_wcs, 470 MHz and 0.2 Vpp (phase_corners allows 3), 1.87 at ss_cold_bcs,
  860 MHz; HR3 and HR5 at least 37.2 dB; duty 49.14 to 51.70 %; eight outputs in place everywhere; the last
  stage swings at least 91.8 % of vdd (ss_cold_bcs, 860 MHz). The locked rows hold at every crossing.
- Receiver and seed/driver figures above come from the first run of the crossings; those cells have not
  changed since.

Start-up and mismatch:

- Receiver gain at 860 MHz, ss_cold, from lo_in to fb: 5.06 (rx_gain). The plan asks for more than 4.
  At 0.2 Vpp, outp and outn reach 103 % and 105 % of vdd.
- Whole IP from a supply ramp of 20 ns with every node at 0 V and no operating point (lo_startup, 0.4 Vpp,
  300 ns) at ss_hot and ff_cold, 470 and 860 MHz, run again with the stop detector: all eight outputs in
  place in the lagging order at each, no stuck node and no wrong sequence, with largest phase errors of 0.52
  and 1.21 degrees (ss_hot, 470 and 860 MHz) and 1.21 and 1.00 degrees (ff_cold). Each run took 12 to 22
  minutes of CPU time and is not part of CI. On the stage resized for the drawn cascade and its extraction,
  run again at ss_hot and tt, 860 MHz: eight outputs in the lagging order, 2.08 and 0.39 degrees.
- Driver mismatch with its present first stage (seed_drv, 100 samples at tt, 860 MHz, drawing the
  octave_invl that feeds the driver and the mixer switch too): the rising output edge's delay has a sigma
  of 1.93 ps, 0.60 degrees, against the plan's share of 0.4 degrees. The whole-IP row phase_sigma judges
  the sum (doc/failures.rst, Output driver).

Drawn cascade
-------------

layout/octave_cascade.tcl draws the cascade from the kit's Magic generators: 54.6 by 275.58 um with its end
straps (15047 um2, signoff), seven rows of 46.0 by 19.94 um and eight buses of 17.0 um. A slice is 4.6 um
wide and holds octave_invl below its well tap and octave_invr with octave_invc above it, with the 0.5 um limits
folded into two rows that share a gate bar. The matching choices and what each guards:

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Choice
     - Failing case it guards
     - Measured (signoff extract of the final layout)
   * - Every node one Metal2 track the row's length (46 um), between vss shields 0.8 um away
     - A node with more wire runs late in every stage, and the cascade does not correct an error that each
       stage adds again
     - Wiring of a middle stage's nodes 25.21 to 25.26 fF, output tracks 21.90 to 21.95 fF
   * - Three Metal3 stubs a node, each the whole bus high, in the same order in every column
     - Stubs cut to their track would give each node its own length and its own crossings
     - Included in the figures above
   * - A dummy slice at each row end, its stubs on the bottom shield
     - End slices would see other neighbours than the middle ones
     - Node pairs (2, 4) and (7, 0) couple 0.14 and 0.17 fF against 0.59 and 0.35 fF elsewhere, since the
       dummies' stubs are grounded; the totals stay equal
   * - Substrate and well taps in every slice
     - Body and well potentials that differ along the row, and latch-up
     - LVS match with every body on its rail (signoff run signoff/octave_cascade.toml)
   * - One device orientation, no rotated or mirrored device
     - Tilted implants and gradients that differ between fingers of one inverter
     - By construction of the script

The schematic estimate of 12 fF of wire a node was low by a factor of two, and the stage as first sized lost
the phase order on the extracted cascade at ss_hot, ss_cold and sf_low, 860 MHz. The stage was resized for the
drawn load (limit fingers 1.44 times the bias diodes', switches twice as wide) and drawn again. signoff/octave.toml
now names the merged extraction as the cascade, so every bench that instantiates octave_cascade runs on it.
Figures of the whole IP on the extracted cascade, from the signoff run of signoff/octave.toml in .ci/run of commit 6fb5dc3 (lo, eight
corners, 470 and 860 MHz, 0.2 and 1.0 Vpp), next to those of the schematic cascade as first sized:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Extracted, resized stage
     - Schematic, first sizing
   * - Max \|phi_k\| at tt, 0.4 Vpp, 470 and 860 MHz (phase_typ)
     - 0.31 and 0.36 deg
     - 1.18 and 0.32 deg
   * - Max \|phi_k\| over the corners (phase_corners)
     - 2.29 deg (ss_hot and ss_cold, 860 MHz, 0.2 Vpp)
     - 2.29 deg (sf_high, 470 MHz, 0.2 Vpp)
   * - HR3 and HR5, worst corner
     - 46.5 and 44.8 dB (ss_cold, 860 MHz, 0.2 Vpp)
     - 40.1 and 39.4 dB
   * - Duty cycle, worst corner
     - 48.75 to 52.00 %
     - 49.03 to 51.43 %
   * - Supply power at 860 MHz, tt, 0.4 Vpp
     - 7.70 mW
     - 5.52 mW
   * - Sigma of phi_k, 20 mismatch samples, tt, 860 MHz (mean)
     - 1.12 deg
     - 1.13 deg

The slow end now sets the worst phase error, where the schematic's was the fast end. The stage bench keeps the
schematic stage with an estimated wire, calibrated to 15 fF to ground against the extracted cascade (design
failures, Drawn cascade), and on it the decay is 0.21 to 0.52 over tt, ss_hot, ss_cold and ff_cold, so
stage_decay_typ, missed at 470 MHz on the first sizing, is met. The smallest swing of the third stage at
1.08 V is 88.8 % at ss_hot, 860 MHz, from the plain seed (pattern 0), under the row's 90 %, while the
seventh stage in the extracted whole IP swings at least 94.8 % there (signoff/pending, stage_swing_low_supply).
From the seed with leading content the resized cascade leaves its outputs static (cascade_select, tt), on the
extracted and the estimated netlist alike, so cascade_selection is pending with its cause (design failures,
Drawn cascade).
The failure notes (Drawn cascade) give the earlier extractions and the resizing attempts.


Capacitor corners and the window
--------------------------------

make pex now scales the extracted wiring by cap_cpara, and three own corners put the MIM and the wiring at
opposite ends of the kit's cap corner (ss_cold_mimlow and ss_hot_mimlow: ss, 1.08 V, -20 and 85 C, MIM at bcs,
wiring at 1.1; ff_cold_mimhigh: ff, 1.32 V, -20 C, MIM at wcs, wiring at 0.9). The window was measured on the
whole IP with the extracted cascade at 0.2 Vpp, scaling the stage's limit current by s in scratch copies
(design failures, Capacitor corners and seeds):

- Ideal seeds at their targets: the slow crossing (ss_cold_mimlow, 860 MHz) fails at s 1.0 (106 degrees) and
  holds from s 1.15 (1.14 degrees; 0.39 at s 1.3). They bound only the slow end, since a seed already in place
  needs no correction at the fast end (0.14 to 0.29 degrees at ff_cold_mimhigh, 470 MHz, s 1.3 to 2.0).
- The alike seeds: the slow crossing needs s of about 1.3 (ss_cold_mimlow 34.97 degrees at s 1.15, 1.69 at
  1.3), while the fast crossing and sf_high at 470 MHz need less than 1.15 (ff_cold_mimhigh 4.75 at s 1.15,
  10.02 at 1.3; sf_high 2.72 and 6.76). No current holds both, as R-21 found.
- The first tracked seeds moved the fast end (ff_cold_mimhigh 2.32 degrees at s 1.15) but failed the slow one
  (no operating point at ss_cold, 7.90 degrees at ss_hot, 860 MHz).

Design point: C_sc from 47 to 54 fF, 1.15 times the current. With the wiring on its corner the locked ss
corners need more current than the landed design had (ss_cold, 860 MHz read 10.0 degrees at s 1.0), and
sf_high at 470 MHz allows little more (6.76 degrees at s 1.3), so this is the current at which the eight
corners of the set hold with the alike seeds. The bias power stays under its row (0.959 mW at tt, 860 MHz),
so the current comes from C_sc, not from the mirror ratio. Its figures are in the README (signoff run of
signoff/octave.toml in .ci/run of commit 05691f7). The crossing corners miss the phase, harmonic, duty and function rows there and stand
in signoff/pending until the seeds track.
