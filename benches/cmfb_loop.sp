cmfb_loop: common-mode feedback loops of integrator 1, integrator 2 and the replica, cut by double injection
* Row cmfb_pm (both modes: fclk_mhz 1.28 -> mode = 1, 5.12 -> mode = 0). Each integrator, and
* the tuning loop's replica, is built here from its parts (as ip/core.spice and
* ip/integrator2.spice hold them) so that its cmc node can be broken: the cmfb's output cmc1o
* (cmc2o) reaches the gm_units' trim gates cmc1i (cmc2i) through a 0 V source vin1 (vin2):
* the loop is closed at DC, so every operating point search (the transient one too) sees the
* whole circuit. Loop gain by double injection ("General feedback theorem", voltage and current
* injection at one node), as tune_loop: run A drives vinN (Tv = -v(cmcNo)/v(cmcNi)), run B
* injects 1 A into cmcNi through iinN (Ti = -i(vinN)/(i(vinN) + 1)); L = (Tv Ti - 1)/(Tv + Ti
* + 2), exact for a loop through one node whatever the impedances on either side, positive at
* low frequency for negative feedback. (A 1 GH inductor in place of vinN broke the loop for ac
* only, but is open in ngspice's transient operating point: at ss_1v62_m40 the common modes
* floated and the loop gain read 2.4e-4 at 10 Hz.) The gm_unit inputs sit at vcm; a 1 GH
* inductor across each output pair holds the differential DC (no effect on the CM).
* Loads: integrator 1's outputs carry the resonator's outputs and integrator 2's inputs;
* integrator 2's outputs the comparator's inputs (clock held low), its C2 node the
* resonator's inputs. vtune: the tuning loop from the reference ladder, closed; its replica's
* common-mode loop (two gm_unit and a cmfb, loaded by the bridge) is broken the same way
* (cmcro -> cmcri, vin3 and iin3). benches/pm.tcl (the post script) prints pm_deg for cmfb1_lg.txt,
* cmfb2_lg.txt, then cmfb3_lg.txt (the replica's).

* Conditions (signoff sets them; this default serves a hand run)
.param fclk_mhz=5.12
.param mode_v={fclk_mhz < 2 ? vdd : 0}

vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
cdec vdd 0 100n
xbias vdd 0 ib0 0 ib2 0 ib4 0 0 ib7 ib8 ib9 ib10 ib11 bias
* ib1, ib3, ib5, ib6 parked at ground; the gm_units' shared generator on ib0
xvbg vdd 0 vcm vtune ib0 pb nb vb vz vf pa vbgen
.subckt rcv in vdd
xpr in in sp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrr vdd sp 0 sky130_fd_pr__res_high_po w=0.35 l=150
.ends rcv
xr10 ib10 vdd rcv
xr11 ib11 vdd rcv

vvref vref_s 0 {vref}
rvref vref_s vref 100
xlad vref 0 vcm v1p v1n vtp vtn vdp vdn refladder

* ---- tuning loop (as ip/core.spice), the replica's common-mode loop broken at cmc ----
xrep1 vdd 0 v1p v1n rp rn vtune cmcri pb nb vb vz vf pa gm_unit
xrep2 vdd 0 v1p v1n rp rn vtune cmcri pb nb vb vz vf pa gm_unit
xrcm vdd 0 m1 m2 vcm cmcro ibcr cmfb
xbuf vdd 0 rp rn a b vcm ib7 ibcr ibs repbuf
xbr a b m1 m2 0 bridge
xea vdd 0 vtp m1 vtn m2 vtune ib8 erramp_n
xst vdd 0 m1 m2 vtp vcm vb cmcro vtune ibs tunestart
cw_vtune vtune 0 30f
vin3 cmcro cmcri dc 0 ac 0
iin3 0 cmcri dc 0 ac 0

vmode mode_s 0 {mode_v}
rmode mode_s mode 1k
vrst rst_s 0 {vdd}
rrst rst_s rst_n 1k

* inputs of integrator 1 at vcm through 1 kOhm per side
rinp vcm inp 1k
rinn vcm inn 1k

* ---- integrator 1 (two gm_unit, cmfb, capbank_c1), loop broken at cmc ----
xgm1a vdd 0 inp inn o1p o1n vtune cmc1i pb nb vb vz vf pa gm_unit
xgm1b vdd 0 inp inn o1p o1n vtune cmc1i pb nb vb vz vf pa gm_unit
xcmfb1 vdd 0 o1p o1n vcm cmc1o ib2 cmfb
xc1 vdd 0 o1p o1n mode rst_n capbank_c1
vin1 cmc1o cmc1i dc 0 ac 0
iin1 0 cmc1i dc 0 ac 0
ld1 o1p o1n 1G

* ---- integrator 2 (gm_unit, cmfb, capbank_c2), loop broken at cmc ----
xgm2 vdd 0 o1p o1n o2p o2n vtune cmc2i pb nb vb vz vf pa gm_unit
xcmfb2 vdd 0 o2p o2n vcm cmc2o ib4 cmfb
xc2 vdd 0 o2p o2n c2p c2n mode rst_n capbank_c2
vin2 cmc2o cmc2i dc 0 ac 0
iin2 0 cmc2i dc 0 ac 0
ld2 o2p o2n 1G

* ---- next-stage loads ----
xres vdd 0 c2p c2n o1n o1p ib9 resonator
* (the modulator level swaps the resonator's outputs for the negative sign)
rclk 0 clk 1k
xcmp vdd 0 o2p o2n clk q qb comparator
cq q 0 5f
cqb qb 0 5f

.nodeset v(vtune)=1.0 v(o1p)=0.9 v(o1n)=0.9 v(o2p)=0.9 v(o2n)=0.9
* Convergence of the closed tuning loop (docs/failures.md, tuning loop): the operating point of
* the loop (erramp_n's cascoded output on vtune, the gm_units' divider) is found by source
* stepping only with gmin 1e-10 S (100 pA/V across each junction, against uA currents); at
* the default 1e-12 S Newton, gmin and source stepping all failed and ngspice fell back to a
* transient operating point.
.options gmin=1e-10
.control
set num_threads=1
* Operating point, last resort: where Newton, gmin and source stepping fail (the closed tuning
* loop at the slow corners, docs/failures.md), ngspice's transient operating point starts every
* capacitor at 0 V with the supplies on and runs 300 us in 100 ns steps: a power-up, which
* tune_startup settles within 90 us at every corner; its default 10 us stopped mid-start-up.
optran 1 1 1 100n 300u 0
op
print v(o1p) v(o1n) v(o2p) v(o2n) v(cmc1o) v(cmc2o) v(cmcro) v(vtune)
let cm1_off_mv = ((v(o1p)+v(o1n))/2 - v(vcm))*1000
let cm2_off_mv = ((v(o2p)+v(o2n))/2 - v(vcm))*1000
let cm3_off_mv = ((v(rp)+v(rn))/2 - v(vcm))*1000
print cm1_off_mv cm2_off_mv cm3_off_mv
set wr_singlescale
set wr_vecnames
* one injection at a time: the loops are coupled (integrator 1's output CM is integrator 2's
* input CM; the replica's CM reaches every gm_unit through vtune), so a second live source
* would add its response to the loop under test. Plots: ac1/ac2 loop 1, ac3/ac4 loop 2,
* ac5/ac6 the replica's.
alter @vin1[acmag] = 1
ac dec 20 10 1e9
let tv = -v(cmc1o)/v(cmc1i)
alter @vin1[acmag] = 0
alter @iin1[acmag] = 1
ac dec 20 10 1e9
let ti = -i(vin1)/(i(vin1) + 1)
let tvi = ac1.tv
let lg = (tvi*ti - 1)/(tvi + ti + 2)
wrdata cmfb1_lg.txt lg
alter @iin1[acmag] = 0
alter @vin2[acmag] = 1
ac dec 20 10 1e9
let tv = -v(cmc2o)/v(cmc2i)
alter @vin2[acmag] = 0
alter @iin2[acmag] = 1
ac dec 20 10 1e9
let ti = -i(vin2)/(i(vin2) + 1)
let tvi = ac3.tv
let lg = (tvi*ti - 1)/(tvi + ti + 2)
wrdata cmfb2_lg.txt lg
alter @iin2[acmag] = 0
alter @vin3[acmag] = 1
ac dec 20 10 1e9
let tv = -v(cmcro)/v(cmcri)
alter @vin3[acmag] = 0
alter @iin3[acmag] = 1
ac dec 20 10 1e9
let ti = -i(vin3)/(i(vin3) + 1)
let tvi = ac5.tv
let lg = (tvi*ti - 1)/(tvi + ti + 2)
wrdata cmfb3_lg.txt lg
alter @iin3[acmag] = 0
.endc
.end
