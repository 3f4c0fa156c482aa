* gm_unit: degenerated fully differential transconductor, Gm = 10 uS at tt with vtune set by
* the tuning loop (short-circuit current into outp and out of outn = Gm*(v(inp)-v(inn))).
*
* Structure, per side (p shown; n mirrors it):
*   M1p  nfet_01v8_lvt input, gate inp, source xp, carries a CONSTANT current Ib = 1 uA from
*        the degenerated pMOS source Mb1p. A local loop (flipped voltage follower, pMOS shunt
*        M2p driven from M1p's drain d1p) holds that current, so Vgs(M1p) stays fixed and
*        xp follows inp exactly: the servo-loop voltage follower onto a passive resistor of
*        "A CMOS Transconductor with Enhanced Linearity and Tunability in 0.18 um Technology"
*        (Figure 2). The whole differential input appears across Rdeg (xp to xn, 70 kOhm
*        res_high_po), so the signal current iR = vd/Rdeg is set by a resistor, not by gm.
*   M2p  pMOS shunt, supplies xp: I(M2p) = It - Ib + iR (It: nMOS tail at xp).
*   M3p  copy of M2p (same gate d1p, same degeneration), sources I(M2p) into node yp.
*   Map/Mdp  current divider at yp: Map (gate vb) passes the share alpha to outp, Mdp (gate
*        vtune) dumps the rest to vss. Both are equal pfet_01v8_lvt near weak inversion, so
*        alpha = 1/(1+exp((vb-vtune)/(n*UT))) is independent of the current: the division is
*        linear and sits off the input swing. Gm ~ alpha/Rdeg; Gm rises with vtune.
*        Measured at tt (outputs held at 0.9 V): 10 uS at vtune ~ 1.03 V (vb ~ 0.95 V),
*        8 uS at 0.98 V, 12 uS at 1.07 V, 14.0 uS at the top; vb moves with the corner
*        (0.46 V at ss_1v62_m40, 1.18 V at ff_1v98_105), and vtune with it.
*   Mop/Mocp  cascoded, degenerated nMOS output sink: a main part set by a scaled replica
*        of the divider (tracks alpha) and a trim part Motp under cmc (the cmfb's control);
*        together they sink the DC share alpha*(It - Ib) and set the output common mode.
* Bias: none made here. Every gate bias is a net of the shared generator (ip/vbgen.spice):
* pb (the followers' 1 uA sources), nb (tails), vb, vz (divider, shunt cascodes, output
* cascodes), nc (sink cascodes), na (main sinks, a replica of the divider at vtune). Its
* currents are v(vcm)/R0 copies, so every I.R drop here (Rb1 0.30 V, the tails' 80 mV, Rvb
* 0.37 V, Rvz 0.15 V) is a fixed share of vref at every temperature and corner (DR-13), and
* all five units see one vb (DR-16). The divider, cascode and vb-diode pMOS have their n-wells
* tied to their sources (no body effect: yp - zp = 0.15 V exactly).
*
* Headroom line (ss_1v62_m40, 0.2121 V peak differential input = 0.106 V a side):
*   tail:  vcm - signal peak - Vgs(lvt, ss, -40 C, 1.62 V) = 0.9 - 0.106 - 0.48 (1 uA,
*          W=20 L=2) = 0.31 V >= Vdsat(tail, 0.07 V) + 0.05 V + 0.08 V tail degeneration.
*   M1:    d1p = vdd - 0.10 - Vsg(M2p, ss, 8 uA: 0.75 V) ~ 0.77 V >= xp crest 0.53 V + 0.085 V.
*   Mb1:   d1p <= vdd - 0.30 - Vdsat(0.13 V at ff, 105 C) - 0.05 = 1.14 V at 1.62 V; at ff,
*          105 C, Vsg(M2p) at the shunt's 1.9 uA trough is 0.24 V, so d1p ~ 1.34 V: Mb1 in
*          triode there (headroom bench -122 mV at ff_1v62_105): NOT MET (see design failures).
*   output: outp <= 1.05 V, yp = vdd - 0.37 = 1.25 V, zp = 1.10 V: Map has 0.15 V, Mzp
*          0.05 V against Vdsat 0.08 V (-40 C) to 0.10 V (105 C): NOT MET at the full-scale
*          crest with the outputs at +-0.3 V (-32 mV ss_1v62_m40, -50 mV ff_1v62_105);
*          outp >= 0.75 V: Mocp source ~0.55 V.
* Supply current at tt: 2x1 (Ib) + 2x5.9 (tails) + 2x4.9 (M3) = 23.6 uA (22 uA budget);
* the references are in the shared generator (7.5 uA for all five units).
*
* Ports: vdd vss inp inn outp outn vtune cmc pb nb vb vz nc na
.subckt gm_unit vdd vss inp inn outp outn vtune cmc pb nb vb vz nc na

* ---- input follower currents Ib = 1 uA (pb copies of the shared generator's I0) ----
* pfet_01v8_lvt W=16 L=4 under 300 kOhm: I0 = v(vcm)/R0 and 0.30 V of degeneration, a fixed
* share of vref at every temperature and corner (DR-13); W/L = 4 keeps Vdsat near 0.13 V at
* ff, 105 C (W=4 L=2 read 0.27 V there); 64 um2: 1.4 mV a device, 0.4 % of Ib
xrb1p vdd sb1p vss sky130_fd_pr__res_high_po w=0.35 l=300
xmb1p d1p pb sb1p vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
xrb1n vdd sb1n vss sky130_fd_pr__res_high_po w=0.35 l=300
xmb1n d1n pb sb1n vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}

* ---- input followers (side p, side n) ----
* L=2, W=20 (40 um2): flicker and 1 mV offset; at 1 uA deep weak inversion (Vgs ~ 0.41 V tt).
* Body tied to source (deep n-well in layout): with the body at vss the follower gain was 0.83
* and its body-effect curvature alone gave -58 dBc HD3.
xm1p d1p inp xp xp sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}
xm1n d1n inn xn xn sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}

