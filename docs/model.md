# The real-number model

model/modulator.sv is the modulator as equations: `module modulator_model (input logic clk,
input logic mode, input logic rst_n, input real vin_fs, output logic bs)`, run in Verilator
(`--binary`). Its parameters come, at each corner, from short ngspice runs of the blocks on
transistors (the bench `model` of signoff/modulator.toml, benches/model.tcl); its bench
model/model_tb.sv plays a coherent tone and writes the bitstream; benches/sndr.tcl measures
it. Every figure below is **model** (the model's run), its parameters from **schematic** block
runs at the same corner (no extracted netlist: signoff/modulator.toml does not give the core
its layout key yet).

## Equations

Differential voltages and currents; a floating capacitor C between p and n obeys C dv/dt = I
for a current I into p and out of n.

    w          = vin + n1(t)                               vin = vin_fs x 0.3 V (full scale)
    C1 dv1/dt  = gm1 w + g3 w^3 - g1_out v1 - b (Idac1 + gm1 n_dac(t)) - gr vc2
    y          = (vc2 + Rz (gm2 v1 - Idac2 b)) / (1 + Rz g2_out)      integrator 2's output
    C2 dvc2/dt = (y - vc2) / Rz                                       the C2 node
    Rz         = Rz27 (1 + tc1 (T - 27) + tc2 (T - 27)^2)             res_high_po (DR-19)
    q[k]       = y(kT) > offset - hyst q[k-1]                         comparator, clk rising
    b          = q[k] from clk falling                                flip-flop: T/2 of delay
    on each change of b:  v1 += dq1 / C1,  vc2 += dq2 / (C2 (1 + Rz g2_out))

- Integrator 1: two gm_unit (gm1) with the first Gm's cubic term g3 (taken at the tone each
  mode plays, below), the finite output conductance g1_out of the integrator's node (units,
  cmfb, bank, next stage), Idac1, and the resonator's -gr vc2 from the C2 node.
- Integrator 2: one gm_unit (gm2, linear), its node conductance g2_out, Idac2 through Rz (the
  direct path that compensates the half clock of loop delay, DR-1), C2.
- Quantizer: the comparator decides at clk rising with its offset and hysteresis; the kit
  flip-flop moves the DAC at clk falling; each DAC transition adds the error charge of a
  rising (b: -1 to +1) or falling transition against an ideal step (quantizer edges: the term
  of the DAC's unequal rise and fall, model-dac-skew).
- Noise (estimates from .noise, docs/noise.md): n1 is integrator 1's input-referred noise
  (thermal density and flicker coefficient per mode); n_dac is the DAC's and its
  reference's noise current over gm1, multiplied by b as the steering does. Samples are drawn
  once a half clock from a seeded generator (+seed, fixed by the bench): white noise held a
  half clock at variance S/T; flicker as a sum of first-order lags, two a decade from 1 Hz to
  fs/4, each of variance Kf ln(sqrt(10)), which sums to Kf/f.
- Modes: mode 1 uses the slow banks' C1, C2 (four times the fast mode's) and the slow-mode
  cubic and noise terms; rst_n low shorts both integrators and clears the flip-flop (bs = 0).
- Integration: fourth-order Runge-Kutta, eight steps a half clock, the DAC level held; vin_fs
  is read at each clock edge and taken as linear between edges (the bench changes it a
  quarter clock after each edge).
- Swing: half clocks in which |v1| > 0.3 V (the range the headroom bench checks) or |y| > 0.5 V
  (DR-2) are counted and printed as a warning.
- The model's own integrator unity-gain frequencies (+fu): each integrator's state equation,
  DAC and noise off and the other state at 0, is linearised by central differences of the
  very functions the run integrates (dx/dt = A x + B u), and |B/(jw - A)| = 1 gives
  fu = sqrt(B^2 - A^2)/(2 pi): fu1 at the C1 node, fu2 at the C2 node, as tune_temp measures
  the transistors.

## Parameters and their block runs

benches/model.tcl runs, through signoff's header (models, corner, temperature, vdd, vref) and
netlist (the leaf cells), one ngspice thread each:

