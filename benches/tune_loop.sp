* tune_loop: replica tuning loop, loop gain, lock and replica figures
* Row loop_pm (pm_deg, every corner). The loop of ip/core.spice is built here from its cells
* (two gm_unit, cmfb, repbuf, bridge, erramp_n, tunestart) and cut at one node: a 0 V source
* vprobe between erramp_n's output vtd (with tunestart's output, the driving side) and vtr, the
* tuning input of EVERY gm_unit (the replica, integrator 1, integrator 2, the short-circuit
* replica: the load side). All five units share the generator's vb and vz, and vtune reaches
* the replica also through them (each unit's divider node yp follows vtune and couples into vb
* through the dump devices' gate capacitance, vb's source being a 0.37 MOhm diode): a cut at
* the replica's gate alone leaves that path closed around the break and read a right-half-plane
* pole (phase rising to +210 deg at the crossing; design failures, tuning loop). The loop closes
* at DC through vprobe. Loop gain by double injection ("General feedback theorem", voltage and
* current injection at one node): run 1 drives vprobe (Tv = -v(vtd)/v(vtr)), run 2 injects 1 A
* into vtr through iinj (Ti = -i(vprobe)/(i(vprobe) + 1)); L = (Tv Ti - 1)/(Tv + Ti + 2), exact
* for a loop through one node whatever the impedances on either side. L goes to tune_lg.txt;
* benches/pm.tcl (the post script) prints pm_deg from it.
* vtr's load: integrator 1 and integrator 2 (outputs held together at DC by 1 kH, inputs at vcm
* through 1 kohm) and the short-circuit replica; vtd carries erramp_n's own MIM.
.include ../ip/bias.spice
.include ../ip/refladder.spice
.include ../ip/gm_unit.spice
.include ../ip/vbgen.spice
.include ../ip/cmfb.spice
.include ../ip/bridge.spice
.include ../ip/repbuf.spice
.include ../ip/tunestart.spice
.include ../ip/erramp_n.spice
.include ../ip/capbank_c1.spice
.include ../ip/capbank_c2.spice
.include ../ip/integrator2.spice
.param fclk_mhz=5.12
.param mode_v={fclk_mhz < 2 ? vdd : 0}

* supply through 1 ohm with decoupling; reference through 100 ohm
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
cdec vdd 0 100n
vvref vref_s 0 {vref}
rvref vref_s vref 100
vmode mode_s 0 {mode_v}
rmode mode_s mode 1k
vrst rst_s 0 {vdd}
rrst rst_s rst_n 1k

xl vref 0 vcm v1p v1n vtp vtn vdp vdn refladder
xbias vdd 0 ib0 0 ib2 ib3 0 0 ib6 0 ib8 0 0 ib11 bias
* ib1, ib4, ib5, ib7, ib9, ib10 parked at ground; the gm_units' shared generator on ib0 (its
* vtune port, unused, on vtr)
xvbg vdd 0 vcm vtr ib0 pb nb vb vz vf pa vbgen

* the tuning loop, as in ip/core.spice (replica, buffer, bridge, erramp_n, start-up), cut at vtune by vprobe
xrep1 vdd 0 v1p v1n rp rn vtr cmcr pb nb vb vz vf pa gm_unit
xrep2 vdd 0 v1p v1n rp rn vtr cmcr pb nb vb vz vf pa gm_unit
xrcm vdd 0 m1 m2 vcm cmcr ibc cmfb
xbuf vdd 0 rp rn a b vcm ib2 ibc ibs repbuf
vam a aa 0
xbr aa b m1 m2 0 bridge
xea vdd 0 vtp m1 vtn m2 vtd ib3 erramp_n
xst vdd 0 m1 m2 vtp vcm vb cmcr vtd ibs tunestart
vprobe vtd vtr dc 0 ac 1
iinj 0 vtr dc 0 ac 0

* vtune's load: both integrators, their outputs held together at DC by 1 kH (the cmfb sets
* the CM), inputs at vcm through 1 kohm (1 kH from each output to the opposite input tied the
* input CM to the output's and let the integrators sit at a second operating point near 0 V)
ri1p vcm i1p 1k
ri1n vcm i1n 1k
* integrator 1's leaves as in ip/core.spice (core itself closes the loop inside)
xgm1a vdd 0 i1p i1n o1p o1n vtr cmc1 pb nb vb vz vf pa gm_unit
xgm1b vdd 0 i1p i1n o1p o1n vtr cmc1 pb nb vb vz vf pa gm_unit
xcmfb1 vdd 0 o1p o1n vcm cmc1 ib6 cmfb
xc1 vdd 0 o1p o1n mode rst_n capbank_c1
lf1 o1p o1n 1k
ri2p vcm i2p 1k
ri2n vcm i2n 1k
xint2 vdd 0 i2p i2n o2p o2n c2p c2n vtr mode rst_n vcm ib8 pb nb vb vz vf pa integrator2
lf2 o2p o2n 1k

* short-circuit replica at the same vtune
xsc1 vdd 0 v1p v1n sp sn vtr cmcs pb nb vb vz vf pa gm_unit
xsc2 vdd 0 v1p v1n sp sn vtr cmcs pb nb vb vz vf pa gm_unit
xscm vdd 0 sp sn vcm cmcs ib11 cmfb
vsc sp sn 0

.nodeset v(vtd)=0.96 v(vtr)=0.96 v(o1p)=0.9 v(o1n)=0.9 v(o2p)=0.9 v(o2n)=0.9 v(rp)=0.9 v(rn)=0.9
.nodeset v(a)=1.09 v(b)=0.71 v(m1)=0.95 v(m2)=0.85 v(sp)=0.9 v(sn)=0.9
.control
set num_threads=1
* Operating point, last resort: where Newton, gmin and source stepping fail (the closed tuning
* loop at the slow corners, docs/failures.md), ngspice's transient operating point starts every
* capacitor at 0 V with the supplies on and runs 300 us in 100 ns steps: a power-up, which
* tune_startup settles within 90 us at every corner; its default 10 us stopped mid-start-up.
optran 1 1 1 100n 300u 0
save v(vtd) v(vtr) v(rp) v(rn) v(m1) v(m2) v(vtp) v(vtn) v(v1p) v(v1n) i(vam) i(vsc) i(vprobe)
op
let vtune_v = v(vtd)
let lock_err_pct = 100*((v(m1)-v(m2))/(v(vtp)-v(vtn)) - 1)
let rep_gm_us = 1e6*i(vam)/(v(v1p)-v(v1n))
let rep_gm_ratio = i(vam)/i(vsc)
let rep_cm_v = (v(rp)+v(rn))/2
let rep_diff_v = v(rp)-v(rn)
let br_cm_v = (v(m1)+v(m2))/2
print vtune_v lock_err_pct rep_gm_us rep_gm_ratio rep_cm_v rep_diff_v br_cm_v
ac dec 20 1 1g
let tv = -v(vtd)/v(vtr)
alter @vprobe[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1 1g
let ti = -i(vprobe)/(i(vprobe) + 1)
let tvi = ac1.tv
let lg = (tvi*ti - 1)/(tvi + ti + 2)
set wr_singlescale
set wr_vecnames
wrdata tune_lg.txt lg
.endc
.end
