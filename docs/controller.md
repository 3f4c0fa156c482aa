# Controller

rtl/ctrl.sv is the small digital block beside the analog macro: it synchronizes the enable
and the mode request to the modulator clock, holds the integrators in reset after power-up,
enable and every mode change, applies the mode while they are held, and marks the bitstream
valid 32 clocks after their release. Synthesisable SystemVerilog; every output is a flip-flop
and there is no latch (Yosys maps 20 flip-flops and no latch).

## Pins

| pin | dir | meaning |
|---|---|---|
| clk | in | modulator clock, 1.28 MHz (slow mode) or 5.12 MHz (fast mode) |
| arst_n | in | power-on / system reset: asserts asynchronously, released through a two-flop synchronizer |
| en | in | enable, asynchronous to clk: two-flop synchronizer |
| mode_req | in | requested mode, asynchronous to clk: two-flop synchronizer; 1 slow, 0 fast |
| bs | in | the macro's bitstream (retimed by its flip-flop at clk falling) |
| mode | out | to the macro's mode pin; changes only while rst_n is low |
| rst_n | out | to the macro's integrator reset: low shorts the integrators and clears its flip-flop |
| valid | out | the bitstream is usable |
| bs_q | out | bs registered at clk rising, 0 while valid is low, aligned with valid |

Parameters: HOLD_CLKS (768), VALID_CLKS (32), MODE_RESET (1, the mode under arst_n).

## Timing rule

Counted in rising clk edges as the logic sees its synchronized inputs:

- After arst_n, and while en is low, rst_n and valid are low and mode follows mode_req.
- The edge at which the synchronized en is first high starts a hold: rst_n rises HOLD_CLKS
  edges later.
- A mode request during the hold is applied to mode at once and starts the hold again. After
  the release, a mode request drops rst_n and valid at the edge that sees it; mode takes the
  new value one edge later, with rst_n already low, and the hold starts from that edge.
- valid rises at the 32nd edge after the edge at which rst_n rose; it falls at the edge that
  sees en low or a new mode, and at once (without a clock edge) on arst_n.

At the pins, for an input that changes between edges m and m+1: en rising starts the hold at
edge m+3 (rst_n rises at m+3+HOLD_CLKS); en falling drops rst_n and valid at m+3; a mode
request in the hold changes mode at m+3; one while released drops rst_n and valid at m+3 and
changes mode at m+4; arst_n released with en high starts the hold at m+5.

**Hold count.** HOLD_CLKS = 768 clocks (150 us at 5.12 MHz, 600 us at 1.28 MHz), taken from
the power-up runs of the whole modulator with this controller as kit cells and the clock
running (`make power-up`, docs/runs/powerup.txt, schematic): bias, vtune and the DAC
reference settle within 1 % at 39.3 us (fast) and 39.7 us (slow) at ss_1v62_m40, the slowest
locked corner, 28.0 / 29.2 us at tt and 22.3 us at ff_1v98_105 (fast); the hold is 3.8 times
the slowest. Once valid rises the bitstream mean over valid's first 128 clocks is 0.4005 to
0.4019 FS for +0.4 FS. These runs are of the circuit before the DAC reference's noise change
and bridge-span attempt 2; on the final circuit tune_startup (the loops without the
controller) gives at most 46.2 us (crossing ss_1v98_m40), a third of the hold (pending row
power-up).

## Bench (make logic-bench) and reset test (make reset-test)

tb/ctrl_tb.sv (Verilator --binary --timing, one thread, seed 20261223) runs the controller
around the model's interface, `modulator_model (clk, mode, rst_n, vin_fs, bs)`. Until
model/modulator.sv exists the Makefile takes tb/modulator_standin.sv, a bench stand-in for that
interface (a first-order 1-bit loop in real arithmetic, reset while rst_n is low), not the
modulator's model; the Makefile switches to model/modulator.sv as soon as the file is there.
The system clock follows the requested mode (781.25 ns slow, 195.3125 ns fast). en, mode_req
and arst_n change at random phases against clk: a power-up, then 40 random disturbances while
valid (mode changes, disables with a new DC input and a mode change while disabled, arst_n
pulses, en and mode_req glitches that an edge sees or misses), with mode requests during the
hold and during the 32-clock wait. Two scoreboards of its own judge it:

- a reference of the timing rule in absolute edge numbers (the edge that started the hold,
  the edge of the release), compared with rst_n, valid, mode and bs_q after every edge
  (`clock_compares`), with valid never high while rst_n is low;
