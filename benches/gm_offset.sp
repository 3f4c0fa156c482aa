gm_offset: untrimmed input-referred offset of the first Gm (DR-6)
* Integrator 1 (in ip/core.spice: two gm_unit, cmfb, capbank_c1), its inputs both at
* 0.75*vref = 0.9 V through 1 kOhm a side; a 0 V source between outp and outn (vsh) carries
* the differential output current, the cmfb sets the output common mode (as gm_hd3). Load:
* integrator 2's gm_unit inputs, its own outputs held together by a second 0 V source.
* vtune: the tuning loop closed (in ip/core.spice), fed by the reference ladder from vref.
* Three operating points: differential input 0, +10 mV and -10 mV (+-5 mV a side).
*   gm1_us        = (i(vsh)(+10 mV) - i(vsh)(-10 mV)) / 20 mV, in uS (20 uS by design)
*   gm1_offset_mv = i(vsh)(0) / Gm1, in mV: the output current at zero input, referred to
*                   the input (the differential input that would make it)
* At tt without mismatch the offset is ~0; the figure is for mismatch samples (--samples).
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
save i(vsh) v(o1p) v(o1n) v(vtune)
op
let i0 = i(vsh)
set i0v = $&i0
alter vdp dc = 0.005
alter vdn dc = -0.005
op
let ip = i(vsh)
set ipv = $&ip
alter vdp dc = -0.005
alter vdn dc = 0.005
op
let in = i(vsh)
let gm1_us = 1e6*($ipv - in)/0.02
* offset rounded to 1 uV: the mismatch-free run prints 0, not a residue of 1e-9 mV
let gm1_offset_mv = floor(1e6*$i0v/(($ipv - in)/0.02) + 0.5)/1e3
print gm1_us gm1_offset_mv
.endc
.end
