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

The last whole run (`bash .ci/run` on a fresh clone of commit 460cd70, 2026-12-24, about 46
minutes of wall time on a machine shared with three other simulations) did not sign off:
signoff/modulator.toml and signoff/core.toml ended SIGNOFF FAIL because two mod_dc runs (tt,
slow mode, +0.4 FS) and the extracted core's tune_temp runs gave no value within signoff's
30-minute time-out; every row that gave a value met its limit; signoff/crossings.toml ended
SIGNOFF OPEN (its two SNDR rows at the crossings are pending). The configurations now set
patience = 2 (longer time-outs, no limit changed); no whole run has been made since. Only
SIGNOFF PASS is signed off. signoff/pending lists the open items, each with its figure,
reason and recorded attempts.

Figures in the table are from that run (spec/values.csv of each configuration): schematic
unless marked extracted or model (the real-number model, its parameters from schematic block
runs at the same corner). Rows the run did not measure are marked; records outside CI are
named where quoted.

| row | limit | tt | ss_1v62_m40 | ff_1v98_105 | status |
|---|---|---|---|---|---|
| hd3 (gm_hd3.hd3_dbc, 12 kHz) | <= -68 dBc | -83.65 | -70.97 | -72.16 | met |
| hd3_3k / hd3_0k5 (own rows) | <= -68 dBc | -80.78 / -80.33 | -74.90 / -75.22 | -70.59 / -70.47 | met |
| hd3_stretch | <= -76 dBc | -83.65 | -70.97 | -72.16 | stretch, missed at ss and ff |
| mod_mean (+0.4 FS), slow / fast | 0.37 to 0.43 FS | | | | not judged in that run: 2 of its 6 runs (tt slow among them) timed out, and the row's other values were not kept |
| mod_mean_tt (-0.7 FS), slow / fast | -0.73 to -0.67 FS | -0.7000 / -0.7000 | | | met |
| idd (fast) | <= 250 uA | 234.44 | | | met (each block's current in docs/power.md) |
| mod_mean_mc (5 samples, fast, tt) | 0.37 to 0.43 FS | 0.392 to 0.412 | | | met |
| loop_pm | >= 55 deg | 60.06 | 58.94 | 61.73 | met |
| dacref_pm | >= 55 deg | 63.21 | 65.41 | 63.48 | met |
| tune_startup (own row), ramp 1 / 100 us | <= 50 us | 29.78 / 10.12 | 47.15 / 34.59 | 20.12 / 10.40 | met (crossings: at most 45.51 us) |
| headroom (own row, every block) | >= 50 mV | | +60.9 | +59.7 at ff_1v62_105 (crossings) | met |
| sndr_slow / sndr_fast (model, worst of five tones) | >= 64 dB | 70.60 / 66.95 | 66.85 / 65.00 | 66.12 / 64.33 | met |
| sndr at the crossings (model, own rows) | >= 64 dB | | | | missed at ff_1v98_105_rhigh slow (62.69) and ss_1v62_m40_rlow fast (61.72); pending |
| fu_agree (model against the schematic core) | <= 3 % | 1.07 | 0.98 | 1.23 | met against the schematic core; failing against the drawn core, whose fu1 is about 8 % lower (pending, drawn-core-modulator) |
| fu1_drift_core (extracted) | <= 2 % | no value (time-out) | | | open in that run; 0.95 to 1.12 % in `signoff run signoff/core.toml` alone (same layout, 2026-12-24) |
| core DRC / LVS | zero / match | DRC clean; LVS match (692 devices, 24 ports) | | | met; planted layout fault caught by LVS |
| core area | reported | 1,148,711 um2, wiring 25.2 pF (extracted) | | | |

The other rows of that run (fu1/fu2 drift, cmfb_pm, bias_start, fu1_drift_mc, the logic and
flow rows; 26 of the modulator configuration's 27 spec items) met their limits; their figures are in the run's values.csv, not copied here.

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
