tune_startup: power-up of bias, ladder, tuning loop and DAC reference, no nodeset (DR-17)
* Row tune_startup (settle_us, ramp_us = 1 and 100, every corner). The supply ramps 0 -> vdd
* over ramp_us through 10 Ohm; vref (1.2 V) is up from the start, through 100 Ohm, as the
* microcontroller's reference would be. No nodeset and no initial condition anywhere: the
* transient starts from the all-zero state (uic), so a zero-Gm state of the tuning loop, if one
* is left, shows here. Blocks: bias, refladder, tuning (replica, buffer, bridge, erramp_n,
* start-up), dacloop (erramp_p, dacref, bridge copy); vtune's load is both integrators (their
* inputs at vcm through 1 kOhm, reset released) and the DAC's gates load the reference's
* exported gates (the DAC, d = 1, its outputs held at 0.9 V).
* Written to tstart.txt: time, supply, vtune, the DAC reference's copy output v(m1c,m2c) (vd at
* lock), and the two lock ratios (v(m1)-v(m2))/vt and v(m1c,m2c)/vd. benches/tune_start.tcl
* (the post script) prints settle_us: from the supply reaching 90 % until vtune and the copy
* output both stay within 1 % of their final values (0 if earlier), and vtune_v, vdref_v (their
* final values); it fails when either loop ends out of lock.
* The run lasts ramp_us + 150 us at steps of at most 20 ns.
.include ../ip/bias.spice
.include ../ip/refladder.spice
.include ../ip/vbgen.spice
.include ../ip/gm_unit.spice
.include ../ip/cmfb.spice
.include ../ip/bridge.spice
.include ../ip/repbuf.spice
.include ../ip/tunestart.spice
.include ../ip/erramp_n.spice
.include ../ip/erramp_p.spice
.include ../ip/dacref.spice
.include ../ip/dac.spice
.include ../ip/capbank_c1.spice
.include ../ip/capbank_c2.spice
.include ../ip/core.spice
.include ../ip/integrator2.spice
.include ../ip/dacloop.spice
.param ramp_us=1
.param fclk_mhz=5.12
.param mode_v={fclk_mhz < 2 ? vdd : 0}
.csparam ramp_us={ramp_us}

vsup vs 0 pwl(0 0 {ramp_us*1u} {vdd})
rsup vs vdd 10
cdec vdd 0 100p
vvref vref_s 0 {vref}
rvref vref_s vref 100

xbias vdd 0 ib0 0 ib2 0 ib4 0 0 ib7 ib8 0 ib10 0 bias
* unused sinks parked at vss (they draw nothing); the gm_units' shared generator on ib0
xl vref 0 vcm v1p v1n vtp vtn vdp vdn refladder

* the Gm lock and the DAC reference, as in the modulator
cw_vtune vtune 0 30f
* estimated wire load (as in the modulator)
xdref vdd 0 vdp vdn pg pc ng nc ib10 dacloop

* vtune's load: both integrators, inputs at vcm through 1 kOhm, reset released, fast mode
vmode mode_s 0 {mode_v}
rmode mode_s mode 1k
rrst vdd rst_n 1k
ri1p vcm i1p 1k
ri1n vcm i1n 1k
xcore vdd 0 i1p i1n o1p o1n vcm v1p v1n vtp vtn vtune mode rst_n ib0 ib2 ib7 ib8 pb nb vb vz vf pa core
ri2p vcm i2p 1k
ri2n vcm i2n 1k
xint2 vdd 0 i2p i2n o2p o2n c2p c2n vtune mode rst_n vcm ib4 pb nb vb vz vf pa integrator2

* the DAC loads the exported gates: d = 1 through 1 kOhm, outputs held at 0.9 V
xdac vdd 0 pg pc ng nc d db d1p d1n d2p d2n dac
rd vdd d 1k
rdb db 0 1k
vo1p d1p 0 0.9
vo1n d1n 0 0.9
vo2p d2p 0 0.9
vo2n d2n 0 0.9

.control
set num_threads=1
save v(vdd) v(vtune) v(xdref.m1c) v(xdref.m2c) v(xcore.m1) v(xcore.m2) v(vtp) v(vtn) v(vdp) v(vdn)
let tstop = (ramp_us + 150) * 1e-6
let tmax = 20e-9
tran $&tmax $&tstop 0 $&tmax uic
let vdref = v(xdref.m1c) - v(xdref.m2c)
let tlock = (v(xcore.m1) - v(xcore.m2))/(v(vtp) - v(vtn))
let dlock = vdref/(v(vdp) - v(vdn))
set wr_singlescale
set wr_vecnames
wrdata tstart.txt v(vdd) v(vtune) vdref tlock dlock
.endc
.end
