* dacref: DAC current reference. With erramp_p and a bridge copy (level ip/dacloop.spice) it
* servos Iref = vd / Rt into the copy and exports the four gate voltages of THE UNIT.
*   ea  (in)  erramp_p's output; drives the translators mns/mnp (gate, degenerated)
*   a   (out) drain of the reference pMOS (8 units under their cascode) into the bridge copy
*   pg pc ng nc (out) RC-filtered gates: a pfet_01v8 W=2 L=4 (pg, source vdd) under a W=2 L=1
*       cascode (pc) sources Iu = Iref/8 = 1.0 uA at tt; an nfet_01v8 W=4 L=16 (ng) under a
*       W=1 L=1 cascode (nc) sinks Iu.
* Ratios: vd = 0.2 V (refladder), Rt_copy = Rt (one bridge cell), Iref = vd/Rt = 8 uA,
*   M = 8 units: Iu = vd/(8 Rt); DAC full scale = 6 Iu / Gm1 = 6 vd v1/(8 vt) = 0.3 V
*   differential with Gm1 = (vt/v1)/Rt: ratios only.
* Loop: ea up -> mns sinks more from the diode mpd -> pgi falls -> mpr sources more -> the
*   copy's v(m1)-v(m2) rises; erramp_p takes inp1 = vdp, inn1 = m1: negative feedback.
*   Dominant pole: ccomp on ea (the erramp's load). The export filters sit outside the loop.
* Unit Vds: pci = vdd - 0.31 V - Vsg(cascode at 1 uA) (diode mpc under 290 kOhm), so every pMOS
*   unit (DAC and reference alike) runs at Vsd = 0.31 V whatever vdd; nci = 0.31 V +
*   Vgs(cascode) likewise for the nMOS units: Idac/Iref does not move with the supply (DR-7).
* Current at tt: 8 (Iref) + 1 (mpd) + 1 (pc) + 12 (ng) + 1 (nc) = 23 uA.
* Headroom (ss_1v62_m40): pMOS unit 0.31 V + cascode Vsd(>= 0.1 V) + a (0.76 V at vd 0.2 V,
*   (R1+R2)/2 = 95 kohm x 8 uA) = 1.11 V <= 1.62 V; pgi ~ vdd - 1.0 V leaves mns ~0.6 V.
.subckt dacref vdd vss ea a pg pc ng nc

* ---- servo translators: nfet_01v8_lvt W=8 L=2 under 140 kOhm of res_high_po: 1 uA at ea ~
* 0.55 V, inside erramp_p's output range (W=2 L=4 with 200 kOhm put ea at 0.83 V, where the
* erramp had lost its gain); the resistor sets the translator gain (~5 uS) and its tracking
xmns pgi ea sns vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xrns sns vss vss sky130_fd_pr__res_high_po w=0.35 l=150
* diode: one unit (W=2 L=4), 1 uA; its Vsd differs from the units', the loop absorbs it
xmpd pgi pgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

* ---- reference: 8 units of THE UNIT's W=2 L=4 device under 8 cascodes (W=2 L=1): Iref = 8 uA
* into the bridge copy. Eight repeated instances (each its own mismatch draw, as the DAC's
* units have; m=8 shared one draw and hid the reference's own spread from the mismatch runs);
* not nf: the kit's nf=12 W=24 device sourced 11 % less per finger than the W=2 unit (measured
* at tt). Unit drains ar1..ar8 each under its own cascode into a.
xmpr1 ar1 pgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmprc1 a pci ar1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmpr2 ar2 pgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmprc2 a pci ar2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmpr3 ar3 pgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmprc3 a pci ar3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmpr4 ar4 pgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmprc4 a pci ar4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmpr5 ar5 pgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmprc5 a pci ar5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmpr6 ar6 pgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmprc6 a pci ar6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmpr7 ar7 pgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmprc7 a pci ar7 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmpr8 ar8 pgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmprc8 a pci ar8 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

