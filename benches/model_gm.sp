model_gm: Gm, output conductance of the integrators, the first Gm's third-order term at three tones, tuning loop closed (model bench)
* For the real-number model (model/modulator.sv); run by benches/model.tcl through signoff's
* header and netlist at the corner, one mode a run (fclk_mhz 1.28: slow, 5.12: fast).
* Set-up as benches/tune_temp.sp (same bias, ladder, closed tuning loop in ip/core.spice,
* loads and operating-point settings, optran included), at the corner's temperature:
*   integrator 1 (two gm_unit, cmfb, capbank_c1) driven through 1 kOhm a side, its outputs
*   joined by the source vsh1; next stage a load copy of integrator 2 (outputs held together);
*   integrator 2 (one gm_unit, cmfb, Rz + capbank_c2) driven the same way, its outputs held
*   at vsh1's voltage, the comparator (clock low) on them and the resonator on its C2 node.
* One transient after the operating point (a DC sweep of this deck fell back to source
* stepping at every point, minutes a sweep, where the transient takes seconds):
* 1. levels (0 to 170 us): the inputs and outputs step through held levels, 0.5 us edges,
*    each level held 10 us; each figure is the average over the last 2 us of its level.
*    vd: the differential input of both integrators (one floating source, its common mode held
*        at 0.75 vref by two 1 kOhm resistors; each integrator behind its own 1 kOhm a side):
*        0, then +k/6 and -k/6 of 0.2121 V (the -3 dBFS crest) for k = 1..6, then 0.
*    vsh: the differential voltage across both integrators' outputs (vsh1 across integrator 1,
*        copied across integrator 2's by esh2, a probe with its ammeter vam2): 0 during the vd
*        levels, then -20 mV, +20 mV, 0 with vd at 0.
*    i1 = i(vsh1), i2 = i(vam2): each integrator's short-circuit differential output current.
*    Prints, per level L, vin1_L, vin2_L (the inputs at the integrators' own pins), i1_L,
*    i2_L, cm1_mv_L, cm2_mv_L (the output common modes less vcm, mV), and vtune's average.
* 2. tones, outputs joined: vd = 0.2121 V peak at ftone_fast for three periods from 170 us,
*    then at ftone_slow for three periods from tslow, then at ftone_mid for three periods from
*    tmid (bins 79 and 29 of 2^15 clocks: 12.344 kHz and 4.531 kHz of the fast clock, 3.0859 kHz
*    of the slow; benches/model.tcl sets them). Each tone is a sine source started at its time
*    and a second, inverted one started three periods later, in series with the levels'
*    source. tone.txt (wrdata): time, i1 and integrator 1's output common mode less vcm (mV).
*    The first Gm's HD3 moves with frequency (on this schematic at tt: -73.7 dBc at 3.09 kHz,
*    -83.0 dBc at 12.3 kHz, -72.7 dBc from the levels' static curve), so the model carries its
*    third-order term as a response with memory, fitted to the three tones in phase and in
*    quadrature; the bank does not enter with the outputs joined, so one run serves both
*    modes.
* benches/model.tcl fits the odd part of the levels, (i(v) - i(-v))/2 = gm v + g3 v^3, of each
* integrator, takes g_out = -(i(+20 mV) - i(-20 mV))/40 mV, the first and third harmonics of
* each tone's last two periods against the input sine's phase, and requires both common modes
* within 50 mV of vcm (else the integrator has lost its operating point).
.include ../ip/core.spice
.include ../ip/integrator2.spice

* Conditions (benches/model.tcl sets fclk_mhz; this default serves a hand run)
.param fclk_mhz=5.12
.param ftone_fast=12343.75
.param ftone_slow=3085.9375
.param ftone_mid=4531.25
.param tslow={172u + 3/ftone_fast}
.param tmid={tslow + 3/ftone_slow + 2u}
.csparam tstop={tmid + 3/ftone_mid + 2u}
.param mode_v={fclk_mhz < 2 ? vdd : 0}

* Supply through 1 Ohm with decoupling
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
cdec vdd 0 100n

* Bias as in tune_temp: ib0, ib2 integrator 1 and the shared generator, ib4 integrator 2,
* ib7, ib8 the tuning loop, ib10 the load copy of integrator 2, ib11 the resonator
xbias vdd 0 ib0 0 ib2 0 ib4 0 0 ib7 ib8 0 ib10 ib11 bias

* Reference 1.2 V from the bench through 100 Ohm; the ladder makes vcm, v1, vt
vvref vref_s 0 {vref}
rvref vref_s vref 100
xlad vref 0 vcm v1p v1n vtp vtn vdp vdn refladder

cw_vtune vtune 0 30f
* estimated wire load (as in the modulator)

* Mode and reset (reset released), through 1 kOhm; comparator clock held low
vmode mode_s 0 {mode_v}
rmode mode_s mode 1k
vrst rst_s 0 {vdd}
rrst rst_s rst_n 1k
vclk clk_s 0 0
rclk clk_s clk 1k

* ---- drive: one differential source vd, common mode 0.75 vref through 1 kOhm a side ----
vcmi cmi 0 {0.75*vref}
rda cmi da 1k
rdb cmi db 1k
* levels 0 to 16, 10 us each: 0, +-k/6 of 0.2121 V (k = 1..6), then 0
vd da dt1 pwl(0u 0 10u 0 10.5u 0.03535 20u 0.03535 20.5u -0.03535 30u -0.03535 30.5u 0.0707
+ 40u 0.0707 40.5u -0.0707 50u -0.0707 50.5u 0.10605 60u 0.10605 60.5u -0.10605
+ 70u -0.10605 70.5u 0.1414 80u 0.1414 80.5u -0.1414 90u -0.1414 90.5u 0.17675
+ 100u 0.17675 100.5u -0.17675 110u -0.17675 110.5u 0.2121 120u 0.2121
+ 120.5u -0.2121 130u -0.2121 130.5u 0 140u 0 140.5u 0 150u 0 150.5u 0 160u 0
+ 160.5u 0)

* the tones: each started, and stopped three periods later by its inverse
vt1 dt1 dt2 sin(0 0.2121 {ftone_fast} 170u)
vt2 dt2 dt3 sin(0 -0.2121 {ftone_fast} {170u + 3/ftone_fast})
vt3 dt3 dt4 sin(0 0.2121 {ftone_slow} {tslow})
vt4 dt4 dt5 sin(0 -0.2121 {ftone_slow} {tslow + 3/ftone_slow})
vt5 dt5 dt6 sin(0 0.2121 {ftone_mid} {tmid})
vt6 dt6 db sin(0 -0.2121 {ftone_mid} {tmid + 3/ftone_mid})

* ---- integrator 1 ----
rs1p da i1p 1k
rs1n db i1n 1k
cw_i1p i1p 0 20f
* estimated wire load: input pins to integrator 1
cw_i1n i1n 0 20f
xcore vdd 0 i1p i1n o1p o1n vcm v1p v1n vtp vtn vtune mode rst_n ib0 ib2 ib7 ib8 pb nb vb vz vf pa core
* 0, then -20, +20 and 0 mV at levels 14, 15, 16
vsh1 o1p o1n pwl(0u 0 10u 0 10.5u 0 20u 0 20.5u 0 30u 0 30.5u 0 40u 0 40.5u 0 50u 0 50.5u 0 60u 0
+ 60.5u 0 70u 0 70.5u 0 80u 0 80.5u 0 90u 0 90.5u 0 100u 0 100.5u 0 110u 0 110.5u 0
+ 120u 0 120.5u 0 130u 0 130.5u 0 140u 0 140.5u -0.02 150u -0.02 150.5u 0.02
+ 160u 0.02 160.5u 0)
cw_o1p o1p 0 15f
* estimated wire load: integrator 1 to integrator 2, the resonator and the DAC
cw_o1n o1n 0 15f
* next stage: integrator 2's inputs (a load copy, outputs held together)
xl2 vdd 0 o1p o1n l2p l2n lc2p lc2n vtune mode rst_n vcm ib10 pb nb vb vz vf pa integrator2
vshl l2p l2n 0

* ---- integrator 2 ----
rs2p da i2p 1k
rs2n db i2n 1k
cw_i2p i2p 0 15f
* estimated wire load: integrator 1 to integrator 2
cw_i2n i2n 0 15f
xi2 vdd 0 i2p i2n o2p o2n c2p c2n vtune mode rst_n vcm ib4 pb nb vb vz vf pa integrator2
* integrator 2's outputs held at vsh1's voltage (a probe of the bench, with its ammeter vam2)
vam2 o2p o2m 0
esh2 o2m o2n o1p o1n 1
cw_o2p o2p 0 10f
* estimated wire load: integrator 2 to the comparator and the DAC
cw_o2n o2n 0 10f
* next stages: the comparator on o2p/o2n, the resonator's inputs on the C2 node
xcmp vdd 0 o2p o2n clk q qb comparator
xres vdd 0 c2n c2p l2p l2n ib11 resonator

.nodeset v(vtune)=1.0 v(o1p)=0.9 v(o1n)=0.9 v(o2p)=0.9 v(o2n)=0.9 v(l2p)=0.9
* Operating point of the closed tuning loop: gmin 1e-10 S as in tune_temp (docs/failures.md,
* tuning loop); tight tolerances as in gm_hd3, for the cubic term (a few nA at the crest).
.options gmin=1e-10 reltol=1e-5 abstol=1e-14 vntol=1e-7
.control
set num_threads=1
* transient operating point as the last resort, as in tune_temp (a 300 us power-up)
optran 1 1 1 100n 300u 0
save v(o1p) v(o1n) v(o2p) v(o2n) v(i1p) v(i1n) v(i2p) v(i2n) v(vtune) v(vcm) i(vsh1) i(vam2)
tran 50n $&tstop 0 200n
let vin1 = v(i1p) - v(i1n)
let vin2 = v(i2p) - v(i2n)
let i1 = i(vsh1)
let i2 = i(vam2)
let cm1 = 1000*((v(o1p)+v(o1n))/2 - v(vcm))
let cm2 = 1000*((v(o2p)+v(o2n))/2 - v(vcm))
meas tran vtune_v avg v(vtune) from=0 to=170u
echo "vtune_v = $&vtune_v"
foreach lv 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let t1 = 10u*($lv + 1)
  let t0 = t1 - 2u
  meas tran av1 avg vin1 from=$&t0 to=$&t1
  meas tran av2 avg vin2 from=$&t0 to=$&t1
  meas tran ai1 avg i1 from=$&t0 to=$&t1
  meas tran ai2 avg i2 from=$&t0 to=$&t1
  echo "vin1_$lv = $&av1"
  echo "vin2_$lv = $&av2"
  echo "i1_$lv = $&ai1"
  echo "i2_$lv = $&ai2"
  meas tran ac1 avg cm1 from=$&t0 to=$&t1
  meas tran ac2 avg cm2 from=$&t0 to=$&t1
  echo "cm1_mv_$lv = $&ac1"
  echo "cm2_mv_$lv = $&ac2"
end
set wr_singlescale
set wr_vecnames
wrdata tone.txt i1 cm1
.endc
.end
