* octave_top
.include octave_rx.sp
.include octave_seed.sp
.include octave_cascade_estimated.sp
.include octave_drv.sp
.include octave_bias.sp

.subckt octave_top lo_in lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss

* RECEIVER
xrx lo_in outp outn vdd vss octave_rx
xwire_outp outp vss cparasitic c=15f    ; 100 um to four seeds
xwire_outn outn vss cparasitic c=15f

* SEEDS
* Inputs 2 and 6 lie 90 degrees from both polarities. Input 2 takes the true one and input 6 the complement to break the tie.
xseed0 outp seed0 vdd vss octave_seed
xseed1 outp seed1 vdd vss octave_seed
xseed2 outp seed2 vdd vss octave_seed
xseed3 outn seed3 vdd vss octave_seed
xseed4 outn seed4 vdd vss octave_seed
xseed5 outn seed5 vdd vss octave_seed
xseed6 outn seed6 vdd vss octave_seed
xseed7 outp seed7 vdd vss octave_seed

* TRACKING BIAS
* The receiver's outputs clock the bias, so the correctors' current follows the input's frequency.
xbias outp outn vbn vbp vdd vss octave_bias
xwire_vbn vbn vss cparasitic c=40f     ; rails along seven stages, about 300 um each
xwire_vbp vbp vss cparasitic c=40f

* CORRECTORS
* Seven inverting stages turn the pattern by 180 degrees, which keeps node k at k x 45 degrees behind node 0.
xcascade seed0 seed1 seed2 seed3 seed4 seed5 seed6 seed7 node0 node1 node2 node3 node4 node5 node6 node7 vbn vbp vdd vss octave_cascade
xwire_node0 node0 vss cparasitic c=4f   ; 25 um, the drivers abut the cascade
xwire_node1 node1 vss cparasitic c=4f
xwire_node2 node2 vss cparasitic c=4f
xwire_node3 node3 vss cparasitic c=4f
xwire_node4 node4 vss cparasitic c=4f
xwire_node5 node5 vss cparasitic c=4f
xwire_node6 node6 vss cparasitic c=4f
xwire_node7 node7 vss cparasitic c=4f

* DRIVERS
xdrv0 node0 lo0 vdd vss octave_drv
xdrv1 node1 lo1 vdd vss octave_drv
xdrv2 node2 lo2 vdd vss octave_drv
xdrv3 node3 lo3 vdd vss octave_drv
xdrv4 node4 lo4 vdd vss octave_drv
xdrv5 node5 lo5 vdd vss octave_drv
xdrv6 node6 lo6 vdd vss octave_drv
xdrv7 node7 lo7 vdd vss octave_drv

.ends octave_top
