# saiph-octave

saiph-octave is an eight-phase LO generator IP for the UHF receiver of a mobile-TV tuner, on IHP SG13G2 at
1.2 V. It turns one single-ended sine at 470 to 860 MHz into eight rail-to-rail outputs 45 degrees apart, for
a 1:sqrt2:1 harmonic-rejection mixer, with no divider and no synthesizer at four times the LO. An open-loop
cascade of seven inverter phase correctors spreads the true and complement of the input into eight phases.
The technique follows Un, Mak and Martins, "An Open-Loop Octave-Phase Local-Oscillator Generator with
High-Precision Correlated Phases for VHF/UHF Mobile-TV Tuners" (Section II).

```
lo_in --> octave_rx --outp/outn--+--> 8 x octave_seed --> octave_cascade --> 8 x octave_drv --> lo0 ... lo7
                                 |                        (7 x octave_stage)
                                 +--> octave_bias --vbn/vbp--^
```

Each corrector stage drives its eight nodes through current-limited inverters (octave_invl from the previous
stage, a ring inverter octave_invr from node i+3 and a complement inverter octave_invc from node i+4). A stage
corrects well only while its own speed matches the input's period, so octave_bias, clocked by the receiver's
outputs, sets their current to 2 alpha C_sc vdd f with two switched 47 fF cap_cmim, and the stage's delay
follows the period over the band and the corners.

The cascade is drawn (below), and the whole IP's rows run on its extraction. There is no behavioural model
yet. signoff/pending lists every open row with its figure and reason, and every part not built yet.

## Results

Figures at tt, 1.2 V, 27 C, 0.4 Vpp from 50 ohm, each output loading one mixer switch gate through a 200 um
wire, with the drawn cascade extracted (make pex) and the receiver, seeds, bias and drivers on the
schematic. They come from the lo bench in `signoff run signoff/octave.toml` in .ci/run of commit 6fb5dc3 (the same bench as
`make typ`).

| Figure | 470 MHz | 860 MHz | Limit |
|---|---|---|---|
| Max \|phi_k\| | 0.31 deg | 0.36 deg | 1.5 deg |
| HR3 of the 1:sqrt2:1 sum | 52.9 dB | 55.1 dB | 28 dB (every corner), 40 dB stretch |
| HR5 of the 1:sqrt2:1 sum | 52.9 dB | 55.1 dB | 28 dB (every corner), 40 dB stretch |
| Duty cycle, eight outputs | 49.56 to 49.81 % | 49.84 to 50.09 % | 47 to 53 % |
| Supply power, drivers included | 4.44 mW | 7.70 mW | 20 mW at 860 MHz |
| Outputs rail to rail and in order | 8 | 8 | 8 |

Over the eight corners, 470 and 860 MHz, 0.2 and 1.0 Vpp (same run, extracted cascade):

| Row | Worst figure | Where | Limit |
|---|---|---|---|
| Max \|phi_k\| (phase_corners) | 2.29 deg | ss_hot and ss_cold, 860 MHz, 0.2 Vpp | 3 deg |
| HR3 (hr3_corners) | 46.5 dB | ss_cold, 860 MHz, 0.2 Vpp | 28 dB |
| HR5 (hr5_corners) | 44.8 dB | ss_cold, 860 MHz, 0.2 Vpp | 28 dB |
| Duty cycle (duty_corners) | 48.75 to 52.00 % | fs_low, 470 MHz and ss_cold, 860 MHz, 0.2 Vpp | 47 to 53 % |
| Outputs in place (function_corners) | 8 at every point | | 8 |
| Seventh stage's smallest node swing at 1.08 V | 94.8 % of vdd | ss_hot, 860 MHz, 0.2 Vpp | 90 % |
| Sigma of phi_k, 20 mismatch samples (phase_sigma) | 1.12 deg | tt, 860 MHz, 0.4 Vpp | 1.5 deg, 1.0 deg stretch (missed) |

