* erramp_p: error amplifier of the DAC-reference servo, a differential-difference amplifier
* with pMOS inputs near 0.3 to 0.5 V. out rises with (inp1 - inn1) - (inp2 - inn2).
* Wiring in the servo: pair 1 = (vdp, vdn), pair 2 = (m1, m2) of the bridge copy. Both pairs
* are the same device at the same common mode (0.475 V against 0.48 V) and see the same 0.2 V
* at lock, so they carry the same currents whatever their curvature; each is degenerated
* (rs) to keep 0.2 V inside its linear range. (Pairing (vdp, m1) and (vdn, m2) instead
* leaves a dead zone: far from lock both pairs saturate and cancel, and the servo found a
* false operating point at 2 x Iref; pairs of unequal body bias leaked the copy's common
* mode into vd by 3.5 %: both measured at tt.)
* Topology: folded cascode. Split pMOS tails (1 uA each side), input drains fold into nMOS
* sinks fa/fb (3 uA each, ~0.25 V); nMOS cascodes (gate vbn) carry the 1 uA difference up to
* a self-biased cascoded pfet_01v8_lvt mirror. The input drains sit at 0.25 V at every corner,
* so the pairs' bodies can sit at their sources and the tails have the headroom. Single stage;
* the dominant pole is the output node (the servo's compensation MIM).
* Bias: ib sinks 2.0 uA through the diode mbd (0.3 V of res_high_po); half copies feed the nMOS
* reference nb (1 uA) and the cascode-gate diode (1 uA); nb's copy pulls the tail diode pt.
* Current at tt: 2 (ib) + 1 (nb) + 1 (vbn) + 1 (pt) + 4 (tails) + 2 (folded branches) = 11 uA.
* Headroom (ss_1v62_m40): gates <= 0.48 V + Vsg(lvt, 1 uA, ~0.85 V) + 0.06 V (rs at 0.2 V)
*   = 1.39 V at the tails: Vsd 0.23 V >= Vdsat 0.1 V + 50 mV; input Vsd >= 0.7 V; sinks
*   Vds 0.25 V >= Vdsat 0.15 V + 50 mV (not applicable to the signal: a DC servo).
*   Output range ~0.35 V .. vdd - 0.45 V.
* Ports: vdd vss inp1 inn1 inp2 inn2 out ib
.subckt erramp_p vdd vss inp1 inn1 inp2 inn2 out ib

* ---- bias ----
* 150 kOhm x 2 uA = 0.30 V of degeneration (bias-source matching, DR-6)
xrbd vdd sbd vss sky130_fd_pr__res_high_po w=0.35 l=150
* diode W=2 L=4 at 2 uA, as every ib receiver
xmbd ib ib sbd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* half copies (W=1, 300 kOhm: same 0.3 V): 1 uA into nb, 1 uA into the cascode-gate diode
xrbn vdd sbn vss sky130_fd_pr__res_high_po w=0.35 l=300
xmbn nb ib sbn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xrbv vdd sbv vss sky130_fd_pr__res_high_po w=0.35 l=300
xmbv vbn ib sbv vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
* nMOS reference diode W=2 L=4 at 1 uA (sinks: W=6, 3 uA; tail-diode pull: W=2, 1 uA)
xmnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmnt pt nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* tail diode: pfet_01v8_lvt W=4 L=4 at 1 uA, no degeneration (tail headroom at ss cold)
xmpt pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* cascode-gate diode: the cascodes' device at their current (lvt W=4 L=2, 1 uA) on 250 kOhm:
* vbn = 0.25 V + Vgs(cascode), so fa = fb = 0.25 V at every corner
xmvb vbn vbn svb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xrvb svb vss vss sky130_fd_pr__res_high_po w=0.35 l=265

* ---- split tails, 1 uA a side, W=4 L=4 copies of pt
xmt1a s1a pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmt1b s1b pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmt2a s2a pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmt2b s2b pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* ---- input pairs: pfet_01v8_lvt W=32 L=8 (256 um2 each: offset <= 0.5 mV 1 sigma, DR-6;
* flicker); 1 uA a device (weak inversion); each body tied to its source (own n-wells).
* Degeneration rs = 380 kOhm (res_high_po, w=1.41 for matching) between a pair's sources:
* 0.2 V steers ~40 % of the side current, well inside the linear range.
* inp1's and inn2's devices fold into fa (the mirror's diode side), inn1's and inp2's into fb.
xm1a fa inp1 s1a s1a sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)}
xm1b fb inn1 s1b s1b sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)}
xrs1 s1a s1b vss sky130_fd_pr__res_high_po w=1.41 l=1600
xm2a fb inp2 s2a s2a sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)}
xm2b fa inn2 s2b s2b sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=4 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)}
xrs2 s2a s2b vss sky130_fd_pr__res_high_po w=1.41 l=1600

* ---- folding sinks: 3 uA each (W=6 L=4 = 3 x nb's diode): 2 uA from the pairs at balance,
* 1 uA through the cascodes
xmsa fa nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad={6*0.29} as={6*0.29} pd={2*(6+0.29)} ps={2*(6+0.29)}
xmsb fb nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 ad={6*0.29} as={6*0.29} pd={2*(6+0.29)} ps={2*(6+0.29)}
* nMOS cascodes: lvt W=4 L=2 at 1 uA, gate vbn
xmca ya vbn fa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmcb out vbn fb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* ---- self-biased cascoded pMOS mirror, 1 uA a side: mla (gate pa) - da - mpa (gate ya) -
* pa - rsb - ya. rsb 250 kOhm x 1 uA = 0.25 V sets mla's Vsd; lvt W=4 L=8 main devices
* (matching, ro), W=8 L=2 cascodes.
xmla da pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmpa pa ya da vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xrsb pa ya vss sky130_fd_pr__res_high_po w=0.35 l=265
xmlb db pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmpb out ya db vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}

* estimated wire loads
cw_fa fa vss 3f
* estimated wire load
cw_fb fb vss 3f
* estimated wire load
cw_ya ya vss 3f
* estimated wire load
cw_out out vss 5f
.ends erramp_p