| deck | blocks | parameters |
|---|---|---|
| model_gm | tune_temp's set-up: integrator 1 (core, closed tuning loop) and integrator 2 with their loads, outputs held by probes, one transient after the operating point (optran as tune_temp) | gm1, gm2 (odd part of held input levels up to the -3 dBFS crest), g1_out, g2_out (outputs held at -20 and +20 mV), g3 per mode (third harmonic of a 0.2121 V tone at 3.0859 kHz and at 12.344 kHz) |
| model_fu | tune_temp at the corner's temperature, slow and fast mode | the transistors' fu1, fu2 (ac, unity-gain crossing as tune_temp) |
| model_pass | capbank_c1, capbank_c2 in both modes; a third capbank_c2; the resonator with the bias cell | C1, C2 (Im Y / w at 63 kHz slow, 252 kHz fast), Rz at -40, 27, 105 C (tc1, tc2), gr |
| model_quant | comparator, kit flip-flop and inverters, dac with its reference (dacloop) | comparator thresholds of a 0.1 mV staircase up and down, Idac1, Idac2, the edge charges |
| model_noise, model_dacnoise | integrator 1 with its tuning loop; the DAC with its reference | the noise densities (docs/noise.md) |

The quantizer's ramp steps 0.1 mV a clock, so offsets and hysteresis below about 0.05 mV are
under its resolution; the run gives both below that (the circuit has no mismatch here). The
parameter file is `model_params.txt` in each run's folder; the figures below are from
`signoff sim signoff/modulator.toml model --corner C --samples 0` at each corner (2026-12-23).

