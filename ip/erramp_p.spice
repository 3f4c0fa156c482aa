* erramp_p: error amplifier of the DAC-reference servo, a differential-difference amplifier
* with pMOS inputs near 0.3 to 0.5 V. out rises with (inp1 - inn1) - (inp2 - inn2).
* Wiring in the servo (DR-15): pair 1 = (vdp, m1c), pair 2 = (vdn, m2c): each pair compares a
* ladder tap with the bridge copy's midpoint at its own level (the copy is lifted so that its
* midpoints sit at vdp and vdn at lock, ip/dacloop.spice), so at lock BOTH pairs are balanced,
* as erramp_n's are, and a pair needs little degeneration: the first circuit's pairs (vdp, vdn)
* and (m1c, m2c) each carried 0.2 V across 380 kOhm between split tails (about 4.3 uS), which
* turned 10 nA of tail, fold-sink or mirror error into 1.2 % of vd (DR-15: vd error 4.96 %
* 1 sigma in dacref_loop, five samples at tt).
* Noise (Noise estimates, The DAC reference's noise): the servo puts the amplifier's input-referred noise on vd, and vd
* reaches the DAC's full scale with a gain of 1.5 (0.3 V / 0.2 V), in band (the servo's loop
* gain is 15 at 40 kHz). The first circuit (1 uA a device, 20 kOhm of source resistor each,
* 3 uA sinks over 33 kOhm, 11 uA in all) gave 43 % of the DAC's in-band noise power in the
* fast band, its sinks the largest part (thermal and flicker); so each device now carries 4 uA
* with no source resistor: gm 73 uS a device (tt), against 11 uS degenerated before, and the
* sinks' and mirror's noise currents are divided by that gm. The fold sinks (W=72 L=8 over
* 0.1 V) and the mirror (0.1 V of degeneration) keep their errors near 0.3 to 0.5 % of their
* currents, 30 to 45 nA into 73 uS: about 0.5 mV, 0.25 % of vd. With 50 kOhm and undegenerated sinks (W=6 L=4 at 3 uA) dacref_loop's five
* samples at tt gave vd errors -5.1 to +2.5 % (3.4 % 1 sigma). Far from lock pair 1 sees
* 0.45 (1 - x) and pair 2 0.25 (1 - x) (x = Iref over its lock value): the larger input wins
* while pair 1 is linear (about +-40 mV undegenerated, x = 0.9 to 1.1); outside that pair 1
* saturates first and then both do. With equal tails they would cancel
* there (dead zones: at power-up, x ~ 0; and at x = 2.4, where dacref_loop's operating point
* at 1.98 V and ss_1v62_m40 stayed with equal tails). Pair 1's tail is 10 % larger than pair
* 2's, so a saturated servo is driven toward lock from either side (x < 0.9: out rises; x > 1.1:
* out falls). At lock, both pairs balanced, the unequal tails add no offset but leave a
* residue of about a tenth of the copy's common-mode error against vd's (the copy's midpoints
* follow R2/(R2-R1): +-17 mV over -40..105 C, +27 mV at res high; dacloop), about 1.7 mV
* (0.85 % of vd) at the temperature ends and 2.7 mV at res high, 27 C: the price of the start.
* Undegenerated pairs' gm follows their tails, so the residue is the full tenth: dacref_loop's
* vd error -0.34 % at ss_1v62_m40 and -0.38 % at ff_1v98_105 (-0.27 and -0.18 % with the
* degenerated pairs).
* Topology: folded cascode. pMOS tails (8.8 and 8.0 uA), input drains fold into nMOS
* sinks fa/fb (9 uA each, ~0.25 V); nMOS cascodes (gate vbn) carry the 1 uA difference up to
* a self-biased cascoded pfet_01v8_lvt mirror. The input drains sit at 0.25 V at every corner,
* so the pairs' bodies can sit at their sources and the tails have the headroom. Single stage;
* the dominant pole is the output node (the servo's compensation MIM).
* Bias: ib sinks 2.0 uA through the diode mbd (0.3 V of res_high_po); half copies feed the nMOS
* reference nb (1 uA) and the cascode-gate diode (1 uA); nb's copy pulls the tail diode pt.
* Current at tt: 2 (ib) + 1 (nb) + 1 (vbn) + 1 (pt) + 16.8 (tails) + 2 (folded branches) = 23.8 uA.
* Headroom (ss_1v62_m40): gates <= 0.48 V + Vsg(lvt, 4 uA, ~0.7 V) = 1.16 V at the tails:
*   Vsd 0.46 V >= Vdsat 0.12 V; input Vsd >= 0.3 V (0.18 V at ff_1v98_105, Vdsat 0.10 V); fold
*   nodes at ~0.25 V (0.19 V at ss_1v62_m40, 0.36 V at ff_1v98_105 with the bias cell's PTAT
*   current): sinks 0.1 V + Vds >= Vdsat at ss (W=72: Vdsat 0.07 V at ss); the mirror's
*   0.1 V of degeneration keeps the diode-side cascode xmca out of triode at ss_1v62_m40 (Vds
*   0.09 V, Vdsat 0.06 V; 0.2 V there gave it 25 mV of Vds at 9 uA sinks, vd error -1.05 %);
*   a DC servo: no signal.
*   Output range ~0.45 V .. vdd - 0.65 V (ea at lock: 0.58 V ff_1v98_105 to 0.70 V ss_1v62_m40).
* Ports: vdd vss inp1 inn1 inp2 inn2 out ib
.subckt erramp_p vdd vss inp1 inn1 inp2 inn2 out ib

* ---- bias ----
* 150 kOhm x 2 uA = 0.30 V of degeneration (bias-source matching, DR-6)
xrbd vdd sbd vss sky130_fd_pr__res_high_po w=0.35 l=150
* diode W=2 L=4 at 2 uA, as every ib receiver
xmbd ib ib sbd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
* half copies (W=1, 300 kOhm: same 0.3 V): 1 uA into nb, 1 uA into the cascode-gate diode
xrbn vdd sbn vss sky130_fd_pr__res_high_po w=0.35 l=300
xmbn nb ib sbn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xrbv vdd sbv vss sky130_fd_pr__res_high_po w=0.35 l=300
xmbv vbn ib sbv vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* nMOS reference diode W=8 L=8 at 1 uA (sinks: W=72, 9 uA; tail-diode pull: W=8, 1 uA)
xmnd nb nb snd vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xrnd snd vss vss sky130_fd_pr__res_high_po w=0.35 l=107
* W=8 L=8 at 1 uA over 100 kOhm (0.1 V): the sinks are W=72 L=8 copies over 11 kOhm, large
* and degenerated for their match (DR-15), as far as the 0.25 V fold nodes allow
xmnt pt nb snt vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xrnt snt vss vss sky130_fd_pr__res_high_po w=0.35 l=107
* tail diode: pfet_01v8_lvt W=4 L=4 at 1 uA, no degeneration (tail headroom at ss cold)
xmpt pt pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* cascode-gate diode: the cascodes' device at their current (lvt W=4 L=2, 1 uA) on 278 kOhm:
* vbn = 0.28 V + Vgs(cascode), so fa = fb = 0.28 V at every corner (250 kOhm before: the
* sinks had 39 mV of margin at ss_1v62_m40, headroom bench)
xmvb vbn vbn svb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xrvb svb vss vss sky130_fd_pr__res_high_po w=0.35 l=295

* ---- tails: pair 1 8.8 uA (two W=17.6 L=4 copies of pt into s1), pair 2 8.0 uA (two W=16
* L=4 into s2): the 10 % start-up imbalance (see above), four times the first circuit's
* currents for the pairs' gm (noise, above)
xmt1a s1 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17.6 l=4 ad={17.6*0.29} as={17.6*0.29} pd={2*(17.6+0.29)} ps={2*(17.6+0.29)}
xmt1b s1 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17.6 l=4 ad={17.6*0.29} as={17.6*0.29} pd={2*(17.6+0.29)} ps={2*(17.6+0.29)}
xmt2a s2 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
xmt2b s2 pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}