The eight corners are the four of the locked limits (tt; ss_hot, ss at 1.08 V and 85 C; ss_cold, ss at
1.08 V and -20 C; ff_cold, ff at 1.32 V and -20 C) and four skewed ones that signoff/octave.toml adds (sf_low
and fs_low at 1.08 V and 85 C, sf_high and fs_high at 1.32 V and -20 C).
Six crossings of the specification's ranges beyond that set (rppd and cap_cmim at their own slow and fast
corners against the transistors', and fast and hot at low supply) were run once outside CI on the stage as
first sized and the schematic cascade, where every locked row held (worst phase error 2.66 degrees); they
have not been run on the drawn cascade. doc/design_review.rst (Limits and start-up) gives the figures.

Block figures (same run, schematic, over the corners each row names):

| Block figure | Value | Bench |
|---|---|---|
| Receiver loop phase margin | 77.1 to 82.4 deg | rx_loop, eight corners |
| Receiver start-up after 90 % of supply | 0 to 26.3 ns | rx_startup, eight corners |
| Bias unit current against 2 alpha C_sc vdd f | -5.7 to +6.7 % (limit 10 %) | bias, eight corners, 470 and 860 MHz |
| Ripple on a limited unit current | at most 0.56 % peak to peak (limit 2 %) | bias, eight corners |
| Bias settling from the input's start | 23.1 to 56.7 ns (limit 60 ns) | bias, eight corners |
| Bias current with the receiver at rest | at most 0.017 uA a unit (limit 0.05 uA) | bias, eight corners |
| Bias current with ck and ckb static and equal | at most 0.0053 uA a unit (limit 0.05 uA) | bias_loop, eight corners |
| Bias amplifier phase margin | 66.6 to 79.4 deg (limit 60 deg) | bias_loop, eight corners |
| Bias supply power at 860 MHz | 0.86 mW (limit 1 mW) | bias, tt |
| One corrector stage at 860 MHz | 0.557 mA (limit 1.19 mA) | stage_power, tt |
| Error decay across one stage, typical | 0.27 to 0.51 (limit 0.55) | stage_transfer, tt, four patterns |
| Error decay across one stage, window's ends | 0.21 to 0.52 (limit 0.65) | stage_transfer, ss_hot, ss_cold, ff_cold |
| Third stage's smallest node swing at 1.08 V | 88.8 % of vdd (limit 90 %, missed at ss_hot, 860 MHz) | stage_transfer, four 1.08 V corners |
| Node edges after the input and bias clock stop | 0 (limit 0) | stage_transfer, tt, ss_cold, ff_cold |
| Cascade alone from three seeds, outputs in place | 8 from the plan's and the alternating seed, static from the leading one (missed) | cascade_select, tt, 470 and 860 MHz, extracted |
| Cascade alone, max \|phi_k\| | 0.27 to 0.33 deg from the two seeds that select (design target 0.5 deg) | cascade_select, tt, extracted |

The stage benches run the schematic stage with an estimated wire of 15 fF a node. Open rows (signoff/pending
gives each with its reason): cascade_selection and cascade_selection_phase from the seed with leading
content, stage_swing_low_supply at ss_hot, 860 MHz, phase_sigma_stretch, and model_agreement, which has no
figure until the model is built. Every row of the locked limits that has a bench is met.

Started from a 20 ns supply ramp with every node at 0 V and no operating point, the whole IP settles in the
lagging order with all eight outputs in place at ss_hot and ff_cold, 470 and 860 MHz (lo_startup, run once
outside CI with `signoff sim` on the stage as first sized and the schematic cascade; doc/design_review.rst,
Limits and start-up). On the drawn cascade the same start-up at ss_hot and tt, 860 MHz gives all eight
outputs in order, at 2.08 and 0.39 degrees (lo_startup, signoff sim, extracted, run once outside CI).

## Layout

![Drawn cascade](doc/octave_cascade.png)

