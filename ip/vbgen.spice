* vbgen: the gm_units' shared bias generator (headroom currents, DR-13; one vb/vz for all, DR-16).
* Ports: vdd vss vr vtune ib pb nb vb vz nc na
*   vr     ladder tap vcm (0.9 V = 36/48 vref; gate only)
*   vtune  the tuning voltage (gate of the replica divider's dump device)
*   ib     2.0 uA sunk by the bias cell (beta multiplier): biases the servo amplifier only
*   pb     pMOS source gate: a pfet_01v8_lvt W=16 L=4 under 300 kOhm of res_high_po carries
*          I0 = v(vr)/R0 = 1.0 uA (0.30 V of degeneration)
*   nb     nMOS source gate: nfet_01v8 W=2 L=2 over 80 kOhm carries I0 (80 mV of degeneration)
*   vb     divider and shunt-cascode gate: vdd - 0.37 V - Vsg(Mvb)
*   vz     output-cascode gate: vb - 0.15 V
*   nc     output sink cascode gate (Vgs(Mnc) + 0.25 V)
*   na     output main-sink gate: a replica of the divider's pass share (alpha)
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
* Loop: dominant pole at pb (Cc 5 pF to vdd plus the copies' gates, ~5 pF); second pole at s
* (R0 x ~0.1 pF, ~1.8 MHz). Crossing ~0.3 MHz (gm_A 15 uS / 10 pF x R0/(Rd0 + 1/gm0) ~ 2).
* Start-up: with pb at vdd (Mp0 off), s = 0 < vr: Mi2 takes the whole tail and pulls pb down;
* the amplifier is biased by the beta multiplier (which has its own start-up): no zero state.
*
* Headroom (ss_1v62_m40): s = 0.9 V, Mp0 source at vdd - 0.30 V: Mp0 Vsd = 0.42 V >= Vdsat
* 0.08 V + 50 mV. Amplifier tail node 0.9 - Vgs(lvt, 0.5 uA, ss, -40 C) ~ 0.40 V >= Vdsat
* 0.07 + 50 mV (ff_1v98_105: 0.60 V); pb = vdd - 0.30 - Vsg(Mp0) ~ 0.58 V (ss) to 1.0 V (ff):
* Mi2 Vds >= 0.18 V, Mlb Vsd >= 0.6 V.
* Supply current at tt: 2 (ib receiver) + 1 (amplifier tail) + 1 (I0) + 1 (nb) + 1 (vb/vz)
* + 1 (nc) + 0.5 (na replica) = 7.5 uA.

.subckt vbgen vdd vss vr vtune ib pb nb vb vz nc na

* ---- amplifier bias from ib (2.0 uA, PTAT: only the amplifier's gm depends on it) ----
xrbd vdd sbd vss sky130_fd_pr__res_high_po w=0.35 l=150
* 150 kOhm x 2 uA = 0.30 V, as every receiver of the bias cell's sinks
xmbd ib ib sbd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
* receiver diode W=8 L=2 at 2 uA (ib >= 0.5 V at ss for the bias cell's compliance)
xrbt vdd sbt vss sky130_fd_pr__res_high_po w=0.35 l=300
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
xrd0 vdd sp0 vss sky130_fd_pr__res_high_po w=0.35 l=300
* Rd0 300 kOhm: 0.30 V at 1 uA (the degeneration every pb copy repeats)
xmp0 s pb sp0 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
* W=16 L=4: the pb copies' unit (W/L = 4 keeps Vdsat near 0.13 V at ff, 105 C)
xr0 s vss vss sky130_fd_pr__res_high_po w=0.35 l=900
* R0 900 kOhm: I0 = 0.9 V / 900 kOhm = 1.0 uA

* ---- nb: pb copy into the nMOS reference (80 mV of degeneration, as the gm_unit tails) ----
xrd1 vdd sp1 vss sky130_fd_pr__res_high_po w=0.35 l=300
xmp1 nb pb sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
xmnr nb nb snr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* W=2 L=2 at 1 uA: each gm_unit tail is 5.5 copies of it (W=11 L=2, 14.5 kOhm)
xrnr snr vss vss sky130_fd_pr__res_high_po w=0.35 l=80
* 80 kOhm x 1 uA = 80 mV: all the tails' headroom allows (gm_unit's headroom line)

* ---- vb, vz: 1 uA (an nb copy) through Rvb, the diode Mvb and Rvz ----
xrvb vdd svb vss sky130_fd_pr__res_high_po w=0.35 l=371
* 370 kOhm x 1 uA = 0.37 V (a fixed share of vref): yp, yn sit 0.37 V below vdd
xmvb vb vb svb svb sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)}
* W=12 at 1 uA = the divider pass device's density (W=40 at ~3.2 uA): yp - svb ~ 0
xrvz vb vz vss sky130_fd_pr__res_high_po w=0.35 l=149.8
* 150 kOhm x 1 uA = 0.15 V: vz = vb - 0.15 V, the output cascodes' sources sit 0.15 V under yp
xmvs vz nb svs vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xrvs svs vss vss sky130_fd_pr__res_high_po w=0.35 l=80
* nb copy, 1 uA

* ---- nc: pb copy into the cascode reference ----
xrd2 vdd sp2 vss sky130_fd_pr__res_high_po w=0.35 l=300
xmp2 nc pb sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
xmnc nc nc snc vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
* W/L = 1/16: Vgs ~0.85 V at 1 uA, so the output sinks' drains sit ~0.55 V
xrnc snc vss vss sky130_fd_pr__res_high_po w=0.35 l=250
* 250 kOhm x 1 uA = 0.25 V

* ---- na: replica of the divider at 0.5 uA (1/9 of a unit side), its pass share into Mna ----
xrd3 vdd sp3 vss sky130_fd_pr__res_high_po w=0.35 l=400
* 400 kOhm x 0.5 uA = 0.20 V (yr sits at vdd - 0.37 V like yp: no room for 0.3 V)
xmp3 yr pb sp3 vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
* W=8 L=4: half the unit copy, 0.5 uA
xmra na vb yr yr sky130_fd_pr__pfet_01v8_lvt w=4.44 l=1 ad={4.44*0.29} as={4.44*0.29} pd={2*(4.44+0.29)} ps={2*(4.44+0.29)}
xmrd vss vtune yr yr sky130_fd_pr__pfet_01v8_lvt w=4.44 l=1 ad={4.44*0.29} as={4.44*0.29} pd={2*(4.44+0.29)} ps={2*(4.44+0.29)}
* W=4.44 = 40/9: the divider's current density at 1/9 of its current
xmna na na sna vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xrna sna vss vss sky130_fd_pr__res_high_po w=0.35 l=481
* 480 kOhm: each gm_unit's main sinks are 8 copies (W x 8, R / 8)

* estimated wire loads: the gate nets run to five gm_units across the core
cw_pb pb vss 30f
* estimated wire load
cw_nb nb vss 30f
* estimated wire load
cw_vb vb vss 30f
* estimated wire load
cw_vz vz vss 30f
* estimated wire load
cw_nc nc vss 30f
* estimated wire load
cw_na na vss 30f
* estimated wire load
cw_s s vss 3f
* estimated wire load
.ends vbgen
