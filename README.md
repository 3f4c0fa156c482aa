# Gm-locked second-order continuous-time delta-sigma modulator (SKY130)

A second-order, 1-bit, fully differential continuous-time delta-sigma modulator for the
general-purpose ADC of a SKY130 microcontroller, specified for 64 dB peak SNDR in a 10 kHz
band at a 1.28 MHz clock (slow mode) or a 40 kHz band at 5.12 MHz (fast mode), from -40 to
105 C and 1.62 to 1.98 V (the SNDR rows are judged on its real-number model, whose
parameters come from block runs at each corner). Its two Gm-C integrators are locked by a replica Gm and an error amplifier to
the reciprocal of a bridge of res_high_po and res_generic_po arms, whose synthesized
temperature coefficient holds Gm/C flat; the DAC's full scale is set across a copy of the same
bridge, so it tracks Gm. A resonator places the noise-transfer zeros, and a second DAC current
through integrator 2's zero resistor compensates the half clock of loop delay. Every block is
a hand-written SPICE subcircuit on the kit's devices (ip/), judged by `signoff` in CI.

## Block diagram

```
 vref 1.2 V ─► refladder ─► vcm 0.9 V, v1 (0.2 V), vt (0.1 V), vd (0.2 V)
 vdd ─► bias (beta multiplier, start-up) ─► 2 uA sinks (eleven in use), 0.3 V degeneration

 tuning:   v1 ─► replica (2 x gm_unit + cmfb) ─► bridge ─► m1 - m2 ─► erramp_n (against vt) ─► vtune
 dacloop:  vd ─► erramp_p ─► dacref (8 units) ─► bridge copy; RC-filtered gates pg pc ng nc ─► dac
                                                     vtune ─► every gm_unit

 inp/inn ─► integrator1 ──o1──► integrator2 ──o2──► comparator ──q──► kit flip-flop ──► bs
 (vcm)      2 x gm_unit         gm_unit, cmfb,       StrongARM +       dfrtn_1 (clk↓)
            cmfb, C1 bank       Rz + C2 bank ─c2┐    SR latch (clk↑)       │ kit inverters
               ▲    ▲                ▲          │                          ▼
               │    └─ resonator ◄───┼──────────┘ (-gr·v(C2))             d, db
               └──────── Idac1 ◄─────┴─ Idac2 ◄──── dac ◄──────────────────┘
 mode ─► C1 and C2 banks (x4 in slow mode)      rst_n ─► integrator reset, flip-flop clear
```

## Results

The verdict of `make test` on a fresh clone (`bash .ci/run`, 2026-12-24, 21 min 2 s of wall
time, 146 CPU-minutes) is SIGNOFF PASS for each configuration (signoff/modulator.toml,
signoff/crossings.toml, signoff/core.toml): every locked row is met and the four planted faults
are caught. That run's notes say that gm_hd3 and cmfb_loop took an operating point at some
corner from ngspice's transient fallback (a node may be unsettled there; traced at
ss_1v62_m40, docs/failures.md). signoff/pending lists the project's own open items (the
power-up runs on the final circuit, the first Gm's HD3 at the slow tone, the replica's
matching, the bridge's span, the modulator on the extracted core, and finds in files this
project cannot edit), each with its figure, reason and recorded attempts.

Figures in the table are from that whole run (report.json and spec/values.csv of each
configuration): schematic unless marked extracted (signoff/core.toml, the drawn core) or model
(the real-number model, its parameters from schematic block runs at the same corner). Records
outside CI are named where quoted.