layout/octave_cascade.tcl draws the cascade from the kit's Magic device generators (`make layout`, which also
writes the picture above). It is 54.6 by 275.58 um with its straps (15047 um2): seven rows of eight node
slices of 4.6 by 19.94 um with a dummy slice at each end, and between the rows the buses of eight node tracks,
each the row's length between grounded shields. `make drc` and `make lvs` give zero DRC errors and an LVS
match, and `make pex` extracts capacitance and merges each device's fingers. signoff/octave.toml names that
netlist as the cascade's extraction, so every bench that instantiates octave_cascade (lo, lo_startup,
cascade_select) runs on the drawn cascade. The stage benches (stage_transfer, stage_power) run the schematic
stage with an estimated wire of 15 fF a node.

| Figure (signoff extract of make layout) | Extracted |
|---|---|
| Wiring on a middle stage's node | 25.21 to 25.26 fF |
| Wiring on an output track | 21.90 to 21.95 fF |
| Wiring on the rails vbn and vbp | 353 and 349 fF |

doc/failures.rst (Drawn cascade) records the extractions, the resizing for the drawn load and the calibration
of the schematic estimate.

## Ports

| Port | Direction | Description |
|---|---|---|
| lo_in | input | Sine, 470 to 860 MHz, 0.2 to 1.0 Vpp open-circuit from 50 ohm, AC-coupled inside |
| lo0 ... lo7 | output | Rail-to-rail square waves, lo_k lagging lo0 by k x 45 degrees |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |

The IP works from -20 to 85 C with no trim, and has no control input. With no input the tracking bias
turns the correctors' current off, and the cascade comes to rest within 3 to 4 ns of the input's last edge
(row stage_stopped; 100 ns scratch runs of stage_transfer at tt and ss_cold, 860 MHz, schematic).

## Using it

Two commands do all the set-up on a fresh machine (Python packages from requirements.txt) and then run:

    make typ      # the lo bench at tt, 470 and 860 MHz (FREQ=... VIN=... to change)
    make check    # the measurement tests and every sign-off configuration, as CI does

`make corners` prints max phase error, HR3, HR5, duty cycle and supply current at every corner, and
`make mc` runs the mismatch samples at 860 MHz. `make check` took 62 minutes (3741 s, of which the spec
check of signoff/octave.toml took 2896 s, its fault 487 s and the spec check of signoff/octave_cascade.toml
336 s) in .ci/run on a clean clone of commit 6fb5dc3 on 8 cores, which two lo_startup runs shared for its
first 33 minutes. That is over the 45 minutes aimed at; the extracted lo runs and the 20 mismatch samples on
the extraction take most of it. model, sweep and datasheet are not built yet and say so.

The project needs these tools on PATH: ngspice (45), Magic (8.3) with the kit's Magic set-up, `signoff`, the
project's sign-off tool, and the IHP SG13G2 kit under PDK_ROOT. `signoff run signoff/octave.toml` judges every
row of the specification, and `signoff run signoff/octave_cascade.toml` the drawn cascade. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

## Files

| Folder | Contents |
|---|---|
| circuits/ | One cell a file, hand-written SPICE on the kit's devices; octave_cascade_estimated.sp and octave_node_wires.sp carry the estimated node wires for simulation only |
| layout/ | octave_cascade.tcl (the Magic script of the drawn cascade) and octave_cascade_png.py (its picture) |
| benches/ | ngspice testbenches, run through signoff |
| octave/ | measure.py (the lo bench's measurement), transfer.py (the stage bench's), selection.py (the linear model of one stage), fingers.py (merges the extracted fingers) |
| signoff/ | octave.limits.toml (the locked limits), octave.toml (cells, benches, corners, faults), octave_cascade.toml (the drawn cascade), pending |
| tests/ | Tests of the measurements and the finger merge, their cases, and the planted faults |
| doc/ | design_review.rst, failures.rst, selection.txt (generated by `python3 -m octave.selection`), octave_cascade.png (generated by `make layout`) |
