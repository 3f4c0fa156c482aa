* gm_unit: degenerated fully differential transconductor, Gm = 10 uS with vtune set by the
* tuning loop (short-circuit current into outp and out of outn = Gm*(v(inp)-v(inn))).
*
* Structure, per side (p shown; n mirrors it):
*   M1p  nfet_01v8_lvt input follower, gate inp, source xp, held at a CONSTANT current
*        Ib = 1 uA by a folded flipped-voltage-follower loop, so Vgs(M1p) stays fixed and xp
*        follows inp: the servo-loop voltage follower onto a passive resistor of "A CMOS
*        Transconductor with Enhanced Linearity and Tunability in 0.18 um Technology"
*        (Figure 2). The whole differential input appears across Rdeg (xp to xn), so the
*        signal current iR = vd/Rdeg is set by a resistor, not by a gm.
*   Folding: M1p's drain fp is held by the pMOS common-gate Mfp (gate vf, fp = vdd - 0.55 V)
*        and fed 2 uA by Msfp; Mfp passes the other 1 uA to d1p, where Mn1p sinks 1 uA. So
*        I(M1p) = I(Msfp) - I(Mn1p) and d1p, the shunt's gate, is a low node (Vgs of an nMOS)
*        free of M1p's drain window: the window that put the first follower's pMOS source in
*        triode at ff, 105 C (design failures, shared gm_unit bias).
*   M2p  nMOS shunt at xp, gate d1p: I(M2p) = Ib + Ip + iR (Ip: pMOS source Mpp into xp).
*   M3p  copy of M2p (same gate, same degeneration): sinks I(M2p) from node yp.
*   Map/Mdp  current divider at yp, nfet_01v8 in weak inversion: Map (gate vtune) passes
*        alpha x I(M3p) to outp, Mdp (gate vb) the rest to the other output, outn, each through
*        an nMOS cascode Mz; alpha = 1/(1+exp((vb-vtune)/(n*UT))) does not depend on the
*        current, so the division is linear and sits off the input swing. Each output sinks
*        Ib + Ip DC whatever vtune, and Gm = (2 alpha - 1)/Rdeg (10 uS near alpha = 0.90);
*        Gm rises monotonically with vtune, from -1/Rdeg at vtune = 0.
*   Mop  pMOS main output source (gate pa, a V/R copy): 1.1 x (Ib + Ip);
*   Mtp  the trim sink under cmc (the cmfb's control) takes the remaining 10 %.
* Bias: none made here. Every gate bias is a net of the shared generator (ip/vbgen.spice):
* pb (pMOS sources, copies of I0 = v(vcm)/R0 under 0.3 V of res_high_po), nb (nMOS sinks,
* 0.1 V), vf (fp = vdd - 0.55 V), vb (yp = 0.33 V), vz (zp = 0.50 V), pa (main output
* sources, 0.3 V). Its currents are v(vcm)/R0 copies into res_high_po, so every I.R drop here is a
* fixed share of vref at every temperature and corner (DR-13), and all five units see one
* vb (DR-16). Matching: the copy, the divider and the cascode are nfet_01v8 (mismatch
* coefficient 3.4 mV um against pfet_01v8_lvt's 10.9).
*
* Headroom line (1.62 V, 0.2121 V peak differential input = 0.106 V a side; xp spans
* 0.35 V (ss, -40 C, trough) to 0.80 V (ff, 105 C, crest); outputs 0.75 to 1.05 V):
*   Msf:  fp = vdd - 0.55 V <= vdd - 0.30 V - Vdsat 0.10 V - 0.05 V.
*   M1:   fp 1.07 V >= xp crest 0.80 V + Vdsat 0.06 V + 0.05 V (ff, 105 C).
*   Mf:   d1 <= Vgs(M2, 8 uA, ss, -40 C) + 0.11 V ~ 0.85 V <= fp - Vdsat - 0.05 V = 0.90 V.
*   Mn1:  d1 >= Vgs(M2, 2 uA, ff, 105 C) ~ 0.33 V >= 0.10 V + Vdsat 0.10 V + 0.05 V.
*   M2:   xp trough 0.35 V (ss, -40 C, 8 uA) >= 0.11 V + Vdsat 0.10 V + 0.05 V.
*   M3, Ma, Mz: yp = 0.33 V >= 0.11 + 0.15; zp = 0.50 V >= yp + 0.15; outp >= zp + 0.15 V.
*   Mp:   xp crest 0.80 V <= vdd - 0.30 V - Vdsat - 0.05 V = 1.17 V.
*   Mo:   outp <= vdd - 0.30 V - Vdsat 0.12 V - 0.05 V = 1.15 V.
* Measured (schematic, headroom bench, 2026-12-24): +65.5 mV at ff_1v62_105 (worst: the
* divider, outputs at +-0.3 V; the dump device at 0.5 uA against the generator's 0.75 uA
* replica puts yp about 15 mV above 0.33 V), +106.8 mV at ss_1v62_m40.
* Supply current at tt: 2 x (2 Msf + 4 Mp + 5.5 Mo) = 23 uA.
*
* Ports: vdd vss inp inn outp outn vtune cmc pb nb vb vz vf pa
.subckt gm_unit vdd vss inp inn outp outn vtune cmc pb nb vb vz vf pa

* ---- folding sources Msf: 2 uA (2 x the shared generator's I0), 0.30 V of degeneration ----
* pfet_01v8_lvt W=32 L=4 under 150 kOhm: the generator's unit (W=16 L=4, 300 kOhm) twice
xrsfp1 vdd rsfp1 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrsfp2 rsfp1 rsfp2 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrsfp3 rsfp2 ssfp vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xmsfp fp pb ssfp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)}
xrsfn1 vdd rsfn1 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrsfn2 rsfn1 rsfn2 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrsfn3 rsfn2 ssfn vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xmsfn fn pb ssfn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)}