| row | limit | tt | ss_1v62_m40 | ff_1v98_105 | status |
|---|---|---|---|---|---|
| hd3 (gm_hd3.hd3_dbc) | <= -68 dBc | -79.14 | -72.48 | -68.76 | met |
| hd3_stretch | <= -76 dBc | -79.14 | -72.48 | -68.76 | stretch, missed at ss and ff |
| mod_mean (+0.4 FS), slow / fast | 0.37 to 0.43 FS | 0.4010 / 0.4000 | 0.4029 / 0.4024 | 0.4024 / 0.4019 | met |
| mod_mean_tt (-0.7 FS), slow / fast | -0.73 to -0.67 FS | -0.7000 / -0.7000 | | | met |
| idd (fast) | <= 250 uA | 234.4 | | | met (the row binds tt; 184 to 255 uA at the crossings before the DAC reference's noise change, about 20 uA more now; make crossings not rerun) |
| mod_mean_mc (5 samples, fast, tt) | 0.37 to 0.43 FS | 0.392 to 0.405 | | | met; 30 samples 0.378 to 0.416 before the DAC reference's noise change (make mismatch-record, docs/runs/mismatch30.txt) |
| fu1_drift_mc (5 samples, fast, tt) | <= 2 % | 0.877 to 1.306 | | | met; 30 samples 0.77 to 1.44 % |
| fu1_drift, slow / fast | <= 2 % | 0.941 / 0.940 | 0.944 / 1.093 | 0.826 / 0.841 | met |
| fu2_drift, slow / fast | <= 2 % | 0.932 / 0.930 | 0.955 / 1.096 | 0.816 / 0.829 | met |
| fu1_drift_core (extracted), slow / fast | <= 2 % | 0.923 / 0.903 | 0.967 / 1.133 | 0.808 / 0.798 | met |
| loop_pm | >= 55 deg | 59.93 | 58.62 | 61.27 | met |
| cmfb_pm, worst of three loops, slow / fast | >= 55 deg | 67.17 / 73.28 | 69.66 / 70.78 | 65.89 / 73.02 | met (double injection) |
| dacref_pm | >= 55 deg | 64.15 | 66.21 | 63.34 | met |
| bias_start, ramp 1 / 100 us | <= 20 us | 1.35 / 0 | 1.70 / 0 | 1.04 / 0 | met |
| tune_startup (own row), ramp 1 / 100 us | <= 50 us | 25.6 / 7.4 | 38.5 / 25.9 | 22.3 / 10.3 | met (crossings: at most 45.6 us, ss_1v98_m40) |
| headroom (own row) | >= 50 mV | | +111.4 | +73.2 at ff_1v62_105 (crossings) | met (the row binds ss_1v62_m40 here, ff_1v62_105 in crossings) |
| logic_bench, logic_checks, logic_reset | 0, >= 100, 0 | 0, 248, 0 | | | met (RTL around the real-number model) |
| flow_route, flow_setup, flow_hold, flow_derate | 0, >= 0, >= 0, >= 5 % | 0, 56.92 ns, 0.12 ns, 5 % | | | met (slow and fast Liberty in one run) |
| sndr_slow / sndr_fast (model) | >= 64 dB | 71.55 / 70.59 | 69.71 / 68.63 | 69.70 / 70.07 | met |
| fu_agree (model against transistors) | <= 3 % | 1.03 | 0.96 | 1.13 | met |
| dr_slow / dr_fast (model, stretch) | >= 78 dB | 68.91 / 68.30 | 63.53 / 64.76 | 75.48 / 74.45 | stretch, missed (noise estimate and small-signal tones) |
| core DRC / LVS | zero / match | DRC clean; LVS match (688 devices, 24 ports) | | | met; planted layout fault caught by LVS |
| core area | reported | 1,144,765 um2 (1366.4 x 837.8 um), wiring 24.6 pF (extracted) | | | |

Crossings (signoff/crossings.toml and `make crossings`, docs/runs/crossings.txt, schematic):
at ff_1v62_105, ss_1v62_m40_rlow, ff_1v98_105_rhigh and ss_1v98_m40 every bench meets its
limit: hd3 -69.3 to -74.1 dBc, fu1 drift 0.73 to 1.37 %, headroom +73.2 to +112.2 mV,
tune_startup at most 45.6 us (ss_1v98_m40, 1 us ramp; whole run), loop phase margin and the
mod_dc mean (0.401 to 0.404 FS in both modes; make crossings, before the DAC reference's
noise change).

Planted faults: the bridge's arm-1 R1 in res_high_po (caught by fu1_drift: 3.75 % at tt), the
bridge taps swapped at erramp_n in layout/core.tcl (caught by LVS), valid one clock early in
rtl/ctrl.sv (caught by logic_bench: 68 failures), Idac2's devices sized for twice the current
(caught by sndr_fast on the model: 61.3 dB at tt).

docs/review.md holds DR-1 to DR-19 with their runs and the full-scale error chain.

## Commands

Two commands do all the set-up on a fresh machine of this kind:

- `make sim` (defaults `CORNER=tt MODE=slow`): the whole modulator on transistors with a
  +0.4 FS DC input, 160 clocks from a solved operating point; prints the bitstream's
  sinc2-weighted mean. `CORNER` is one of tt, ss_1v62_m40, ff_1v98_105; `MODE` slow or fast.
- `make test`: what CI runs: the project's own tests (tests/*.test), then, after printing
  signoff/pending and drawing the core (`make layout-draw`), `signoff run` whole on each
  configuration in signoff/ side by side (modulator, crossings, core); fails on SIGNOFF FAIL or
  ERROR. Only SIGNOFF PASS is signed off.

The controller (rtl/ctrl.sv, docs/controller.md): `make logic-bench` (its self-checking bench
around the model's interface, Verilator), `make reset-test` (unknown outputs after reset,
Icarus), `make flow` (the stock OpenROAD flow on sky130hd into build/flow, then its figures);
signoff runs the first two as the command bench logic (`make logic`) and the third as flow.

- `make sndr MODE=fast|slow [CORNER=tt]`: the real-number model (model/modulator.sv) in
  Verilator with its parameters from block runs at that corner (the bench `model` through
  `signoff sim`, about 2 to 4 CPU-minutes); prints SNDR at -3 dBFS and dynamic range (model).

Also: `make corners` (make sim at every corner in both modes), `make tune-temp` (integrator
unity-gain frequencies over -40 to 105 C, both modes), `make review` (the design-review
benches that no row uses, which signoff run leaves out: capbank, gm_offset, quantizer,
fs_chain, bridge_temp), `make layout` (draws the core from layout/core.tcl with Magic and
checks DRC, LVS and extraction through signoff; docs/layout.md), `make crossings` and
`make mismatch-record` (recorded runs outside CI, docs/runs/), `make loop-seed` (the loop equations over the Gm/C spread, recorded in
model/runs/loop_seed.txt).

## Tools

- `signoff` is the project's sign-off, a tool this project needs (part of the machine, not of
  this repository); `signoff help` describes it. Its last line is the verdict, and only
  SIGNOFF PASS is signed off; SIGNOFF OPEN means every miss is listed in signoff/pending.
- ngspice 45 with the SKY130 kit under `$PDK_ROOT`, Verilator (the real-number model, the loop equations and the
  controller's bench), Icarus Verilog (the controller's reset test), OpenROAD and Yosys with the
  stock OpenROAD flow in `$FLOW_HOME` (the controller's flow), tclsh with tcllib (measurement
  scripts and their tests), make. `.ci/run` installs what is missing
  from Debian's packages and checks the rest.

## Layout of the repository

ip/ one block a file (leaf cells and the hierarchy levels core, integrator2,
dacloop, modulator) · benches/ ngspice decks and their Tcl measurements · model/ the
real-number model, its bench, the loop equations and recorded runs · signoff/ configuration, the locked limits' copy, pending ·
layout/ the core's Magic Tcl script and its PNG · rtl/ the controller · tb/ its bench, reset
test and the bench stand-in of the model's interface · flow/ its OpenROAD configuration,
constraints and report scripts · tests/ tests of the measurements, cases in tests/cases,
planted faults in tests/faults · docs/ design review, design failures, bench run
times, layout, bridge and controller notes, the model (docs/model.md) and the noise estimates
(docs/noise.md).
