# Datasheet: Gm-locked second-order continuous-time delta-sigma modulator (SKY130)

A second-order, 1-bit, fully differential continuous-time delta-sigma modulator for the
general-purpose ADC of a SKY130 microcontroller. Two Gm-C integrators (cap_mim_m3_1
capacitors) set the loop filter; their Gm is locked by a replica Gm and an error amplifier to
the reciprocal of a bridge of res_high_po and res_generic_po arms whose temperature
coefficient holds Gm/C flat from -40 to 105 C. The DAC's full scale is set across a copy of
the bridge, so it tracks Gm. A small controller (rtl/ctrl.sv, kit standard cells) sequences
reset, mode and the bitstream's valid flag. The decimator is not part of the IP.

Every figure below names where it comes from: **model** (the real-number SystemVerilog model,
model/modulator.sv, its parameters from block runs at the same corner), **schematic** (ngspice
on the hand-written netlists with junction areas and estimated wire loads), or **extracted**
(the drawn core, capacitance extraction by Magic). The drawn core's schematic carries no
wiring. Its layout adds 1.2 to 1.4 pF on each of o1p and o1n, so integrator 1's fu on the
drawn core is about 8 % below the schematic and model figures (about 6 % in the slow mode).
Every figure marked schematic runs the core without that wiring. Runs are `signoff sim` (one
bench at one corner) or `signoff run` (a whole configuration), signoff 1.6c, 2026-12-23 and
24, unless named otherwise. Rows not met stand in signoff/pending.

## Pins

Analog macro (ip/modulator.spice):

| pin | type | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog in | differential input around vcm = 0.9 V (3/4 vref); full scale 0.6 Vpp differential (0.3 V peak) |
| vref | analog in | 1.2 V reference from the microcontroller (gates only: divided by the ladder) |
| clk | digital in | 1.28 MHz (slow mode) or 5.12 MHz (fast mode), 45 to 55 % duty, edge jitter as under Operating conditions |
| mode | digital in | 1 slow (every integrating capacitor four times larger), 0 fast; from the controller |
| rst_n | digital in | low: integrators shorted, bitstream flip-flop cleared; from the controller |
| bs | digital out | bitstream, 1 = +full scale, changes on clk falling (half a clock of loop delay) |

Controller (rtl/ctrl.sv, docs/controller.md): clk, arst_n (power-on reset), en, mode_req,
bs in; mode, rst_n (to the macro), valid, bs_q (bs registered, 0 while valid is low) out.
After power-up, enable or a mode change the controller holds rst_n low for HOLD_CLKS clocks,
then raises valid 32 clocks after the release.

## Operating conditions

| condition | min | typ | max |
|---|---|---|---|
| supply vdd | 1.62 V | 1.8 V | 1.98 V |
| temperature | -40 C | 27 C | 105 C |
| vref | | 1.2 V | |
| input common mode | | 0.9 V (set by the driver; the bench drives through 1 kOhm a side) | |
| clock duty cycle (high time) | 45 % | 50 % | 55 % |
| clock edge jitter, rms, at clk falling | | | 0.1 ns (fast mode), 0.2 ns (slow mode) |