* ---- input followers ----
* nfet_01v8_lvt W=40 L=2 at 1 uA: weak inversion, low Vgs (xp as high as the shunt needs at
* ss, -40 C); 80 um2: 0.6 mV a device. Body tied to source (isolated p-well in deep n-well):
* with the body at vss the follower gain was 0.83 and its body effect gave -58 dBc HD3.
xm1p fp inp xp xp sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xm1n fn inn xn xn sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}

* ---- folding cascodes Mf (gate vf): W=8 L=1 at 1 uA, the generator's vf diode exactly ----
xmfp d1p vf fp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xmfn d1n vf fn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}

* ---- d1 sinks Mn1 (gate nb): 1 uA, nfet_01v8 W=4 L=4 over 100 kOhm as the generator's nb ----
xmn1p d1p nb sn1p vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xrn1p1 sn1p rn1p vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrn1p2 rn1p vss vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xmn1n d1n nb sn1n vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xrn1n1 sn1n rn1n vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrn1n2 rn1n vss vss sky130_fd_pr__res_high_po w=0.35 l=49.3

* ---- xp sources Mp (gate pb): Ip = 4 uA, 4 x I0: W=64 L=4 under 75 kOhm (0.30 V) ----
* Ib + Ip = 5 uA DC in the shunt; the -3 dBFS signal current (3 uA peak) leaves >= 2 uA
xrppa vdd rpp1 vss sky130_fd_pr__res_high_po w=0.35 l=23.9
xrppb rpp1 rpp2 vss sky130_fd_pr__res_high_po w=0.35 l=23.9
xrppc rpp2 spp vss sky130_fd_pr__res_high_po w=0.35 l=23.9
xmpp xp pb spp vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=8 ad={64*0.29} as={64*0.29} pd={2*(64+0.29)} ps={2*(64+0.29)}
xrpna vdd rpn1 vss sky130_fd_pr__res_high_po w=0.35 l=23.9
xrpnb rpn1 rpn2 vss sky130_fd_pr__res_high_po w=0.35 l=23.9
xrpnc rpn2 spn vss sky130_fd_pr__res_high_po w=0.35 l=23.9
xmpn xn pb spn vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 nf=8 ad={64*0.29} as={64*0.29} pd={2*(64+0.29)} ps={2*(64+0.29)}

