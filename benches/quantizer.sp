Quantizer: comparator, kit flip-flop on the falling clock, two kit inverters, dac
* The comparator's inputs come through 27 kOhm each onto 5 pF MIM (integrator 2's output
* impedance) from a differential +-1 mV source about 0.9 V that changes sign 2 ns after the
* clock rises in cycles 3, 11, 19 and 27. The comparator evaluates at clk rising; the kit
* flip-flop sky130_fd_sc_hd__dfrtn_1 retimes q at clk falling; two sky130_fd_sc_hd__inv_2
* make db = not Q and d = Q, driving the dac. The dac's outputs feed 0 V ammeters into
* MIM loads (12 pF at o1p/o1n, 5 pF at o2p/o2n) held at 0.9 V by 10 kOhm res_high_po.
* pg/pc/ng/nc come from the DAC reference itself (ip/dacloop.spice, as in the modulator), so the
* units run at the reference's Vds (0.31 V); before, unit diodes fed by bench currents stood in,
* the cascode diodes over 400 kOhm (0.4 V of Vds).
* Figures: comp_res_ns (clk rise to the latch's differential output at vdd/2, 1 mV settled
* input, worst of both signs), comp_q_ns (clk rise to q at vdd/2 at the cycles where q
* changes, worst; the input there is printed as vin_flip_mv, the smallest), kick_diff_mv and
* kick_cm_mv (input disturbance over settled cycles), idac1_ua, idac2_ua, their
* source-sink mismatch, and the error charge of rising (d 0 -> 1) and falling d
* transitions against an ideal step at clk falling, per dac output pair, with their sum
* (the signal-dependent part) and the skew it equals.
.include ../ip/comparator.spice
.include ../ip/dac.spice
.include ../ip/dacloop.spice
.param fclk_mhz=5.12
.param tper={1e-6/fclk_mhz}
.csparam tper={1e-6/fclk_mhz}
.csparam vdd={vdd}

* supply through 1 Ohm with local decoupling
vsup vs 0 {vdd}
rsup vs vdd 1
csup vdd 0 20p

* clock: 1 ns edges through 50 Ohm
vclk ck0 0 pulse(0 {vdd} {tper/2} 1n 1n {tper/2-1n} {tper})
rclk ck0 clk 50
cw_clk clk 0 10f
* reset low for the first 40 ns (1 ns edge through 1 kOhm)
vrst rs0 0 pwl(0 0 40n 0 41n {vdd})
rrst rs0 rst_n 1k

* input: +-0.5 mV on each side, 2 ns edges 2 ns after clk rises in cycles 3, 11, 19, 27
.param t3={3.5*tper+2n} t11={11.5*tper+2n} t19={19.5*tper+2n} t27={27.5*tper+2n}
vip ip0 0 pwl(0 0.9005 {t3} 0.9005 {t3+2n} 0.8995 {t11} 0.8995 {t11+2n} 0.9005
+ {t19} 0.9005 {t19+2n} 0.8995 {t27} 0.8995 {t27+2n} 0.9005)
vin in0 0 pwl(0 0.8995 {t3} 0.8995 {t3+2n} 0.9005 {t11} 0.9005 {t11+2n} 0.8995
+ {t19} 0.8995 {t19+2n} 0.9005 {t27} 0.9005 {t27+2n} 0.8995)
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

* dac bias: the DAC reference as in the modulator (ip/dacloop.spice: erramp_p, dacref and the
* bridge copy), fed by the ladder's vd (vref 1.2 V through 100 Ohm) and the bias cell's ib10;
* the bias cell's other outputs parked at vdd through 1 Ohm
vvref vref_s 0 {vref}
rvref vref_s vref 100
xlad vref 0 vcm v1p v1n vtp vtn vdp vdn refladder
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

* A 1 mV differential at 0.9 V is at the default reltol (1e-3) of the node voltages: at
* ff_1v98_105 the default gave wrong decisions at +0.92 mV in the cycle after a rising d
* edge, gone at reltol 1e-5 (and with the dac held still): a solver error, not the circuit.
.option reltol=1e-5

.control
set num_threads=1
save v(clk) v(inp) v(inn) v(q) v(d) v(db) v(xcmp.outp) v(xcmp.outn)
+ i(vm1p) i(vm1n) i(vm2p) i(vm2n)
let T = tper
let vh = vdd/2
let tstop = 33*T
tran 0.1n $&tstop 0 0.1n
let idf1 = i(vm1p) - i(vm1n)
let idf2 = i(vm2p) - i(vm2n)
let icm1 = i(vm1p) + i(vm1n)
let icm2 = i(vm2p) + i(vm2n)
let vdo = v(xcmp.outp) - v(xcmp.outn)
let vid = v(inp) - v(inn)
let vic = (v(inp) + v(inn))/2