| parameter | tt | ss_1v62_m40 | ff_1v98_105 |
|---|---|---|---|
| temperature | 27 C | -40 C | 105 C |
| gm1 (two units) | 19.958 uS | 18.548 uS | 22.830 uS |
| g1_out (integrator 1's node) | 82.8 nS | 86.5 nS | 82.4 nS |
| gm2 | 9.979 uS | 9.274 uS | 11.415 uS |
| g2_out | 42.1 nS | 43.9 nS | 41.5 nS |
| g3, slow-mode tone (HD3 at the crest) | -3.66e-7 A/V^3 (-73.7 dBc) | +2.12e-7 (-77.8 dBc) | -9.09e-7 (-67.0 dBc) |
| g3, fast-mode tone (HD3 at the crest) | -1.29e-7 A/V^3 (-82.8 dBc) | +5.36e-7 (-69.8 dBc) | -6.15e-7 (-70.4 dBc) |
| C1 slow / fast | 49.38 / 12.29 pF | 55.25 / 13.79 pF | 43.72 / 10.86 pF |
| C2 slow / fast | 26.34 / 6.565 pF | 29.47 / 7.365 pF | 23.32 / 5.806 pF |
| Rz at the corner (at 27 C) | 52.81 kOhm (52.81) | 56.54 kOhm (58.16) | 48.73 kOhm (46.60) |
| Rz tc1, tc2 | 4.94e-4 /C, 1.19e-6 /C^2 (7.35 % over -40..105 C) | the same | the same |
| gr | 0.1312 uS | 0.1186 uS | 0.1458 uS |
| Idac1, Idac2 | 5.960, 0.8043 uA | 5.520, 0.7445 uA | 6.790, 0.9165 uA |
| full scale Idac1/gm1 | 0.2986 V | 0.2976 V | 0.2974 V |
| dq1 rise / fall (differential) | +13.13 / -12.88 fC | +16.38 / -15.91 fC | +13.27 / -12.85 fC |
| dq2 rise / fall | +2.16 / -2.12 fC | +2.50 / -2.42 fC | +2.34 / -2.24 fC |
| Idac1's edge skew (sum of both over the step) | 21.0 ps | 42.6 ps | 30.7 ps |
| comparator offset, hysteresis | below 0.05 mV (0.0006, 0.018 mV) | below 0.05 mV | below 0.05 mV |
| integrator 1 noise: thermal density, flicker Kf (slow band fit) | 94.6 nV/rtHz, 1.04e-10 V^2 | 87.2 nV/rtHz, 1.11e-10 V^2 | 97.5 nV/rtHz, 8.86e-11 V^2 |
| DAC noise over gm1: thermal, flicker Kf | 238 nV/rtHz, 1.00e-10 V^2 | 233 nV/rtHz, 9.95e-11 V^2 | 234 nV/rtHz, 9.66e-11 V^2 |

The dq's rise and fall charges are close to equal and opposite: each DAC edge lands about
1.1 ns (tt) after the clock's falling edge, an extra loop delay of 0.6 % of the fast clock;
their sum, the unequal part, is the skew.

## Results (model)

Table: whole run of 2026-12-24 (bench model in signoff/modulator.toml, schematic block
parameters, the DAC reference after its noise change); the parameter table above is of the
earlier run, and the DAC's noise over gm1 is now 106 nV/rtHz thermal at tt (ndac_th_v2_hz 1.11e-14).

-3 dBFS coherent tone (79 cycles in 2^15 clocks after 1024 settling clocks: 3.086 kHz slow,
12.344 kHz fast), Hann window, SNDR over bins 3 to 2^15/128 (the band fs/128) with every
harmonic in band counted. Dynamic range: full scale over the in-band noise and distortion
with a small input, dr = -10 log10(mean of the in-band noise and distortion powers of tones
at -40, -50, -60 and -70 dBFS, each against a full-scale tone's power), seeds 2 to 5.
fu_err: the model's own fu (above) against the transistors' (model_fu), worst of both
integrators and modes.

| corner | SNDR slow | SNDR fast | DR slow | DR fast | fu_err | swing warnings | peak v1 / y, slow |
|---|---|---|---|---|---|---|---|
| tt | 71.55 dB | 70.59 dB | 68.91 dB | 68.30 dB | 1.03 % | 0 | 0.189 / 0.245 V |
| ss_1v62_m40 | 69.71 dB | 68.63 dB | 63.53 dB | 64.76 dB | 0.96 % | 0 | 0.156 / 0.201 V |
| ff_1v98_105 | 69.70 dB | 70.07 dB | 75.48 dB | 74.45 dB | 1.13 % | 0 | 0.255 / 0.334 V |

Rows sndr_slow and sndr_fast (at least 64 dB) and fu_agree (at most 3 %) are met at the three
corners. The stretch rows dr_slow and dr_fast (78 dB) are missed at every corner:
- the in-band noise estimate sets the floor: 27 to 29 uV rms (slow band) and 38 to 39 uV rms
  (fast band; 59 to 60 uV before the DAC reference's noise change) against a full-scale tone's 0.212 V rms, -74.5 and -71.0 dBFS (docs/noise.md), which
  alone holds DR under 75 and 71 dB;
- with small inputs the 1-bit loop's in-band tones add to it: at ss_1v62_m40 (Gm/C x0.83 of
  tt, the damped side of the loop's centring) the -40 to -70 dBFS tones leave -61.9 to
  -66.0 dBFS of in-band noise and distortion against -72.3 dBFS at -3 dBFS.

Before the DAC reference's noise change the fast mode's SNDR (66.7 to 67.6 dB) was set by
noise (60 uV rms), mostly the DAC reference's thermal noise; now 68.6 to 70.6 dB; the slow mode's by noise and, at ff, the
first Gm's HD3 at the slow tone (-67.0 dBc). The model's fu reads 1.0 to 1.1 % above the
transistors': its C is the banks' alone, without the gm_units' and wiring's share of the
integrating node.

## The planted circuit fault

tests/faults/idac2_ratio.patch (a [[fault]] of signoff/modulator.toml, fails = spec:
sndr_fast) sizes Idac2's devices in ip/dac.spice for twice the design's current (the direct
path computed against one of Rz's two halves): Idac2 reads 1.553 uA at tt (model_quant).
On a patched copy, `signoff sim signoff/modulator.toml model --corner tt --samples 0`
(2026-12-23) gave SNDR 59.69 dB slow and 61.33 dB fast (model), both under 64 dB; fu_err
stays 1.06 %.

## Running it

- `make sndr MODE=fast|slow [CORNER=tt]`: the bench through `signoff sim` (all block runs and
  both modes), prints the mode's SNDR and DR; an unknown MODE or CORNER stops with the list.
- One model run per corner (`signoff sim ... model --samples 0`, block runs, Verilator build
  and ten model runs): 173 CPU-seconds at tt, 260 at ss_1v62_m40 (the closed loop's operating
  point falls back to ngspice's transient operating point there, 25 to 30 s a deck), 122 at
  ff_1v98_105 (docs/benchmarks.md).
- tests/model.test builds the model and checks it against the loop equations (design values
  in tests/cases/model_params_design.txt): its fu, SQNR, the direct path, swing counter, noise
  level and seeds, and a parameter file with a missing, garbled, unknown or repeated line;
  tests/sndr.test checks the SNDR measure and the bench's fits on closed forms.