* ---- degeneration: Rdeg = 2 x 36.75 kOhm (w=0.7, two 39 um units a half: 0.3 % a half) ----
* Gm = (2 alpha - 1)/Rdeg: 10 uS near alpha = 0.90 (0.885 to 0.905 over the -3 dBFS swing at
* ss_1v62_m40 and ff_1v98_105). 73.5 kOhm, not 70: the divider's split moves with the current
* (at fixed gates alpha falls 0.02 from 2 to 7 uA at ss, -40 C: the static HD3 of the split
* alone -69.5 dBc there at alpha 0.875), and its share of the output scales as
* alpha (1 - alpha)/(2 alpha - 1), 0.146 at 0.875 and 0.112 at 0.90; the signal current falls
* 5 %. Larger Rdeg is better still for HD3 (80 kOhm, L=2: static -84.2 dBc at ss_1v62_m40)
* but leaves less than +20 % of Gm above the lock (the architecture's tuning range): 73.5 kOhm
* reaches +20 % at alpha 0.98 and -20 % at alpha 0.82 (from the equation, not measured).
xrdp1 xp rdp vss sky130_fd_pr__res_high_po w=0.7 l=38.96
xrdp2 rdp xm vss sky130_fd_pr__res_high_po w=0.7 l=38.96
xrdn1 xm rdn vss sky130_fd_pr__res_high_po w=0.7 l=38.96
xrdn2 rdn xn vss sky130_fd_pr__res_high_po w=0.7 l=38.96

* ---- shunts M2 and copies M3: nfet_01v8 W=40 L=3, 14 kOhm (70 mV at 5 uA) ----
* weak inversion (2 to 8 uA): low Vgs keeps d1 under fp; 70 mV of degeneration is what xp's
* trough at ss, -40 C allows (more, 21 kOhm, put M3 at the weak-inversion knee at ff, 105 C:
* static HD3 -61 dBc). The copy's error: M2's drain is xp (+-0.105 V with the input), M3's is
* yp (near 0.33 V), and at ff, 105 C M3 at the current's crest (8.5 uA) keeps 0.19 V of Vds,
* near the knee (4 UT = 0.13 V): I3 - I2 turns cubic (static HD3 of I3p - I3n -65.8 dBc at
* L=2). L=3 lowers the drain's hold (-67.3 dBc; L=4 no better, -67.4, and 1.3 dB worse at
* 12 kHz, ss_1v62_m40: the gate on d1, the follower loop's node). A cascode on M2 to equal
* the Vds (gates vtune and vb, a copy of the divider) gave -89.7 dBc at ff but has no room
* under xp's trough at ss_1v62_m40 (0.34 V against yp 0.31 V; design failures).
xm2p xp d1p s2p vss sky130_fd_pr__nfet_01v8 w=40 l=3 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xrs2p s2p vss vss sky130_fd_pr__res_high_po w=1 l=41.9
xm3p yp d1p s3p vss sky130_fd_pr__nfet_01v8 w=40 l=3 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xrs3p s3p vss vss sky130_fd_pr__res_high_po w=1 l=41.9
xm2n xn d1n s2n vss sky130_fd_pr__nfet_01v8 w=40 l=3 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xrs2n s2n vss vss sky130_fd_pr__res_high_po w=1 l=41.9
xm3n yn d1n s3n vss sky130_fd_pr__nfet_01v8 w=40 l=3 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xrs3n s3n vss vss sky130_fd_pr__res_high_po w=1 l=41.9

* ---- current divider (tuning): nfet_01v8 W=40 L=2, weak inversion at 0.3 to 7 uA ----
* Map (gate vtune) passes alpha x I(M3p) to outp; Mdp (gate vb) passes the rest to the OTHER
* output, outn (and Man/Mdn the mirror image). Each output then sinks alpha I3 + (1 - alpha) I3'
* DC = Ib + Ip whatever vtune (so its DC source is a plain V/R copy and tuning does not move
* the output common mode), and Gm = (2 alpha - 1)/Rdeg: 10 uS at alpha = 0.90 (+-20 % at
* alpha 0.82 to 0.98 with Rdeg 73.5 kOhm). Gm rises monotonically with vtune (from -1/Rdeg at
* vtune = 0). 80 um2 a device: 0.38 mV a device, 0.09 % of Gm a unit at alpha 0.90 (0.15 % at
* 0.85: the share scales as alpha (1 - alpha)/(2 alpha - 1)). W=40 L=2 and no more: the
* divider's gates carry the even-order ripple of yp into vtune, vb and vz, which moves alpha at
* twice the tone (the HD3 at 12 kHz, ss_1v62_m40: -63.0 dBc at W=80 L=4); at L=1 the split
* moves more with the current (its static term -63.7 dBc at W=80 L=1, ss_1v62_m40, against
* -69.5 at W=40 L=2). Body at vss: tied to yp it cut the split's static term by 4.4 dB but
* raised yp 70 mV (the pass device out of saturation at ff_1v62_105) and the 2f ripple on
* vtune 1.7 times.
xmap zap vtune yp vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xmdp zdp vb yp vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xman zan vtune yn vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xmdn zdn vb yn vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}

