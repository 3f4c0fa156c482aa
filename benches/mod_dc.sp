mod_dc: whole modulator on transistors, DC input, sinc2-weighted bitstream mean
* Rows mod_mean (+0.4 FS, every corner, both modes), mod_mean_tt (-0.7 FS, tt, both modes),
* mod_mean_mc (+0.4 FS, fast, mismatch samples) and idd (fast, tt).
* The run starts from an operating point solved by op with rst_n low (integrators shorted,
* flip-flop cleared; bias, tuning loop and DAC reference solved, helped by nodesets) and checked
* for lock before the transient (below). Gmin stepping completes at tt and ff_1v98_105, and at
* ss_1v62_m40 with the tuning start-up's attempt 2 (signoff sim, 2026-12-23); with attempt 1 it
* failed at ss_1v62_m40, where the point came from ngspice's transient operating point, kept
* below as a last resort (300 us from every capacitor at 0 V; the bench then still checks the
* lock before the clocks run). rst_n rises a quarter clock before the first rising clock edge;
* clock k is the k-th rising edge after it; 160 clocks run. benches/sinc2_mean.tcl (the post
* script) reads clk, bs and rst_n from mod_dc.txt and prints `mean`.
.include ../ip/core.spice
.include ../ip/integrator2.spice
.include ../ip/dacloop.spice
.include ../ip/modulator.spice

* Conditions (signoff sets them; these defaults serve a hand run)
.param fclk_mhz=5.12 vin_fs=0.4
.param tclk={1u/fclk_mhz}
.param vfs=0.3
.param mode_v={fclk_mhz < 2 ? vdd : 0}

* Supply through a 1 ohm source impedance with the board's 100 nF decoupling; vsup's current is idd.
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1
cdec vdd 0 100n
* Reference from the bench (1.2 V), 100 ohm source impedance.
vvref vref_s 0 {vref}
rvref vref_s vref 100
* Differential DC input around vcm = 3/4 vref, 1 kohm per side (a driver's output impedance).
vinp inp_s 0 {0.75*vref + vin_fs*vfs/2}
vinn inn_s 0 {0.75*vref - vin_fs*vfs/2}
rinp inp_s inp 1k
rinn inn_s inn 1k
* Clock: 50 % duty, 1 ns edges, first rising edge at half a period, 100 ohm driver impedance.
vclk clk_s 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clk_s clk 100
* Mode (1 slow, 0 fast) and reset, through 1 kohm; rst_n rises at a quarter period, 2 ns edge.
vmode mode_s 0 {mode_v}
rmode mode_s mode 1k
vrst rst_s 0 pwl(0 0 {tclk/4} 0 {tclk/4+2n} {vdd})
rrst rst_s rst_n 1k

xdut vdd 0 inp inn vref clk mode rst_n bs modulator

* bs drives the next stage: a kit inverter (the decimator's input) and 20 fF of wire.
xload bs 0 0 vdd vdd bs_b sky130_fd_sc_hd__inv_1
cw_bs bs 0 20f

.nodeset v(xdut.vtune)=0.9 v(xdut.vcm)=0.9 v(xdut.o1p)=0.9 v(xdut.o1n)=0.9 v(xdut.o2p)=0.9 v(xdut.o2n)=0.9

* Convergence of the closed tuning loop (docs/failures.md, tuning loop): the operating point of
* the loop (erramp_n's cascoded output on vtune, the gm_units' divider) is found by source
* stepping only with gmin 1e-10 S (100 pA/V across each junction, against uA currents); at
* the default 1e-12 S Newton, gmin and source stepping all failed and ngspice fell back to a
* transient operating point.
.options gmin=1e-10 method=gear reltol=1e-4
* reltol 1e-4: at the default 1e-3 the kit flip-flop's output flipped at a rising clock edge
* with its D input steady (one step across the edge, slow mode), a glitch of the simulation
* time step, stop, largest step and the measured window (clocks 33 to 160) for .control
.param tstep={tclk/200} tstop={160.3*tclk} tmax={tclk/40} tm0={32.5*tclk} tm1={159.5*tclk}
.csparam tstep={tstep} tstop={tstop} tmax={tmax} tm0={tm0} tm1={tm1}

.control
set num_threads=1
* Operating point, last resort: where Newton, gmin and source stepping fail (the closed tuning
* loop at the slow corners, docs/failures.md), ngspice's transient operating point starts every
* capacitor at 0 V with the supplies on and runs 300 us in 100 ns steps: a power-up, which
* tune_startup settles within 90 us at every corner; its default 10 us stopped mid-start-up.
optran 1 1 1 100n 300u 0
set wr_singlescale
* The operating point with rst_n low, solved before the run: the tuning loop and the DAC
* reference in lock: the bridge output within 5 % of its target (printed as lock_err_pct and
* dref_err_pct; 0.5 % at most at the corners and crossings without mismatch, docs/runs/
* crossings.txt, and 1.2 % and 0.9 % 1 sigma with mismatch, tune_loop and dacref_loop samples,
* so 5 % is about four sigma: a point further off is a loop not in lock),
* the integrator outputs at vcm. A point that is not solved stops the run here: mod_dc.txt is
* not written and the post script fails.
op
let lock_err_pct = 100*((v(xdut.xcore.m1)-v(xdut.xcore.m2))/(v(xdut.vtp)-v(xdut.vtn)) - 1)
let dref_err_pct = 100*((v(xdut.xdref.m1c)-v(xdut.xdref.m2c))/(v(xdut.vdp)-v(xdut.vdn)) - 1)
let vcm_op_v = v(xdut.vcm)
let vtune_op_v = v(xdut.vtune)
let o1_op_mv = 1000*(v(xdut.o1p)-v(xdut.o1n))
let o1cm_op_v = (v(xdut.o1p)+v(xdut.o1n))/2
let o2cm_op_v = (v(xdut.o2p)+v(xdut.o2n))/2
let idd_op_ua = -1e6*i(vsup)
print lock_err_pct dref_err_pct vcm_op_v vtune_op_v o1_op_mv o1cm_op_v o2cm_op_v idd_op_ua
if abs(lock_err_pct) > 5 or abs(dref_err_pct) > 5 or abs(o1cm_op_v - vcm_op_v) > 0.05 or abs(o2cm_op_v - vcm_op_v) > 0.05
  echo "mod_dc: the operating point is not solved (loops unlocked or outputs off their common mode)"
  quit 1
end
save v(clk) v(bs) v(rst_n) i(vsup) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)
tran $&tstep $&tstop 0 $&tmax
wrdata mod_dc.txt v(clk) v(bs) v(rst_n)
meas tran idd_avg avg i(vsup) from=$&tm0 to=$&tm1
let o1d = v(xdut.o1p) - v(xdut.o1n)
let o2d = v(xdut.o2p) - v(xdut.o2n)
meas tran o1_max max o1d from=$&tm0 to=$&tm1
meas tran o1_min min o1d from=$&tm0 to=$&tm1
meas tran o2_max max o2d from=$&tm0 to=$&tm1
meas tran o2_min min o2d from=$&tm0 to=$&tm1
let idd_ua = -idd_avg*1e6
* peak differential swing of each integrator over the measured clocks (DR-2): max(|max|, |min|)
let int1_peak_v = (abs(o1_max) + abs(o1_min) + abs(abs(o1_max) - abs(o1_min)))/2
let int2_peak_v = (abs(o2_max) + abs(o2_min) + abs(abs(o2_max) - abs(o2_min)))/2
print idd_ua int1_peak_v int2_peak_v
.endc
.end
