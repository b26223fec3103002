Design review
=============

The plan was reviewed before design by reading, and a second reading later added two cases. This table keeps
each finding with its failing case, its severity, what was done and what covers it. Figures are schematic.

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
       and crowbar. One stage draws 0.73 mA, of which 0.44 mA is 8 C vdd f with C = 53 fF and 0.29 mA is
       contention (stage_power, tt, 860 MHz).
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
       seed and from seeds with extra 135-degree and leading content), and the fault coupling_neighbour.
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
     - Not built yet. The drawn cascade and its configuration stand in the pending list (key layout), whose
       text carries the rule: every row specified as extracted runs in the lo bench with the extracted
       cascade put back, and the schematic mismatch row keeps the estimated node wires in a
       simulation-only netlist outside LVS.
     - Pending, key layout.
   * - Second reading, case 2
     - No corner skews nmos against pmos, although the duty budget rests on that skew.
     - moderate
     - signoff/octave.toml adds sf and fs corners at 1.08 V, 85 C and at 1.32 V, -20 C. Every row without
       its own corner list, the phase, harmonic and duty rows among them, runs there with its locked limit.
     - Corners sf_low, sf_high, fs_low and fs_high of the models configuration.

Limits and start-up
-------------------

The first round did not cover limits and start-up, so these were run once, outside CI, on the schematic:

- Receiver gain at 860 MHz, ss_cold, from lo_in to fb: 5.06 (rx_gain). The plan asks for more than 4.
  At 0.2 Vpp, outp and outn reach 103 % and 105 % of vdd.
- Whole IP from a supply ramp of 20 ns with every node at 0 V and no operating point (lo_startup, tt,
  860 MHz, 0.4 Vpp, 300 ns): all eight outputs toggle in the lagging order with no stuck node, with a
  largest phase error of 5.1 degrees read from steps of a hundredth of a period. A shorter run of 80 ns
  showed static outputs for its first 60 ns. The receiver's input bias, which charges through the
  210 kOhm feedback resistor, is the likely cause, and this was not examined further. The 300 ns run took
  830 s of CPU time and is not part of CI.
- CPU time of the longest lo run: 168 s at tt, 860 MHz (``make typ``), against the plan's 3 minutes.