* ---- output cascodes Mz (gate vz), one over each divider device: Rout, and Map and Mdp at
* equal Vds (zap - zdp = n UT ln(alpha/(1 - alpha)), the same at every current).
* nfet_01v8_lvt W=40 L=1: its vz diode stays under the generator's pMOS source at ss, -40 C
xmzap outp vz zap vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xmzdp outn vz zdp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xmzan outn vz zan vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xmzdn outp vz zdn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}

* ---- main output sources Mo (gate pa): 5.5 x the generator's unit (pfet_01v8_lvt W=16 L=4,
* 300 kOhm): 5.5 uA = 1.1 x (Ib + Ip), 0.30 V; W=88 L=4 (352 um2, 0.58 mV: 0.17 % of its
* current) for the offset; 54.5 kOhm at w=0.7 (three 38.6 um units, 0.23 %) ----
xrop1 vdd rop1 vss sky130_fd_pr__res_high_po w=0.7 l=38.6
xrop2 rop1 rop2 vss sky130_fd_pr__res_high_po w=0.7 l=38.6
xrop3 rop2 sop vss sky130_fd_pr__res_high_po w=0.7 l=38.6
xmop outp pa sop vdd sky130_fd_pr__pfet_01v8_lvt w=88 l=4 nf=8 ad={88*0.29} as={88*0.29} pd={2*(88+0.29)} ps={2*(88+0.29)}
xron1 vdd ron1 vss sky130_fd_pr__res_high_po w=0.7 l=38.6
xron2 ron1 ron2 vss sky130_fd_pr__res_high_po w=0.7 l=38.6
xron3 ron2 son vss sky130_fd_pr__res_high_po w=0.7 l=38.6
xmon outn pa son vdd sky130_fd_pr__pfet_01v8_lvt w=88 l=4 nf=8 ad={88*0.29} as={88*0.29} pd={2*(88+0.29)} ps={2*(88+0.29)}

* ---- trim sinks Mt (gate cmc): the rest, ~0.5 uA a side; W=2 L=2 over 100 kOhm ----
xmtp outp cmc stp vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xrtp1 stp rtp vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrtp2 rtp vss vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xmtn outn cmc stn vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xrtn1 stn rtn vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrtn2 rtn vss vss sky130_fd_pr__res_high_po w=0.35 l=49.3

* No estimated wire loads: the block is drawn in the core (layout/core.tcl), whose extracted
* netlist carries its wiring; integrator 2 (ip/integrator2.spice) adds its own at its level.
.ends gm_unit