* ---- pc: 1 uA (translator copy mnp) through the cascode's device (W=2 L=1, diode) under
* 290 kOhm from vdd: pci = vdd - 0.31 V - Vsg(cascode, 1 uA). The cascodes and this diode are
* pfet_01v8_lvt: as pfet_01v8 the diode needed about 1.32 V of Vsg at ss_1v62_m40 and left mnp
* 20 mV of Vds against Vdsat 53 mV (deep triode, pc not as above). 0.31 V: the units' Vdsat
* is 0.19 V at ss_1v62_m40 and 0.26 V at ff_1v62_105 (headroom bench); each 10 mV more Vsd
* adds about 0.6 % to the DAC's in-band rms noise (model_dacnoise: the units' flicker)
xmnp pci ea snp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xrnp snp vss vss sky130_fd_pr__res_high_po w=0.35 l=150
xrpc vdd spc vss sky130_fd_pr__res_high_po w=0.35 l=310
xmpc pci pci spc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

* ---- ng: twelve pMOS units + cascodes source 12 Iu into twelve nMOS units + cascodes whose
* gates are taken from the cascodes' drain (ngi): the nMOS units sink what the pMOS units
* source, and several of each average their mismatch (one of each gave the DAC's nMOS half
* 3.9 % 1 sigma of Idac/Iref, dacref_loop with 5 samples at tt). Noise: the N pairs' noise
* reaches the DAC's six nMOS units as 6/N of one pair's current noise each, so N = 12 (4 in
* the first circuit: 6 % of the DAC's in-band noise power in the fast band; 8 uA more).
* nMOS unit W=4 L=16 as in ip/dac.spice.
xmgp0 gp0 pgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmgpc0 ngi pci gp0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmgnc0 ngi nci gn0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xmgn0 gn0 ngi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmgp1 gp1 pgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmgpc1 ngi pci gp1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmgnc1 ngi nci gn1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xmgn1 gn1 ngi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmgp2 gp2 pgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmgpc2 ngi pci gp2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmgnc2 ngi nci gn2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xmgn2 gn2 ngi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmgp3 gp3 pgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmgpc3 ngi pci gp3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmgnc3 ngi nci gn3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xmgn3 gn3 ngi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmgp4 gp4 pgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmgpc4 ngi pci gp4 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmgnc4 ngi nci gn4 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xmgn4 gn4 ngi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmgp5 gp5 pgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmgpc5 ngi pci gp5 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmgnc5 ngi nci gn5 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xmgn5 gn5 ngi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmgp6 gp6 pgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmgpc6 ngi pci gp6 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmgnc6 ngi nci gn6 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xmgn6 gn6 ngi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmgp7 gp7 pgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmgpc7 ngi pci gp7 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmgnc7 ngi nci gn7 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xmgn7 gn7 ngi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmgp8 gp8 pgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmgpc8 ngi pci gp8 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmgnc8 ngi nci gn8 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xmgn8 gn8 ngi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmgp9 gp9 pgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmgpc9 ngi pci gp9 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmgnc9 ngi nci gn9 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xmgn9 gn9 ngi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmgp10 gp10 pgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmgpc10 ngi pci gp10 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmgnc10 ngi nci gn10 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xmgn10 gn10 ngi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmgp11 gp11 pgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmgpc11 ngi pci gp11 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmgnc11 ngi nci gn11 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xmgn11 gn11 ngi vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

* ---- nc: a pMOS unit + cascode sources Iu into the nMOS cascode's device (W=1 L=1, diode)
* over 290 kOhm to vss: nci = 0.31 V + Vgs(cascode, 1 uA)
xmcp cp1 pgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmcpc nci pci cp1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmcn nci nci snc vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xrnc snc vss vss sky130_fd_pr__res_high_po w=0.35 l=310

* ---- loop compensation: 12 pF MIM on ea (w=l=77.5 um), the erramp's dominant pole. With the
* first erramp_p (11 uS pairs) 5 pF gave 70 to 75 deg and 10 pF took 38 us to lift the servo
* out of its dead zone at power-up (tune_startup, ss_1v62_m40, 1 us ramp: settle 52 us). The
* erramp's pairs now have 6.5 times the gm and four times the tails (the dead zone's drive):
* 12 pF gives 63.3 to 66.2 deg (dacref_loop; 10 pF: 56 deg at tt with 512 um2 inputs) and
* the dead zone's ramp as before (tune_startup, 1 us ramp: the copy output settled at 35.1 us
* at ss_1v62_m40, 37.1 before; 24.4 us at tt, 18.5 before, under vtune's 25.6 us)
xccomp ea vss sky130_fd_pr__cap_mim_m3_1 w=77.5 l=77.5

