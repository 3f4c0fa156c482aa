headroom: saturation margin of every device that must be saturated (DR-4, DR-13, DR-23)
* Two fixtures in one deck, solved together at each operating point (their nets are apart):
* A. The crest (DR-4): integrator 1 (in ip/core.spice) with the tuning loop closed and
*    integrator 2's inputs as load, as in gm_hd3 and gm_offset. Its inputs: 0.75*vref = 0.9 V
*    +- vin/2 through 1 kOhm a side, vin = +0.2121 and -0.2121 V (the -3 dBFS peak, DC). Its
*    outputs: a source vsh between outp and outn at 0 V (shorted, as gm_hd3), +0.3 V and
*    -0.3 V (integrator 1's differential swing limit at -3 dBFS); the cmfb sets the output
*    common mode. Six operating points. At each, for the signal-path devices of both
*    gm_units (xgm1a, xgm1b; each side p and n: Msf folding source, M1 input follower, Mf
*    folding cascode, Mn1 d1 sink, Mp xp source, M2 shunt, M3 copy, Ma divider pass, Md
*    divider dump, the four output cascodes Mz, Mo main output source, Mt trim sink): rows
*    "crest vin vout device vds vdsat".
* B. The whole modulator (ip/modulator.spice, instance xm) in its reset state, as mod_dc
*    solves it before its clocks: rst_n low (integrators shorted, flip-flop cleared), clk low
*    (comparator precharged, its latch in a stored state), inputs at 0.9 V through 1 kOhm,
*    fast mode; bias, tuning loop and DAC reference in lock; the values are the last point of
*    a 5 ns run from that operating point. Every MOSFET of every block and of the kit cells in it:
*    rows "reset 0 0 device vds vdsat" (device: its path from xm). The lists below name every
*    transistor of each cell file; the post script checks them against ngspice's own listing
*    of the fixture's transistors (mos.txt, `show m`), so a device added to a cell and not
*    here fails the bench. Which devices work in triode or off by design (switches, MOS
*    capacitors, logic, the comparator, start-up devices, parked sinks) is the post
*    script's table of exclusions, each with its reason; it prints them.
* vds and vdsat as the kit model reports them (both positive in saturation, pMOS too) go to
* headroom.txt. benches/headroom.tcl (the post script) prints headroom_min_mv = min(vds -
* vdsat) over every judged device and point (both fixtures), headroom_crest_mv and
* headroom_short_mv (fixture A; the outputs shorted), headroom_reset_mv (fixture B), and
* names the worst device of each. vdsat is BSIM4's: in weak inversion a few kT/q.
.include ../ip/core.spice
.include ../ip/integrator2.spice
.include ../ip/dacloop.spice
.include ../ip/modulator.spice

.param fclk_mhz=5.12
.param mode_v={fclk_mhz < 2 ? vdd : 0}

* Supply through 1 Ohm with decoupling
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
cdec vdd 0 100n

xbias vdd 0 ib0 0 ib2 0 ib4 0 0 ib7 ib8 ib9 ib10 ib11 bias
* ib1, ib3, ib5, ib6 (the gm_units' former pins) parked at ground: no current
* shared generator of the gm_units' gate nets (ib0), reference vcm
* unused bias outputs: each into a receiver like a block's (diode pMOS, 150 kOhm)
.subckt rcv in vdd
xpr in in sp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrr vdd sp 0 sky130_fd_pr__res_high_po w=0.35 l=150
.ends rcv
xr9 ib9 vdd rcv
xr10 ib10 vdd rcv
xr11 ib11 vdd rcv

* Reference 1.2 V from the bench through 100 Ohm; the ladder makes vcm, v1, vt
vvref vref_s 0 {vref}
rvref vref_s vref 100
xlad vref 0 vcm v1p v1n vtp vtn vdp vdn refladder

* Tuning loop: vtune for every gm_unit (ib5 .. ib8)

* Mode and reset (reset released: rst_n high), through 1 kOhm
vmode mode_s 0 {mode_v}
rmode mode_s mode 1k
vrst rst_s 0 {vdd}
rrst rst_s rst_n 1k

* Inputs: 0.75*vref, plus vdp / vdn a side (set in .control), 1 kOhm per side
vcmi cm_s 0 {0.75*vref}
vdp inp_s cm_s dc 0
vdn inn_s cm_s dc 0
rinp inp_s inp 1k
rinn inn_s inn 1k

xcore vdd 0 inp inn o1p o1n vcm v1p v1n vtp vtn vtune mode rst_n ib0 ib2 ib7 ib8 pb nb vb vz vf pa core
* outputs: vsh holds outp - outn (set in .control); the cmfb sets the common mode
vsh o1p o1n 0
xi2 vdd 0 o1p o1n o2p o2n c2p c2n vtune mode rst_n vcm ib4 pb nb vb vz vf pa integrator2
vsh2 o2p o2n 0

* ==== fixture B: the whole modulator in its reset state (nets apart from fixture A's) ====
* Supply through 1 Ohm with decoupling, reference through 100 Ohm, inputs at 0.75*vref
* through 1 kOhm a side, clock low through 100 Ohm, mode (fast) and rst_n low through 1 kOhm;
* bs drives a kit inverter and 20 fF of wire (as mod_dc)
vsupm vddm_s 0 {vdd}
rsupm vddm_s vddm 1
cdecm vddm 0 100n
vvrefm vrefm_s 0 {vref}
rvrefm vrefm_s vrefm 100
vcmim cmm_s 0 {0.75*vref}
rinpm cmm_s inpm 1k
rinnm cmm_s innm 1k
vclkm clkm_s 0 0
rclkm clkm_s clkm 100
vmodem modem_s 0 0
rmodem modem_s modem 1k
vrstm rstm_s 0 0
rrstm rstm_s rstm 1k
xm vddm 0 inpm innm vrefm clkm modem rstm bsm modulator
xloadm bsm 0 0 vddm vddm bsm_b sky130_fd_sc_hd__inv_1
cw_bsm bsm 0 20f

.nodeset v(vtune)=1.0 v(o1p)=0.9 v(o1n)=0.9 v(o2p)=0.9 v(o2n)=0.9
.nodeset v(xm.vtune)=0.9 v(xm.vcm)=0.9 v(xm.o1p)=0.9 v(xm.o1n)=0.9 v(xm.o2p)=0.9 v(xm.o2n)=0.9
* the comparator's SR latch held in its stored state q = 0, qb high while fixture B's point is
* solved (.ic, no uic), then released for 5 ns: with op alone gmin stepping ended on the latch's
* metastable midpoint (docs/failures.md)
.ic v(xm.q)=0 v(xm.qb)={vdd}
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
save v(o1p) v(o1n) v(vddm_s) v(vrefm_s) v(cmm_s) v(xm.q) v(xm.qb)
echo "point vin_v vout_v device vds_v vdsat_v" > headroom.txt
* ---- fixture B: the reset state. Each fixture is solved with the other's supply, reference and
* input sources at 0 V (its nets then sit at 0 V: nothing to solve there): with both powered,
* every method but the transient operating point failed at each point (12 min a run at
* ss_1v62_m40 against about 1 min); fixture A's levels are taken from fixture B's sources
alter vsup dc = 0
alter vvref dc = 0
alter vcmi dc = 0
tran 0.1n 5n
let n = length(time) - 1
let vdd_v = v(vddm_s)[n]
let vref_v = v(vrefm_s)[n]
let vcm_v = v(cmm_s)[n]
let q_v = v(xm.q)[n]
let qb_v = v(xm.qb)[n]
print q_v qb_v
* either stored state (the transient operating point, the last resort, does not keep the
* .ic): the latch must not sit at its midpoint
if abs(q_v - qb_v) < vdd_v - 0.4
  echo "headroom: the comparator's latch is at its midpoint, in neither stored state"
  quit 1
end
* ngspice's own listing of every transistor (names cut to 21 characters), for the check
show m : id > mos.txt
* bias (20 devices): xm.xbias
set dv = ( xmp1.msky130_fd_pr__pfet_01v8 xmp2.msky130_fd_pr__pfet_01v8 xmp3.msky130_fd_pr__pfet_01v8 xmn1.msky130_fd_pr__nfet_01v8 xmn2.msky130_fd_pr__nfet_01v8 xmnr.msky130_fd_pr__nfet_01v8 xmst1.msky130_fd_pr__nfet_01v8 xmst2.msky130_fd_pr__nfet_01v8 xmo0.msky130_fd_pr__nfet_01v8 xmo1.msky130_fd_pr__nfet_01v8 xmo2.msky130_fd_pr__nfet_01v8 xmo3.msky130_fd_pr__nfet_01v8 xmo4.msky130_fd_pr__nfet_01v8 xmo5.msky130_fd_pr__nfet_01v8 xmo6.msky130_fd_pr__nfet_01v8 xmo7.msky130_fd_pr__nfet_01v8 xmo8.msky130_fd_pr__nfet_01v8 xmo9.msky130_fd_pr__nfet_01v8 xmo10.msky130_fd_pr__nfet_01v8 xmo11.msky130_fd_pr__nfet_01v8 )
foreach b xm.xbias
  foreach d $dv
    unlet vds vdsat
    let vds = @m.{$b}.{$d}[vds]
    let vdsat = @m.{$b}.{$d}[vdsat]
    echo "reset 0 0 {$b}.{$d} $&vds $&vdsat" >> headroom.txt
  end
end
* vbgen (19 devices): xm.xcore.xvbg
set dv = ( xmbd.msky130_fd_pr__pfet_01v8_lvt xmbt.msky130_fd_pr__pfet_01v8_lvt xmtr.msky130_fd_pr__nfet_01v8 xmta.msky130_fd_pr__nfet_01v8 xmi1.msky130_fd_pr__nfet_01v8_lvt xmi2.msky130_fd_pr__nfet_01v8_lvt xmla.msky130_fd_pr__pfet_01v8_lvt xmlb.msky130_fd_pr__pfet_01v8_lvt xmp0.msky130_fd_pr__pfet_01v8_lvt xmp1.msky130_fd_pr__pfet_01v8_lvt xmnr.msky130_fd_pr__nfet_01v8 xmfr.msky130_fd_pr__pfet_01v8_lvt xmvfs.msky130_fd_pr__nfet_01v8 xmp2.msky130_fd_pr__pfet_01v8_lvt xmbr.msky130_fd_pr__nfet_01v8 xmp3.msky130_fd_pr__pfet_01v8_lvt xmzr.msky130_fd_pr__nfet_01v8_lvt xmys.msky130_fd_pr__nfet_01v8 xmpa.msky130_fd_pr__pfet_01v8_lvt )
foreach b xm.xcore.xvbg
  foreach d $dv
    unlet vds vdsat
    let vds = @m.{$b}.{$d}[vds]
    let vdsat = @m.{$b}.{$d}[vdsat]
    echo "reset 0 0 {$b}.{$d} $&vds $&vdsat" >> headroom.txt
  end
end
* gm_unit (26 devices): xm.xcore.xgm1a, xm.xcore.xrep1, xm.xcore.xrep2, xm.xcore.xgm1b, xm.xint2.xgm2
set dv = ( xmsfp.msky130_fd_pr__pfet_01v8_lvt xmsfn.msky130_fd_pr__pfet_01v8_lvt xm1p.msky130_fd_pr__nfet_01v8_lvt xm1n.msky130_fd_pr__nfet_01v8_lvt xmfp.msky130_fd_pr__pfet_01v8_lvt xmfn.msky130_fd_pr__pfet_01v8_lvt xmn1p.msky130_fd_pr__nfet_01v8 xmn1n.msky130_fd_pr__nfet_01v8 xmpp.msky130_fd_pr__pfet_01v8_lvt xmpn.msky130_fd_pr__pfet_01v8_lvt xm2p.msky130_fd_pr__nfet_01v8 xm3p.msky130_fd_pr__nfet_01v8 xm2n.msky130_fd_pr__nfet_01v8 xm3n.msky130_fd_pr__nfet_01v8 xmap.msky130_fd_pr__nfet_01v8 xmdp.msky130_fd_pr__nfet_01v8 xman.msky130_fd_pr__nfet_01v8 xmdn.msky130_fd_pr__nfet_01v8 xmzap.msky130_fd_pr__nfet_01v8_lvt xmzdp.msky130_fd_pr__nfet_01v8_lvt xmzan.msky130_fd_pr__nfet_01v8_lvt xmzdn.msky130_fd_pr__nfet_01v8_lvt xmop.msky130_fd_pr__pfet_01v8_lvt xmon.msky130_fd_pr__pfet_01v8_lvt xmtp.msky130_fd_pr__nfet_01v8 xmtn.msky130_fd_pr__nfet_01v8 )
foreach b xm.xcore.xgm1a xm.xcore.xrep1 xm.xcore.xrep2 xm.xcore.xgm1b xm.xint2.xgm2
  foreach d $dv
    unlet vds vdsat
    let vds = @m.{$b}.{$d}[vds]
    let vdsat = @m.{$b}.{$d}[vdsat]
    echo "reset 0 0 {$b}.{$d} $&vds $&vdsat" >> headroom.txt
  end
end
* cmfb (17 devices): xm.xcore.xcmfb1, xm.xcore.xrcm, xm.xint2.xcmfb2
set dv = ( xmbd.msky130_fd_pr__pfet_01v8_lvt xmbn.msky130_fd_pr__pfet_01v8_lvt xmnr.msky130_fd_pr__nfet_01v8 xmta.msky130_fd_pr__nfet_01v8 xmtar.msky130_fd_pr__nfet_01v8 xmtb.msky130_fd_pr__nfet_01v8 xmtbr.msky130_fd_pr__nfet_01v8 xmsa.msky130_fd_pr__nfet_01v8_lvt xmra.msky130_fd_pr__nfet_01v8_lvt xmsb.msky130_fd_pr__nfet_01v8_lvt xmrb.msky130_fd_pr__nfet_01v8_lvt xmds.msky130_fd_pr__pfet_01v8_lvt xmdr.msky130_fd_pr__pfet_01v8_lvt xmp1.msky130_fd_pr__pfet_01v8_lvt xmp2.msky130_fd_pr__pfet_01v8_lvt xmn2.msky130_fd_pr__nfet_01v8 xmn3.msky130_fd_pr__nfet_01v8 )
foreach b xm.xcore.xcmfb1 xm.xcore.xrcm xm.xint2.xcmfb2
  foreach d $dv
    unlet vds vdsat
    let vds = @m.{$b}.{$d}[vds]
    let vdsat = @m.{$b}.{$d}[vdsat]
    echo "reset 0 0 {$b}.{$d} $&vds $&vdsat" >> headroom.txt
  end
end
* capbank_c1 (18 devices): xm.xcore.xc1
set dv = ( xinm_p.msky130_fd_pr__pfet_01v8 xinm_n.msky130_fd_pr__nfet_01v8 xinr_p.msky130_fd_pr__pfet_01v8 xinr_n.msky130_fd_pr__nfet_01v8 xrsn.msky130_fd_pr__nfet_01v8_lvt xrsp.msky130_fd_pr__pfet_01v8_lvt xs1pn.msky130_fd_pr__nfet_01v8_lvt xs1pp.msky130_fd_pr__pfet_01v8_lvt xs1nn.msky130_fd_pr__nfet_01v8_lvt xs1np.msky130_fd_pr__pfet_01v8_lvt xs2pn.msky130_fd_pr__nfet_01v8_lvt xs2pp.msky130_fd_pr__pfet_01v8_lvt xs2nn.msky130_fd_pr__nfet_01v8_lvt xs2np.msky130_fd_pr__pfet_01v8_lvt xs3pn.msky130_fd_pr__nfet_01v8_lvt xs3pp.msky130_fd_pr__pfet_01v8_lvt xs3nn.msky130_fd_pr__nfet_01v8_lvt xs3np.msky130_fd_pr__pfet_01v8_lvt )
foreach b xm.xcore.xc1
  foreach d $dv
    unlet vds vdsat
    let vds = @m.{$b}.{$d}[vds]
    let vdsat = @m.{$b}.{$d}[vdsat]
    echo "reset 0 0 {$b}.{$d} $&vds $&vdsat" >> headroom.txt
  end
end
* capbank_c2 (20 devices): xm.xint2.xc2
set dv = ( xinm_p.msky130_fd_pr__pfet_01v8 xinm_n.msky130_fd_pr__nfet_01v8 xinr_p.msky130_fd_pr__pfet_01v8 xinr_n.msky130_fd_pr__nfet_01v8 xrsn.msky130_fd_pr__nfet_01v8_lvt xrsp.msky130_fd_pr__pfet_01v8_lvt xrcn.msky130_fd_pr__nfet_01v8_lvt xrcp.msky130_fd_pr__pfet_01v8_lvt xs1pn.msky130_fd_pr__nfet_01v8_lvt xs1pp.msky130_fd_pr__pfet_01v8_lvt xs1nn.msky130_fd_pr__nfet_01v8_lvt xs1np.msky130_fd_pr__pfet_01v8_lvt xs2pn.msky130_fd_pr__nfet_01v8_lvt xs2pp.msky130_fd_pr__pfet_01v8_lvt xs2nn.msky130_fd_pr__nfet_01v8_lvt xs2np.msky130_fd_pr__pfet_01v8_lvt xs3pn.msky130_fd_pr__nfet_01v8_lvt xs3pp.msky130_fd_pr__pfet_01v8_lvt xs3nn.msky130_fd_pr__nfet_01v8_lvt xs3np.msky130_fd_pr__pfet_01v8_lvt )
foreach b xm.xint2.xc2
  foreach d $dv
    unlet vds vdsat
    let vds = @m.{$b}.{$d}[vds]
    let vdsat = @m.{$b}.{$d}[vdsat]
    echo "reset 0 0 {$b}.{$d} $&vds $&vdsat" >> headroom.txt
  end
end
* repbuf (24 devices): xm.xcore.xbuf
set dv = ( xmbd.msky130_fd_pr__pfet_01v8_lvt xmbr.msky130_fd_pr__pfet_01v8_lvt xmnr.msky130_fd_pr__nfet_01v8 xmno.msky130_fd_pr__nfet_01v8 xmns.msky130_fd_pr__nfet_01v8 xmbp.msky130_fd_pr__pfet_01v8_lvt xmcn.msky130_fd_pr__nfet_01v8_lvt xmsp.msky130_fd_pr__nfet_01v8 xmbn.msky130_fd_pr__pfet_01v8_lvt xmcp.msky130_fd_pr__pfet_01v8_lvt xmsn.msky130_fd_pr__nfet_01v8 xmgs.msky130_fd_pr__nfet_01v8 xmgd.msky130_fd_pr__pfet_01v8_lvt xmgt.msky130_fd_pr__pfet_01v8_lvt xmgq.msky130_fd_pr__pfet_01v8_lvt xmgbd.msky130_fd_pr__nfet_01v8 xmdn.msky130_fd_pr__nfet_01v8_lvt xmdp.msky130_fd_pr__pfet_01v8_lvt xmgb.msky130_fd_pr__nfet_01v8 xmft.msky130_fd_pr__nfet_01v8 xmf1.msky130_fd_pr__nfet_01v8_lvt xmf2.msky130_fd_pr__nfet_01v8_lvt xmfd.msky130_fd_pr__pfet_01v8_lvt xmfo.msky130_fd_pr__pfet_01v8_lvt )
foreach b xm.xcore.xbuf
  foreach d $dv
    unlet vds vdsat
    let vds = @m.{$b}.{$d}[vds]
    let vdsat = @m.{$b}.{$d}[vdsat]
    echo "reset 0 0 {$b}.{$d} $&vds $&vdsat" >> headroom.txt
  end
end
* erramp_n (19 devices): xm.xcore.xea
set dv = ( xmbd.msky130_fd_pr__pfet_01v8_lvt xmbm.msky130_fd_pr__pfet_01v8_lvt xmcb.msky130_fd_pr__nfet_01v8 xmbr.msky130_fd_pr__pfet_01v8_lvt xmnd.msky130_fd_pr__nfet_01v8 xmt1.msky130_fd_pr__nfet_01v8 xmt2.msky130_fd_pr__nfet_01v8 xmtc.msky130_fd_pr__nfet_01v8 xmfc.msky130_fd_pr__nfet_01v8_lvt xm1a.msky130_fd_pr__nfet_01v8_lvt xm1b.msky130_fd_pr__nfet_01v8_lvt xm2a.msky130_fd_pr__nfet_01v8_lvt xm2b.msky130_fd_pr__nfet_01v8_lvt xmca.msky130_fd_pr__nfet_01v8_lvt xmcb2.msky130_fd_pr__nfet_01v8_lvt xmla.msky130_fd_pr__pfet_01v8_lvt xmpa.msky130_fd_pr__pfet_01v8_lvt xmlb.msky130_fd_pr__pfet_01v8_lvt xmpb.msky130_fd_pr__pfet_01v8_lvt )
foreach b xm.xcore.xea
  foreach d $dv
    unlet vds vdsat
    let vds = @m.{$b}.{$d}[vds]
    let vdsat = @m.{$b}.{$d}[vdsat]
    echo "reset 0 0 {$b}.{$d} $&vds $&vdsat" >> headroom.txt
  end
end
* tunestart (20 devices): xm.xcore.xst
set dv = ( xmbd.msky130_fd_pr__pfet_01v8_lvt xmbn.msky130_fd_pr__pfet_01v8_lvt xmnd.msky130_fd_pr__nfet_01v8 xmta.msky130_fd_pr__nfet_01v8 xmtb.msky130_fd_pr__nfet_01v8 xmcv.msky130_fd_pr__nfet_01v8_lvt xma1.msky130_fd_pr__nfet_01v8_lvt xma2.msky130_fd_pr__nfet_01v8_lvt xmb1.msky130_fd_pr__nfet_01v8_lvt xmb2.msky130_fd_pr__nfet_01v8_lvt xmla.msky130_fd_pr__pfet_01v8_lvt xmlb.msky130_fd_pr__pfet_01v8_lvt xmip.msky130_fd_pr__pfet_01v8_lvt xmin.msky130_fd_pr__nfet_01v8 xmtt.msky130_fd_pr__nfet_01v8 xmts.msky130_fd_pr__nfet_01v8 xms1.msky130_fd_pr__nfet_01v8 xms2.msky130_fd_pr__nfet_01v8 xmm1.msky130_fd_pr__pfet_01v8 xmm2.msky130_fd_pr__pfet_01v8 )
foreach b xm.xcore.xst
  foreach d $dv
    unlet vds vdsat
    let vds = @m.{$b}.{$d}[vds]
    let vdsat = @m.{$b}.{$d}[vdsat]
    echo "reset 0 0 {$b}.{$d} $&vds $&vdsat" >> headroom.txt
  end
end
* erramp_p (23 devices): xm.xdref.xea
set dv = ( xmbd.msky130_fd_pr__pfet_01v8_lvt xmbn.msky130_fd_pr__pfet_01v8_lvt xmbv.msky130_fd_pr__pfet_01v8_lvt xmnd.msky130_fd_pr__nfet_01v8 xmnt.msky130_fd_pr__nfet_01v8 xmpt.msky130_fd_pr__pfet_01v8_lvt xmvb.msky130_fd_pr__nfet_01v8_lvt xmt1a.msky130_fd_pr__pfet_01v8_lvt xmt1b.msky130_fd_pr__pfet_01v8_lvt xmt2a.msky130_fd_pr__pfet_01v8_lvt xmt2b.msky130_fd_pr__pfet_01v8_lvt xm1a.msky130_fd_pr__pfet_01v8_lvt xm1b.msky130_fd_pr__pfet_01v8_lvt xm2a.msky130_fd_pr__pfet_01v8_lvt xm2b.msky130_fd_pr__pfet_01v8_lvt xmsa.msky130_fd_pr__nfet_01v8 xmsb.msky130_fd_pr__nfet_01v8 xmca.msky130_fd_pr__nfet_01v8_lvt xmcb.msky130_fd_pr__nfet_01v8_lvt xmla.msky130_fd_pr__pfet_01v8_lvt xmpa.msky130_fd_pr__pfet_01v8_lvt xmlb.msky130_fd_pr__pfet_01v8_lvt xmpb.msky130_fd_pr__pfet_01v8_lvt )
foreach b xm.xdref.xea
  foreach d $dv
    unlet vds vdsat
    let vds = @m.{$b}.{$d}[vds]
    let vdsat = @m.{$b}.{$d}[vdsat]
    echo "reset 0 0 {$b}.{$d} $&vds $&vdsat" >> headroom.txt
  end
end
* dacref (86 devices): xm.xdref.xdr
set dv = ( xmns.msky130_fd_pr__nfet_01v8_lvt xmpd.msky130_fd_pr__pfet_01v8 xmpr1.msky130_fd_pr__pfet_01v8 xmprc1.msky130_fd_pr__pfet_01v8_lvt xmpr2.msky130_fd_pr__pfet_01v8 xmprc2.msky130_fd_pr__pfet_01v8_lvt xmpr3.msky130_fd_pr__pfet_01v8 xmprc3.msky130_fd_pr__pfet_01v8_lvt xmpr4.msky130_fd_pr__pfet_01v8 xmprc4.msky130_fd_pr__pfet_01v8_lvt xmpr5.msky130_fd_pr__pfet_01v8 xmprc5.msky130_fd_pr__pfet_01v8_lvt xmpr6.msky130_fd_pr__pfet_01v8 xmprc6.msky130_fd_pr__pfet_01v8_lvt xmpr7.msky130_fd_pr__pfet_01v8 xmprc7.msky130_fd_pr__pfet_01v8_lvt xmpr8.msky130_fd_pr__pfet_01v8 xmprc8.msky130_fd_pr__pfet_01v8_lvt xmnp.msky130_fd_pr__nfet_01v8_lvt xmpc.msky130_fd_pr__pfet_01v8_lvt xmgp0.msky130_fd_pr__pfet_01v8 xmgpc0.msky130_fd_pr__pfet_01v8_lvt xmgnc0.msky130_fd_pr__nfet_01v8 xmgn0.msky130_fd_pr__nfet_01v8 xmgp1.msky130_fd_pr__pfet_01v8 xmgpc1.msky130_fd_pr__pfet_01v8_lvt xmgnc1.msky130_fd_pr__nfet_01v8 xmgn1.msky130_fd_pr__nfet_01v8 xmgp2.msky130_fd_pr__pfet_01v8 xmgpc2.msky130_fd_pr__pfet_01v8_lvt xmgnc2.msky130_fd_pr__nfet_01v8 xmgn2.msky130_fd_pr__nfet_01v8 xmgp3.msky130_fd_pr__pfet_01v8 xmgpc3.msky130_fd_pr__pfet_01v8_lvt xmgnc3.msky130_fd_pr__nfet_01v8 xmgn3.msky130_fd_pr__nfet_01v8 xmgp4.msky130_fd_pr__pfet_01v8 xmgpc4.msky130_fd_pr__pfet_01v8_lvt xmgnc4.msky130_fd_pr__nfet_01v8 xmgn4.msky130_fd_pr__nfet_01v8 xmgp5.msky130_fd_pr__pfet_01v8 xmgpc5.msky130_fd_pr__pfet_01v8_lvt xmgnc5.msky130_fd_pr__nfet_01v8 xmgn5.msky130_fd_pr__nfet_01v8 xmgp6.msky130_fd_pr__pfet_01v8 xmgpc6.msky130_fd_pr__pfet_01v8_lvt xmgnc6.msky130_fd_pr__nfet_01v8 xmgn6.msky130_fd_pr__nfet_01v8 xmgp7.msky130_fd_pr__pfet_01v8 xmgpc7.msky130_fd_pr__pfet_01v8_lvt xmgnc7.msky130_fd_pr__nfet_01v8 xmgn7.msky130_fd_pr__nfet_01v8 xmgp8.msky130_fd_pr__pfet_01v8 xmgpc8.msky130_fd_pr__pfet_01v8_lvt xmgnc8.msky130_fd_pr__nfet_01v8 xmgn8.msky130_fd_pr__nfet_01v8 xmgp9.msky130_fd_pr__pfet_01v8 xmgpc9.msky130_fd_pr__pfet_01v8_lvt xmgnc9.msky130_fd_pr__nfet_01v8 xmgn9.msky130_fd_pr__nfet_01v8 xmgp10.msky130_fd_pr__pfet_01v8 xmgpc10.msky130_fd_pr__pfet_01v8_lvt xmgnc10.msky130_fd_pr__nfet_01v8 xmgn10.msky130_fd_pr__nfet_01v8 xmgp11.msky130_fd_pr__pfet_01v8 xmgpc11.msky130_fd_pr__pfet_01v8_lvt xmgnc11.msky130_fd_pr__nfet_01v8 xmgn11.msky130_fd_pr__nfet_01v8 xmcp.msky130_fd_pr__pfet_01v8 xmcpc.msky130_fd_pr__pfet_01v8_lvt xmcn.msky130_fd_pr__nfet_01v8 xcfpg0.msky130_fd_pr__pfet_01v8_lvt xcfpg1.msky130_fd_pr__pfet_01v8_lvt xcfpg2.msky130_fd_pr__pfet_01v8_lvt xcfpg3.msky130_fd_pr__pfet_01v8_lvt xcfng0.msky130_fd_pr__nfet_01v8_lvt xcfng1.msky130_fd_pr__nfet_01v8_lvt xcfng2.msky130_fd_pr__nfet_01v8_lvt xcfng3.msky130_fd_pr__nfet_01v8_lvt xcfng4.msky130_fd_pr__nfet_01v8_lvt xcfng5.msky130_fd_pr__nfet_01v8_lvt xcfng6.msky130_fd_pr__nfet_01v8_lvt xcfng7.msky130_fd_pr__nfet_01v8_lvt xcfng8.msky130_fd_pr__nfet_01v8_lvt xcfng9.msky130_fd_pr__nfet_01v8_lvt xcfng10.msky130_fd_pr__nfet_01v8_lvt )
foreach b xm.xdref.xdr
  foreach d $dv
    unlet vds vdsat
    let vds = @m.{$b}.{$d}[vds]
    let vdsat = @m.{$b}.{$d}[vdsat]
    echo "reset 0 0 {$b}.{$d} $&vds $&vdsat" >> headroom.txt
  end
end
* resonator (11 devices): xm.xres
set dv = ( xmbd.msky130_fd_pr__pfet_01v8_lvt xmbn.msky130_fd_pr__pfet_01v8_lvt xmnr.msky130_fd_pr__nfet_01v8 xmnp.msky130_fd_pr__nfet_01v8 xmpr.msky130_fd_pr__pfet_01v8 xmtp.msky130_fd_pr__nfet_01v8 xmtn.msky130_fd_pr__nfet_01v8 xmip.msky130_fd_pr__nfet_01v8_lvt xmin.msky130_fd_pr__nfet_01v8_lvt xmsp.msky130_fd_pr__pfet_01v8 xmsn.msky130_fd_pr__pfet_01v8 )
foreach b xm.xres
  foreach d $dv
    unlet vds vdsat
    let vds = @m.{$b}.{$d}[vds]
    let vdsat = @m.{$b}.{$d}[vdsat]
    echo "reset 0 0 {$b}.{$d} $&vds $&vdsat" >> headroom.txt
  end
end
* dac (36 devices): xm.xdac
set dv = ( xps0.msky130_fd_pr__pfet_01v8 xps1.msky130_fd_pr__pfet_01v8 xps2.msky130_fd_pr__pfet_01v8 xps3.msky130_fd_pr__pfet_01v8 xps4.msky130_fd_pr__pfet_01v8 xps5.msky130_fd_pr__pfet_01v8 xpc0.msky130_fd_pr__pfet_01v8_lvt xpc1.msky130_fd_pr__pfet_01v8_lvt xpc2.msky130_fd_pr__pfet_01v8_lvt xpc3.msky130_fd_pr__pfet_01v8_lvt xpc4.msky130_fd_pr__pfet_01v8_lvt xpc5.msky130_fd_pr__pfet_01v8_lvt xns0.msky130_fd_pr__nfet_01v8 xns1.msky130_fd_pr__nfet_01v8 xns2.msky130_fd_pr__nfet_01v8 xns3.msky130_fd_pr__nfet_01v8 xns4.msky130_fd_pr__nfet_01v8 xns5.msky130_fd_pr__nfet_01v8 xnc0.msky130_fd_pr__nfet_01v8 xnc1.msky130_fd_pr__nfet_01v8 xnc2.msky130_fd_pr__nfet_01v8 xnc3.msky130_fd_pr__nfet_01v8 xnc4.msky130_fd_pr__nfet_01v8 xnc5.msky130_fd_pr__nfet_01v8 xsp1n.msky130_fd_pr__pfet_01v8_lvt xsp1p.msky130_fd_pr__pfet_01v8_lvt xsn1p.msky130_fd_pr__nfet_01v8 xsn1n.msky130_fd_pr__nfet_01v8 xp2s.msky130_fd_pr__pfet_01v8 xp2c.msky130_fd_pr__pfet_01v8_lvt xn2s.msky130_fd_pr__nfet_01v8 xn2c.msky130_fd_pr__nfet_01v8 xsp2n.msky130_fd_pr__pfet_01v8_lvt xsp2p.msky130_fd_pr__pfet_01v8_lvt xsn2p.msky130_fd_pr__nfet_01v8 xsn2n.msky130_fd_pr__nfet_01v8 )
foreach b xm.xdac
  foreach d $dv
    unlet vds vdsat
    let vds = @m.{$b}.{$d}[vds]
    let vdsat = @m.{$b}.{$d}[vdsat]
    echo "reset 0 0 {$b}.{$d} $&vds $&vdsat" >> headroom.txt
  end
end
* comparator (27 devices): xm.xcmp
set dv = ( xmt.msky130_fd_pr__nfet_01v8 xm1.msky130_fd_pr__nfet_01v8 xm2.msky130_fd_pr__nfet_01v8 xm3.msky130_fd_pr__nfet_01v8 xm4.msky130_fd_pr__nfet_01v8 xm5.msky130_fd_pr__pfet_01v8 xm6.msky130_fd_pr__pfet_01v8 xm7.msky130_fd_pr__pfet_01v8 xm8.msky130_fd_pr__pfet_01v8 xm9.msky130_fd_pr__pfet_01v8 xm10.msky130_fd_pr__pfet_01v8 xbp1.msky130_fd_pr__pfet_01v8 xbn1.msky130_fd_pr__nfet_01v8 xbp2.msky130_fd_pr__pfet_01v8 xbn2.msky130_fd_pr__nfet_01v8 xbp3.msky130_fd_pr__pfet_01v8 xbn3.msky130_fd_pr__nfet_01v8 xbp4.msky130_fd_pr__pfet_01v8 xbn4.msky130_fd_pr__nfet_01v8 xq1.msky130_fd_pr__pfet_01v8 xq2.msky130_fd_pr__pfet_01v8 xq3.msky130_fd_pr__nfet_01v8 xq4.msky130_fd_pr__nfet_01v8 xb1.msky130_fd_pr__pfet_01v8 xb2.msky130_fd_pr__pfet_01v8 xb3.msky130_fd_pr__nfet_01v8 xb4.msky130_fd_pr__nfet_01v8 )
foreach b xm.xcmp
  foreach d $dv
    unlet vds vdsat
    let vds = @m.{$b}.{$d}[vds]
    let vdsat = @m.{$b}.{$d}[vdsat]
    echo "reset 0 0 {$b}.{$d} $&vds $&vdsat" >> headroom.txt
  end
end
* sky130_fd_sc_hd__dfrtn_1 (28 devices): xm.xff
set dv = ( x0.msky130_fd_pr__pfet_01v8_hvt x1.msky130_fd_pr__pfet_01v8_hvt x2.msky130_fd_pr__nfet_01v8 x3.msky130_fd_pr__nfet_01v8 x4.msky130_fd_pr__pfet_01v8_hvt x5.msky130_fd_pr__nfet_01v8 x6.msky130_fd_pr__nfet_01v8 x7.msky130_fd_pr__special_nfet_01v8 x8.msky130_fd_pr__pfet_01v8_hvt x9.msky130_fd_pr__special_nfet_01v8 x10.msky130_fd_pr__special_nfet_01v8 x11.msky130_fd_pr__nfet_01v8 x12.msky130_fd_pr__pfet_01v8_hvt x13.msky130_fd_pr__nfet_01v8 x14.msky130_fd_pr__special_nfet_01v8 x15.msky130_fd_pr__pfet_01v8_hvt x16.msky130_fd_pr__nfet_01v8 x17.msky130_fd_pr__nfet_01v8 x18.msky130_fd_pr__pfet_01v8_hvt x19.msky130_fd_pr__pfet_01v8_hvt x20.msky130_fd_pr__pfet_01v8_hvt x21.msky130_fd_pr__pfet_01v8_hvt x22.msky130_fd_pr__nfet_01v8 x23.msky130_fd_pr__pfet_01v8_hvt x24.msky130_fd_pr__pfet_01v8_hvt x25.msky130_fd_pr__pfet_01v8_hvt x26.msky130_fd_pr__pfet_01v8_hvt x27.msky130_fd_pr__nfet_01v8 )
foreach b xm.xff
  foreach d $dv
    unlet vds vdsat
    let vds = @m.{$b}.{$d}[vds]
    let vdsat = @m.{$b}.{$d}[vdsat]
    echo "reset 0 0 {$b}.{$d} $&vds $&vdsat" >> headroom.txt
  end
end
* sky130_fd_sc_hd__inv_2 (4 devices): xm.xid1, xm.xid2
set dv = ( x0.msky130_fd_pr__nfet_01v8 x1.msky130_fd_pr__pfet_01v8_hvt x2.msky130_fd_pr__nfet_01v8 x3.msky130_fd_pr__pfet_01v8_hvt )
foreach b xm.xid1 xm.xid2
  foreach d $dv
    unlet vds vdsat
    let vds = @m.{$b}.{$d}[vds]
    let vdsat = @m.{$b}.{$d}[vdsat]
    echo "reset 0 0 {$b}.{$d} $&vds $&vdsat" >> headroom.txt
  end
end
* sky130_fd_sc_hd__buf_2 (6 devices): xm.xob
set dv = ( x0.msky130_fd_pr__nfet_01v8 x1.msky130_fd_pr__pfet_01v8_hvt x2.msky130_fd_pr__nfet_01v8 x3.msky130_fd_pr__pfet_01v8_hvt x4.msky130_fd_pr__pfet_01v8_hvt x5.msky130_fd_pr__nfet_01v8 )
foreach b xm.xob
  foreach d $dv
    unlet vds vdsat
    let vds = @m.{$b}.{$d}[vds]
    let vdsat = @m.{$b}.{$d}[vdsat]
    echo "reset 0 0 {$b}.{$d} $&vds $&vdsat" >> headroom.txt
  end
end
* ---- fixture A: the crest, fixture B off
alter vsupm dc = 0
alter vvrefm dc = 0
alter vcmim dc = 0
alter vsup dc = $&vdd_v
alter vvref dc = $&vref_v
alter vcmi dc = $&vcm_v
destroy all
foreach vi 0.2121 -0.2121
  let h = $vi/2
  let hn = -h
  alter vdp dc = $&h
  alter vdn dc = $&hn
  foreach vo 0 0.3 -0.3
    alter vsh dc = $vo
    op
    foreach u xgm1a xgm1b
      foreach d xmsfp.msky130_fd_pr__pfet_01v8_lvt xmsfn.msky130_fd_pr__pfet_01v8_lvt xm1p.msky130_fd_pr__nfet_01v8_lvt xm1n.msky130_fd_pr__nfet_01v8_lvt xmfp.msky130_fd_pr__pfet_01v8_lvt xmfn.msky130_fd_pr__pfet_01v8_lvt xmn1p.msky130_fd_pr__nfet_01v8 xmn1n.msky130_fd_pr__nfet_01v8 xmpp.msky130_fd_pr__pfet_01v8_lvt xmpn.msky130_fd_pr__pfet_01v8_lvt xm2p.msky130_fd_pr__nfet_01v8 xm2n.msky130_fd_pr__nfet_01v8 xm3p.msky130_fd_pr__nfet_01v8 xm3n.msky130_fd_pr__nfet_01v8 xmap.msky130_fd_pr__nfet_01v8 xmdp.msky130_fd_pr__nfet_01v8 xman.msky130_fd_pr__nfet_01v8 xmdn.msky130_fd_pr__nfet_01v8 xmzap.msky130_fd_pr__nfet_01v8_lvt xmzdp.msky130_fd_pr__nfet_01v8_lvt xmzan.msky130_fd_pr__nfet_01v8_lvt xmzdn.msky130_fd_pr__nfet_01v8_lvt xmop.msky130_fd_pr__pfet_01v8_lvt xmon.msky130_fd_pr__pfet_01v8_lvt xmtp.msky130_fd_pr__nfet_01v8 xmtn.msky130_fd_pr__nfet_01v8
        * a failed query leaves no value (not the last device's): the line is then garbled
        unlet vds vdsat
        let vds = @m.xcore.{$u}.{$d}[vds]
        let vdsat = @m.xcore.{$u}.{$d}[vdsat]
        echo "crest $vi $vo {$u}.{$d} $&vds $&vdsat" >> headroom.txt
      end
    end
    destroy all
  end
end
.endc
.end
