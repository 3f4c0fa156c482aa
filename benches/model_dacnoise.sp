model_dacnoise: noise current of the DAC and its reference into integrator 1's nodes, from .noise (model bench)
* For the model bench (benches/model.tcl), at the corner (signoff's header). An estimate:
* ngspice has no periodic noise analysis, so the DAC's noise is taken at a held state.
* The dac (ip/dac.spice) with its reference (ip/dacloop.spice: erramp_p, dacref, bridge copy;
* the ladder's vd, the bias cell's ib10), d held high (db low) through 1 kOhm, as one state of
* the modulator: Idac1 sinks from o1p and sources into o1n. Its Idac1 outputs feed integrator
* 1's stand-in: 10 kOhm to 0.9 V a side (noiseless, noisy=0: the load's noise is not the
* DAC's; a cascoded source's current does not depend on it); its Idac2 outputs go to 0.9 V.
* noise v(o1p,o1n) vref 10 points a decade from 1 Hz to 1 MHz (the input source is only the
* analysis' reference: the figures are output-referred). The differential noise current in
* the model's terms (half of i(o1p) - i(o1n)) is v(o1p,o1n)/(2 x 10 kOhm); benches/model.tcl
* refers it to the input by integrator 1's Gm (model_gm) and sums flicker (1overf) and the
* rest (thermal) apart. In the modulator the steering multiplies this current by the DAC's
* level (+-1); the model does so. noise.txt (wrdata): frequency, inoise_spectrum,
* onoise_spectrum and every generator's contribution, names in its header.
.include ../ip/dacloop.spice
.param fclk_mhz=5.12

* supply through 1 Ohm with decoupling; reference through 100 Ohm
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1 noisy=0
cdec vdd 0 100n
vvref vref_s 0 dc {vref} ac 1
rvref vref_s vref 100 noisy=0
xl vref 0 vcm v1p v1n vtp vtn vdp vdn refladder

* bias: ib10 feeds erramp_p (dacloop); the others parked at vdd
xbias vdd 0 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 bias
rpk0 ib0 vdd 1 noisy=0
rpk1 ib1 vdd 1 noisy=0
rpk2 ib2 vdd 1 noisy=0
rpk3 ib3 vdd 1 noisy=0
rpk4 ib4 vdd 1 noisy=0
rpk5 ib5 vdd 1 noisy=0
rpk6 ib6 vdd 1 noisy=0
rpk7 ib7 vdd 1 noisy=0
rpk8 ib8 vdd 1 noisy=0
rpk9 ib9 vdd 1 noisy=0
rpk11 ib11 vdd 1 noisy=0
xdref vdd 0 vdp vdn pg pc ng nc ib10 dacloop

* the DAC, d high
xdac vdd 0 pg pc ng nc d db o1p o1n o2p o2n dac
rd vdd d 1k noisy=0
rdb db 0 1k noisy=0
* integrator 1's stand-in and Idac2's sink
vcm9 c9 0 0.9
rl1p o1p c9 10k noisy=0
rl1n o1n c9 10k noisy=0
vo2p o2p c9 0
vo2n o2n c9 0
cw_o1p o1p 0 15f
* estimated wire load, as in the modulator
cw_o1n o1n 0 15f

.control
set num_threads=1
op
let idac1_ua = (v(o1n) - v(o1p))/2/10e3*1e6
echo "idac1_held_ua = $&idac1_ua"
* pts_per_summary 1: every generator's contribution at every frequency
noise v(o1p,o1n) vvref dec 10 1 1meg 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt all
.endc
.end
