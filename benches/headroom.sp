headroom: saturation margin of integrator 1's gm_unit devices at the -3 dBFS peak (DR-4)
* Integrator 1 (in ip/core.spice) with the tuning loop closed and integrator 2's inputs
* as load, as in gm_hd3 and gm_offset. Its inputs: 0.75*vref = 0.9 V +- vin/2 through 1 kOhm
* a side, vin = +0.2121 and -0.2121 V (the -3 dBFS peak, DC). Its outputs: a source vsh
* between outp and outn at 0 V (shorted, as gm_hd3), +0.3 V and -0.3 V (integrator 1's
* differential swing limit at -3 dBFS); the cmfb sets the output common mode. Six operating
* points. At each, for the signal-path devices of both gm_units (xgm1a, xgm1b; each side p
* and n: Msf folding source, M1 input follower, Mf folding cascode, Mn1 d1 sink, Mp xp
* source, M2 shunt, M3 copy, Ma divider pass, Md divider dump, the four output cascodes Mz,
* Mo main output source, Mt trim sink), vds and vdsat as the kit model reports them (both positive in
* saturation, pMOS too) go to headroom.txt: vin, vout, device, vds, vdsat.
* benches/headroom.tcl (the post script) prints headroom_min_mv = min(vds - vdsat) over
* every point and device, headroom_short_mv the same with the outputs shorted, and names the
* worst device. vdsat is BSIM4's: in weak inversion a few kT/q.
.include ../ip/core.spice
.include ../ip/integrator2.spice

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
save v(o1p) v(o1n)
echo "vin_v vout_v device vds_v vdsat_v" > headroom.txt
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
        echo "$vi $vo {$u}.{$d} $&vds $&vdsat" >> headroom.txt
      end
    end
    destroy all
  end
end
.endc
.end
