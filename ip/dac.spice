* Cascoded push-pull 1-bit current DAC, steered by d/db.
* Ports: vdd vss pg pc ng nc d db o1p o1n o2p o2n
* Idac1 = 6 units (6.0 uA) into integrator 1's nodes o1p/o1n; Idac2 = 0.807 unit (0.807 uA)
* into integrator 2's nodes o2p/o2n. d = 1 (db = 0): sinks Idac from o1p and o2p, sources
* Idac into o1n and o2n; d = 0: the reverse. d/db swing rail to rail (kit inverters).
* THE UNIT (as dacref biases it): pfet_01v8 W=2 L=4 (gate pg, source vdd) under a
* pfet_01v8_lvt W=2 L=1 cascode (gate pc) sources 1.0 uA; nfet_01v8 W=4 L=16 (gate ng) under an
* nfet_01v8 W=1 L=1 cascode (gate nc) sinks 1.0 uA. Idac1 repeats the unit six times as
* separate devices (each its own mismatch draw, as drawn); Idac2 scales the unit's widths
* (w2p, w2n below, the unit's L) to 0.807 unit.
* Steering: each output sees one pMOS and one nMOS switch on the same gate signal, so the
* overlap charge of a d edge is complementary; the switches are small (charge injection
* ~ W*L); an on switch drops 0.06 to 0.08 V at 6 uA (tt).
* pMOS switches are pfet_01v8_lvt: a pfet_01v8 (|Vth| ~ 1 V at ss) would not turn on with
* its source at 0.9 to 1.05 V and its gate at 0 V.
* Headroom: dacref (ip/dacref.spice) gives every unit 0.31 V of Vds. The pMOS cascodes are
*   pfet_01v8_lvt: as pfet_01v8 (Vsg ~1.3 V at 1 uA cold) pc fell toward 0 V at 1.62 V and
*   dacref's translator copy could not drive it. The units' margin over Vdsat (headroom bench,
*   reset state): 118 mV (pMOS) and 172 mV (nMOS) at ss_1v62_m40, 75 and 100 mV at
*   ff_1v62_105, where the pMOS unit's Vdsat is 0.26 V (Idac2's 65 mV). At the top of the
*   swing (1.05 V at o1n, ss_1v62_m40) a pMOS cascode keeps about 0.18 V after its switch's
*   0.08 V (estimated from those drops, not simulated at the swing).

.subckt dac vdd vss pg pc ng nc d db o1p o1n o2p o2n
* Idac2's device widths: the unit's widths scaled for 0.807 unit (model/runs/loop_seed.txt).
* Width does not scale the current linearly at these widths (edge effects): pMOS W=1.2 gave
* 0.72 unit, W=1.0 0.66 unit; nMOS W=0.6 0.59 unit; W=1.45 / 0.81 give 6 idac2/idac1 =
* 0.809 unit (quantizer bench, tt), so each side has its own width. The nMOS unit is now
* W=4 L=16 (64 um2; W=1 L=4 before, the same W/L): the nMOS half's Idac/Iref mismatch was
* 3.9 % 1 sigma with 4 um2 units, 0.8 % with these (dacref_loop, 5 samples at tt). Its
* Idac2 device: W=3.33 at L=16 gives 0.810 unit with the pMOS side's W=1.45 (3.23, the old
* width times four, gave 0.796; quantizer bench, tt).
.param w2p=1.45 w2n=3.33

* ---- Idac1: six units, sourcing side (pfet W=2 L=4 under a W=2 L=1 cascode, as the unit)
xps0 a1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps1 a1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps2 a1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps3 a1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps4 a1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps5 a1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc0 sp1 pc a1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc1 sp1 pc a1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc2 sp1 pc a1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc3 sp1 pc a1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4 sp1 pc a1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5 sp1 pc a1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- Idac1: six units, sinking side (nfet W=4 L=16 under a W=1 L=1 cascode, as the unit)
xns0 b1 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns1 b1 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns2 b1 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns3 b1 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns4 b1 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns5 b1 ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc0 sn1 nc b1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc1 sn1 nc b1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc2 sn1 nc b1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc3 sn1 nc b1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc4 sn1 nc b1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnc5 sn1 nc b1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- Idac1 steering: small for small charge injection, yet a low drop at 6 uA: pMOS
* pfet_01v8_lvt W=1 L=0.35 (its minimum L), nMOS W=0.84 L=0.15. At W=0.42 both dropped
* 0.11 to 0.17 V at 6 uA (tt), which ate the pMOS cascode's Vds at the top of the swing.
xsp1n o1n db sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1p o1p d sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn1p o1p d sn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn1n o1n db sn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- Idac2: one unit with widths w2p / w2n, same L as the unit
xp2s a2 pg vdd vdd sky130_fd_pr__pfet_01v8 w={w2p} l=4 ad={w2p*0.29} as={w2p*0.29} pd={2*(w2p+0.29)} ps={2*(w2p+0.29)}
xp2c sp2 pc a2 vdd sky130_fd_pr__pfet_01v8_lvt w={w2p} l=1 ad={w2p*0.29} as={w2p*0.29} pd={2*(w2p+0.29)} ps={2*(w2p+0.29)}
xn2s b2 ng vss vss sky130_fd_pr__nfet_01v8 w={w2n} l=16 ad={w2n*0.29} as={w2n*0.29} pd={2*(w2n+0.29)} ps={2*(w2n+0.29)}
xn2c sn2 nc b2 vss sky130_fd_pr__nfet_01v8 w=0.81 l=1 ad={0.81*0.29} as={0.81*0.29} pd={2*(0.81+0.29)} ps={2*(0.81+0.29)}
* Idac2 steering: minimum switches (0.807 uA drops a few mV)
xsp2n o2n db sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp2p o2p d sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2p o2p d sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2n o2n db sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire load
cw_a1 a1 vss 5f
* estimated wire load
cw_b1 b1 vss 5f
* estimated wire load
cw_sp1 sp1 vss 3f
* estimated wire load
cw_sn1 sn1 vss 3f
* estimated wire load
cw_a2 a2 vss 2f
* estimated wire load
cw_b2 b2 vss 2f
* estimated wire load
cw_sp2 sp2 vss 3f
* estimated wire load
cw_sn2 sn2 vss 3f
* estimated wire load
cw_d d vss 10f
* estimated wire load
cw_db db vss 10f
* estimated wire load
cw_o1p o1p vss 5f
* estimated wire load
cw_o1n o1n vss 5f
* estimated wire load
cw_o2p o2p vss 5f
* estimated wire load
cw_o2n o2n vss 5f
.ends dac
