* repbuf: cascode current buffer between the replica's outputs and the bridge (DR-12).
* Ports: vdd vss rp rn a b vcm ib ibo ibs
*   rp, rn  (in)  the replica's outputs: held near vcm, as the integrators' outputs sit, so the
*                 replica works at the integrators' operating point whatever the bridge drops
*   a, b    (out) the bridge's ends: the replica's differential current flows from a through
*                 the bridge to b; a sits ~0.18 V above vcm, b ~0.18 V below it
*                 (Io (R1+R2)/4 = 3.5 vt / 2 around the bridge's common mode)
*   vcm     (in)  the ladder's 0.9 V (gates only)
*   ib      (in)  2.0 uA sunk by the bias cell
*   ibo     (out) 2.0 uA sunk from the replica cmfb's receiver (one bias pin
*                 for both: this block takes it and passes a copy on)
*   ibs     (out) 1.0 uA sunk from the tuning start-up's receiver (ip/tunestart.spice)
* The current enters the bridge above vcm and leaves it below, so neither side can pass it
* through a plain common-gate device: each side is folded.
*   side p: the replica sources +Io into rp. The sink Msp (Is = 6 uA) pulls rp down; the
*     nfet_01v8_lvt common gate Mcn (gate gn) takes Is - Io from a into rp; the source Mbp
*     (Ib = 6 uA) feeds a. Into the bridge at a: Ib - Is + Io.
*   side n: the replica sinks Io from rn. The source Mbn (6 uA) feeds rn; the pfet_01v8_lvt
*     common gate Mcp (gate gp) passes 6 uA - Io from rn to b; the sink Msn (6 uA) pulls b.
*     Out of the bridge at b: Is' - Ib' + Io.
*   The fixed currents cancel in pairs (same device type, same degeneration, long L: the
*   0.18 V difference in drain voltage moves each by < 0.05 %, estimated from Rout ~ 40 MOhm);
*   the bridge's common mode is set by the replica's cmfb, which senses the bridge's midpoints
*   m1, m2 (ip/core.spice) and trims the replica's common-mode current through this buffer.
*   Mcn, Mcp carry 2 uA at tt (1.0 uA at ss with res low: Is falls to ~5.7 uA with the bias
*   cell's PTAT current while Io = vt/Rt rises to 4.7 uA). Input resistance at rp, rn:
*   1/gm ~ 17 kOhm against the replica's ~20 MOhm output resistance (0.1 % of its current).
* Gate bias: a chain from vdd, Mgt (1 uA) - diode Mdn (Mcn's device at its density, drain = gate
*   = gn) - node z - diode Mdp (likewise of Mcp, gate = drain = gp) - Mgb (1 uA) to vss. An nMOS
*   follower (OTA, vcm in, z out) holds z = vcm and takes the difference of Mgt's and Mgb's
*   currents (up to its 1 uA tail). At 2 uA in Mcn, Mcp, rp = gn - Vgs(Mcn) = z and
*   rn = gp + Vsg(Mcp) = z. The common gates' current moves with Io over the res corners (1 to
*   3 uA): rp, rn move by n UT ln(I/2 uA), within +-20 mV of vcm.
*   Mcn, Mdn, Mcp, Mdp have body tied to source (isolated wells: no body effect, so gn stays
*   low enough for the source Mgt at 1.62 V).
* Current at tt: 2 (ib) + 2 (nMOS reference) + 2 (ibo, the cmfb's) + 1 (ibs, the start-up's)
*   + 1 (chain) + 0.5 + 0.5 (the chain ends' gate references) + 1 (follower) + 6 (side p)
*   + 6 (side n) = 22 uA.
* Headroom (ss_1v62_m40, 1.62 V; ff at 1.62 V, 105 C with the bias cell's current x1.45):
*   a = vcm + 0.18 = 1.08 V: Mbp Vsd = 1.62 - 1.08 - 0.2 (x1.45: 0.29) = 0.34 (0.25) V
*     >= Vdsat 0.12 V + 50 mV;
*   b = vcm - 0.18 = 0.72 V: Msn Vds = 0.72 - 0.2 (0.29) = 0.52 (0.43) V >= 0.15 + 0.05 V;
*   Mcn Vds = a - rp, Mcp Vsd = rn - b: 0.18 V with rp = rn = vcm (the drop is 3.5 vt / 2 at
*     every res corner);
*   gn ~1.35 V, gp ~0.29 V at ss_1v62_m40: the chain's ends Mgt and Mgb drop 50 mV on their
*     resistors (0.2 V as copies of ib's diode and nr left them 31 mV under and 3 mV over
*     Vdsat + 50 mV there); their margins are the headroom bench's.
.subckt repbuf vdd vss rp rn a b vcm ib ibo ibs

* ---- bias: receiver of ib (2.0 uA); 0.2 V of res_high_po under every pMOS and nMOS source
* (0.3 V left Mbp 0.09 V at ff, 1.62 V, 105 C); L=4 for the copies' output resistance
* xrbd: 100 um as 2 series units of 50 um (the layout draws straight units of at most 50 um)
xrbd0 vdd rbd_1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrbd1 rbd_1 sbd vss sky130_fd_pr__res_high_po w=0.35 l=50
* 100 kOhm x 2 uA = 0.2 V
xmbd ib ib sbd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
* diode W=16 L=4 at 2 uA (W per uA = 8): Vsg ~0.7 V at ss -40 C keeps ib >= 0.7 V
* xrbr: 100 um as 2 series units of 50 um (the layout draws straight units of at most 50 um)
xrbr0 vdd rbr_1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrbr1 rbr_1 sbr vss sky130_fd_pr__res_high_po w=0.35 l=50
xmbr nr ib sbr vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
* copy 1:1: 2 uA into the nMOS reference diode
xmnr nr nr snr vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* xrnr: 100 um as 2 series units of 50 um (the layout draws straight units of at most 50 um)
xrnr0 snr rnr_1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrnr1 rnr_1 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
* nMOS reference W=4 L=4 at 2 uA over 100 kOhm (0.2 V); sinks are copies of its density

* ---- ibo: 2 uA sunk from the replica cmfb's receiver (copy of the nMOS reference)
xmno ibo nr sno vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* xrno: 100 um as 2 series units of 50 um (the layout draws straight units of at most 50 um)
xrno0 sno rno_1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrno1 rno_1 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
* ---- ibs: 1 uA sunk from the start-up's receiver (half the reference: W=2, 200 kOhm)
xmns ibs nr sns vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* xrns: 200 um as 4 series units of 50 um (the layout draws straight units of at most 50 um)
xrns0 sns rns_1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrns1 rns_1 rns_2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrns2 rns_2 rns_3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrns3 rns_3 vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* ---- side p: Mbp sources Ib = 6 uA into a (W=48: 3 x the diode, 33 kOhm = 0.2 V)
xrbp vdd sbp vss sky130_fd_pr__res_high_po w=0.35 l=33.3
xmbp a ib sbp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=6 ad={48*0.29} as={48*0.29} pd={2*(48+0.29)} ps={2*(48+0.29)}
* common gate: nfet_01v8_lvt W=10 L=1, weak inversion at 1 to 3 uA (low Vgs keeps gn low);
* body at source (isolated p-well)
xmcn a gn rp rp sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
* Msp sinks Is = 6 uA from rp (W=12: 3 x the reference, 33 kOhm)
xmsp rp nr ssp vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=3 ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)}
xrsp ssp vss vss sky130_fd_pr__res_high_po w=0.35 l=33.3

