model_quant: comparator offset and hysteresis, Idac1, Idac2 and the DAC's edge charges (model bench)
* For the model bench (benches/model.tcl), at the corner (signoff's header), fast-mode clock.
* As benches/quantizer.sp: the comparator (ip/comparator.spice) evaluates at clk rising, the
* kit flip-flop sky130_fd_sc_hd__dfrtn_1 retimes q at clk falling, two sky130_fd_sc_hd__inv_2
* make db and d for the dac (ip/dac.spice), whose outputs feed 0 V ammeters into MIM loads
* (12 pF at o1p/o1n, 5 pF at o2p/o2n) held at 0.9 V by 10 kOhm res_high_po. Here the dac is
* biased as in the modulator: the DAC reference (ip/dacloop.spice: erramp_p, dacref, bridge
* copy) from the ladder's vd and the bias cell's ib10.
* Comparator input: through 27 kOhm a side onto 5 pF MIM (integrator 2's output impedance),
* from a differential source about 0.9 V that steps 2 ns after each clk rising edge (2 ns
* edges): -0.6 mV for 6 clocks, up in 0.1 mV steps to +0.6 mV (12 clocks), held 5 clocks, down
* to -0.6 mV (12 clocks), held 5 clocks: 40 clocks. Clock: 1 ns edges through 50 Ohm, rising
* edges at (k + 0.5) T, falling at (k + 1) T; reset low for the first 40 ns.
* Prints, for each rising edge k = 0..39, vid_mv_k (the comparator's own input difference
* at the edge, mV) and q_k (v(q) a quarter period later); benches/model.tcl takes the
* thresholds of the up and down ramps (offset = their mean, hysteresis = half their
* difference). The dac's d changes once on each ramp; at the clk falling edge tc after each q
* change, as benches/quantizer.sp: Q = integral over [tc - T/4, tc + 3T/4] of the
* differential current i(p) - i(n), less the steady currents of the periods before and after
* weighted by 1/4 and 3/4 (the error charge against an ideal step at tc), for each output
* pair: q1_rise_c, q1_fall_c, q2_rise_c, q2_fall_c (C; rise: d 0 -> 1). idac1_a, idac2_a: the
* steady differential current (i(p) - i(n))/2 magnitude, mean of the four settled periods;
* idac1_srcsnk_a, idac2_srcsnk_a: the largest source-sink difference (i(p) + i(n)).
.include ../ip/dacloop.spice
.param fclk_mhz=5.12
.param tper={1e-6/fclk_mhz}
.csparam tper={1e-6/fclk_mhz}
.csparam vdd={vdd}

* supply through 1 Ohm with local decoupling; reference through 100 Ohm
vsup vs 0 {vdd}
rsup vs vdd 1
csup vdd 0 20p
vvref vref_s 0 {vref}
rvref vref_s vref 100
xl vref 0 vcm v1p v1n vtp vtn vdp vdn refladder

* bias: ib10 feeds erramp_p (dacloop); the others parked at vdd
xbias vdd 0 ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 bias
rpk0 ib0 vdd 1
rpk1 ib1 vdd 1
rpk2 ib2 vdd 1
rpk3 ib3 vdd 1
rpk4 ib4 vdd 1
rpk5 ib5 vdd 1
rpk6 ib6 vdd 1
rpk7 ib7 vdd 1
rpk8 ib8 vdd 1
rpk9 ib9 vdd 1
rpk11 ib11 vdd 1
xdref vdd 0 vdp vdn pg pc ng nc ib10 dacloop

* clock: 1 ns edges through 50 Ohm
vclk ck0 0 pulse(0 {vdd} {tper/2} 1n 1n {tper/2-1n} {tper})
rclk ck0 clk 50
cw_clk clk 0 10f
* reset low for the first 40 ns (1 ns edge through 1 kOhm)
vrst rs0 0 pwl(0 0 40n 0 41n {vdd})
rrst rs0 rst_n 1k

* input ramps (each side carries half the difference)
vip ip0 0 pwl(0 0.89970 {5.5*tper+2n} 0.89970 {5.5*tper+4n} 0.89975 {6.5*tper+2n} 0.89975
+ {6.5*tper+4n} 0.89980 {7.5*tper+2n} 0.89980 {7.5*tper+4n} 0.89985
+ {8.5*tper+2n} 0.89985 {8.5*tper+4n} 0.89990 {9.5*tper+2n} 0.89990
+ {9.5*tper+4n} 0.89995 {10.5*tper+2n} 0.89995 {10.5*tper+4n} 0.90000
+ {11.5*tper+2n} 0.90000 {11.5*tper+4n} 0.90005 {12.5*tper+2n} 0.90005
+ {12.5*tper+4n} 0.90010 {13.5*tper+2n} 0.90010 {13.5*tper+4n} 0.90015
+ {14.5*tper+2n} 0.90015 {14.5*tper+4n} 0.90020 {15.5*tper+2n} 0.90020
+ {15.5*tper+4n} 0.90025 {16.5*tper+2n} 0.90025 {16.5*tper+4n} 0.90030
+ {22.5*tper+2n} 0.90030 {22.5*tper+4n} 0.90025 {23.5*tper+2n} 0.90025
+ {23.5*tper+4n} 0.90020 {24.5*tper+2n} 0.90020 {24.5*tper+4n} 0.90015
+ {25.5*tper+2n} 0.90015 {25.5*tper+4n} 0.90010 {26.5*tper+2n} 0.90010
+ {26.5*tper+4n} 0.90005 {27.5*tper+2n} 0.90005 {27.5*tper+4n} 0.90000
+ {28.5*tper+2n} 0.90000 {28.5*tper+4n} 0.89995 {29.5*tper+2n} 0.89995
+ {29.5*tper+4n} 0.89990 {30.5*tper+2n} 0.89990 {30.5*tper+4n} 0.89985
+ {31.5*tper+2n} 0.89985 {31.5*tper+4n} 0.89980 {32.5*tper+2n} 0.89980
+ {32.5*tper+4n} 0.89975 {33.5*tper+2n} 0.89975 {33.5*tper+4n} 0.89970)
vin in0 0 pwl(0 0.90030 {5.5*tper+2n} 0.90030 {5.5*tper+4n} 0.90025 {6.5*tper+2n} 0.90025
+ {6.5*tper+4n} 0.90020 {7.5*tper+2n} 0.90020 {7.5*tper+4n} 0.90015
+ {8.5*tper+2n} 0.90015 {8.5*tper+4n} 0.90010 {9.5*tper+2n} 0.90010
+ {9.5*tper+4n} 0.90005 {10.5*tper+2n} 0.90005 {10.5*tper+4n} 0.90000
+ {11.5*tper+2n} 0.90000 {11.5*tper+4n} 0.89995 {12.5*tper+2n} 0.89995
+ {12.5*tper+4n} 0.89990 {13.5*tper+2n} 0.89990 {13.5*tper+4n} 0.89985
+ {14.5*tper+2n} 0.89985 {14.5*tper+4n} 0.89980 {15.5*tper+2n} 0.89980
+ {15.5*tper+4n} 0.89975 {16.5*tper+2n} 0.89975 {16.5*tper+4n} 0.89970
+ {22.5*tper+2n} 0.89970 {22.5*tper+4n} 0.89975 {23.5*tper+2n} 0.89975
+ {23.5*tper+4n} 0.89980 {24.5*tper+2n} 0.89980 {24.5*tper+4n} 0.89985
+ {25.5*tper+2n} 0.89985 {25.5*tper+4n} 0.89990 {26.5*tper+2n} 0.89990
+ {26.5*tper+4n} 0.89995 {27.5*tper+2n} 0.89995 {27.5*tper+4n} 0.90000
+ {28.5*tper+2n} 0.90000 {28.5*tper+4n} 0.90005 {29.5*tper+2n} 0.90005
+ {29.5*tper+4n} 0.90010 {30.5*tper+2n} 0.90010 {30.5*tper+4n} 0.90015
+ {31.5*tper+2n} 0.90015 {31.5*tper+4n} 0.90020 {32.5*tper+2n} 0.90020
+ {32.5*tper+4n} 0.90025 {33.5*tper+2n} 0.90025 {33.5*tper+4n} 0.90030)
rip ip0 inp 27k
rin in0 inn 27k
xcip inp 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcin inn 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

xcmp vdd 0 inp inn clk q qb comparator
* retiming flip-flop and the inverters to the dac
xff clk q rst_n 0 0 vdd vdd bs sky130_fd_sc_hd__dfrtn_1
xi1 bs 0 0 vdd vdd db sky130_fd_sc_hd__inv_2
xi2 db 0 0 vdd vdd d sky130_fd_sc_hd__inv_2
* estimated wire loads
cw_q q 0 3f
cw_qb qb 0 3f
cw_bs bs 0 5f

xdac vdd 0 pg pc ng nc d db o1p o1n o2p o2n dac
* ammeters: i(vmXX) is the current the dac sources into each load
vm1p o1p l1p 0
vm1n o1n l1n 0
vm2p o2p l2p 0
vm2n o2n l2n 0
vcm vc 0 0.9
xc1p l1p 0 sky130_fd_pr__cap_mim_m3_1 w=77 l=77
xc1n l1n 0 sky130_fd_pr__cap_mim_m3_1 w=77 l=77
xc2p l2p 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc2n l2n 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xr1p l1p vc 0 sky130_fd_pr__res_high_po w=1.41 l=43
xr1n l1n vc 0 sky130_fd_pr__res_high_po w=1.41 l=43
xr2p l2p vc 0 sky130_fd_pr__res_high_po w=1.41 l=43
xr2n l2n vc 0 sky130_fd_pr__res_high_po w=1.41 l=43

* reltol 1e-5 as benches/quantizer.sp: a 0.1 mV step at 0.9 V is below the default's reach
.option reltol=1e-5

.control
set num_threads=1
save v(clk) v(inp) v(inn) v(q) i(vm1p) i(vm1n) i(vm2p) i(vm2n)
let T = tper
let vh = vdd/2
let tstop = 40*T
* at most 1 ns a step: the edge charges agree with 0.1 ns steps within 0.01 % (tt)
tran 0.1n $&tstop 0 1n
let idf1 = i(vm1p) - i(vm1n)
let idf2 = i(vm2p) - i(vm2n)
let icm1 = i(vm1p) + i(vm1n)
let icm2 = i(vm2p) + i(vm2n)
let vid = 1000*(v(inp) - v(inn))
let k = 0
while k < 40
  let te = (k + 0.5)*T
  let tq = (k + 0.75)*T
  meas tran vk find vid at=$&te
  meas tran qk find v(q) at=$&tq
  echo "vid_mv_$&k = $&vk"
  echo "q_$&k = $&qk"
  let k = k + 1
end
* the clk falling edge after q rises (d 0 -> 1) and after it falls
meas tran tqr when v(q)=$&vh rise=1 td=50n
meas tran tqf when v(q)=$&vh fall=1 td=$&tqr
let tcr = T*(floor(tqr/T) + 1)
let tcf = T*(floor(tqf/T) + 1)
foreach e r f
  let tc = tc$e
  let w0 = tc - 1.25*T
  let w1 = tc - 0.25*T
  let w2 = tc + 0.75*T
  let w3 = tc + 1.75*T
  meas tran ib1 avg idf1 from=$&w0 to=$&w1
  meas tran ia1 avg idf1 from=$&w2 to=$&w3
  meas tran iq1 integ idf1 from=$&w1 to=$&w2
  meas tran ib2 avg idf2 from=$&w0 to=$&w1
  meas tran ia2 avg idf2 from=$&w2 to=$&w3
  meas tran iq2 integ idf2 from=$&w1 to=$&w2
  meas tran cb1 avg icm1 from=$&w0 to=$&w1
  meas tran ca1 avg icm1 from=$&w2 to=$&w3
  meas tran cb2 avg icm2 from=$&w0 to=$&w1
  meas tran ca2 avg icm2 from=$&w2 to=$&w3
  let qe1_$e = iq1 - ib1*0.25*T - ia1*0.75*T
  let qe2_$e = iq2 - ib2*0.25*T - ia2*0.75*T
  let i1b_$e = abs(ib1)/2
  let i1a_$e = abs(ia1)/2
  let i2b_$e = abs(ib2)/2
  let i2a_$e = abs(ia2)/2
  let c1_$e = max(abs(cb1), abs(ca1))
  let c2_$e = max(abs(cb2), abs(ca2))
end
let q1_rise_c = qe1_r
let q1_fall_c = qe1_f
let q2_rise_c = qe2_r
let q2_fall_c = qe2_f
let idac1_a = (i1b_r + i1a_r + i1b_f + i1a_f)/4
let idac2_a = (i2b_r + i2a_r + i2b_f + i2a_f)/4
let idac1_srcsnk_a = max(c1_r, c1_f)
let idac2_srcsnk_a = max(c2_r, c2_f)
echo "q1_rise_c = $&q1_rise_c"
echo "q1_fall_c = $&q1_fall_c"
echo "q2_rise_c = $&q2_rise_c"
echo "q2_fall_c = $&q2_fall_c"
echo "idac1_a = $&idac1_a"
echo "idac2_a = $&idac2_a"
echo "idac1_srcsnk_a = $&idac1_srcsnk_a"
echo "idac2_srcsnk_a = $&idac2_srcsnk_a"
.endc
.end