* ---- export filters (outside the loop): tau = 2 us each, pMOS gates filtered against vdd,
* nMOS against vss. Below its corner (80 kHz) a filter passes its resistor's 4kTR onto the
* gate: with 500 kOhm on pg and ng they were 39 % of the DAC's in-band noise power in the fast
* band (ng 24 %, pg 14 %, 5 kHz at tt), so the gate filters carry less R and more C, as MOS
* capacitors (7.2 to 7.4 pF each W=50 L=20 lvt device, inverted at the gates' levels: pg
* 1.2 V under vdd, ng 0.7 V; in depletion, and small, while the supply rises).
* pg: 75 kOhm + four pfet_01v8_lvt W=50 L=20 (gate pg; source, drain, body vdd: 29 pF; 100 kOhm
* and 22 pF before, 10 % of the DAC's in-band noise power in the fast band: 7 % now);
* pg hangs on the servo's node pgi, whose start pulls this charge too (50 kOhm with 44 pF:
* vdref settled at 48 us at ss_1v62_m40, against 37 us)
xrfpg pgi pg vss sky130_fd_pr__res_high_po w=0.35 l=79.5
xcfpg0 vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=20 ad={50*0.29} as={50*0.29} pd={2*(50+0.29)} ps={2*(50+0.29)}
xcfpg1 vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=20 ad={50*0.29} as={50*0.29} pd={2*(50+0.29)} ps={2*(50+0.29)}
xcfpg2 vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=20 ad={50*0.29} as={50*0.29} pd={2*(50+0.29)} ps={2*(50+0.29)}
xcfpg3 vdd pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=20 ad={50*0.29} as={50*0.29} pd={2*(50+0.29)} ps={2*(50+0.29)}
* pc, nc (cascode gates, whose noise hardly reaches the units' currents): 500 kOhm + 4 pF MIM
xrfpc pci pc vss sky130_fd_pr__res_high_po w=0.35 l=530
xcfpc pc vdd sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
* ng (outside the loop, on the diodes' node ngi): 25 kOhm + eleven nfet_01v8_lvt W=50 L=20
* (gate ng; source, drain, body vss: 80 pF)
xrfng ngi ng vss sky130_fd_pr__res_high_po w=0.35 l=26.5
xcfng0 vss ng vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=20 ad={50*0.29} as={50*0.29} pd={2*(50+0.29)} ps={2*(50+0.29)}
xcfng1 vss ng vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=20 ad={50*0.29} as={50*0.29} pd={2*(50+0.29)} ps={2*(50+0.29)}
xcfng2 vss ng vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=20 ad={50*0.29} as={50*0.29} pd={2*(50+0.29)} ps={2*(50+0.29)}
xcfng3 vss ng vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=20 ad={50*0.29} as={50*0.29} pd={2*(50+0.29)} ps={2*(50+0.29)}
xcfng4 vss ng vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=20 ad={50*0.29} as={50*0.29} pd={2*(50+0.29)} ps={2*(50+0.29)}
xcfng5 vss ng vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=20 ad={50*0.29} as={50*0.29} pd={2*(50+0.29)} ps={2*(50+0.29)}
xcfng6 vss ng vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=20 ad={50*0.29} as={50*0.29} pd={2*(50+0.29)} ps={2*(50+0.29)}
xcfng7 vss ng vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=20 ad={50*0.29} as={50*0.29} pd={2*(50+0.29)} ps={2*(50+0.29)}
xcfng8 vss ng vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=20 ad={50*0.29} as={50*0.29} pd={2*(50+0.29)} ps={2*(50+0.29)}
xcfng9 vss ng vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=20 ad={50*0.29} as={50*0.29} pd={2*(50+0.29)} ps={2*(50+0.29)}
xcfng10 vss ng vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=20 ad={50*0.29} as={50*0.29} pd={2*(50+0.29)} ps={2*(50+0.29)}
xrfnc nci nc vss sky130_fd_pr__res_high_po w=0.35 l=530
xcfnc nc vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* estimated wire loads
cw_pgi pgi vss 10f
* estimated wire load
cw_a a vss 10f
* estimated wire load
cw_ea ea vss 5f
* estimated wire load: the exported gates run to the DAC
cw_pg pg vss 30f
* estimated wire load
cw_pc pc vss 30f
* estimated wire load
cw_ng ng vss 30f
* estimated wire load
cw_nc nc vss 30f
.ends dacref
