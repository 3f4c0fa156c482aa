tune_temp: fu1 and fu2 over temperature, tuning loop closed (rows fu1_drift, fu2_drift)
* Integrator 1 and integrator 2 (ip/core.spice, ip/integrator2.spice), each on its own,
* with vtune from the closed tuning loop (in ip/core.spice, fed by the reference ladder).
* DC-only path (DR-5): 1 kH across each integrator's outputs holds them together at DC, so
* offset cannot rail the integrator; the cmfb alone sets the output common mode, and the
* inputs sit at 0.9 V from the drive, as in the modulator. (1 kH from each output to the
* opposite input instead ties the input common mode to the output's: op at tt found that
* loop at a second operating point, every node of both integrators near 0 V.)
* The 1 kH resonates with C1 (C2) at 0.7 to 2 kHz and raises |h| at fu by (f_res/fu)^2,
* at most 3e-4 (integrator 2, slow mode: 1.0 kHz against 60 kHz), the same at every
* temperature; the sweep starts at 5 kHz, where |h| > 10.
* Drive: 0.75 vref = 0.9 V per side with ac +-0.5 through 1 kOhm. Ratios taken from the
* integrators' own input nodes, so the source impedance drops out:
*   h1 = v(o1p,o1n)/v(i1p,i1n)   fu1 = Gm1/(2 pi C1), ~260 kHz fast, ~65 kHz slow
*   h2 = v(c2p,c2n)/v(i2p,i2n)   fu2 = Gm2/(2 pi C2) on the C2 node (integrator 2's output
*                                never crosses 1: |Gm2 (Rz + 1/sC2)| >= Gm2 Rz), ~245 / 61 kHz
* Loads as in ip/modulator.spice: integrator 1 drives integrator 2's inputs (a second
* integrator2, its outputs held together by a 0 V source so its cmfb sets its CM, as
* benches/gm_hd3.sp does); integrator 2 drives the comparator (clk held low: precharge) and
* its C2 node the resonator's inputs (swapped, as in the modulator; the resonator's outputs
* go to the held outputs of the load copy, so its current stays out of both measured ratios);
* the modulator's estimated wire loads on o1, o2 (15 fF, 10 fF a side) and inputs (20 fF,
* 15 fF). Left out: the DAC's outputs (cascoded sources' switch drains, a few fF against
* 12.2 pF and 6.51 pF).
* Thermometer (not connected to the IP): 1 A ac into a 1 Ohm resistor of tc1 = 1e-3 /C,
* tnom = 27 C; v(th) = 1 + 1e-3 (T - 27) shows the temperature each ac ran at.
* The run: for T = -40, -15, 10, 27, 50, 80, 105 C: option temp=T, op, ac 5 kHz to 5 MHz at
* 50 points a decade. fu_tT.txt (e.g. fu_t-40.txt) holds frequency and, complex: h1, h2, th,
* and cm1, cm2: each integrator's output common mode less vcm at the operating point, in mV
* (constant columns). All plots are destroyed and the variables unset before each
* temperature, so a failed analysis leaves nothing to write (an error that voids the run)
* rather than the previous temperature's values.
* benches/fu_drift.tcl (the post script) prints fu1_drift_pct and fu2_drift_pct.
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

* ---- thermometer ----
.model rthm r(tc1=1m tnom=27)
ith 0 th dc 0 ac 1
rth th 0 rthm r=1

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
set wr_singlescale
set wr_vecnames
save v(o1p) v(o1n) v(i1p) v(i1n) v(c2p) v(c2n) v(i2p) v(i2n) v(th) v(vtune) v(vcm) v(o2p) v(o2n)
foreach t -40 -15 10 27 50 80 105
  destroy all
  unset cm1s cm2s fn
  option temp=$t
  op
  let vt = v(vtune)
  let cm1mv = 1000*((v(o1p)+v(o1n))/2 - v(vcm))
  let cm2mv = 1000*((v(o2p)+v(o2n))/2 - v(vcm))
  set cm1s = "$&cm1mv"
  set cm2s = "$&cm2mv"
  echo "temperature $t C: vtune $&vt V, output common mode less vcm $cm1s mV and $cm2s mV"
  ac dec 50 5k 5meg
  let h1 = v(o1p,o1n)/v(i1p,i1n)
  let h2 = v(c2p,c2n)/v(i2p,i2n)
  let th = v(th)
  let cm1 = 0*th + $cm1s
  let cm2 = 0*th + $cm2s
  set fn = "fu_t{$t}.txt"
  wrdata $fn h1 h2 th cm1 cm2
end
.endc
.end