- scenario checks (`checks`): the pin-to-pin latencies above with the hold and the 32 clocks
  counted exactly, outputs cleared within 1 ns of each arst_n assertion, rst_n and valid low
  after power-up while en is low, coverage of every kind of disturbance, and the mean of bs_q
  over 1024 valid clocks within 0.03 FS of vin_fs (the specification's DC-mean bound).

tb/ctrl_reset_tb.sv (Icarus, iverilog -g2012) starts with clk, en, mode_req and bs unknown,
asserts arst_n at 1 ns, releases it with random known inputs, asserts it again midway with the
inputs unknown, and samples every output after each clock edge from the third edge on; a
sample with an output x or z counts.

Figures: `make -s logic` (the command of bench logic, 2026-12-23) around the real-number
model (model/modulator.sv with the loop's design values, tests/cases/model_params_design.txt,
passed as +params): failures = 0, checks = 248, clock_compares = 78515, the same as around the
stand-in (the model flags 24 half clocks over its swing limits at the bench's DC inputs of up
to 0.7 FS). Around the stand-in, before the model landed: failures = 0, checks = 248,
clock_compares = 78515; reset test reset_unknowns = 0 of 5996 samples (1372 with valid high).
Rows logic_bench, logic_checks and logic_reset are met.

Planted fault: tests/faults/ctrl_valid_early.patch (valid one clock early), the [[fault]] of
row logic_bench. Applied by hand to a copy of the project and run with the same `signoff sim`:
failures = 68, row logic_bench missed. (`signoff run --only faults` was not run: it also
reruns the circuit fault's long tune_temp runs.) Eight other mutations of ctrl.sv, each built
with this bench outside the project (hold one clock long, mode applied at the edge that drops
rst_n, one synchronizer flop for en, for mode_req or for the reset, valid not dropped on a mode
change, bs_q gated by the old valid, no hold restart on a mode request), gave between 6 and
20,846 failures each.

## Flow (make flow)

flow/config.mk, flow/constraint.sdc and flow/corners.tcl take rtl/ctrl.sv through the stock
OpenROAD flow in $FLOW_HOME, platform sky130hd, in build/flow, one thread: CORNERS = slow fast
(sky130_fd_sc_hd ss_n40C_1v60 and ff_100C_1v95 Liberty, for the corners ss_1v62_m40 and
ff_1v98_105), HOLD_SLACK_MARGIN = 0.1 ns, synthesis on the typical library. The SDC: clock
195 ns (5.12 MHz rounded down), uncertainty 1.0 ns setup and 0.1 ns hold,
`set_timing_derate -late 1.05` and `-early 0.95`, input and output delays of 0.2 of the period
(bs against clk falling, as the macro's flip-flop launches it), en, mode_req and arst_n
false-pathed into their synchronizers, 50 fF output loads, inv_2 input drivers. Pins stand on
the top and bottom edges. flow/corners.tcl, run in the flow's final report step after
extraction, writes each corner's worst setup and hold slack (recovery and removal included)
and measures the derate in use on the worst reg-to-reg path (arrival with the SDC's derate
over arrival without); flow/figures.tcl reads that report, the router's DRC report and its
log (antenna check, completion) and fails on a missing or garbled one (tests/flow_figures.test).

Figures: `signoff sim signoff/modulator.toml flow --corner tt` (command `make -s flow`,
2026-12-23; routed layout, OpenRCX extraction; about 70 s):

| figure | slow | fast | row |
|---|---|---|---|
| setup slack | 56.921 ns | 57.412 ns | flow_setup: worst 56.921 ns, met |
| hold slack | 0.572 ns | 0.120 ns | flow_hold: worst 0.120 ns, met |
| route violations (router DRC + antenna nets) | 0 | | flow_route, met |
| derate | 5.00 % (late 2.751313 / 2.620299 ns, early 0.879522 / 0.925813 ns) | | flow_derate, met |

The worst setup path is bs (0.2 of a period after clk falling) into bs_q. 409 cells with fill
and taps, 20 flip-flops; 1,099 um2 of cells in a 56.8 x 56.8 um die (39 % of the core).
The route is judged by the router's own DRC and antenna check; no Magic or KLayout DRC or LVS
runs on this layout.

## Open

- The power-up runs on the final circuit, ff_1v98_105 in slow mode and the crossings (pending row
  power-up).
- The bench runs around the real-number model with the loop's design values, not a corner's
  parameters.
