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
outputs, sets their current to 2 alpha C_sc vdd f with two switched 54 fF cap_cmim, and the stage's delay
follows the period over the band and the corners. The eight seeds are alike two-inverter chains, each on the
polarity nearest its target; seeds with tracked steps are not built yet.

The cascade is drawn (below), and the whole IP's rows run on its extraction. signoff/pending lists every
open row with its figure and reason, and every part not built yet. doc/datasheet.md is the datasheet, made by
`make datasheet` from recorded runs.

A behavioural model in Verilog-A (model/, built by OpenVAF) writes each inverter as a single-pole gm stage
with tanh limiting. For the corrector inverters the limit is the bias unit current times the mirror ratio,
and the bias model gives that current as 2 alpha C_sc vdd f. The model bench fits every cell from block
simulations at its own corner, writes the model IP from the architecture's topology with the extracted node
capacitances, and runs it beside the transistor IP. `make sweep` runs the model over the band at every
corner and a 200-run mismatch histogram, recorded in doc/sweep/.

## Results

Figures at tt, 1.2 V, 27 C, 0.4 Vpp from 50 ohm, each output loading one mixer switch gate through a 200 um
wire, with the drawn cascade extracted (make pex, its wiring on the kit's capacitance corner) and the
receiver, seeds, bias and drivers on the schematic. They come from the lo bench in `signoff run
signoff/octave.toml` in .ci/run of a clean clone of commit 176d5d9, whose circuits are those of 7a945ee (the
same bench as `make typ`).

| Figure | 470 MHz | 860 MHz | Limit |
|---|---|---|---|
| Max \|phi_k\| | 1.15 deg | 0.31 deg | 1.5 deg |
| HR3 of the 1:sqrt2:1 sum | 44.0 dB | 58.8 dB | 28 dB (every corner), 40 dB stretch |
| HR5 of the 1:sqrt2:1 sum | 44.1 dB | 58.8 dB | 28 dB (every corner), 40 dB stretch |
| Duty cycle, eight outputs | 49.49 to 50.21 % | 49.93 to 50.26 % | 47 to 53 % |
| Supply power, drivers included | 4.55 mW | 7.86 mW | 20 mW at 860 MHz |
| Outputs rail to rail and in order | 8 | 8 | 8 |

Over the eight corners of the set, 470 and 860 MHz, 0.2 and 1.0 Vpp (same run, extracted cascade):

| Row | Worst figure | Where | Limit |
|---|---|---|---|
| Max \|phi_k\| (phase_corners) | 2.57 deg | sf_high, 470 MHz, 0.2 Vpp | 3 deg |
| HR3 (hr3_corners) | 40.5 dB | sf_high, 470 MHz, 1.0 Vpp | 28 dB |
| HR5 (hr5_corners) | 39.8 dB | sf_high, 470 MHz, 0.2 Vpp | 28 dB |
| Duty cycle (duty_corners) | 49.06 to 51.77 % | fs_high, 470 MHz and ss_cold, 860 MHz, 0.2 Vpp | 47 to 53 % |
| Outputs in place (function_corners) | 8 at every point | | 8 |
| Fourth stage's smallest node swing at 1.08 V | 94.4 % of vdd | ss_hot, 860 MHz, 0.2 Vpp | 90 % |
| Sigma of phi_k, 20 mismatch samples (phase_sigma) | 0.98 deg | tt, 860 MHz, 0.4 Vpp | 1.5 deg, 1.0 deg stretch |
| HR3 and HR5 over the same 20 samples (hr3_mismatch, hr5_mismatch) | 40.3 and 40.5 dB worst, 46.1 and 46.2 dB mean | tt, 860 MHz, 0.4 Vpp | 28 dB at every sample |

With the stop detector of this version and rshunt at 1e9 ohm (doc/failures.rst, Drawn cascade), the 20
samples read a sigma of phi_k of 0.87 degrees on average, HR3 and HR5 of 41.09 and 40.96 dB at worst and
45.90 and 45.73 dB on average, and the nominal run 0.331 degrees (signoff sim of lo, tt, 860 MHz, 0.4 Vpp,
extracted). The new devices in octave_bias move the order of the mismatch draws, so the samples are not
those of the run above.

At the three crossing corners, where the MIM and the wiring sit at opposite ends of the kit's cap corner,
the alike seeds do not hold (same run):

| Corner | 470 MHz | 860 MHz |
|---|---|---|
| ss_cold_mimlow | 0.48 deg, 8 outputs | no rising edge on lo0 at 0.2 and 1.0 Vpp |
| ss_hot_mimlow | 0.36 to 0.55 deg, 8 outputs | 34.0 deg with 2 outputs in place (0.2 Vpp), 40.8 deg with none (1.0 Vpp) |
| ff_cold_mimhigh | 4.31 deg, HR3 31.8 dB (0.2 Vpp), 3.78 deg (1.0 Vpp) | 2.20 deg |

The eleven corners are the four of the locked limits (tt; ss_hot, ss at 1.08 V and 85 C; ss_cold, ss at
1.08 V and -20 C; ff_cold, ff at 1.32 V and -20 C), four skewed ones (sf_low and fs_low at 1.08 V and 85 C,
sf_high and fs_high at 1.32 V and -20 C) and the three crossings (ss_cold_mimlow and ss_hot_mimlow, ss at
1.08 V with the MIM at bcs and the wiring at 1.1; ff_cold_mimhigh, ff at 1.32 V and -20 C with the MIM at wcs
and the wiring at 0.9), all in signoff/octave.toml. The slow crossing needs about 1.3 times the landed current
and the fast one less than 1.15 times with seeds as alike as these, so they wait for seeds with tracked steps
(doc/design_review.rst, Capacitor corners and the window).
Six crossings of rppd and cap_cmim against the transistors' corners, and fast and hot at low supply, were
run once outside CI on the stage as first sized and the schematic cascade, where every locked row held
(worst phase error 2.66 degrees); they have not been run on the drawn cascade. doc/design_review.rst (Limits
and start-up) gives the figures.

Block figures (schematic, over the corners each row names), from the same benches in .ci/run of a clean clone
of commit 176d5d9, whose circuits are those of 7a945ee:

| Block figure | Value | Bench |
|---|---|---|
| Receiver loop phase margin | 75.6 to 83.5 deg | rx_loop, eleven corners |
| Receiver start-up after 90 % of a 200 ns supply ramp; a faster ramp takes longer (70.8 ns at ss_cold from a 20 ns ramp, one signoff sim run of rx_startup on 0159aa6) | 0 to 26.3 ns | rx_startup, eleven corners |
| Bias unit current against 2 alpha C_sc vdd f | -7.8 to +6.2 % (limit 10 %) | bias, eleven corners, 470 and 860 MHz |
| Ripple on a limited unit current | at most 0.58 % peak to peak (limit 2 %) | bias, eleven corners |
| Bias settling from the input's start | 21.3 to 54.0 ns (limit 60 ns) | bias, eleven corners |
| Bias current with the receiver at rest | at most 0.017 uA a unit (limit 0.05 uA) | bias, eleven corners |
| Bias current with ck and ckb static and equal | at most 0.0053 uA a unit (limit 0.05 uA) | bias_loop, eleven corners |
| Bias amplifier phase margin | 64.0 to 80.0 deg (limit 60 deg) | bias_loop, eleven corners |
| Bias supply power at 860 MHz | 0.959 mW (limit 1 mW) | bias, tt |
| One corrector stage at 860 MHz | 0.551 mA (limit 1.19 mA) | stage_power, tt |
| Error decay across one stage, typical | 0.32 to 0.49 (limit 0.55) | stage_transfer, tt, four patterns |
| Error decay across one stage, window's ends | 0.29 to 0.48 (limit 0.65) | stage_transfer, ss_hot, ss_cold, ff_cold |
| Third stage's smallest node swing at 1.08 V | 92.1 % of vdd (limit 90 %) | stage_transfer, four 1.08 V corners |
| Node edges after the input and bias clock stop | 0 (limit 0) | stage_transfer, tt, ss_cold, ff_cold |
| Cascade alone from three seeds, outputs in place | 8 from every seed | cascade_select, tt, 470 and 860 MHz, extracted |
| Cascade alone, max \|phi_k\| | 0.28 to 0.79 deg (design target 0.5 deg, missed at 470 MHz) | cascade_select, tt, extracted |

Two block rows were added after that run. In `signoff sim` of their points (schematic) the receiver's gain at
860 MHz from lo_in to fb reads 5.06 at ss_cold (rx_gain_cold, limit 4), and one output driver into its mixer
switch draws 0.131 mA at tt, 860 MHz (driver_current, limit 0.26 mA, an eighth of the drivers' 2.5 mW). The
driver's duty on its own bench reads up to 53.30 % at sf_low, over the plan's 1.5-point share for the drivers
(doc/failures.rst, Output driver).

The stage benches run the schematic stage with an estimated wire of 15 fF a node. Open rows (signoff/pending
gives each with its reason): phase_corners, hr3_corners, hr5_corners, duty_corners, function_corners and
middle_stage_swing_low_supply at the crossing corners only, cascade_selection_phase at 470 MHz, and the
model's own rows at 470 MHz, model_agreement_low and model_agreement_corner. Every locked row that has a bench
is met at the eight corners of the set.

### Model

The model bench fits the cells at its corner and runs both IPs, the transistor one on the extracted cascade
(the model bench in the same run of 176d5d9):

| Point | Model | Transistors | Agreement | Limit |
|---|---|---|---|---|
| tt, 860 MHz, 0.4 Vpp (model_agreement) | 0.359 deg | 0.310 deg | 0.050 deg | 0.5 deg, met |
| tt, 470 MHz, 0.4 Vpp (model_agreement_low) | 0.539 deg | 1.147 deg | 0.608 deg | 0.5 deg, open |
| sf_high, 470 MHz, 0.2 Vpp (model_agreement_corner) | 1.449 deg | 2.573 deg | 1.124 deg | 0.5 deg, open |

At 470 MHz the model passes on less of the seeds' error than the transistors, and reads about half their
max \|phi_k\|. Three fits were tried (doc/failures.rst, Behavioural model). The fault crossed_stage_wires
swaps two wires between stages 6 and 7 and reads 16.5 degrees of agreement (the faults check of the same run).

The model sweep (doc/sweep/, `make sweep`, 0.4 Vpp) gives max \|phi_k\| of at most 0.57 degrees over the band
at tt and 2.19 degrees at the eight corners of the set (ss_hot, 860 MHz). At the slow crossings the cascade
stops from 750 MHz (ss_cold_mimlow) and 775 MHz (ss_hot_mimlow) up, which places the transistors' misses at
860 MHz in the band. Over 200 mismatch draws at tt, 860 MHz the sigma of phi_k reads 0.89 degrees on average
and 1.60 at worst (0.98 on average over the 20 transistor samples), and HR3 and HR5 stay above 40.0 dB.

The added jitter of the chain, an estimate from .noise of each block at its crossing (ngspice's devices are
silent in transient), is 0.39 ps rms at 860 MHz and 0.63 ps at 470 MHz at tt (doc/results/jitter.csv: the
jitter bench of signoff/octave.toml with `signoff sim` on the schematic blocks, each input edge taken from the
lo bench of the clean-clone run of 05691f7, extracted cascade).

### Start-up and restart

These figures come from `signoff sim` of the rows' own points on this version's benches, with the cascade
extracted and the other blocks on the schematic.

Started from a 20 ns supply ramp with every node at 0 V and no operating point, the whole IP has all eight
outputs in place in the lagging order at 160 ns at ss_hot and ff_cold, 470 and 860 MHz (row startup_order,
lo_startup). The largest phase error there is 3.86 degrees at ss_hot, 860 MHz, still falling, and 0.71 to
1.26 degrees at the other three points. In 200 ns runs the receiver woke 40 to 50 ns after the ramp, and the
order stood from 135 and 139 ns at ss_hot (860 and 470 MHz) and from 80 and 94 ns at ff_cold.

Stopped for 200 ns after the lo bench's whole run and started again, the IP has all eight outputs in place
over the four periods that end 47 ns after the restart at tt and ss_cold, 860 MHz (row restart_order,
lo_restart), at 0.25 and 3.68 degrees. At ss_cold this holds with little margin: before the stop detector
was changed (design review, R-17), the window that ended 1.6 ns earlier had seven outputs in place.

The receiver comes to rest with one phase held, and the stop detector now fires on it. The rails read as
below (lo_restart, `signoff sim`, extracted cascade, with the detector of this version and rshunt still at
1e10 ohm):

| Into the stop | vbn, tt | vbn, ss_cold | vdd - vbp, tt | vdd - vbp, ss_cold |
|---|---|---|---|---|
| 5 ns | 0.031 V | 0.610 V | 0.097 V | 0.804 V |
| 20 ns | 0.003 V | 0.003 V | 0.000 V | 0.000 V |
| 200 ns, at the restart | 0.003 V | 0.002 V | 0.000 V | 0.000 V |

With the input stopped the IP draws 297 uA at tt and 62 uA at ss_cold.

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
turns the correctors' current off once either phase has held still for 3 to 5 ns, and the cascade comes to
rest within 5.6 ns of the input's last edge (stage_transfer, patterns 4 and 5, tt, ss_cold and ff_cold, 470
and 860 MHz, signoff sim, schematic). Until then the correctors' rings run on at about the input's
frequency, which row stage_stopped does not allow (design review, R-18).

## Using it

Two commands do all the set-up on a fresh machine (Python packages from requirements.txt) and then run:

    make typ      # the lo bench at tt, 470 and 860 MHz (FREQ=... VIN=... to change)
    make check    # the measurement tests and every sign-off configuration, as CI does

`make corners` prints max phase error, HR3, HR5, duty cycle and supply current at every corner, and
`make mc` runs the mismatch samples at 860 MHz. `make check` took 56 minutes (3369 s, of which the spec
check of signoff/octave.toml took 2343 s, its two faults 748 s and the spec check of
signoff/octave_cascade.toml 260 s) in .ci/run on a clean clone of commit 176d5d9 with an empty HOME on 8
cores. That is over the 45 minutes aimed at. The 44 extracted lo runs over the eleven corners and the 20
mismatch samples on the extraction take most of it. With the rows of this version and the trimmed stage,
selection and model benches, .ci/run on a clean clone of commit 14acae1 with an empty HOME took 43 minutes
(2588 s; spec check of signoff/octave.toml 2277 s, its faults 147 s, signoff/octave_cascade.toml 143 s).
That run failed on one mismatch sample with no operating point, which rshunt of 1e9 ohm mends
(doc/failures.rst, Drawn cascade). .ci/run on a clean clone of commit 6ff836c, with that fix, passed in 42
minutes (2500 s; spec check 2174 s, faults 164 s, signoff/octave_cascade.toml 144 s), with signoff/octave.toml
OPEN on its pending rows only and octave_cascade PASS. In that run the 20 samples gave the figures above
(sigma of phi_k 0.87 degrees on average, HR3 and HR5 at least 41.09 and 40.96 dB), and max |phi_k| at tt
read 1.20 and 0.331 degrees at 470 and 860 MHz (extracted cascade). hr3_mismatch and hr5_mismatch read the lo bench's 20 mismatch samples
that phase_sigma already runs.

`make model` fits the model at CORNER (tt by default) and prints the fitted parameters, both IPs' figures at
860 MHz, 0.4 Vpp and agreement_deg. `make sweep` fits the model at every corner at 470, 665 and 860 MHz,
interpolates the parameters in between, runs the band every 5 MHz and the mismatch histogram, and writes
doc/sweep/ (about half an hour on 5 workers). `make datasheet` writes doc/datasheet.md and doc/plots/ from
doc/results/, doc/sweep/ and signoff/pending, and `python3 -m octave.datasheet record` copies a sign-off run's
figures into doc/results/.

The project needs these tools on PATH: ngspice (45), Magic (8.3) with the kit's Magic set-up, OpenVAF
(openvaf, for the model's cells), `signoff`, the project's sign-off tool, and the IHP SG13G2 kit under
PDK_ROOT. The Python packages (NumPy, matplotlib, pytest) come from requirements.txt. `signoff run signoff/octave.toml` judges every
row of the specification, and `signoff run signoff/octave_cascade.toml` the drawn cascade. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

## Files

| Folder | Contents |
|---|---|
| circuits/ | One cell a file, hand-written SPICE on the kit's devices; octave_cascade_estimated.sp and octave_node_wires.sp carry the estimated node wires for simulation only |
| layout/ | octave_cascade.tcl (the Magic script of the drawn cascade) and octave_cascade_png.py (its picture) |
| benches/ | ngspice testbenches, run through signoff |
| model/ | octave_inv.va (the inverter cells, fixed and current-limited) and octave_bias.va (the tracking bias) in Verilog-A |
| octave/ | measure.py (the lo bench's measurement), transfer.py (the stage bench's), selection.py (the linear model of one stage), fingers.py (merges the extracted fingers), fit.py (the model's fit), model.py (the model IP and the model bench), sweep.py (make sweep), jitter.py (the jitter estimate), datasheet.py (make datasheet) |
| signoff/ | octave.limits.toml (the locked limits), octave.toml (cells, benches, corners, faults), octave_cascade.toml (the drawn cascade), pending |
| tests/ | Tests of the measurements, the finger merge, the fit, the model netlist, the sweep and the datasheet, their cases, and the planted faults |
| doc/ | datasheet.md and plots/ (generated by `make datasheet`), results/ (sign-off figures copied by `python3 -m octave.datasheet record`, and jitter.csv from `python3 -m octave.jitter`), sweep/ (generated by `make sweep`), design_review.rst, failures.rst, selection.txt (generated by `python3 -m octave.selection`), octave_cascade.png (generated by `make layout`) |
