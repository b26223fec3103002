* Added jitter estimate: receiver, seed, corrector node and driver held at their crossings
.include ../circuits/octave_rx.sp
.include mixer_load.sp

.param vdd=1.2 fin=860e6 vin=0.4
.param iunit={2*0.3*54f*vdd*fin}
.param tper={1/fin} settle=30n measured=4
.param tstop={settle + measured*tper}
.csparam supply={vdd} step={tper/1000} stop={tstop} start={settle}

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* BIAS RAILS
* One unit diode on each rail at 2 alpha C_sc vdd f, with 1 uF to silence the diodes. The tracking bias is
* common to all eight phases and its noise is left out of this estimate.
ibn vdd vbn {iunit}
xdn vbn vbn 0 0 sg13_lv_nmos w=1u l=0.5u ng=2
cbn vbn 0 1u
ibp vbp 0 {iunit}
xdp vbp vbp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
cbp vbp vdd 1u

* RECEIVER
* The source's DC value holds the receiver at its self-biased trip point for .noise, and its sine drives the
* transient. The 50-ohm resistor is made silent because its noise belongs to the source.
vsource source 0 dc 0 ac 1 sin(0 {vin/2} {fin})
rsource source lo_in 50 noisy=0
xrx lo_in outp outn vdd 0 octave_rx
xwirep outp 0 cparasitic c=15f
xwiren outn 0 cparasitic c=15f
xseed0 outp seed0 vdd 0 octave_seed
xseed1 outp seed1 vdd 0 octave_seed
xseed2 outp seed2 vdd 0 octave_seed
xseed7 outp seed7 vdd 0 octave_seed
xseed3 outn seed3 vdd 0 octave_seed
xseed4 outn seed4 vdd 0 octave_seed
xseed5 outn seed5 vdd 0 octave_seed
xseed6 outn seed6 vdd 0 octave_seed
xfirst0 seed0 first0 vbn vbp vdd 0 octave_invl
xwireseed0 seed0 0 cparasitic c=15f
xwirefirst0 first0 0 cparasitic c=15f

* SEED
vseedin seedin 0 dc {vdd/2} ac 1
xseed seedin seedout vdd 0 octave_seed
xseedload seedout seedfirst vbn vbp vdd 0 octave_invl
xwireseed seedout 0 cparasitic c=15f
xwireseedfirst seedfirst 0 cparasitic c=15f

* CORRECTOR NODE
* The ring's input sits at the rail that makes it pull the node the way it is crossing, as it does in the
* cascade. octave_invl and octave_invc share one input, since the complement crosses with the node.
vring ring 0 0
vdrive drive 0 dc {vdd/2} ac 1
xlarge drive node vbn vbp vdd 0 octave_invl
xring ring node vbn vbp vdd 0 octave_invr
xcomplement drive node vbn vbp vdd 0 octave_invc
xwirenode node 0 cparasitic c=15f
xnext node next vbn vbp vdd 0 octave_invl
xringload node ringout vbn vbp vdd 0 octave_invr
xcompload node compout vbn vbp vdd 0 octave_invc
xwirenext next 0 cparasitic c=15f
xwireringout ringout 0 cparasitic c=15f
xwirecompout compout 0 cparasitic c=15f

* DRIVER
vdrvin drvin 0 dc {vdd/2} ac 1
xdrv drvin lo vdd 0 octave_drv
xload lo mid 0 mixer_load

* KLU breaks .noise, so this deck takes the sparse solver.
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
let half = supply/2

* CROSSING LEVELS
* A coarse sweep and a fine one around its crossing, because the chains' gain at the trip point needs the
* input within a few microvolts to hold the output near vdd/2.
dc vseedin 0 $&supply 2m
meas dc seed_coarse when v(seedout)=half cross=1
let seed_low = seed_coarse - 4m
let seed_high = seed_coarse + 4m
dc vseedin $&seed_low $&seed_high 2u
meas dc seed_cross when v(seedout)=half cross=1
set seed_level = $&seed_cross
dc vdrive 0 $&supply 2m
meas dc drive_coarse when v(node)=half cross=1
let drive_low = drive_coarse - 4m
let drive_high = drive_coarse + 4m
dc vdrive $&drive_low $&drive_high 2u
meas dc drive_cross when v(node)=half cross=1
set node_level = $&drive_cross
dc vdrvin 0 $&supply 2m
meas dc driver_coarse when v(lo)=half cross=1
let driver_low = driver_coarse - 4m
let driver_high = driver_coarse + 4m
dc vdrvin $&driver_low $&driver_high 2u
meas dc driver_cross when v(lo)=half cross=1
set driver_level = $&driver_cross
alter vseedin dc = $seed_level
alter vdrive dc = $node_level
alter vdrvin dc = $driver_level
op
let held_receiver = v(xrx.fb)
let held_seed = v(seedout)
let held_node = v(node)
let held_driver = v(lo)
echo "held_receiver_v = $&held_receiver"
echo "held_seed_v = $&held_seed"
echo "held_node_v = $&held_node"
echo "held_driver_v = $&held_driver"

* NOISE AT EACH CROSSING
noise v(xrx.fb) vsource dec 20 1e3 1e11
setplot previous
wrdata noise_receiver.txt onoise_spectrum inoise_spectrum
noise v(seedout) vseedin dec 20 1e3 1e11
setplot previous
wrdata noise_seed.txt onoise_spectrum inoise_spectrum
noise v(node) vdrive dec 20 1e3 1e11
setplot previous
wrdata noise_node.txt onoise_spectrum inoise_spectrum
noise v(lo) vdrvin dec 20 1e3 1e11
setplot previous
wrdata noise_driver.txt onoise_spectrum inoise_spectrum

* RECEIVER EDGES
tran $&step $&stop $&start $&step
wrdata edges.txt v(outp)
.endc

.end
