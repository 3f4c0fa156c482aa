* cmfb: continuous-time common-mode feedback for one integrator's output pair.
* Ports: vdd vss outp outn vcm cmc ib
*
* Senses outp and outn with gates only (no resistive load on the integrator nodes): a
* differential-difference pair, pair A (outp against vcm) and pair B (outn against vcm),
* nfet_01v8_lvt, each pair source-degenerated with split tails so that the +-0.15 V a side
* of integrator 1's swing stays inside its linear range. The sense drains (gates outp, outn)
* feed pMOS diode Mds, the reference drains (gates vcm) pMOS diode Mdr; Mds is copied into
* cmc (Mp1), Mdr is copied and turned around (Mp2, Mn2, Mn3) to sink from cmc, so
* I(cmc) = 4*Gm_pair*(vocm - vcm) and cmc sits wherever the trim sinks need it (0.45 to
* 0.75 V). Sign: output CM up -> cmc up -> the gm_unit trim sinks take more -> CM down.
* Loop: the output CM node is an integrator (only node capacitance, the capacitors float),
* so cmc is a PI controller: Rz + Cc from cmc to vss. High DC gain (the cmc node's r_o)
* holds the CM within a few mV over the trim range; above the zero 1/(Rz*Cc) the loop is
* G_d*Rz*Gtrim/(s*Ccm), crossing near 0.4 MHz (slow mode) to 1.7 MHz (fast mode) with the
* cmc node's pole 1/(Rz*Ccmc) (~14 MHz) above it. No extra capacitor on the outputs.
*
* Headroom (ss_1v62_m40): sense sources at vcm - 0.15 V (integrator 1's crest a side)
* - Vgs(lvt, 0.25 uA, ss, -40 C) ~ 0.9 - 0.15 - 0.5 = 0.25 V >= tail Vdsat (weak
* inversion, ~0.1 V) + 50 mV. Sense drains at vdd - Vsg(Mds) ~ 1.62 - 0.65 = 0.97 V,
* comfortably above the sources. cmc spans 0.3 to vdd - 0.4 V.
* Supply current at tt: 2 (ib) + 0.5 (tail reference) + 1 (tails) + 2 x 0.5 (copies) = 4.5 uA.

.subckt cmfb vdd vss outp outn vcm cmc ib

* ---- bias from ib (2.0 uA sunk by the bias cell), as in gm_unit ----
* xrbd: 150 um as 3 series units of 50 um (the layout draws straight units of at most 50 um)
xrbd0 vdd rbd_1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrbd1 rbd_1 rbd_2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrbd2 rbd_2 sbd vss sky130_fd_pr__res_high_po w=0.35 l=50
* 150 kOhm x 2 uA = 0.30 V degeneration (DR-6)
xmbd ib ib sbd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
* diode W=8 L=2 at 2 uA: W per uA = 4, copies keep that density
* xrbn: 600 um as 12 series units of 50 um (the layout draws straight units of at most 50 um)
xrbn0 vdd rbn_1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrbn1 rbn_1 rbn_2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrbn2 rbn_2 rbn_3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrbn3 rbn_3 rbn_4 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrbn4 rbn_4 rbn_5 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrbn5 rbn_5 rbn_6 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrbn6 rbn_6 rbn_7 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrbn7 rbn_7 rbn_8 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrbn8 rbn_8 rbn_9 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrbn9 rbn_9 rbn_10 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrbn10 rbn_10 rbn_11 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrbn11 rbn_11 sbn vss sky130_fd_pr__res_high_po w=0.35 l=50
* 600 kOhm x 0.5 uA = 0.30 V: same degeneration voltage as the diode
xmbn nbias ib sbn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* copy 0.5 uA into the nMOS tail reference
xmnr nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* W=2 L=4 at 0.5 uA: L=4 for the tails' match; each tail is half of it

* ---- differential-difference input: four tails of 0.25 uA ----
xmta sa nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xmtar ra nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xmtb sb nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xmtbr rb nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
* W=1 L=4: half of the reference, 0.25 uA each, Vdsat ~0.1 V (weak inversion)
* xrda: 800 um as 16 series units of 50 um (the layout draws straight units of at most 50 um)
xrda0 sa rda_1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrda1 rda_1 rda_2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrda2 rda_2 rda_3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrda3 rda_3 rda_4 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrda4 rda_4 rda_5 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrda5 rda_5 rda_6 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrda6 rda_6 rda_7 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrda7 rda_7 rda_8 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrda8 rda_8 rda_9 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrda9 rda_9 rda_10 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrda10 rda_10 rda_11 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrda11 rda_11 rda_12 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrda12 rda_12 rda_13 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrda13 rda_13 rda_14 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrda14 rda_14 rda_15 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrda15 rda_15 ra vss sky130_fd_pr__res_high_po w=0.35 l=50
* xrdb: 800 um as 16 series units of 50 um (the layout draws straight units of at most 50 um)
xrdb0 sb rdb_1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrdb1 rdb_1 rdb_2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrdb2 rdb_2 rdb_3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrdb3 rdb_3 rdb_4 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrdb4 rdb_4 rdb_5 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrdb5 rdb_5 rdb_6 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrdb6 rdb_6 rdb_7 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrdb7 rdb_7 rdb_8 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrdb8 rdb_8 rdb_9 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrdb9 rdb_9 rdb_10 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrdb10 rdb_10 rdb_11 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrdb11 rdb_11 rdb_12 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrdb12 rdb_12 rdb_13 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrdb13 rdb_13 rdb_14 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrdb14 rdb_14 rdb_15 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrdb15 rdb_15 rb vss sky130_fd_pr__res_high_po w=0.35 l=50
* 800 kOhm between the sources: linear to ~+-0.2 V (0.25 uA x 800 kOhm), Gm_pair ~ 0.9 uS
xmsa ds outp sa sa sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmra dr vcm ra ra sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmsb ds outn sb sb sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xmrb dr vcm rb rb sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* W=4 L=2 nfet_01v8_lvt: weak inversion at 0.25 uA (low Vgs for headroom), body tied to
* source (no body effect in the sensing), small gate load on the integrator nodes

* ---- loads and output ----
xmds ds ds vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmdr dr dr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* diodes at 0.5 uA (sum of the sense or the reference halves); L=2 for the copies' match
xmp1 cmc ds vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* Mp1 copies the sense current into cmc
xmp2 dn dr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmn2 dn dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xmn3 cmc dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* Mp2, Mn2, Mn3 copy the reference current and sink it from cmc

* ---- PI compensation at cmc: zero 1/(Rz*Cc) ----
* xrz: 110 um as 3 series units of 36.667 um (the layout draws straight units of at most 50 um)
xrz0 cmc rz_1 vss sky130_fd_pr__res_high_po w=0.35 l=36.667
xrz1 rz_1 rz_2 vss sky130_fd_pr__res_high_po w=0.35 l=36.667
xrz2 rz_2 cz vss sky130_fd_pr__res_high_po w=0.35 l=36.667
* Rz 110 kOhm: G_d*Rz ~ 0.4, loop crossing ~1.6 MHz in fast mode (output CM capacitance only)
xcc1 cz vss sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37
xcc2 cz vss sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37
xcc3 cz vss sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37
xcc4 cz vss sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37
xcc5 cz vss sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37
* Cc = 5 x 1.63 pF = 8.1 pF: zero at ~180 kHz. The slow mode's switched banks hang their
* transmission gates on the outputs and move the crossing down to ~0.4 MHz (from ~1.6 MHz
* fast): 4.1 pF (zero 350 kHz) left 49.6 deg there (measured in cmfb_loop, tt, 1.28 MHz)

* No estimated wire loads: the block is drawn in the core (layout/core.tcl), whose extracted
* netlist carries its wiring; integrator 2 (ip/integrator2.spice) adds its own at its level.
.ends cmfb