The clock's high time is the loop's half clock of delay (the comparator decides at clk rising,
the DAC's flip-flop switches at clk falling), and the DAC's edges carry the clock's jitter into
integrator 1. Model runs at ff_1v98_105, -3 dBFS at bin 79 of 2^15 (the model bench's
parameters on commit d32d956, a copy of its bench with moved edges, 2026-12-24; docs/review.md,
RV-1 and RV-2): duty 40 / 45 / 50 / 55 / 60 % gives 68.72 / 69.43 / 69.70 / 68.48 / 67.10 dB
in the slow mode and 69.76 / 70.44 / 70.07 / 69.84 / 68.97 dB in the fast mode; white jitter
of 0.2 / 1 / 3 ns rms on the falling edges gives 66.70 / 54.84 / 45.66 dB (fast) and
68.54 / 64.27 / 56.98 dB (slow) against 70.07 and 69.70 dB without. The limits in the table
keep each loss near 1 dB.

The input common mode must sit at 3/4 vref: the macro has no vcm pin for its driver, and the
first Gm's HD3 at ss_1v62_m40 reads -67.38 dBc with the input common mode 50 mV low
(-60.37 dBc at -100 mV, -83.69 dBc at +100 mV; gm_hd3 on a copy with an offset, commit
d32d956, schematic). The range in between is not characterised (signoff/pending,
input-cm-range); supply rejection is not characterised either (psrr).

Corners judged: tt (1.8 V, 27 C), ss_1v62_m40 (ss, 1.62 V, -40 C, res and cap high),
ff_1v98_105 (ff, 1.98 V, 105 C, res and cap low); the crossings ff_1v62_105,
ss_1v62_m40_rlow, ff_1v98_105_rhigh and ss_1v98_m40 in signoff/crossings.toml.

## The two modes

| | slow mode (mode = 1) | fast mode (mode = 0) |
|---|---|---|
| clock | 1.28 MHz | 5.12 MHz |
| signal band | 10 kHz | 40 kHz |
| oversampling ratio | 64 | 64 |
| C1 / C2 | 48.8 pF / 26.0 pF | 12.2 pF / 6.51 pF |
| integrator 1 fu at tt, 27 C: extracted (tune_temp on the drawn core, `signoff run signoff/core.toml`, 2026-12-24); schematic core (the model bench's transistor figure, `signoff sim signoff/modulator.toml model --corner tt`, 2026-12-24, commit 8cd1277) | about 60 kHz extracted; 64.16 kHz schematic | about 236 kHz extracted; 255.9 kHz schematic |
| Gm1 / Gm2, Idac1 / Idac2 (both modes) | 20 uS / 10 uS, 6 uA / 0.81 uA | same |
| controller hold (HOLD_CLKS = 768) | 600 us | 150 us |

## Performance

Every locked row (signoff/modulator.limits.toml, signoff/core.limits.toml) with its figure at
the three corners, from the whole run of `bash .ci/run` on a fresh clone (2026-12-23,
signoff 1.6c): "model" rows from the real-number model (bench model, parameters from schematic
block runs at that corner), "extracted" from the drawn core (signoff/core.toml), the rest
schematic. Both modes are listed side by side as slow / fast where the row has both. Rows marked "whole run of 460cd70" are from the later
clean-clone run of 2026-12-24 (not signed off: two time-outs, README), on the final circuit;
the others are of the earlier circuit.

| row | limit | tt | ss_1v62_m40 | ff_1v98_105 | status |
|---|---|---|---|---|---|
| hd3 (gm_hd3.hd3_dbc, 12 kHz; whole run of 460cd70) | <= -68 dBc | -83.65 | -70.97 | -72.16 | met (0.5 and 3 kHz: -70.47 dBc at worst, ff_1v98_105) |
| hd3_stretch (whole run of 460cd70) | <= -76 dBc | -83.65 | -70.97 | -72.16 | stretch, missed at ss and ff |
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
| headroom (own row, every block; whole run of 460cd70) | >= 50 mV | | +60.9 | +59.7 at ff_1v62_105 (crossings) | met |
| logic_bench, logic_checks, logic_reset | 0, >= 100, 0 | 0, 248, 0 | | | met (RTL around the real-number model) |
| flow_route, flow_setup, flow_hold, flow_derate | 0, >= 0, >= 0, >= 5 % | 0, 56.92 ns, 0.12 ns, 5 % | | | met (slow and fast Liberty in one run) |
| sndr_slow / sndr_fast (model, worst of five tones; whole run of 460cd70) | >= 64 dB | 70.60 / 66.95 | 66.85 / 65.00 | 66.12 / 64.33 | met; at the crossings 62.69 (slow, ff_1v98_105_rhigh) and 61.72 dB (fast, ss_1v62_m40_rlow) missed |
| fu_agree (model against the schematic core) | <= 3 % | 1.03 | 0.96 | 1.13 | met against the schematic core; failing against the drawn core, whose fu1 is about 8 % lower (pending, drawn-core-modulator) |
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
rtl/ctrl.sv (caught by logic_bench: 68 failures), Idac2's devices sized for twice the design's
current (caught by sndr_fast on the model).


## Power

Supply current from vdd, fast mode, +0.4 FS input, averaged over the clocks (mod_dc, row idd,
at most 250 uA at tt; schematic, `signoff sim`, 2026-12-24, the circuit with the headroom
changes): 234.44 uA at tt (422 uW at 1.8 V, 6.2 % under the row), 197.80 uA at ss_1v62_m40,
290.06 uA at ff_1v98_105. The crossings were not measured this round. vref supplies the
reference ladder's 7.6 uA besides.

Each block's current, measured in the reset state by a supply probe a block (bench
idd_blocks, docs/power.md, same day): at tt / ss_1v62_m40 / ff_1v98_105

| block | tt | ss_1v62_m40 | ff_1v98_105 |
|---|---|---|---|
| gm_unit, integrator 1 (two units) | 45.82 | 42.34 | 50.22 |
| gm_unit, replica (two units) | 45.82 | 42.34 | 50.22 |
| gm_unit, integrator 2 | 22.91 | 21.17 | 25.11 |
| erramp_p (DAC reference servo) | 23.69 | 16.41 | 35.04 |
| dacref | 22.91 | 21.24 | 26.04 |
| repbuf | 19.18 | 13.56 | 27.82 |
| cmfb (three) | 12.99 | 8.83 | 19.64 |
| erramp_n | 10.03 | 7.03 | 14.64 |
| vbgen | 9.99 | 8.40 | 12.33 |
| bias | 8.05 | 5.71 | 11.67 |
| dac | 6.77 | 6.28 | 7.69 |
| tunestart | 2.80 | 1.90 | 4.25 |
| resonator | 2.75 | 1.93 | 4.03 |
| comparator, flip-flop, inverters, capacitor banks | 0.00 | 0.06 | 0.24 |
| total | 233.73 | 197.20 | 288.94 |

Figures in uA. The DAC reference (dacref and erramp_p, 46.6 uA at tt) is over the plan's
5 uA budget for dacref (signoff/pending, dacref-budget). The controller's kit cells are not
measured.

## Area

The drawn core (integrator 1 with its cmfb and capacitor bank, the replica Gm, its buffer, the
bridge, erramp_n, the tuning start-up and the shared bias generator; layout/core.tcl):
1,144,765 um2 (1366.4 x 837.8 um), 688 devices, 24.6 pF of extracted wiring; DRC clean and LVS
match (`make layout`, 2026-12-23; docs/layout.md). The rest of the macro (integrator 2, the
resonator, the DAC and its reference, the comparator) is not drawn. The controller through the
stock OpenROAD flow: 1,099 um2 of cells (409 with fill and taps) in a 56.8 x 56.8 um die
(docs/controller.md).

![layout of the core](../layout/core.png)

## Noise (estimate)

Estimates from ngspice .noise at the blocks' operating points, referred to the input
(docs/noise.md; ngspice has no periodic noise analysis and its devices are silent in
transient, so the clocked modulator's noise is not simulated as such). In-band totals,
integrator 1 and the DAC with its reference, thermal and flicker (bench model, whole run of
2026-12-24, schematic): 28.8 / 29.3 / 26.9 uV rms in the slow band and 39.2 / 39.1 / 37.6 uV
rms in the fast band at tt / ss_1v62_m40 / ff_1v98_105, within the plan's 40 uV budget
(thinly in the fast band) after the DAC reference's noise change (undegenerated erramp_p
pairs, lower filter resistors on larger capacitors). The model adds these densities as seeded
samples; the SNDR rows are met with them.

## Plots

Generated by `make plots-fu` and `make plots-model` (gnuplot scripts and their data
extractors in docs/plots/):

![fu1 over temperature, extracted core](plots/fu_temp.png)

fu1 over -40 to 105 C, fast mode, at the three corners, on the extracted core (tune_temp
through signoff/core.toml): spans 0.90 % (tt), 1.13 % (ss_1v62_m40), 0.80 % (ff_1v98_105).

![output spectrum](plots/spectrum.png)

Output spectrum at -3 dBFS of each mode at its worst corner (model, `make plots-model`,
2026-12-23, the DAC reference before its noise change): slow mode at ff_1v98_105 (SNDR
68.3 dB), fast mode at ss_1v62_m40 (66.9 dB); the whole run of 2026-12-24 gives 69.7 and
68.6 dB there with the DAC reference as it stands (plots not redrawn).

![SNDR against input level](plots/sndr_amp.png)

SNDR against the input level at the same corners (model, the same run of 2026-12-23).

## Power-up

Power-up with the controller (`make power-up`, docs/runs/powerup.txt, supply ramp 1 us, no
nodeset, the controller synthesized to kit cells, schematic, the circuit before the DAC
reference's noise change): the controller releases rst_n at 153.8 us (fast) or 606.6 us
(slow) and raises valid 32 clocks later; the tuning loop and the DAC reference settle within
1 % at 28.0 / 29.2 us (tt, fast / slow), 39.3 / 39.7 us (ss_1v62_m40) and 22.3 us
(ff_1v98_105, fast); the bitstream mean over the 128 clocks after valid is 0.4000 to 0.4019 FS
for +0.4 FS. On the final circuit tune_startup (the loops alone) settles in 25.6 / 38.5 /
22.3 us at the three corners and at most 45.6 us at the crossings (whole run).

## What is not covered

Open, each a row of signoff/pending with its figure: the power-up runs on the final circuit
(the record is of earlier circuits); the SNDR rows at two crossings with both passives at one
end (62.69 dB slow at ff_1v98_105_rhigh, 61.71 dB fast at ss_1v62_m40_rlow: Gm/C x0.8 and x1.5,
beyond the loop's x0.75 to x1.45 design spread); the transistor tone record against the model
at tt (2.5 dB apart; within 2 dB at ff_1v98_105); the DAC reference's current budget and the
DAC's noise after the headroom fix; the reset-state operating point of mod_dc (its idd_op_ua);
the input common-mode range and supply rejection (the review's RV-3 and RV-5); the model's
agreement with the drawn core (fu1 about 8 % apart, failing the 3 % row); the replica's
match to the integrator units (1.41 % sigma over five samples against 0.7 %); the bridge's span
at the res corners; the whole modulator on the extracted core; the stretch rows (hd3 -76 dBc,
dynamic range 78 dB).
Not estimated: the comparator's and integrator 2's noise, the DAC switches' charge noise. The
undrawn blocks (integrator 2, resonator, DAC, comparator) have no area.
