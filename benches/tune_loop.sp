tune_loop: replica tuning loop, loop gain (broken for ac only), lock and replica figures
* Row loop_pm (pm_deg, every corner). The loop of ip/core.spice is built here from its cells
* (two gm_unit, cmfb, bridge, erramp_n) so that it can be broken at vtune: 1 GH carries DC from
* erramp_n's output (vtd) to the replica's tuning input (vtr), so the loop solves closed; a 1 F
* capacitor injects the test voltage at vtr. vtd keeps its real load: the tuning inputs of
* integrator 1 and integrator 2 (outputs held together at DC by 1 kH, inputs at vcm through
* 1 kohm) and erramp_n's own MIM. Loop gain L = -v(vtd)/v(vtr) goes to tune_lg.txt;
* benches/pm.tcl (the post script) prints pm_deg from it.
* A 0 V source in series with the bridge (behind the replica buffer, ip/repbuf.spice) reads
* the current that the lock holds; a second replica (two gm_unit and a cmfb at the same vtune
* and input) drives a 0 V short between its outputs: rep_gm_ratio = bridge current / short-
* circuit current, the buffered replica against the integrators' units (DR-12). Also printed:
* vtune_v, the lock error lock_err_pct = (v(m1)-v(m2))/vt - 1 in %, rep_gm_us (bridge current
* over v1), rep_cm_v and rep_diff_v (the replica's output common mode and differential
* voltage, both held by the buffer), br_cm_v (the bridge's common mode, held by the replica's
* cmfb).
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
* replica divider on the replica's tuning input vtr)
xvbg vdd 0 vcm vtr ib0 pb nb vb vz vf pa vbgen

* the tuning loop, as in ip/core.spice (replica, buffer, bridge, erramp_n, start-up), broken at vtune
xrep1 vdd 0 v1p v1n rp rn vtr cmcr pb nb vb vz vf pa gm_unit
xrep2 vdd 0 v1p v1n rp rn vtr cmcr pb nb vb vz vf pa gm_unit
xrcm vdd 0 m1 m2 vcm cmcr ibc cmfb
xbuf vdd 0 rp rn a b vcm ib2 ibc ibs repbuf
vam a aa 0
xbr aa b m1 m2 0 bridge
xea vdd 0 vtp m1 vtn m2 vtd ib3 erramp_n
xst vdd 0 m1 m2 vtp vcm vtd ibs tunestart
lbrk vtd vtr 1g
cinj vtr inj 1
vinj inj 0 dc 0 ac 1

* vtune's load: both integrators, their outputs held together at DC by 1 kH (the cmfb sets
* the CM), inputs at vcm through 1 kohm (1 kH from each output to the opposite input tied the
* input CM to the output's and let the integrators sit at a second operating point near 0 V)
ri1p vcm i1p 1k
ri1n vcm i1n 1k
* integrator 1's leaves as in ip/core.spice (core itself closes the loop inside)
xgm1a vdd 0 i1p i1n o1p o1n vtd cmc1 pb nb vb vz vf pa gm_unit
xgm1b vdd 0 i1p i1n o1p o1n vtd cmc1 pb nb vb vz vf pa gm_unit
xcmfb1 vdd 0 o1p o1n vcm cmc1 ib6 cmfb
xc1 vdd 0 o1p o1n mode rst_n capbank_c1
lf1 o1p o1n 1k
ri2p vcm i2p 1k
ri2n vcm i2n 1k
xint2 vdd 0 i2p i2n o2p o2n c2p c2n vtd mode rst_n vcm ib8 pb nb vb vz vf pa integrator2
lf2 o2p o2n 1k

* short-circuit replica at the same vtune
xsc1 vdd 0 v1p v1n sp sn vtd cmcs pb nb vb vz vf pa gm_unit
xsc2 vdd 0 v1p v1n sp sn vtd cmcs pb nb vb vz vf pa gm_unit
xscm vdd 0 sp sn vcm cmcs ib11 cmfb
vsc sp sn 0

.nodeset v(vtd)=0.96 v(vtr)=0.96 v(o1p)=0.9 v(o1n)=0.9 v(o2p)=0.9 v(o2n)=0.9 v(rp)=0.9 v(rn)=0.9
.nodeset v(a)=1.09 v(b)=0.71 v(m1)=0.95 v(m2)=0.85 v(sp)=0.9 v(sn)=0.9
* Convergence of the closed tuning loop (docs/failures.md, tuning loop): the operating point of
* the loop (erramp_n's cascoded output on vtune, the gm_units' divider) is found by source
* stepping only with gmin 1e-10 S (100 pA/V across each junction, against uA currents); at
* the default 1e-12 S Newton, gmin and source stepping all failed and ngspice fell back to a
* transient operating point.
.options gmin=1e-10
.control
set num_threads=1
save v(vtd) v(vtr) v(rp) v(rn) v(m1) v(m2) v(vtp) v(vtn) v(v1p) v(v1n) i(vam) i(vsc)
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
let lg = -v(vtd)/v(vtr)
set wr_singlescale
set wr_vecnames
wrdata tune_lg.txt lg
.endc
.end