* ---- input pairs: pfet_01v8_lvt W=128 L=2 (256 um2 each, as the first circuit's W=32 L=8:
* offset <= 0.5 mV 1 sigma, DR-6; flicker 3 % of the DAC's in-band noise power); 4 uA a device
* at lock, gm/Id 17 /V (W/L 64 for gm; W=64 L=4 gave 13 /V); sources straight on the pair's
* common tail s1, s2, bodies there too (own n-well a pair). inp1's and inn2's devices fold into
* fa (the mirror's diode side), inn1's and inp2's into fb. Their gate capacitance (~2 pF) on
* the copy's midpoints is a pole of the servo near 2 MHz (dacref_pm).
xm1a fa inp1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=16 ad={128*0.29} as={128*0.29} pd={2*(128+0.29)} ps={2*(128+0.29)}
xm1b fb inn1 s1 s1 sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=16 ad={128*0.29} as={128*0.29} pd={2*(128+0.29)} ps={2*(128+0.29)}
xm2a fb inp2 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=16 ad={128*0.29} as={128*0.29} pd={2*(128+0.29)} ps={2*(128+0.29)}
xm2b fa inn2 s2 s2 sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=16 ad={128*0.29} as={128*0.29} pd={2*(128+0.29)} ps={2*(128+0.29)}

* ---- folding sinks: 9 uA each (W=72 L=8 = 9 x nb's diode): 8 uA from the pairs at balance,
* 1 uA through the cascodes; W=72 for their Vdsat at ss_1v62_m40 (W=36 left them 0.08 V under
* 0.16 V fold nodes) and their flicker
xmsa fa nb ssa vss sky130_fd_pr__nfet_01v8 w=72 l=8 nf=8 ad={72*0.29} as={72*0.29} pd={2*(72+0.29)} ps={2*(72+0.29)}
xrsa ssa vss vss sky130_fd_pr__res_high_po w=1.41 l=47.7
xmsb fb nb ssb vss sky130_fd_pr__nfet_01v8 w=72 l=8 nf=8 ad={72*0.29} as={72*0.29} pd={2*(72+0.29)} ps={2*(72+0.29)}
xrsb2 ssb vss vss sky130_fd_pr__res_high_po w=1.41 l=47.7
* 11 kOhm (w=1.41 for matching) x 9 uA = 0.1 V under each sink (fold nodes at 0.25 V: 0.4 V
* left pair 2's devices 0.14 V of Vsd at ff_1v98_105, gate 0.275 V, and the output cascode in
* triode: vd error 3.7 %)
* nMOS cascodes: lvt W=4 L=2 at 1 uA, gate vbn
xmca ya vbn fa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmcb out vbn fb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* ---- self-biased cascoded pMOS mirror, 1 uA a side: mla (gate pa) - da - mpa (gate ya) -
* pa - rsb - ya. rsb 160 kOhm x 1 uA = 0.16 V, with the two devices' Vsg difference, sets
* mla's Vsd (0.29 V, Vdsat 0.20 V at ss_1v62_m40); 250 kOhm left xmca 66 mV of Vds at
* ff_1v62_105, where the cascode current, the sinks' 9 uA less the pairs' 8.4 uA, came to 1.6 uA
* (dacref_loop vd error -0.95 %; -0.43 % with 160 kOhm). lvt W=4 L=8 main devices, each
* over 100 kOhm (0.1 V) from vdd for their match (DR-15; 0.2 V with the first circuit's 11 uS
* pairs; their error current now meets 73 uS, and 0.2 V left xmca in triode at ss_1v62_m40);
* (matching, ro), W=8 L=2 cascodes. Now W=8 L=8 main devices, W=32 L=2 cascodes and 120 kOhm:
* mpa's Vsd is Vsg(mpa) - I rsb and mla's Vsg(mla) - Vsg(mpa) + I rsb, while the bias cell's
* current moves I by 1.8 times between ss_1v62_m40 and ff_1v62_105; with W=4 / W=8 and 160 kOhm
* xmca sat 17 mV under Vdsat at ff_1v62_105 (ya 0.42 V, fold node 0.32 V; headroom bench): the
* wide cascode's low overdrive lets a smaller I rsb serve both ends.
xrla vdd sla vss sky130_fd_pr__res_high_po w=0.35 l=107.5
xmla da pa sla vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xmpa pa ya da vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)}
xrsb pa ya vss sky130_fd_pr__res_high_po w=0.35 l=125
xrlb vdd slb vss sky130_fd_pr__res_high_po w=0.35 l=107.5
xmlb db pa slb vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xmpb out ya db vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)}

* estimated wire loads
cw_fa fa vss 3f
* estimated wire load
cw_fb fb vss 3f
* estimated wire load
cw_ya ya vss 3f
* estimated wire load
cw_out out vss 5f
.ends erramp_p
