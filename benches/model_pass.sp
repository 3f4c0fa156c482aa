model_pass: C1, C2 in both modes, Rz over temperature and the resonator's gr (model bench)
* For the model bench (benches/model.tcl), at the corner (signoff's header):
* capbank_c1 and capbank_c2 (ip/capbank_c1.spice, ip/capbank_c2.spice), each twice, one copy
* in the slow mode (mode at vdd) and one in the fast mode (mode at 0 V), reset released, as in
* benches/capbank.sp: plates driven from 0.75 vref through 1 kOhm a side with +0.5 and -0.5 V
* ac. Admittance Y = (i into p - i into n)/2 / vd, vd across the capacitor (the plates for C1,
* the C2 node c2p - c2n for C2, so Rz drops out); C = Im(Y)/(2 pi f) at the mode's integrator
* unity-gain frequency (fast 252 kHz, slow 63 kHz).
*   c1_fast_f, c1_slow_f, c2_fast_f, c2_slow_f
* Rz: a third capbank_c2 (fast mode) with its C2 node joined by the ammeter vrz and 0.75 vref
* +- 50 mV on its plates through 1 kOhm: rz_ohm = v(p, n)/i(vrz), at the corner's temperature
* (rz_ohm) and, last, at -40, 27 and 105 C (rz_ohm_tm40, rz_ohm_t27, rz_ohm_t105: DR-19's
* temperature coefficient; `option temp` changes the whole deck, so it runs after the rest).
* Resonator (ip/resonator.spice), biased by the bias cell's ib9 (2 uA sink) as in the
* modulator: inputs at 0.75 vref +- 0.5 V ac through 1 kOhm a side (a 10 Hz ac run), outputs
* held at 0.75 vref by the ammeters vrp, vrn (integrator 1's nodes sit there):
* gr_s = Re((i(vrp) - i(vrn))/2) / Re(v(inp, inn)): the short-circuit current into outp per
* volt of input (the modulator swaps its inputs for the -gr sign).
.param fclk_mhz=5.12

* Supply through 1 Ohm with decoupling; reference through 100 Ohm (the ladder makes vcm)
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
cdec vdd 0 100n
vvref vref_s 0 {vref}
rvref vref_s vref 100
xl vref 0 vcm v1p v1n vtp vtn vdp vdn refladder

* Bias: ib9 feeds the resonator; the others parked at vdd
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
rpk10 ib10 vdd 1
rpk11 ib11 vdd 1

* Modes and reset, through 1 kOhm
vslow ms_s 0 {vdd}
rms ms_s ms 1k
vfast mf_s 0 0
rmf mf_s mf 1k
vrst rst_s 0 {vdd}
rrst rst_s rst_n 1k

* plates' common mode: 0.75 vref, as the integrators' outputs
vcmp cm 0 {0.75*vref}

* capbank_c1, slow and fast
va1s p1s_s cm dc 0 ac 0.5
ra1s p1s_s p1s 1k
vb1s n1s_s cm dc 0 ac 0.5 180
rb1s n1s_s n1s 1k
xc1s vdd 0 p1s n1s ms rst_n capbank_c1
va1f p1f_s cm dc 0 ac 0.5
ra1f p1f_s p1f 1k
vb1f n1f_s cm dc 0 ac 0.5 180
rb1f n1f_s n1f 1k
xc1f vdd 0 p1f n1f mf rst_n capbank_c1
* capbank_c2, slow and fast
va2s p2s_s cm dc 0 ac 0.5
ra2s p2s_s p2s 1k
vb2s n2s_s cm dc 0 ac 0.5 180
rb2s n2s_s n2s 1k
xc2s vdd 0 p2s n2s c2ps c2ns ms rst_n capbank_c2
va2f p2f_s cm dc 0 ac 0.5
ra2f p2f_s p2f 1k
vb2f n2f_s cm dc 0 ac 0.5 180
rb2f n2f_s n2f 1k
xc2f vdd 0 p2f n2f c2pf c2nf mf rst_n capbank_c2

* Rz: a capbank_c2 with its C2 node joined by an ammeter, 100 mV across its plates
vzp pz_s cm dc 0.05
rzp pz_s pz 1k
vzn nz_s cm dc -0.05
rzn nz_s nz 1k
xcz vdd 0 pz nz c2pz c2nz mf rst_n capbank_c2
vrz c2pz c2nz 0

* Resonator: inputs +-0.5 V ac about 0.75 vref through 1 kOhm, outputs held at 0.75 vref
vgp gp_s cm dc 0 ac 0.5
rgp gp_s gp 1k
vgn gn_s cm dc 0 ac 0.5 180
rgn gn_s gn 1k
xres vdd 0 gp gn gop gon ib9 resonator
vrp gop cm 0
vrn gon cm 0

.control
set num_threads=1
save p1s n1s p1f n1f c2ps c2ns c2pf c2nf pz nz gp gn i(va1s) i(vb1s) i(va1f) i(vb1f)
+ i(va2s) i(vb2s) i(va2f) i(vb2f) i(vrz) i(vrp) i(vrn)
let pi = 3.14159265358979
* current into a plate = -(its source's branch current)
ac lin 1 252e3 252e3
let y1f = (i(vb1f) - i(va1f))/2/(v(p1f) - v(n1f))
let y2f = (i(vb2f) - i(va2f))/2/(v(c2pf) - v(c2nf))
let c1_fast_f = imag(y1f)/(2*pi*252e3)
let c2_fast_f = imag(y2f)/(2*pi*252e3)
echo "c1_fast_f = $&c1_fast_f"
echo "c2_fast_f = $&c2_fast_f"
ac lin 1 63e3 63e3
let y1s = (i(vb1s) - i(va1s))/2/(v(p1s) - v(n1s))
let y2s = (i(vb2s) - i(va2s))/2/(v(c2ps) - v(c2ns))
let c1_slow_f = imag(y1s)/(2*pi*63e3)
let c2_slow_f = imag(y2s)/(2*pi*63e3)
echo "c1_slow_f = $&c1_slow_f"
echo "c2_slow_f = $&c2_slow_f"
ac lin 1 10 10
let gr_s = real((i(vrp) - i(vrn))/2)/real(v(gp) - v(gn))
echo "gr_s = $&gr_s"
op
let rz_ohm = (v(pz) - v(nz))/i(vrz)
echo "rz_ohm = $&rz_ohm"
option temp=-40
op
let rzt = (v(pz) - v(nz))/i(vrz)
echo "rz_ohm_tm40 = $&rzt"
option temp=27
op
let rzt = (v(pz) - v(nz))/i(vrz)
echo "rz_ohm_t27 = $&rzt"
option temp=105
op
let rzt = (v(pz) - v(nz))/i(vrz)
echo "rz_ohm_t105 = $&rzt"
.endc
.end
