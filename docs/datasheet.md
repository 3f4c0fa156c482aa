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
(the drawn core, capacitance extraction by Magic). Runs are `signoff sim` (one bench at one
corner) or `signoff run` (a whole configuration), signoff 1.6c, 2026-12-23, unless named
otherwise. Rows not met stand in signoff/pending.

## Pins

Analog macro (ip/modulator.spice):

| pin | type | description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog in | differential input around vcm = 0.9 V (3/4 vref); full scale 0.6 Vpp differential (0.3 V peak) |
| vref | analog in | 1.2 V reference from the microcontroller (gates only: divided by the ladder) |
| clk | digital in | 1.28 MHz (slow mode) or 5.12 MHz (fast mode), 50 % duty |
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
| integrator 1 fu (tt, schematic, tune_temp at 27 C) | about 60 kHz | about 236 kHz |
| Gm1 / Gm2, Idac1 / Idac2 (both modes) | 20 uS / 10 uS, 6 uA / 0.81 uA | same |
| controller hold (HOLD_CLKS = 768) | 600 us | 150 us |

## Performance

FIGURES_TABLE

## Power

Supply current from vdd, fast mode, +0.4 FS input (mod_dc, schematic, `signoff sim`):
213.6 uA at tt (384 uW at 1.8 V), 181.1 uA at ss_1v62_m40 (293 uW at 1.62 V), 184 to 255 uA
at the crossings (255 uA at ff_1v62_105, 413 uW; docs/runs/crossings.txt); over 30 mismatch
samples at tt 209.7 to 217.5 uA (docs/runs/mismatch30.txt). The row idd (at most 250 uA)
binds tt alone. vref supplies the reference ladder's 7.9 uA besides.

By block, the design currents at tt that each block's file states (not measured one by one;
their sum, 214 uA, agrees with the measured 213.6 uA):

| block | instances | uA each | uA |
|---|---|---|---|
| gm_unit (integrator 1, replica, integrator 2) | 5 | 23 | 115 |
| repbuf (the replica's cascode buffer) | 1 | 22 | 22 |
| dacref (reference of the DAC) | 1 | 15 | 15 |
| cmfb | 3 | 4.5 | 13.5 |
| erramp_p (DAC reference loop) | 1 | 11 | 11 |
| erramp_n (tuning loop) | 1 | 10 | 10 |
| vbgen (the gm_units' shared generator) | 1 | 9 | 9 |
| dac (Idac1 + Idac2 and their cascodes) | 1 | 6.8 | 6.8 |
| bias core (beta multiplier; its sinks are counted in their receivers) | 1 | 6 | 6 |
| tunestart (at lock) | 1 | 3 | 3 |
| resonator | 1 | 2.8 | 2.8 |
| comparator, flip-flop, inverters | 1 | dynamic | |
| controller (kit cells) | 1 | not measured | |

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

NOISE_TEXT

## Plots

PLOTS_TEXT

## What is not covered

OPEN_TEXT
