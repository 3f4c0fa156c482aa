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
xrbd vdd sbd vss sky130_fd_pr__res_high_po w=0.35 l=150
* 150 kOhm x 2 uA = 0.30 V degeneration (DR-6)
xmbd ib ib sbd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
* diode W=8 L=2 at 2 uA: W per uA = 4, copies keep that density
xrbn vdd sbn vss sky130_fd_pr__res_high_po w=0.35 l=600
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
xrda sa ra vss sky130_fd_pr__res_high_po w=0.35 l=800
xrdb sb rb vss sky130_fd_pr__res_high_po w=0.35 l=800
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
xrz cmc cz vss sky130_fd_pr__res_high_po w=0.35 l=110
* Rz 110 kOhm: G_d*Rz ~ 0.4, loop crossing ~1.6 MHz in fast mode (output CM capacitance only)
xcc1 cz vss sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37
xcc2 cz vss sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37
xcc3 cz vss sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37
xcc4 cz vss sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37
xcc5 cz vss sky130_fd_pr__cap_mim_m3_1 w=28.37 l=28.37
* Cc = 5 x 1.63 pF = 8.1 pF: zero at ~180 kHz. The slow mode's switched banks hang their
* transmission gates on the outputs and move the crossing down to ~0.4 MHz (from ~1.6 MHz
* fast): 4.1 pF (zero 350 kHz) left 49.6 deg there (measured in cmfb_loop, tt, 1.28 MHz)

cw_cmc cmc vss 5f
* estimated wire load
cw_outp outp vss 3f
* estimated wire load
cw_outn outn vss 3f
* estimated wire load
cw_vcm vcm vss 3f
* estimated wire load
.ends cmfb
