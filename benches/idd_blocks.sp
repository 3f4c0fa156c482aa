idd_blocks: supply current of each block of the modulator in its reset state (DR-24)
* The whole modulator twice, on separate supplies, solved together:
* H. ip/modulator.spice as it stands (instance xh): its supply current is idd_ua, the figure
*    mod_dc prints as idd_op_ua (the reset state, no clock).
* F. The same blocks instantiated one level down, each leaf's vdd pin on its own net behind a
*    0 V probe source (vp_<block>): the hierarchy of ip/modulator.spice, ip/core.spice,
*    ip/integrator2.spice and ip/dacloop.spice written out with the same nets and the same wire
*    loads. idd_flat_ua is F's supply current; the bench fails (quit 1) when it differs from
*    H's by more than 0.5 % (the written-out copy has drifted from the hierarchy) or when a
*    block's probe sums with the others to other than F's supply current.
* The reset state, as mod_dc solves it before its clocks: rst_n low (integrators shorted,
* flip-flop cleared), clk low (comparator precharged, its SR latch held at q = 0 while solved),
* inputs at 0.75*vref through 1 kOhm a side, fast mode, bias, tuning loop and DAC reference in
* lock; bs drives a kit inverter and 20 fF of wire (its supply outside the figures). Each fixture
* is supplied through 1 Ohm with 100 nF, the reference through 100 Ohm.
* Prints, in uA: idd_ua (H), idd_flat_ua (F), idd_<block>_ua for every probe (the bias cell's
* own branches only: the currents it sinks are drawn from vdd by the blocks that receive them),
* iref_ua (the reference source's current into the ladder, not from vdd), and the lock errors
* of both fixtures (lock_err_pct, dref_err_pct).
.include ../ip/core.spice
.include ../ip/integrator2.spice
.include ../ip/dacloop.spice
.include ../ip/modulator.spice

* ==== fixture H: the modulator as it stands ====
vsuph vddh_s 0 {vdd}
rsuph vddh_s vddh 1
* the decoupling behind its own probe: its charging current in the 5 ns run is not the supply's
vp_cdech vddh cdh 0
cdech cdh 0 100n
vvrefh vrefh_s 0 {vref}
rvrefh vrefh_s vrefh 100
vcmih cmh_s 0 {0.75*vref}
rinph cmh_s inph 1k
rinnh cmh_s innh 1k
vclkh clkh_s 0 0
rclkh clkh_s clkh 100
vmodeh modeh_s 0 0
rmodeh modeh_s modeh 1k
vrsth rsth_s 0 0
rrsth rsth_s rsth 1k
xh vddh 0 inph innh vrefh clkh modeh rsth bsh modulator
xloadh bsh 0 0 vddh vddh bsh_b sky130_fd_sc_hd__inv_1
cw_bsh bsh 0 20f

* ==== fixture F: the same blocks, a probe a block ====
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
vp_cdec vdd cd 0
cdec cd 0 100n
vvref vref_s 0 {vref}
rvref vref_s vref 100
vcmi cm_s 0 {0.75*vref}
rinp cm_s inp 1k
rinn cm_s inn 1k
vclk clk_s 0 0
rclk clk_s clk 100
vmode mode_s 0 0
rmode mode_s mode 1k
vrst rst_s 0 0
rrst rst_s rst_n 1k
* the load on bs, on its own supply probe (outside the blocks)
vp_load vdd vdd_load 0
xload bs 0 0 vdd_load vdd_load bs_b sky130_fd_sc_hd__inv_1
cw_bs bs 0 20f

* probes: one 0 V source a block
vp_bias vdd vdd_bias 0
vp_vbgen vdd vdd_vbgen 0
vp_gm1a vdd vdd_gm1a 0
vp_gm1b vdd vdd_gm1b 0
vp_rep1 vdd vdd_rep1 0
vp_rep2 vdd vdd_rep2 0
vp_cmfb1 vdd vdd_cmfb1 0
vp_c1 vdd vdd_c1 0
vp_rcm vdd vdd_rcm 0
vp_repbuf vdd vdd_repbuf 0
vp_erramp_n vdd vdd_erramp_n 0
vp_tunestart vdd vdd_tunestart 0
vp_erramp_p vdd vdd_erramp_p 0
vp_dacref vdd vdd_dacref 0
vp_resonator vdd vdd_resonator 0
vp_gm2 vdd vdd_gm2 0
vp_cmfb2 vdd vdd_cmfb2 0
vp_c2 vdd vdd_c2 0
vp_comparator vdd vdd_comparator 0
vp_logic vdd vdd_logic 0
vp_dac vdd vdd_dac 0

* ip/modulator.spice (vss = 0; ib11, the spare sink, parked at the bias cell's own supply)
xbias vdd_bias 0 ib0 0 ib2 0 ib4 0 0 ib7 ib8 ib9 ib10 vdd_bias bias
xl vref 0 vcm v1p v1n vtp vtn vdp vdn refladder
xres vdd_resonator 0 c2n c2p o1p o1n ib9 resonator
xcmp vdd_comparator 0 o2p o2n clk q qb comparator
xff clk q rst_n 0 0 vdd_logic vdd_logic bsi sky130_fd_sc_hd__dfrtn_1
xid1 bsi 0 0 vdd_logic vdd_logic db sky130_fd_sc_hd__inv_2
xid2 db 0 0 vdd_logic vdd_logic d sky130_fd_sc_hd__inv_2
xob bsi 0 0 vdd_logic vdd_logic bs sky130_fd_sc_hd__buf_2
xdac vdd_dac 0 pg pc ng nc d db o1p o1n o2p o2n dac
cw_inp inp 0 20f
cw_inn inn 0 20f
cw_o1p o1p 0 15f
cw_o1n o1n 0 15f
cw_o2p o2p 0 10f
cw_o2n o2n 0 10f
cw_vtune vtune 0 30f
cw_vcm vcm 0 30f
cw_d d 0 15f
cw_db db 0 15f
cw_q q 0 5f
cw_bsi bsi 0 5f
cw_clk clk 0 20f
* ip/core.spice (ibg ibc ibr ibe = ib0 ib2 ib7 ib8; pb nb vb vz vf pa = gpb gnb gvb gvz gvf gpa)
xvbg vdd_vbgen 0 vcm vtune ib0 gpb gnb gvb gvz gvf gpa vbgen
xgm1a vdd_gm1a 0 inp inn o1p o1n vtune cmc1 gpb gnb gvb gvz gvf gpa gm_unit
xrep1 vdd_rep1 0 v1p v1n rp rn vtune cmcr gpb gnb gvb gvz gvf gpa gm_unit
xrep2 vdd_rep2 0 v1p v1n rp rn vtune cmcr gpb gnb gvb gvz gvf gpa gm_unit
xgm1b vdd_gm1b 0 inp inn o1p o1n vtune cmc1 gpb gnb gvb gvz gvf gpa gm_unit
xcmfb1 vdd_cmfb1 0 o1p o1n vcm cmc1 ib2 cmfb
xc1 vdd_c1 0 o1p o1n mode rst_n capbank_c1
xrcm vdd_rcm 0 m1 m2 vcm cmcr ibcr cmfb
xbuf vdd_repbuf 0 rp rn a b vcm ib7 ibcr ibs repbuf
xbr a b m1 m2 0 bridge
xea vdd_erramp_n 0 vtp m1 vtn m2 vtune ib8 erramp_n
xst vdd_tunestart 0 m1 m2 vtp vcm gvb cmcr vtune ibs tunestart
* ip/integrator2.spice (outp outn = o2p o2n, ib1 = ib4)
xgm2 vdd_gm2 0 o1p o1n o2p o2n vtune cmc2 gpb gnb gvb gvz gvf gpa gm_unit
xcmfb2 vdd_cmfb2 0 o2p o2n vcm cmc2 ib4 cmfb
xc2 vdd_c2 0 o2p o2n c2p c2n mode rst_n capbank_c2
cw2_outp o2p 0 8f
cw2_outn o2n 0 8f
cw2_cmc cmc2 0 5f
cw2_vcm vcm 0 3f
* ip/dacloop.spice (ib = ib10)
xdea vdd_erramp_p 0 vdp m1c vdn m2c ea ib10 erramp_p
xddr vdd_dacref 0 ea da pg pc ng nc dacref
xdbc da dbc m1c m2c 0 bridge
xdrlift dbc 0 0 sky130_fd_pr__res_high_po w=1.41 l=12.1
cwd_bc dbc 0 5f
cwd_a da 0 25f
cwd_m1c m1c 0 12f
cwd_m2c m2c 0 12f

.nodeset v(xh.vtune)=0.9 v(xh.vcm)=0.9 v(xh.o1p)=0.9 v(xh.o1n)=0.9 v(xh.o2p)=0.9 v(xh.o2n)=0.9
.nodeset v(vtune)=0.9 v(vcm)=0.9 v(o1p)=0.9 v(o1n)=0.9 v(o2p)=0.9 v(o2n)=0.9
* The comparator's SR latch in its stored state q = 0, qb high (the state the cleared flip-flop
* holds too): the operating point is solved with the latch held there (.ic, no uic) and then
* released for 5 ns; the figures are the last time point's. With op alone the signoff runs'
* gmin stepping ended on the latch's metastable midpoint whatever its nodeset (comparator
* 30.4 uA, flip-flop 1.8 uA at tt; docs/failures.md).
.ic v(q)=0 v(qb)={vdd} v(xh.q)=0 v(xh.qb)={vdd}
* gmin 1e-10 S, as mod_dc (docs/failures.md, tuning loop)
.options gmin=1e-10
.control
set num_threads=1
* last resort, as mod_dc: the transient operating point (300 us from every capacitor at 0 V)
optran 1 1 1 100n 300u 0
tran 0.1n 5n
let n = length(time) - 1
let idd_ua = -1e6*(i(vsuph)[n] + i(vp_cdech)[n])
let idd_flat_ua = -1e6*(i(vsup)[n] + i(vp_cdec)[n])
let iref_ua = -1e6*i(vvref)[n]
let lock_err_pct = 100*((v(m1)[n]-v(m2)[n])/(v(vtp)[n]-v(vtn)[n]) - 1)
let dref_err_pct = 100*((v(m1c)[n]-v(m2c)[n])/(v(vdp)[n]-v(vdn)[n]) - 1)
let lockh_err_pct = 100*((v(xh.xcore.m1)[n]-v(xh.xcore.m2)[n])/(v(xh.vtp)[n]-v(xh.vtn)[n]) - 1)
let drefh_err_pct = 100*((v(xh.xdref.m1c)[n]-v(xh.xdref.m2c)[n])/(v(xh.vdp)[n]-v(xh.vdn)[n]) - 1)
* the latch's state at the end: checked below
let q_v = v(q)[n]
let qb_v = v(qb)[n]
let isum = 0
foreach b bias vbgen gm1a gm1b rep1 rep2 cmfb1 c1 rcm repbuf erramp_n tunestart erramp_p dacref resonator gm2 cmfb2 c2 comparator logic dac load
  let idd_{$b}_ua = 1e6*i(vp_{$b})[n]
  let isum = isum + idd_{$b}_ua
  print idd_{$b}_ua
end
print idd_ua idd_flat_ua iref_ua lock_err_pct dref_err_pct lockh_err_pct drefh_err_pct q_v qb_v
* every current from vdd but the decoupling's passes a probe: the probes sum to the supply's
let sum_err_ua = isum - idd_flat_ua
let flat_err_pct = 100*(idd_flat_ua/idd_ua - 1)
print sum_err_ua flat_err_pct
if abs(lock_err_pct) > 25 or abs(dref_err_pct) > 25 or abs(lockh_err_pct) > 25 or abs(drefh_err_pct) > 25
  echo "idd_blocks: the operating point is not solved (a loop unlocked)"
  quit 1
end
* either stored state (the transient operating point, the last resort, does not keep the
* .ic): the latch must not sit at its midpoint
if abs(q_v - qb_v) < v(vdd)[n] - 0.4
  echo "idd_blocks: the comparator's latch is at its midpoint, in neither stored state"
  quit 1
end
if abs(sum_err_ua) > 0.01
  echo "idd_blocks: the probes do not sum to the supply current"
  quit 1
end
if abs(flat_err_pct) > 0.5
  echo "idd_blocks: the written-out blocks draw other than the modulator (the copy has drifted)"
  quit 1
end
.endc
.end