* ---- side n: Mbn sources 6 uA into rn; Mcp passes 6 uA - Io to b; Msn sinks 6 uA from b
xrbn vdd sbn vss sky130_fd_pr__res_high_po w=0.35 l=33.3
xmbn rn ib sbn vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=6 ad={48*0.29} as={48*0.29} pd={2*(48+0.29)} ps={2*(48+0.29)}
* common gate: pfet_01v8_lvt W=20 L=1 (pMOS mobility: about Mcn's gm), body at source
xmcp b gp rn rn sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad={20*0.29} as={20*0.29} pd={2*(20+0.29)} ps={2*(20+0.29)}
xmsn b nr ssn vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=3 ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)}
xrsn ssn vss vss sky130_fd_pr__res_high_po w=0.35 l=33.3

* ---- gate chain, 1 uA: Mgt - Mdn (gn) - z - Mdp (gp) - Mgb. The chain's ends have their own
* gate references with 50 mV of degeneration (the chain only sets gn - z and z - gp; any
* difference between Mgt's and Mgb's currents is the follower's, up to its 1 uA tail): as
* copies of ib's diode and of nr (0.2 V) they had Vsd 0.07 V and Vds 0.09 V at ss_1v62_m40,
* under Vdsat + 50 mV (headroom bench, reset state)
* Mgt's gate gt: diode W=16 L=4 at 0.5 uA over 100 kOhm (50 mV), fed by xmgs, a copy of Mgb's
* gate diode (below: W=2, 100 kOhm, 0.5 uA), so Mgt's and Mgb's currents come from one source
* and the follower corrects only their mismatch (fed from nr apart, their difference moved z
* and the replica's outputs 13 mV at tt: the follower's output current needs gm x offset);
* Mgt W=32 L=4 at 1 uA over 50 kOhm (50 mV): low density, Vdsat ~65 mV
xmgs gt gb sgs vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* xrgs: 100 um as 2 series units of 50 um (the layout draws straight units of at most 50 um)
xrgs0 sgs rgs_1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrgs1 rgs_1 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
* xrgd: 100 um as 2 series units of 50 um
xrgd0 vdd rgd_1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrgd1 rgd_1 sgd vss sky130_fd_pr__res_high_po w=0.35 l=50
xmgd gt gt sgd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=2 ad={16*0.29} as={16*0.29} pd={2*(16+0.29)} ps={2*(16+0.29)}
xrgt vdd sgt vss sky130_fd_pr__res_high_po w=0.35 l=50
xmgt gn gt sgt vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad={32*0.29} as={32*0.29} pd={2*(32+0.29)} ps={2*(32+0.29)}
* Mdn, Mdp: the common gates' devices at their density (half of Mcn, Mcp at half their 2 uA)
xmdn gn gn z z sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad={5*0.29} as={5*0.29} pd={2*(5+0.29)} ps={2*(5+0.29)}
xmdp gp gp z z sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
* Mgb's gate gb: diode W=2 L=4 at 0.5 uA over 100 kOhm (50 mV), fed by a copy of ib's diode (W=4,
* 400 kOhm: 0.5 uA); Mgb W=4 L=4 at 1 uA over 50 kOhm (50 mV)
* xrgq: 400 um as 8 series units of 50 um
xrgq0 vdd rgq_1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrgq1 rgq_1 rgq_2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrgq2 rgq_2 rgq_3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrgq3 rgq_3 rgq_4 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrgq4 rgq_4 rgq_5 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrgq5 rgq_5 rgq_6 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrgq6 rgq_6 rgq_7 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrgq7 rgq_7 sgq vss sky130_fd_pr__res_high_po w=0.35 l=50
xmgq gb ib sgq vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmgbd gb gb sgbd vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* xrgbd: 100 um as 2 series units of 50 um
xrgbd0 sgbd rgbd_1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrgbd1 rgbd_1 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
xmgb gp gb sgb vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xrgb sgb vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* ---- follower: holds z at vcm. nfet_01v8_lvt pair W=4 L=2 (weak inversion at 0.5 uA a side;
* its offset moves rp and rn together, a common-mode shift the replica tolerates), pMOS
* mirror, 1 uA tail: a copy of Mgb's gate reference gb (W=4 L=4 over 50 kOhm, 50 mV), as Mgb;
* as half of nr (W=2 L=4 over 200 kOhm, 0.2 V) it had Vds 0.17 V against Vdsat 0.19 V at
* ff_1v62_105 (headroom bench): the tail current only sets the follower's range
xmft ft gb sft vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xrft sft vss vss sky130_fd_pr__res_high_po w=0.35 l=50
xmf1 fd vcm ft vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmf2 z z ft vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmfd fd fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmfo z fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* 0.5 pF MIM on z (w=l=15.8 um): the follower's dominant pole, and a quiet z for gn, gp
xcz z vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* No estimated wire loads: the block is drawn in the core (layout/core.tcl), whose extracted
* netlist carries its wiring.
.ends repbuf