* ---- comparator: resolution at 1 mV settled (cycle 10: negative, cycle 18: positive)
let tr10 = 10.5*T - 2n
let tr18 = 18.5*T - 2n
meas tran tn10 trig v(clk) val=$&vh rise=1 td=$&tr10 targ vdo val=-$&vh fall=1 td=$&tr10
meas tran tp18 trig v(clk) val=$&vh rise=1 td=$&tr18 targ vdo val=$&vh rise=1 td=$&tr18
* ---- comparator: q at its changes (cycles 4, 12, 20, 28) and the input there
let tq4 = 4.5*T - 2n
let tq12 = 12.5*T - 2n
let tq20 = 20.5*T - 2n
let tq28 = 28.5*T - 2n
meas tran dq4 trig v(clk) val=$&vh rise=1 td=$&tq4 targ v(q) val=$&vh fall=1 td=$&tq4
meas tran dq12 trig v(clk) val=$&vh rise=1 td=$&tq12 targ v(q) val=$&vh rise=1 td=$&tq12
meas tran dq20 trig v(clk) val=$&vh rise=1 td=$&tq20 targ v(q) val=$&vh fall=1 td=$&tq20
meas tran dq28 trig v(clk) val=$&vh rise=1 td=$&tq28 targ v(q) val=$&vh rise=1 td=$&tq28
let a4 = 4.5*T
let a12 = 12.5*T
meas tran vf4 find vid at=$&a4
meas tran vf12 find vid at=$&a12
* ---- kickback over settled cycles 7 to 10 (input -1 mV) and 15 to 18 (+1 mV)
let k0 = 7.5*T
let k1 = 10.5*T + T/2
let k2 = 15.5*T
let k3 = 18.5*T + T/2
meas tran vdmax1 max vid from=$&k0 to=$&k1
meas tran vdmin1 min vid from=$&k0 to=$&k1
meas tran vdmax2 max vid from=$&k2 to=$&k3
meas tran vdmin2 min vid from=$&k2 to=$&k3
meas tran vcmax max vic from=$&k0 to=$&k3
meas tran vcmin min vic from=$&k0 to=$&k3

* ---- dac: error charge of each d transition (clk falling at 5T, 13T, 21T, 29T)
* Q = integral over [tc - T/4, tc + 3T/4] of the differential current, less the steady
* currents of the full periods before and after weighted by 1/4 and 3/4.
foreach n 5 13 21 29
  let tc = $n*T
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
  meas tran cm1 avg icm1 from=$&w2 to=$&w3
  meas tran cm2 avg icm2 from=$&w2 to=$&w3
  let qe1_$n = iq1 - ib1*0.25*T - ia1*0.75*T
  let qe2_$n = iq2 - ib2*0.25*T - ia2*0.75*T
  let id1_$n = abs(ib1 - ia1)/4
  let id2_$n = abs(ib2 - ia2)/4
  let cm1_$n = cm1
  let cm2_$n = cm2
end

* ---- figures
let comp_res_ns = max(tn10, tp18)*1e9
let comp_q_ns = max(max(dq4, dq12), max(dq20, dq28))*1e9
let vin_flip_mv = min(abs(vf4), abs(vf12))*1e3
let kick_diff_mv = max(max(vdmax1 + 1m, -1m - vdmin1), max(vdmax2 - 1m, 1m - vdmin2))*1e3
let kick_cm_mv = max(vcmax - 0.9, 0.9 - vcmin)*1e3
let idac1_ua = (id1_5 + id1_13 + id1_21 + id1_29)/4*1e6
let idac2_ua = (id2_5 + id2_13 + id2_21 + id2_29)/4*1e6
let idac1_srcsnk_na = max(abs(cm1_5), abs(cm1_13))*1e9
let idac2_srcsnk_na = max(abs(cm2_5), abs(cm2_13))*1e9
let q1_rise_fc = (qe1_13 + qe1_29)/2*1e15
let q1_fall_fc = (qe1_5 + qe1_21)/2*1e15
let q1_sum_fc = q1_rise_fc + q1_fall_fc
let skew1_ps = q1_sum_fc*1e-15/(4*idac1_ua*1e-6)*1e12
let q2_rise_fc = (qe2_13 + qe2_29)/2*1e15
let q2_fall_fc = (qe2_5 + qe2_21)/2*1e15
let q2_sum_fc = q2_rise_fc + q2_fall_fc
let skew2_ps = q2_sum_fc*1e-15/(4*idac2_ua*1e-6)*1e12
echo "comp_res_ns = $&comp_res_ns"
echo "comp_q_ns = $&comp_q_ns"
echo "vin_flip_mv = $&vin_flip_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "kick_cm_mv = $&kick_cm_mv"
echo "idac1_ua = $&idac1_ua"
echo "idac2_ua = $&idac2_ua"
echo "idac1_srcsnk_na = $&idac1_srcsnk_na"
echo "idac2_srcsnk_na = $&idac2_srcsnk_na"
echo "q1_rise_fc = $&q1_rise_fc"
echo "q1_fall_fc = $&q1_fall_fc"
echo "q1_sum_fc = $&q1_sum_fc"
echo "skew1_ps = $&skew1_ps"
echo "q2_rise_fc = $&q2_rise_fc"
echo "q2_fall_fc = $&q2_fall_fc"
echo "q2_sum_fc = $&q2_sum_fc"
echo "skew2_ps = $&skew2_ps"
.endc
.end
