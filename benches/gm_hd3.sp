gm_hd3: HD3 of the first Gm (integrator 1's two gm_units with its cmfb and capbank_c1)
* Rows hd3 (12 kHz), hd3_3k and hd3_0k5 (every corner). Integrator 1 (in ip/core.spice: two
* gm_unit, cmfb, capbank_c1) takes a -3 dBFS tone: 0.2121 V peak differential at ftone_khz
* (a condition: 12 kHz by default, the locked row's tone), through 1 kOhm per
* side around 0.75*vref = 0.9 V. A 0 V source between outp and outn (vsh) carries the
* differential output current; the cmfb sets the output common mode (DR-9). The outputs are
* loaded by capbank_c1 (inside the level) and by integrator 2 (its gm_unit's inputs; its
* own outputs are held together by a second 0 V source, so its cmfb sets its CM too).
* vtune: the tuning loop closed (in ip/core.spice: replica, buffer, bridge, erramp_n), fed by
* the reference ladder (refladder) from vref; it locks Gm1 = 20 uS at every corner.
* The run: one tone period to settle, two measured, at most 1.2e-3 of a period a step (833
* points a period: 100 ns at 12 kHz); hd3.txt holds time, i(vsh) and the output CM, and
* hd3_tone.txt the tone's frequency; benches/hd3.tcl (the post script) prints hd3_dbc and
* cm_off_mv.
.include ../ip/core.spice
.include ../ip/integrator2.spice

* Conditions (signoff sets them; this default serves a hand run)
.param fclk_mhz=5.12
.param mode_v={fclk_mhz < 2 ? vdd : 0}
.param ftone_khz=12
.param vpk=0.2121
.csparam ftone_khz={ftone_khz}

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

* Tone: 0.2121 V peak differential (0.10605 V a side), 1 kOhm per side
vinp inp_s 0 sin({0.75*vref} {vpk/2} {ftone_khz*1k})
vinn inn_s 0 sin({0.75*vref} {-vpk/2} {ftone_khz*1k})
rinp inp_s inp 1k
rinn inn_s inn 1k

xcore vdd 0 inp inn o1p o1n vcm v1p v1n vtp vtn vtune mode rst_n ib0 ib2 ib7 ib8 pb nb vb vz vf pa core
* differential output current: outp -> outn through vsh (the cmfb holds the CM)
vsh o1p o1n 0
* next stage: integrator 2 with its outputs held together
xi2 vdd 0 o1p o1n o2p o2n c2p c2n vtune mode rst_n vcm ib4 pb nb vb vz vf pa integrator2
vsh2 o2p o2n 0
* bias ib9 .. ib11 loaded above

.nodeset v(vtune)=1.0 v(o1p)=0.9 v(o1n)=0.9 v(o2p)=0.9 v(o2n)=0.9
* Convergence of the closed tuning loop (docs/failures.md, tuning loop): the operating point of
* the loop (erramp_n's cascoded output on vtune, the gm_units' divider) is found by source
* stepping only with gmin 1e-10 S (100 pA/V across each junction, against uA currents); at
* the default 1e-12 S Newton, gmin and source stepping all failed and ngspice fell back to a
* transient operating point.
.options gmin=1e-10 reltol=1e-5 abstol=1e-14 vntol=1e-7 method=gear
.control
set num_threads=1
* Operating point, last resort: where Newton, gmin and source stepping fail (the closed tuning
* loop at the slow corners, docs/failures.md), ngspice's transient operating point starts every
* capacitor at 0 V with the supplies on and runs 300 us in 100 ns steps: a power-up, which
* tune_startup settles within 90 us at every corner; its default 10 us stopped mid-start-up.
optran 1 1 1 100n 300u 0
save i(vsh) v(o1p) v(o1n)
let ftone = ftone_khz*1e3
let tper = 1/ftone
let tstop = 3*tper
let tmax = 1.2e-3*tper
let tstep = 0.6e-3*tper
tran $&tstep $&tstop 0 $&tmax
linearize
let cm = (v(o1p)+v(o1n))/2
set wr_singlescale
set wr_vecnames
wrdata hd3.txt i(vsh) cm
* the tone for the post script: one line, time 0 and the frequency in Hz
echo "ftone_hz $&ftone" > hd3_tone.txt
.endc
.end
