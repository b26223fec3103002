# saiph-octave

saiph-octave is an eight-phase LO generator IP for the UHF receiver of a mobile-TV tuner, on IHP SG13G2 at
1.2 V. It turns one single-ended sine at 470 to 860 MHz into eight rail-to-rail outputs 45 degrees apart, for
a 1:sqrt2:1 harmonic-rejection mixer, with no divider and no synthesizer at four times the LO. An open-loop
cascade of seven inverter phase correctors spreads the true and complement of the input into eight phases.
The technique follows Un, Mak and Martins, "An Open-Loop Octave-Phase Local-Oscillator Generator with
High-Precision Correlated Phases for VHF/UHF Mobile-TV Tuners" (Section II).

```
lo_in --> octave_rx --outp/outn--> 8 x octave_seed --> octave_cascade --> 8 x octave_drv --> lo0 ... lo7
                                                       (7 x octave_stage)
```

This is a first cut on transistors, judged on the schematic. It works at the typical corner, but it does not
yet meet the specification's phase, harmonic, mismatch and corner rows. signoff/pending lists every open
item with its figure and reason.

## Results

Schematic figures at tt, 1.2 V, 27 C, 0.4 Vpp from 50 ohm, each output loading one mixer switch gate through
a 200 um wire. They come from `make typ` (`signoff sim signoff/octave.toml lo --corner tt`), except where a
row names another run.

| Figure | 470 MHz | 860 MHz | Limit |
|---|---|---|---|
| Max \|phi_k\| | 20.8 deg | 4.2 deg | 1.5 deg |
| rms of phi_k | 12.4 deg | 3.1 deg | |
| HR3 of the 1:sqrt2:1 sum | 12.6 dB | 28.1 dB | 28 dB (worst corner) |
| HR5 of the 1:sqrt2:1 sum | 16.1 dB | 27.4 dB | 28 dB (worst corner) |
| Duty cycle, eight outputs | 48.9 to 50.7 % | 49.1 to 50.2 % | 47 to 53 % |
| Supply power, drivers included | 5.1 mW | 8.4 mW | 20 mW at 860 MHz |
| Outputs rail to rail and in order | 8 | 8 | 8 |

| Block figure | Value | Run |
|---|---|---|
| Receiver loop phase margin | 77 to 82 deg over the eight corners | rx_loop in `signoff run`, schematic |
| Receiver start-up after 90 % of supply | 0 to 26 ns over the eight corners | rx_startup in `signoff run`, schematic |
| Receiver gain at 860 MHz, lo_in to fb, ss_cold | 5.06 | rx_gain, schematic |
| One corrector stage at 860 MHz | 0.73 mA (0.44 mA of it 8 C vdd f, C = 53 fF) | stage_power, tt, schematic |

The eight corners are the four of the locked limits (tt; ss_hot, ss at 1.08 V and 85 C; ss_cold, ss at
1.08 V and -20 C; ff_cold, ff at 1.32 V and -20 C) and four skewed ones that signoff/octave.toml adds (sf_low
and fs_low at 1.08 V and 85 C, sf_high and fs_high at 1.32 V and -20 C).

Over the corners (`signoff run signoff/octave.toml`, schematic, 0.2 and 1.0 Vpp) the cascade stops passing
the signal at 860 MHz at every 1.08 V corner (ss_hot, ss_cold, sf_low, fs_low). At 470 MHz and 1.32 V
(ff_cold, sf_high, fs_high) only 4 to 6 outputs lie within 22.5 degrees of their place. At every other point
the phase error stays under 21.2 degrees (tt, 470 MHz, 0.2 Vpp), the duty cycle within 46.5 to 51.8 % and the
power under 11.4 mW (ff_cold, 860 MHz). The mismatch row reads 3.24 degrees, the mean of 20 samples at tt and 860 MHz, most of it
the systematic error. doc/failures.rst records why and what was tried.

Started from a 20 ns supply ramp with every node at 0 V and no operating point, the whole IP settles in the
lagging order with all eight outputs in place after 300 ns (lo_startup, tt, 860 MHz, schematic).

## Ports

| Port | Direction | Description |
|---|---|---|
| lo_in | input | Sine, 470 to 860 MHz, 0.2 to 1.0 Vpp open-circuit from 50 ohm, AC-coupled inside |
| lo0 ... lo7 | output | Rail-to-rail square waves, lo_k lagging lo0 by k x 45 degrees |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |

The IP works from -20 to 85 C with no trim, and has no control input.

## Using it

Two commands do all the set-up on a fresh machine (Python packages from requirements.txt) and then run:

    make typ      # the lo bench at tt, 470 and 860 MHz (FREQ=... VIN=... to change)
    make check    # the measurement tests and every sign-off configuration, as CI does

`make corners` prints max phase error, HR3, HR5, duty cycle and supply current at every corner, and
`make mc` runs the mismatch samples at 860 MHz. `make check` takes about 30 minutes on 8 cores. layout, drc, lvs, pex, model, sweep and datasheet are not
built yet and say so.

The project needs these tools on PATH: ngspice (45), `signoff`, the project's sign-off tool, and the IHP
SG13G2 kit under PDK_ROOT. `signoff run signoff/octave.toml` judges every row of the specification. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

## Files

| Folder | Contents |
|---|---|
| circuits/ | One cell a file, hand-written SPICE on the kit's devices |
| benches/ | ngspice testbenches, run through signoff |
| octave/ | measure.py (the lo bench's measurement) and selection.py (the linear model of one stage) |
| signoff/ | octave.limits.toml (the locked limits), octave.toml (cells, benches, corners, faults), pending |
| tests/ | Tests of the measurement, their cases, and the planted fault |
| doc/ | design_review.rst, failures.rst, selection.txt (generated by `python3 -m octave.selection`) |
