model_fu: integrator unity-gain frequencies on transistors at the corner (model bench, fu_err_pct)
* For the model bench (benches/model.tcl): the transistor side of fu_err_pct. The deck is
* benches/tune_temp.sp run at the corner's own temperature only (signoff's header sets it),
* one mode a run: the same integrators, loads, drive, closed tuning loop and operating-point
* settings (optran included); op, then ac from 5 kHz to 5 MHz at 50 points a decade.
*   h1 = v(o1p,o1n)/v(i1p,i1n)   fu1 = Gm1/(2 pi C1)
*   h2 = v(c2p,c2n)/v(i2p,i2n)   fu2 on the C2 node (integrator 2's output never crosses 1)
* The 1 kH across each integrator's outputs holds them together at DC (DR-5); it raises |h| at
* fu by at most 3e-4 (tune_temp's note). fu.txt (wrdata): frequency, h1, h2 (complex).
* Prints cm1_off_mv, cm2_off_mv (output common modes less vcm at the operating point) and
* vtune_v; benches/model.tcl takes fu1 and fu2 with benches/unity.tcl and requires both common
* modes within 50 mV of vcm.
.include ../ip/core.spice
.include ../ip/integrator2.spice

* Conditions (signoff sets them; this default serves a hand run)
.param fclk_mhz=5.12
.param mode_v={fclk_mhz < 2 ? vdd : 0}

* Supply through 1 Ohm with decoupling
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
cdec vdd 0 100n

* Bias: ib0 .. ib2 integrator 1, ib3, ib4 integrator 2, ib5 .. ib8 the tuning loop,
* ib9, ib10 the load copy of integrator 2, ib11 the resonator
xbias vdd 0 ib0 0 ib2 0 ib4 0 0 ib7 ib8 0 ib10 ib11 bias
* ib1, ib3, ib5, ib6, ib9 (the gm_units' former pins) parked at ground: no current
* shared generator of the gm_units' gate nets (ib0), reference vcm

* Reference 1.2 V from the bench through 100 Ohm; the ladder makes vcm, v1, vt
vvref vref_s 0 {vref}
rvref vref_s vref 100
xlad vref 0 vcm v1p v1n vtp vtn vdp vdn refladder

* Tuning loop, closed: vtune for every gm_unit
cw_vtune vtune 0 30f
* estimated wire load (as in the modulator)

* Mode and reset (reset released: rst_n high), through 1 kOhm; comparator clock held low
vmode mode_s 0 {mode_v}
rmode mode_s mode 1k
vrst rst_s 0 {vdd}
rrst rst_s rst_n 1k
vclk clk_s 0 0
rclk clk_s clk 1k

* ---- integrator 1 ----
vs1p s1p 0 dc {0.75*vref} ac 0.5
vs1n s1n 0 dc {0.75*vref} ac 0.5 180
rs1p s1p i1p 1k
rs1n s1n i1n 1k
cw_i1p i1p 0 20f
* estimated wire load: input pins to integrator 1
cw_i1n i1n 0 20f
xcore vdd 0 i1p i1n o1p o1n vcm v1p v1n vtp vtn vtune mode rst_n ib0 ib2 ib7 ib8 pb nb vb vz vf pa core
lf1 o1p o1n 1k
cw_o1p o1p 0 15f
* estimated wire load: integrator 1 to integrator 2, the resonator and the DAC
cw_o1n o1n 0 15f
* next stage: integrator 2's inputs (a load copy, outputs held together)
xl2 vdd 0 o1p o1n l2p l2n lc2p lc2n vtune mode rst_n vcm ib10 pb nb vb vz vf pa integrator2
vshl l2p l2n 0

* ---- integrator 2 ----
vs2p s2p 0 dc {0.75*vref} ac 0.5
vs2n s2n 0 dc {0.75*vref} ac 0.5 180
rs2p s2p i2p 1k
rs2n s2n i2n 1k
cw_i2p i2p 0 15f
* estimated wire load: integrator 1 to integrator 2
cw_i2n i2n 0 15f
xi2 vdd 0 i2p i2n o2p o2n c2p c2n vtune mode rst_n vcm ib4 pb nb vb vz vf pa integrator2
lf2 o2p o2n 1k
cw_o2p o2p 0 10f
* estimated wire load: integrator 2 to the comparator and the DAC
cw_o2n o2n 0 10f
* next stages: the comparator on o2p/o2n, the resonator's inputs on the C2 node
xcmp vdd 0 o2p o2n clk q qb comparator
xres vdd 0 c2n c2p l2p l2n ib11 resonator

.nodeset v(vtune)=1.0 v(o1p)=0.9 v(o1n)=0.9 v(o2p)=0.9 v(o2n)=0.9 v(l2p)=0.9
* Convergence of the closed tuning loop (docs/failures.md, tuning loop): the operating point of
* the loop (erramp_n's cascoded output on vtune, the gm_units' divider) is found by source
* stepping only with gmin 1e-10 S (100 pA/V across each junction, against uA currents); at
* the default 1e-12 S Newton, gmin and source stepping all failed and ngspice fell back to a
* transient operating point.
.options gmin=1e-10
.control
set num_threads=1
* Operating point, last resort: where Newton, gmin and source stepping fail (the closed tuning
* loop at the slow corners, docs/failures.md), ngspice's transient operating point starts every
* capacitor at 0 V with the supplies on and runs 300 us in 100 ns steps: a power-up, which
* tune_startup settles within 90 us at every corner; its default 10 us stopped mid-start-up.
optran 1 1 1 100n 300u 0
save v(o1p) v(o1n) v(i1p) v(i1n) v(c2p) v(c2n) v(i2p) v(i2n) v(vtune) v(vcm) v(o2p) v(o2n)
op
let cm1_off_mv = 1000*((v(o1p)+v(o1n))/2 - v(vcm))
let cm2_off_mv = 1000*((v(o2p)+v(o2n))/2 - v(vcm))
let vtune_v = v(vtune)
echo "cm1_off_mv = $&cm1_off_mv"
echo "cm2_off_mv = $&cm2_off_mv"
echo "vtune_v = $&vtune_v"
ac dec 50 5k 5meg
let h1 = v(o1p,o1n)/v(i1p,i1n)
let h2 = v(c2p,c2n)/v(i2p,i2n)
set wr_singlescale
set wr_vecnames
wrdata fu.txt h1 h2
.endc
.end
