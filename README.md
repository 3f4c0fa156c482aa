# Gm-locked second-order continuous-time delta-sigma modulator (SKY130)

A second-order, 1-bit, fully differential continuous-time delta-sigma modulator for the
general-purpose ADC of a SKY130 microcontroller, specified for 64 dB peak SNDR in a 10 kHz
band at a 1.28 MHz clock (slow mode) or a 40 kHz band at 5.12 MHz (fast mode), from -40 to
105 C and 1.62 to 1.98 V (the SNDR rows are judged on a model not built yet). Its two Gm-C integrators are locked by a replica Gm and an error amplifier to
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

From the last whole run, `signoff run signoff/modulator.toml` (signoff 1.6c, 2026-12-23, the
run that `make test` makes; 329 s on this machine). Every figure is on the schematic (the
SPICE netlists of ip/ with junction areas and estimated wire loads; no layout is drawn yet);
the model rows have no figure yet. The verdict is SIGNOFF OPEN: every row not met is in
signoff/pending with its figure and reason.

| row | limit | tt | ss_1v62_m40 | ff_1v98_105 | status |
|---|---|---|---|---|---|
| fu1_drift (tune_temp.fu1_drift_pct), slow / fast | <= 2 % | 1.85 / 1.90 | 6.40 / 6.53 | 2.02 / 2.01 | met at tt; pending at ss, ff |
| fu2_drift (tune_temp.fu2_drift_pct), slow / fast | <= 2 % | 1.84 / 1.90 | 6.26 / 6.39 | 2.03 / 2.04 | met at tt; pending at ss, ff |
| hd3 (gm_hd3.hd3_dbc) | <= -68 dBc | -72.2 | -57.1 | -51.9 | met at tt; pending at ss, ff |
| hd3_stretch | <= -76 dBc | -72.2 | -57.1 | -51.9 | stretch, missed |
| mod_mean (mod_dc.mean, +0.4 FS), slow / fast | 0.37 to 0.43 FS | 0.401 / 0.401 | 0.404 / 0.403 | 0.404 / 0.404 | met |
| mod_mean_tt (mod_dc.mean, -0.7 FS), slow / fast | -0.73 to -0.67 FS | -0.701 / -0.700 | (tt only) | (tt only) | met |
| idd (mod_dc.idd_ua, fast) | <= 250 uA | 198.2 | (tt only) | (tt only) | met |
| loop_pm (tune_loop.pm_deg) | >= 55 deg | 90.0 | 67.9 | 90.3 | met |
| cmfb_pm (cmfb_loop.pm_deg), worst of three loops, slow / fast | >= 55 deg | 66.1 / 73.7 | 69.6 / 78.7 | 67.2 / 71.2 | met |
| dacref_pm (dacref_loop.pm_deg) | >= 55 deg | 80.7 | 82.9 | 79.4 | met |
| bias_start (bias_startup.start_us), ramp 1 / 100 us | <= 20 us | 1.35 / 0 | 1.70 / 0 | 1.04 / 0 | met |
| bias_on (bias_startup.ibias_ua) | >= 1 uA | 2.00 | 1.42 | 2.91 | met |
| mod_mean_mc (5 samples, tt, fast) | 0.37 to 0.43 FS | 0.341 to 0.478, 2 outside | | | pending (mismatch) |
| fu1_drift_mc (5 samples, tt, fast) | <= 2 % | 1.05 to 4.90, 3 outside | | | pending (mismatch) |
| sndr_slow, sndr_fast, fu_agree, dr_slow, dr_fast | model rows | | | | pending: model not built |
| logic_*, flow_* | controller rows | | | | pending: controller not built |

## Commands

Two commands do all the set-up on a fresh machine of this kind:

- `make sim` (defaults `CORNER=tt MODE=slow`): the whole modulator on transistors with a
  +0.4 FS DC input, 160 clocks from a solved operating point; prints the bitstream's
  sinc2-weighted mean. `CORNER` is one of tt, ss_1v62_m40, ff_1v98_105; `MODE` slow or fast.
- `make test`: what CI runs: the project's own tests (tests/*.test), then `signoff run` whole
  on each configuration in signoff/, after printing signoff/pending; fails on SIGNOFF FAIL or
  ERROR.

Also: `make corners` (make sim at every corner in both modes), `make tune-temp` (integrator
unity-gain frequencies over -40 to 105 C, both modes), `make review` (the design-review
benches that no row uses, which signoff run leaves out: capbank, gm_offset, headroom,
quantizer), `make loop-seed` (the loop equations over the Gm/C spread, recorded in
model/runs/loop_seed.txt).

## Tools

- `signoff` is the project's sign-off, a tool this project needs (part of the machine, not of
  this repository); `signoff help` describes it. Its last line is the verdict, and only
  SIGNOFF PASS is signed off; SIGNOFF OPEN means every miss is listed in signoff/pending.
- ngspice 45 with the SKY130 kit under `$PDK_ROOT`, Verilator (the loop equations), tclsh
  with tcllib (measurement scripts and their tests), make. `.ci/run` installs what is missing
  from Debian's packages and checks the rest.

## Layout of the repository

ip/ one block a file (leaf cells and the hierarchy levels integrator1, integrator2, tuning,
dacloop, modulator) · benches/ ngspice decks and their Tcl measurements · model/ loop
equations and recorded runs · signoff/ configuration, the locked limits' copy, pending ·
tests/ tests of the measurements, cases in tests/cases · docs/ design review, design failures,
bench run times.
