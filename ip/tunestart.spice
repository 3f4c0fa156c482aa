* tunestart: start-up of the tuning loop (DR-17).
* Ports: vdd vss m1 m2 vtp vcm vtune ib
*   m1, m2   (in)  the bridge's midpoints (gates only)
*   vtp, vcm (in)  the ladder's taps: vtp - vcm = vt/2 = 50 mV (gates only)
*   vtune    (out) pulled up by 3 uA while the bridge is out of range
*   ib       (in)  1.0 uA sunk by the replica buffer's copy (pin ibs of repbuf)
* The tuning loop has a state with no Gm (DR-17): at vtune ~ 0 the replica passes nothing, and
* if the bridge's common mode is lost erramp_n's two pairs saturate and cancel. This block
* compares the bridge's output with half the target: a comparator of two nfet_01v8_lvt pairs,
* pair A (m1, m2) and pair B (vcm, vtp), drains crossed so that xa carries m1's and vcm's
* devices, xb m2's and vtp's. I(xa) - I(xb) follows (m1 - m2) - vt/2. A pMOS mirror (diode on
* xa) copies I(xa) into xb: xb rises to vdd while m1 - m2 > vt/2 (in range: the pull-up is off;
* at lock m1 - m2 = vt, 50 mV clear of the threshold) and falls while m1 - m2 < vt/2, which
* turns on Msw and a 3 uA source into vtune, more than erramp_n's output can sink (its pairs
* carry 2 uA a side). With m1, m2 both near 0 V pair A is off and pair B alone pulls xb low:
* the pull-up works in the dead state too. Released once the bridge is in range, it leaves no
* current in vtune at lock (Msw off: leakage only, sub-nA at ff 105 C, against erramp_n's
* output it is an offset of microvolts).
* Current at tt: 1 (ib) + 1 (the nMOS reference) + 1 (two tails) = 3 uA; 3 uA more while
* pulling.
* Headroom (ss_1v62_m40): tails at min(inputs) - Vgs(lvt, 0.25 uA, W/L 2, ~0.45 V) = 0.4 V
*   >= Vdsat 0.1 V + 50 mV; xa = vdd - Vsg(mirror diode, ~0.55 V) = 1.07 V keeps the input
*   devices saturated; the source Mpu (Vsd >= 0.2 V) and Msw reach vtune up to ~vdd - 0.4 V,
*   above every lock vtune (0.73 to 1.42 V over the corners and crossings, tune_loop).
.subckt tunestart vdd vss m1 m2 vtp vcm vtune ib

* ---- bias: receiver of ib (1.0 uA), pfet_01v8_lvt W=4 L=4 over 200 kOhm (0.2 V)
* xrbd: 200 um as 4 series units of 50 um (the layout draws straight units of at most 50 um)
xrbd0 vdd rbd_1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrbd1 rbd_1 rbd_2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrbd2 rbd_2 rbd_3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrbd3 rbd_3 sbd vss sky130_fd_pr__res_high_po w=0.35 l=50
xmbd ib ib sbd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* copy 1:1 into the nMOS reference (W=2 L=4 at 1 uA)
* xrbn: 200 um as 4 series units of 50 um (the layout draws straight units of at most 50 um)
xrbn0 vdd rbn_1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrbn1 rbn_1 rbn_2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrbn2 rbn_2 rbn_3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrbn3 rbn_3 sbn vss sky130_fd_pr__res_high_po w=0.35 l=50
xmbn nb ib sbn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

* ---- tails: 0.5 uA each (W=1 L=4, half the reference)
xmta ta nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xmtb tb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* ---- pairs: nfet_01v8_lvt W=4 L=2 (weak inversion at 0.25 uA; small gate load on m1, m2,
* which erramp_n also senses); bodies at vss (both pairs alike, the threshold is a ratio)
xma1 xa m1 ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xma2 xb m2 ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmb1 xa vcm tb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmb2 xb vtp tb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* ---- mirror: pfet_01v8_lvt W=2 L=2, diode on xa
xmla xa xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmlb xb xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

* ---- pull-up: Mpu sources 3 uA (W=12 L=4: 3 x the receiver, 67 kOhm = 0.2 V), Msw
* (pfet_01v8 W=1 L=1, gate xb) passes it into vtune while xb is low; pfet_01v8 (not lvt) for
* a low leakage when off
* xrpu: 66.7 um as 2 series units of 33.35 um (the layout draws straight units of at most 50 um)
xrpu0 vdd rpu_1 vss sky130_fd_pr__res_high_po w=0.35 l=33.35
xrpu1 rpu_1 spu vss sky130_fd_pr__res_high_po w=0.35 l=33.35
xmpu pu ib spu vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=2 ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)}
xmsw vtune xb pu vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* No estimated wire loads: the block is drawn in the core (layout/core.tcl), whose extracted
* netlist carries its wiring.
.ends tunestart