* degeneration: Rdeg = 2 x 35 kOhm between the followers' sources: Gm ~ alpha/Rdeg (measured
* 14.6 uS at alpha = 1, tt), 10 uS near alpha = 0.7. 70 kOhm keeps the -3 dBFS signal current
* (2.9 uA peak) well inside the shunt's 4.5 uA, so the follower loop never starves.
xrdp xp xm vss sky130_fd_pr__res_high_po w=0.35 l=34.2
xrdn xm xn vss sky130_fd_pr__res_high_po w=0.35 l=34.2

* tails: It = 5.5 uA = Ib (1) + shunt DC (4.5); W=11 L=2 = 5.5 x Mnr, 14.5 kOhm = 80 mV
xmtp xp nb stp vss sky130_fd_pr__nfet_01v8 w=11 l=2 nf=2 ad={11*0.29} as={11*0.29} pd={2*(11+0.29)} ps={2*(11+0.29)}
xrtp stp vss vss sky130_fd_pr__res_high_po w=0.35 l=13.6
xmtn xn nb stn vss sky130_fd_pr__nfet_01v8 w=11 l=2 nf=2 ad={11*0.29} as={11*0.29} pd={2*(11+0.29)} ps={2*(11+0.29)}
xrtn stn vss vss sky130_fd_pr__res_high_po w=0.35 l=13.6

