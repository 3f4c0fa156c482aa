* vbgen: the gm_units' shared bias generator (headroom currents, DR-13; one vb for all, DR-16).
* Ports: vdd vss vr vtune ib pb nb vb vz vf pa
*   vr     ladder tap vcm (0.9 V = 36/48 vref; gate only)
*   vtune  the tuning voltage (not used: kept so the ports stay those of every level)
*   ib     2.0 uA sunk by the bias cell (beta multiplier): biases the servo amplifier only
*   pb     pMOS source gate: a pfet_01v8_lvt W=16 L=4 under 300 kOhm of res_high_po carries
*          I0 = v(vr)/R0 = 1.0 uA (0.30 V of degeneration)
*   nb     nMOS sink gate: nfet_01v8 W=4 L=4 over 100 kOhm carries I0 (0.10 V)
*   vb     divider dump gate: 0.33 V (330 kOhm x I0) + Vgs of an nfet_01v8 at the dump
*          device's density, so each unit's divider node yp sits near 0.33 V
*   vz     output cascode gate: 0.50 V + Vgs of an nfet_01v8_lvt at the cascode's density
*   vf     folding cascode gate: vdd - 0.55 V (550 kOhm x I0) - Vsg of the cascode's pMOS
*   pa     main output source gate: I0 through a pfet_01v8_lvt W=16 L=4 diode under 300 kOhm; each
*          unit's output source is 5.5 copies (1.1 x the unit's output DC, 5 uA)
* Every net but vr, vtune and ib is gate-only in the five gm_units (two in integrator 1, one in
* integrator 2, two in the replica), so all of them see one vb and one vz (DR-16).
*
* Servo (V-to-I): amplifier A (nfet_01v8_lvt pair, tail from ib) holds node s at v(vr); Mp0
* (gate pb, 300 kOhm to vdd) sources I0 into R0 = 900 kOhm res_high_po, so I0 = v(vr)/R0.
* Every current below and in the gm_units is a copy of I0 (pb, or nb fed by a pb copy) into a
* res_high_po of the same kind, so each I.R drop is a fixed fraction of vref:
*   I.R = v(vr) R/R0 = (36/48) vref R/R0, flat over temperature and the res corners
* (the resistor's sheet and tc cancel in R/R0); only the devices' own Vgs move.
* Sign: s up -> Mi1 takes more -> Mla/Mlb source more -> pb up -> Mp0 less -> s down.
* Loop: dominant pole at pb (Cc 5 pF to vdd plus the copies' gates); second pole at s
* (R0 x ~0.1 pF, ~1.8 MHz).
* Start-up: with pb at vdd (Mp0 off), s = 0 < vr: Mi2 takes the whole tail and pulls pb down;
* the amplifier is biased by the beta multiplier (which has its own start-up): no zero state.
* Resistors: equal series units of at most 50 um (49.3 um: 50.4 kOhm at w=0.35).
*
* Headroom (ss_1v62_m40): s = 0.9 V, Mp0 source at vdd - 0.30 V: Mp0 Vsd = 0.42 V >= Vdsat
* 0.08 V + 50 mV. pb copies into the diodes: nb, vb and vz (lvt diode) near 1.0 V keep each
* copy's Vsd near 0.3 V. The vf diode's source at vdd - 0.55 V.
* Supply current at tt: 2 (ib receiver) + 1 (amplifier tail) + 1 (I0) + 1 (nb) + 1 (vf)
* + 1 (vb) + 1 (vz) + 1 (pa) = 9 uA.

.subckt vbgen vdd vss vr vtune ib pb nb vb vz vf pa

* ---- amplifier bias from ib (2.0 uA, PTAT: only the amplifier's gm depends on it) ----
xrbd1 vdd rbd_1 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrbd2 rbd_1 rbd_2 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrbd3 rbd_2 sbd vss sky130_fd_pr__res_high_po w=0.35 l=49.3
* 150 kOhm x 2 uA = 0.30 V, as every receiver of the bias cell's sinks
xmbd ib ib sbd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
* receiver diode W=8 L=2 at 2 uA (ib >= 0.5 V at ss for the bias cell's compliance)
xrbt1 vdd rbt_1 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrbt2 rbt_1 rbt_2 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrbt3 rbt_2 rbt_3 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrbt4 rbt_3 rbt_4 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrbt5 rbt_4 rbt_5 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrbt6 rbt_5 sbt vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xmbt ntr ib sbt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* copy 1 uA (half density, 300 kOhm = 0.30 V) into the tail reference
xmtr ntr ntr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmta sta ntr vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* tail 1 uA: W=2 L=4 (its accuracy does not matter: it sets only the amplifier's gm)

* ---- amplifier A: nfet_01v8_lvt pair at vr = 0.9 V, pMOS mirror load ----
xmi1 da s sta sta sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xmi2 pb vr sta sta sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
* W=8 L=4 (32 um2): 5.5/sqrt(32) = 0.97 mV a device, 1.4 mV of offset = 0.15 % of 0.9 V
* (every drop moves by that share, the same in all five units); body tied to the source
xmla da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmlb pb da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* mirror load pfet_01v8_lvt W=4 L=4 at 0.5 uA: da = vdd - 0.7 V at ss, -40 C keeps Mi1 saturated
* (a pfet_01v8 load, Vsg ~1.05 V there, let s settle at 1.06 V instead of 0.9 V)
xcc pb vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* Cc 5 pF from pb to vdd: dominant pole (pb follows vdd at high frequency as the copies need)

* ---- V-to-I: I0 = v(vr)/R0 ----
xrd01 vdd rd0_1 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrd02 rd0_1 rd0_2 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrd03 rd0_2 rd0_3 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrd04 rd0_3 rd0_4 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrd05 rd0_4 rd0_5 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrd06 rd0_5 sp0 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
* Rd0 300 kOhm: 0.30 V at 1 uA (the degeneration every pb copy repeats)
xmp0 s pb sp0 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
* W=16 L=4: the pb copies' unit (W/L = 4 keeps Vdsat near 0.13 V at ff, 105 C)
xr01 s r0_1 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xr02 r0_1 r0_2 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xr03 r0_2 r0_3 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xr04 r0_3 r0_4 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xr05 r0_4 r0_5 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xr06 r0_5 r0_6 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xr07 r0_6 r0_7 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xr08 r0_7 r0_8 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xr09 r0_8 r0_9 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xr010 r0_9 r0_10 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xr011 r0_10 r0_11 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xr012 r0_11 r0_12 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xr013 r0_12 r0_13 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xr014 r0_13 r0_14 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xr015 r0_14 r0_15 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xr016 r0_15 r0_16 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xr017 r0_16 r0_17 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xr018 r0_17 vss vss sky130_fd_pr__res_high_po w=0.35 l=49.3
* R0 900 kOhm (18 units): I0 = 0.9 V / 907 kOhm = 0.99 uA

* ---- nb: pb copy into the nMOS sink reference (0.10 V of degeneration) ----
xrd11 vdd rd1_1 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrd12 rd1_1 rd1_2 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrd13 rd1_2 rd1_3 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrd14 rd1_3 rd1_4 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrd15 rd1_4 rd1_5 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrd16 rd1_5 sp1 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xmp1 nb pb sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
xmnr nb nb snr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* W=4 L=4 at 1 uA: the units' d1 sinks and the sinks below copy it one to one
xrnr1 snr rnr_1 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrnr2 rnr_1 vss vss sky130_fd_pr__res_high_po w=0.35 l=49.3
* 100 kOhm x 1 uA = 0.10 V: the d1 sinks' room above vss at ff, 105 C allows no more

* ---- vf: I0 (an nb sink) through 550 kOhm from vdd and the folding cascode's diode ----
xrvf1 vdd rvf_1 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrvf2 rvf_1 rvf_2 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrvf3 rvf_2 rvf_3 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrvf4 rvf_3 rvf_4 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrvf5 rvf_4 rvf_5 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrvf6 rvf_5 rvf_6 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrvf7 rvf_6 rvf_7 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrvf8 rvf_7 rvf_8 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrvf9 rvf_8 rvf_9 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrvf10 rvf_9 rvf_10 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrvf11 rvf_10 fr vss sky130_fd_pr__res_high_po w=0.35 l=49.3
* 554 kOhm x 1 uA = 0.55 V: each unit's folding node fp sits at vdd - 0.55 V
xmfr vf vf fr vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
* W=8 L=1 at 1 uA: the units' folding cascode Mf, same current and size
xmvfs vf nb svfs vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xrvfs1 svfs rvfs_1 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrvfs2 rvfs_1 vss vss sky130_fd_pr__res_high_po w=0.35 l=49.3

* ---- vb: pb copy into the dump device's replica diode over 330 kOhm ----
xrd21 vdd rd2_1 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrd22 rd2_1 rd2_2 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrd23 rd2_2 rd2_3 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrd24 rd2_3 rd2_4 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrd25 rd2_4 rd2_5 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrd26 rd2_5 sp2 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xmp2 vb pb sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
xmbr vb vb br vss sky130_fd_pr__nfet_01v8 w=53.3 l=2 nf=4 ad={53.3*0.29} as={53.3*0.29} pd={2*(53.3+0.29)} ps={2*(53.3+0.29)}
* W=53.3 L=2 at 1 uA: the unit's dump device Md (W=40) at (1 - alpha) x 5 uA = 0.75 uA for
* alpha 0.85; with Rdeg 73.5 kOhm the units lock near alpha 0.90 (0.5 uA in Md), so yp sits
* n UT ln 1.5 (about 15 mV) above 0.33 V, which M3's Vds takes; body at vss as Md's
xrbr1 br rbr_1 vss sky130_fd_pr__res_high_po w=0.35 l=46
xrbr2 rbr_1 rbr_2 vss sky130_fd_pr__res_high_po w=0.35 l=46
xrbr3 rbr_2 rbr_3 vss sky130_fd_pr__res_high_po w=0.35 l=46
xrbr4 rbr_3 rbr_4 vss sky130_fd_pr__res_high_po w=0.35 l=46
xrbr5 rbr_4 rbr_5 vss sky130_fd_pr__res_high_po w=0.35 l=46
xrbr6 rbr_5 rbr_6 vss sky130_fd_pr__res_high_po w=0.35 l=46
xrbr7 rbr_6 vss vss sky130_fd_pr__res_high_po w=0.35 l=46
* 330 kOhm x 1 uA = 0.33 V: each unit's divider node yp (M3 needs 0.26 V at the peak). It also
* sets vtune at lock, vb + 1.7 n UT: 0.96 V at tt, 1.02 V at ss_1v62_m40, which erramp_n's
* output must reach (design failures, shared gm_unit bias)

* ---- vz: pb copy into the output cascode's replica diode over 500 kOhm ----
xrd31 vdd rd3_1 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrd32 rd3_1 rd3_2 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrd33 rd3_2 rd3_3 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrd34 rd3_3 rd3_4 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrd35 rd3_4 rd3_5 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrd36 rd3_5 sp3 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xmp3 vz pb sp3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
xmzr vz vz zr vss sky130_fd_pr__nfet_01v8_lvt w=9.4 l=1 nf=2 ad={9.4*0.29} as={9.4*0.29} pd={2*(9.4+0.29)} ps={2*(9.4+0.29)}
* W=9.4 L=1 at 1 uA: the unit's pass cascode Mz (W=40) at alpha x 5 uA = 4.25 uA; lvt keeps vz
* near 1.0 V at ss, -40 C (under the pb copy's reach)
xrzr1 zr rzr_1 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrzr2 rzr_1 rzr_2 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrzr3 rzr_2 rzr_3 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrzr4 rzr_3 rzr_4 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrzr5 rzr_4 rzr_5 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrzr6 rzr_5 rzr_6 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrzr7 rzr_6 rzr_7 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrzr8 rzr_7 rzr_8 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrzr9 rzr_8 rzr_9 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrzr10 rzr_9 vss vss sky130_fd_pr__res_high_po w=0.35 l=49.3
* 504 kOhm x 1 uA = 0.50 V: each unit's zp, 0.17 V over yp (measured: 0.13 V left the pass
* device 26 mV of headroom at ff_1v62_105); outputs >= 0.65 V

* ---- pa: an nb sink (1 uA) through the pfet_01v8_lvt diode Mpa under 300 kOhm ----
xmys pa nb sys vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xrys1 sys rys_1 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrys2 rys_1 vss vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xmpa pa pa spa vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
* W=16 L=4 at 1 uA, the pb unit: the units' main output sources are 5.5 copies (W=88 L=4
* under 54.5 kOhm). A net of its own: the outputs' swing couples through the sources' Cgd into
* pa, not into pb (the followers' currents). (A pfet_01v8 diode here sat at Vsg 1.28 V at
* ss, -40 C: pa 0.11 V, its sink in triode.)
xrpa1 vdd rpa_1 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrpa2 rpa_1 rpa_2 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrpa3 rpa_2 rpa_3 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrpa4 rpa_3 rpa_4 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrpa5 rpa_4 rpa_5 vss sky130_fd_pr__res_high_po w=0.35 l=49.3
xrpa6 rpa_5 spa vss sky130_fd_pr__res_high_po w=0.35 l=49.3
* 300 kOhm: 0.30 V, as every pb copy

* No estimated wire loads: the block is drawn in the core (layout/core.tcl), whose extracted
* netlist carries its wiring.
.ends vbgen
