* tunestart: start-up of the tuning loop (DR-17).
* Ports: vdd vss m1 m2 vtp vcm vb cmcr vtune ib
*   m1, m2   (in)  the bridge's midpoints (gates only)
*   vtp, vcm (in)  the ladder's taps: vtp - vcm = vt/2 = 50 mV (gates only)
*   vb       (in)  the gm_units' divider dump gate from the shared generator (gate only)
*   cmcr     (in)  the replica cmfb's output, the replica's trim-sink gate (gate only)
*   vtune    (out) held at the lock's divider ratio while the lock is out of range
*   ib       (in)  1.0 uA sunk by the replica buffer's copy (pin ibs of repbuf)
* The tuning loop has a state with no Gm (DR-17): at vtune ~ 0 the replica passes nothing, and
* if the bridge's common mode is lost erramp_n's two pairs saturate and cancel. Left to
* erramp_n alone vtune also runs to the top of its range while the shared generator starts
* (vb near 0 V for 5 to 15 us after the supply, settled at 15 to 30 us); above lock the
* replica buffer's common gates cut off, the bridge clips at 1.15 vt and vtune falls at
* 12 mV/us (tune_startup, 88 us at ss_1v62_m40 with a 3 uA pull-up here: design failures).
* Detector: a comparator of two nfet_01v8_lvt pairs, pair A (m1, m2) and pair B (vcm, vtp),
* drains crossed so that xa carries m1's and vcm's devices, xb m2's and vtp's. I(xa) - I(xb)
* follows (m1 - m2) - vt/2. A pMOS mirror (diode on xa) copies I(xa) into xb: xb rises to
* vdd while m1 - m2 > vt/2 (in range; at lock m1 - m2 = vt, 50 mV clear) and falls while
* m1 - m2 < vt/2. Pair A's tail passes through Mcv, whose gate is the replica cmfb's output:
* while that loop is wound up (cmcr near 0 V while the bridge's common mode was low, then
* climbing while it overshoots) pair A has no current and pair B alone holds xb low. With m1,
* m2 both near 0 V pair A is off too. xb drives the inverter Mip/Min: en = vdd while out of
* range, 0 V in range.
* Servo (en = vdd): a copy of the gm_units' divider, Ms1 (gate and drain on vtune) against Ms2
* (gate vb) on one tail It, Ms2's current mirrored 1:1 back into vtune. Net current into vtune
* I(Ms2) - I(Ms1) is zero where vtune - vb = n UT ln(W2/W1) plus Ms1's moderate inversion: the
* divider ratio of lock (vtune - vb 67 mV at ss_1v62_m40, 80 mV at tt, 100 mV at
* ff_1v98_105_rhigh, tune_startup; the servo alone holds 70, 85 and 102 mV), a ratio that
* tracks vb, UT and the process as the units' own. It sources up to It while vtune < vb and
* sinks up to It above: vtune follows vb up as the generator starts and stays near lock while
* the replica and its common mode come alive, so erramp_n takes over with a small error.
* Release (en = 0 V): no tail current, the mirror carries nothing, and the only current left in
* vtune is the off devices' leakage: 0.11 nA at ff_1v98_105 and ff_1v62_105 (block alone at
* lock, vtune held at 0.97 V), an input error of about 5 uV in erramp_n (0.005 % of vt).
* No second state: held by the servo the bridge reads within a few % of vt with its common
* mode regulated, which is in range, so a held state releases itself.
* Current at tt: 1 (ib) + 1 (the nMOS reference) + 1 (two tails) = 3 uA at lock (2.86 uA,
* block alone; Min then carries only Mip's leakage, 21 nA at ff_1v98_105); It (6.2 to 8.6 uA)
* and Min's 0.5 uA more while holding.
* Headroom (ss_1v62_m40): comparator tails at min(inputs) - Vgs(lvt, 0.25 uA, W/L 2, ~0.45 V)
*   = 0.4 V >= Vdsat 0.1 V + 50 mV (under Mcv pair A's tail device keeps 0.15 V at lock,
*   cmcr 0.68 V; Mcv passes the tail from cmcr 0.53 V at ss_1v62_m40, 0.44 V at tt, 0.34 V
*   at ff_1v98_105, block alone); xa = vdd - Vsg(mirror diode, ~0.55 V) = 1.07 V keeps the
*   input devices saturated.
*   Servo while holding: st = vb - Vgs(Ms2) = 0.28 to 0.35 V >= Mtt's Vdsat 0.12 V + Mts +
*   50 mV; dm = vdd - Vsg(Mm1, 3 uA, pfet_01v8 W/L 64) = 0.55 V keeps Ms2 0.2 V above st;
*   Mm2's Vsd = vdd - vtune >= 0.55 V.
.subckt tunestart vdd vss m1 m2 vtp vcm vb cmcr vtune ib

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

* ---- tails: 0.5 uA each (W=1 L=4, half the reference); pair A's through Mcv
xmta tq nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xmtb tb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
* Mcv: pair A's tail only while the replica's cmfb is in its range (gate cmcr); lvt W=16
* L=0.5: it passes the tail from cmcr 0.53 V at ss_1v62_m40, 0.15 V under cmcr's lock value
* there (W=4 L=1: from 0.56 V), 0.44 V at tt, 0.34 V at ff_1v98_105 (block alone)
xmcv ta cmcr tq vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}

* ---- pairs: nfet_01v8_lvt W=4 L=2 (weak inversion at 0.25 uA; small gate load on m1, m2,
* which erramp_n also senses); bodies at vss (both pairs alike, the threshold is a ratio)
xma1 xa m1 ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xma2 xb m2 ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmb1 xa vcm tb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmb2 xb vtp tb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* ---- mirror: pfet_01v8_lvt W=2 L=2, diode on xa
xmla xa xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmlb xb xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

* ---- inverter: xb swings from the tails' level (0.4 to 0.6 V) to vdd - 0.13 V; en is rail to
* rail so that the servo's switch is fully off at lock. Mip pfet_01v8_lvt W=1 L=2 (on at ss
* cold with xb at 0.6 V; 21 nA with Vsg 0.13 V at ff_1v98_105), Min the reference's half
* (0.5 uA)
xmip en xb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xmin en nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* ---- servo tail: Mtt 8 x the reference (8 uA at tt, 6.2 uA at ss_1v62_m40), Mts the switch
* (nfet_01v8, gate en: Vgs 0 V at lock, so no tail current; W=4 L=0.5, a small drop when on)
xmtt tt nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
xmts st en tt vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* ---- servo pair, nfet_01v8 as the units' divider: Ms2 (gate vb) the divider device itself
* (W=40 L=2, weak inversion at 3 to 4 uA), Ms1 (gate and drain on vtune) a fifth of it, so the
* balance sits at the lock's divider ratio (equal W=24 devices with a 1:4 mirror held vtune
* about 30 mV under lock and pulled it down while erramp_n's pairs sat in their dead zone)
xms1 vtune vtune st vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xms2 dm vb st vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
* ---- servo mirror 1:1, pfet_01v8 (not lvt: an lvt mirror with Vgs 0 V at lock leaked 12 nA
* into vtune at ff_1v98_105_rhigh and moved the lock 0.63 %); W=32 L=0.5 (W/L 64) for Vsg
* near 1.07 V at 3 uA at ss cold, which leaves Ms2 its Vds
xmm1 dm dm vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)}
xmm2 vtune dm vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=8 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)}

* No estimated wire loads: the block is drawn in the core (layout/core.tcl), whose extracted
* netlist carries its wiring.
.ends tunestart
