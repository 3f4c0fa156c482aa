powerup: the whole modulator and its controller from a supply ramp, no nodeset, clock running
* Bench of `make power-up` (recorded at each corner in docs/runs/powerup.txt; no row of the
* specification uses it, so signoff run leaves it out). It shows the bias, the tuning loop
* (DR-17) and the DAC reference starting together under the controller, and sets the
* controller's hold count: the integrator reset must outlast their settling with margin.
* The supply ramps 0 -> vdd over ramp_us through 1 Ohm with the board's 100 nF; vref (1.2 V,
* 100 Ohm) is up from the start, as the microcontroller's reference would be; the clock runs
* from the start (1 ns edges, 100 Ohm); en and mode_req are tied to the ramping supply (en) or
* to the mode's level through 1 kOhm; the microcontroller's power-on reset arst_n rises 2 us
* after the ramp ends (2 ns edge, 1 kOhm). The controller (rtl/ctrl.sv, synthesized to the
* kit's sky130_fd_sc_hd cells by `make ctrl-spice`, build/ctrl/ctrl.spice) drives the macro's
* mode and rst_n and takes its bitstream. No nodeset and no initial condition: the transient
* starts from the all-zero state (uic).
* The input is +0.4 FS DC (1 kOhm a side). The run lasts until 160 clocks after the
* controller's release of rst_n: hold_clks (the controller's HOLD_CLKS, 768) + about 4 clocks
* of synchronizers + 161 clocks.
* Written: tstart.txt (time, supply, vtune, the DAC reference's copy output, the two lock
* ratios: the columns of tune_startup, read by benches/tune_start.tcl for settle_us) and
* powerup.txt (time, clk, bs, the macro's rst_n: read by benches/sinc2_mean.tcl for the mean
* over clocks 33 to 160 after the release, valid's window). Printed by meas: release_us (rst_n
* crossing vdd/2), valid_us (valid crossing vdd/2), lock errors at the release.
.include ../ip/core.spice
.include ../ip/integrator2.spice
.include ../ip/dacloop.spice
.include ../ip/modulator.spice
.include ../build/ctrl/ctrl.spice

* Conditions (signoff sets them; these defaults serve a hand run)
.param fclk_mhz=5.12 vin_fs=0.4 ramp_us=1 hold_clks=768
.param tclk={1u/fclk_mhz}
.param vfs=0.3
.param mode_v={fclk_mhz < 2 ? vdd : 0}
.param tstop={(ramp_us + 2)*1u + (hold_clks + 4 + 161)*tclk}
.csparam tstop={tstop}
.csparam tclk={tclk}
.csparam vhalf={vdd/2}

* Supply ramp through 1 Ohm with the board's decoupling
vsup vdd_s 0 pwl(0 0 {ramp_us*1u} {vdd})
rsup vdd_s vdd 1
cdec vdd 0 100n
* Reference from the bench (1.2 V), 100 Ohm
vvref vref_s 0 {vref}
rvref vref_s vref 100
* Differential DC input around vcm = 3/4 vref, 1 kOhm per side
vinp inp_s 0 {0.75*vref + vin_fs*vfs/2}
vinn inn_s 0 {0.75*vref - vin_fs*vfs/2}
rinp inp_s inp 1k
rinn inn_s inn 1k
* Clock: 50 % duty, 1 ns edges, 100 Ohm driver, running from t = 0
vclk clk_s 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clk_s clk 100
* The microcontroller's side: en high with the supply, mode_req at the mode, arst_n released
* 2 us after the ramp
ren vdd en 1k
vmq mq_s 0 {mode_v}
rmq mq_s mode_req 1k
varst arst_s 0 pwl(0 0 {(ramp_us + 2)*1u} 0 {(ramp_us + 2)*1u + 2n} {vdd})
rarst arst_s arst_n 1k

* The controller: kit cells from its synthesized netlist; pins clk arst_n en mode_req bs ->
* mode rst_n valid bs_q
xctrl clk arst_n en mode_req bs mode rst_n valid bs_q vdd 0 ctrl
* estimated wire loads between the controller and the macro (a few tens of um each)
cw_mode mode 0 10f
cw_rst rst_n 0 10f
cw_bs bs 0 20f
* bs_q and valid drive the decimator's input: a kit inverter each
xlq bs_q 0 0 vdd vdd bs_qb sky130_fd_sc_hd__inv_1
xlv valid 0 0 vdd vdd valid_b sky130_fd_sc_hd__inv_1

xdut vdd 0 inp inn vref clk mode rst_n bs modulator

.options method=gear reltol=1e-4
* reltol 1e-4 as mod_dc (a flip-flop glitch at 1e-3)
.control
set num_threads=1
save v(vdd) v(clk) v(bs) v(rst_n) v(valid) v(xdut.vtune) v(xdut.xdref.m1c) v(xdut.xdref.m2c)
+ v(xdut.xcore.m1) v(xdut.xcore.m2) v(xdut.vtp) v(xdut.vtn) v(xdut.vdp) v(xdut.vdn)
let tmax = tclk/40
tran $&tmax $&tstop 0 $&tmax uic
let vdref = v(xdut.xdref.m1c) - v(xdut.xdref.m2c)
let tlock = (v(xdut.xcore.m1) - v(xdut.xcore.m2))/(v(xdut.vtp) - v(xdut.vtn))
let dlock = vdref/(v(xdut.vdp) - v(xdut.vdn))
set wr_singlescale
set wr_vecnames
wrdata tstart.txt v(vdd) v(xdut.vtune) vdref tlock dlock
unset wr_vecnames
wrdata powerup.txt v(clk) v(bs) v(rst_n)
meas tran release_s when v(rst_n)=$&vhalf rise=1
meas tran valid_s when v(valid)=$&vhalf rise=1
let release_us = release_s*1e6
let valid_us = valid_s*1e6
let tlock_err_pct = 100*(tlock - 1)
let dlock_err_pct = 100*(dlock - 1)
meas tran lock_err_release_pct find tlock_err_pct at=release_s
meas tran dref_err_release_pct find dlock_err_pct at=release_s
print release_us valid_us
.endc
.end