* shunts M2 and their copies M3: 4.5 uA DC (1.6 to 7.4 uA at the -3 dBFS peaks), 22 kOhm =
* 0.10 V of degeneration (0.16 V at the peak; d1 stays between xp + 0.15 V and vdd - 0.4 V);
* pfet_01v8_lvt W=40 L=2: low Vsg (pfet_01v8 needs 1.0 to 1.3 V: no headroom) keeps d1
* above xp + 0.15 V at the peak; L=2 for the copy's accuracy
xrs2p vdd s2p vss sky130_fd_pr__res_high_po w=0.35 l=21.2
xm2p c2p d1p s2p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xrs3p vdd s3p vss sky130_fd_pr__res_high_po w=0.35 l=21.2
xm3p yp d1p s3p vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xrs2n vdd s2n vss sky130_fd_pr__res_high_po w=0.35 l=21.2
xm2n c2n d1n s2n vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xrs3n vdd s3n vss sky130_fd_pr__res_high_po w=0.35 l=21.2
xm3n yn d1n s3n vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}

* cascodes of the shunts (gate vb, like the divider): hold the drains of M2 at the divider's
* source voltage, so M2 and M3 see nearly equal Vsd and copy exactly even at current peaks
* (without them M3 ran at Vsd 0.13 V against M2's 1.2 V: HD3 -38 dBc). W=40 L=1 as the
* divider devices. (A replica with a second device at vtune measured worse at tt: -59 dBc.)
xmc2p xp vb c2p c2p sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xmc2n xn vb c2n c2n sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}

* ---- current divider (tuning): W=40 L=1, weak inversion at 1 to 4 uA ----
xmap zp vb yp yp sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xmdp vss vtune yp yp sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xman zn vb yn yn sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xmdn vss vtune yn yn sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}

* output cascodes: Rout. Without them the dump device's source conductance at yp left the
* divider's r_o nearly unmultiplied: 3 MOhm (L=1) to 12 MOhm (L=4) at the output.
* W=40 L=1, identical to Map so that yp - zp stays 0.15 V at every current: W=80 L=2 gave
* 75 MOhm but -63 dBc, the divider and cascode at W=80 L=2 124 MOhm but -56 dBc (measured at
* tt, 0.2121 V peak). Rout here: 42 MOhm at tt (short of 50 MOhm).
xmzp outp vz zp zp sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}
xmzn outn vz zn zn sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad={40*0.29} as={40*0.29} pd={2*(40+0.29)} ps={2*(40+0.29)}

* ---- output sinks: the DC share alpha*(It - Ib) moves threefold with tuning, far more than a
* stable CMFB can absorb (the integrating capacitors float, so the common mode sees only
* node capacitance). A scaled replica of the divider (0.5 uA, 1/9 of a side) sets a main
* sink that tracks alpha; cmc trims only the rest (~0.4 uA a side at tt) ----
xmocp outp nc dop vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmop dop na sop vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=2 ad={6*0.29} as={6*0.29} pd={2*(6+0.29)} ps={2*(6+0.29)}
xrop sop vss vss sky130_fd_pr__res_high_po w=0.35 l=79.5
xmotp dop cmc sotp vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xrotp sotp vss vss sky130_fd_pr__res_high_po w=0.35 l=99.5
* trim: W=2 L=1 (small gate load on cmc, for a fast CMFB), 100 kOhm
xmocn outn nc don vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmon don na son vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=2 ad={6*0.29} as={6*0.29} pd={2*(6+0.29)} ps={2*(6+0.29)}
xron son vss vss sky130_fd_pr__res_high_po w=0.35 l=79.5
xmotn don cmc sotn vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xrotn sotn vss vss sky130_fd_pr__res_high_po w=0.35 l=99.5

* estimated wire loads
cw_xp xp vss 5f
* estimated wire load
cw_xn xn vss 5f
* estimated wire load
cw_d1p d1p vss 3f
* estimated wire load
cw_d1n d1n vss 3f
* estimated wire load
cw_yp yp vss 4f
* estimated wire load
cw_yn yn vss 4f
* estimated wire load
cw_outp outp vss 5f
* estimated wire load
cw_outn outn vss 5f
* estimated wire load
.ends gm_unit
