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
    w_d        = A1(s) w,  A1(s) = (1 - s td1/2) / (1 + s td1/2)          integrator 1's units' excess phase
    i3         = G3(s) w^3,  G3(s) = g3 + (g3d1 s + g3d2 s^2) / (1 + s tg)^2   the first Gm's third-order term
    C1 dv1/dt  = gm1 w_d + i3 - g1_out v1 - b (Idac1 + gm1 n_dac(t)) - gr vc2
    v1_d       = A2(s) v1, A2(s) = (1 - s td2/2) / (1 + s td2/2)          integrator 2's unit's excess phase
    y          = (vc2 + Rz (gm2 v1_d - Idac2 b)) / (1 + Rz g2_out)       integrator 2's output
    C2 dvc2/dt = (y - vc2) / Rz                                         the C2 node
    Rz         = Rz27 (1 + tc1 (T - 27) + tc2 (T - 27)^2)               res_high_po (DR-19)
    q[k]       = y(kT) > offset - hyst q[k-1]                           comparator, clk rising
    b          = q[k] from clk falling                                  flip-flop: T/2 of delay
    on each change of b:  v1 += dq1 / C1,  vc2 += dq2 / (C2 (1 + Rz g2_out))

Each filter is a state of the Runge-Kutta integration: the all-pass as (td/2) dx/dt = w - x,
w_d = 2 x - w; the memory as tg dm1/dt = w^3 - m1, tg dm2/dt = m1 - m2 (m2 = w^3/(1 + s tg)^2),
so s m2 = (m1 - m2)/tg and s^2 m2 = (w^3 - 2 m1 + m2)/tg^2.

- Integrator 1: two gm_unit (gm1) whose response carries the units' excess phase (the
  all-pass A1, below), the first Gm's third-order term with its memory (G3, below), the
  finite output conductance g1_out of the integrator's node (units, cmfb, bank, next stage),
  Idac1, and the resonator's -gr vc2 from the C2 node. Idac1 enters the node directly: the
  node itself shows no excess phase (below).
- Integrator 2: one gm_unit (gm2, linear) with its excess phase (A2), its node conductance
  g2_out, Idac2 through Rz (the direct path that compensates the half clock of loop delay,
  DR-1), C2.
- Quantizer: the comparator decides at clk rising with its offset and hysteresis; the kit
  flip-flop moves the DAC at clk falling; each DAC transition adds the error charge of a
  rising (b: -1 to +1) or falling transition against an ideal step (quantizer edges: the term
  of the DAC's unequal rise and fall, model-dac-skew).
- Noise (estimates from .noise, docs/noise.md): n1 is integrator 1's input-referred noise
  (thermal density and flicker coefficient per mode); n_dac is the DAC's and its
  reference's noise current over gm1, multiplied by b as the steering does. Samples are drawn
  once a half clock from a seeded generator (+seed, fixed by the bench): white noise held a
  half clock at variance S/T; flicker as a sum of first-order lags, two a decade from 1 Hz to
  fs/4, each of variance Kf ln(sqrt(10)), which sums to Kf/f. `+noise=0` turns every noise
  source off (the run set against a transistor tone run, which has no device noise).
- Modes: mode 1 uses the slow banks' C1, C2 (four times the fast mode's), the slow mode's td1,
  td2 and noise terms; the memory term G3 is one for both modes (the bank does not enter the
  first Gm). rst_n low shorts both integrators, sets every filter state to 0 and clears the
  flip-flop (bs = 0).
- Integration: fourth-order Runge-Kutta, 16 steps a half clock (6 ns fast, 24 ns slow, against
  the all-pass's td/2 of 11 to 20 ns), the DAC level held; vin_fs is read at each clock edge and
  taken as linear between edges (the bench changes it a quarter clock after each edge). With 48
  steps the tt figures (SNDR at bins 13 and 79, DR, both modes) are the same within 0.01 dB.
- Swing: half clocks in which |v1| > 0.3 V (the range the headroom bench checks) or |y| > 0.5 V
  (DR-2) are counted and printed as a warning.
- The model's own integrator unity-gain frequencies (+fu): each integrator's state equation,
  DAC and noise off and the other state at 0, is linearised by central differences of the
  very function the run integrates (dx/dt = A x + B u), and |B/(jw - A)| = 1 gives
  fu = sqrt(B^2 - A^2)/(2 pi): fu1 at the C1 node, fu2 at the C2 node, as tune_temp measures
  the transistors. The all-pass has unit magnitude and does not move fu.

Names in the parameter file (units in the names): g3 `gm1_g3_a_v3`, g3d1 `gm1_g3d1_a_s_v3`,
g3d2 `gm1_g3d2_a_s2_v3`, tg = 1/(2 pi `g3_band_hz`), td1 `int1_td_slow_s` / `int1_td_fast_s`,
td2 `int2_td_slow_s` / `int2_td_fast_s`; the others as before (`gm1_s`, `g1_out_s`, ...).

## Parameters and their block runs

benches/model.tcl runs, through signoff's header (models, corner, temperature, vdd, vref) and
netlist (the leaf cells), one ngspice thread each:

| deck | blocks | parameters |
|---|---|---|
| model_gm | tune_temp's set-up: integrator 1 (core, closed tuning loop) and integrator 2 with their loads, outputs held by probes, one transient after the operating point (optran as tune_temp) | gm1, gm2 (odd part of held input levels up to the -3 dBFS crest), g1_out, g2_out (outputs held at -20 and +20 mV), the first Gm's G3 in phase and in quadrature against the input at three 0.2121 V tones (3.0859, 4.531 and 12.344 kHz: G3 at 9.258, 13.594 and 37.031 kHz), and the static cubic for comparison |
| model_fu | tune_temp at the corner's temperature, slow and fast mode | the transistors' fu1, fu2 (ac, unity-gain crossing as tune_temp); from the same sweep each integrator's excess phase at fclk/4 and fclk/2 of the mode |
| model_pass | capbank_c1, capbank_c2 in both modes; a third capbank_c2; the resonator with the bias cell | C1, C2 (Im Y / w at 63 kHz slow, 252 kHz fast), Rz at -40, 27, 105 C (tc1, tc2), gr |
| model_quant | comparator, kit flip-flop and inverters, dac with its reference (dacloop) | comparator thresholds of a 0.1 mV staircase up and down, Idac1, Idac2, the edge charges |
| model_noise, model_dacnoise | integrator 1 with its tuning loop; the DAC with its reference | the noise densities (docs/noise.md) |

The figures of this section and the next are from `signoff sim signoff/modulator.toml model
--corner C --samples 0 --out build/b_model/C` at tt, ss_1v62_m40 and ff_1v98_105 (2026-12-24,
commit "Model bench: the record tone's SNDR spread over 32 to 39 settling clocks"; model with
schematic block parameters); the parameter file is `model_params.txt` in each run's folder.

### Excess phase of the integrators

The ac sweep of model_fu (5 kHz to 5 MHz, 50 points a decade) gives each integrator's
response h = v(out)/v(in); its excess phase is arg h + 90 deg less the lossy integrator's own
lead atan(g_out/(w C)) (0.05 deg at fclk/4 in the fast mode), interpolated in log frequency at
a quarter and half of the mode's clock. The magnitude stays that of an ideal integrator within
1.3 % up to fclk/2 at every corner (|h| f/fu below), while the phase falls linearly with
frequency: a delay, not a second pole (a pole giving 29 deg at 2.56 MHz would take the
magnitude down by 13 %). The model takes it as the first-order all-pass (1 - s td/2)/(1 + s
td/2), phase -2 atan(pi f td), td fitted by least squares to both frequencies.

| corner | mode | int1 at fclk/4, fclk/2 | int2 at fclk/4, fclk/2 | \|h\| f/fu at fclk/2 (int1, int2) | td1, td2 | fit rms |
|---|---|---|---|---|---|---|
| tt | slow | -3.48, -6.97 deg | -3.91, -7.83 deg | 1.0006, 1.0003 | 30.3, 34.0 ns | 0.003, 0.005 deg |
| tt | fast | -14.49, -29.14 deg | -16.18, -32.52 deg | 1.0054, 1.0043 | 32.2, 36.1 ns | 0.20, 0.26 deg |
| ss_1v62_m40 | slow | -2.54, -5.09 deg | -2.99, -5.99 deg | 1.0014, 1.0012 | 22.1, 26.0 ns | 0.002, 0.003 deg |
| ss_1v62_m40 | fast | -12.96, -26.10 deg | -14.90, -29.98 deg | 1.0126, 1.0108 | 28.7, 33.1 ns | 0.17, 0.22 deg |
| ff_1v98_105 | slow | -4.11, -8.21 deg | -4.48, -8.97 deg | 0.9998, 0.9997 | 35.7, 39.0 ns | 0.004, 0.006 deg |
| ff_1v98_105 | fast | -16.80, -33.69 deg | -18.22, -36.56 deg | 0.9926, 0.9925 | 37.4, 40.8 ns | 0.26, 0.33 deg |

Where the lag sits was checked once by hand at tt, fast mode (the model_fu deck of that run
with its input sources' ac removed and a 1 uA ac current injected across o1 and across o2;
ngspice, schematic, 2026-12-24): integrator 1's node answers with -90.05 deg at 1.28 MHz and
-90.16 deg at 2.56 MHz, so its lag is the units' and Idac1 sees none (the model puts A1 on the
Gm's input only); integrator 2's C2 node, driven at o2, lags an ideal capacitor by 1.7 and 3.5
deg there, and its output y by 3.7 deg at 2.6 MHz (about 75 fF across Rz): 10 % of
integrator 2's excess phase belongs to the Rz-C2 network, which the model gives to the unit
(A2 on v1) and leaves out of Idac2's path.

### The first Gm's third-order term and its memory

The first Gm's third harmonic depends on frequency: at tt it is -72.7 dBc from the static
levels, -73.7 dBc at 3.09 kHz, -74.1 dBc at 4.53 kHz and -83.0 dBc at 12.3 kHz, so a cubic
fitted at one tone holds at that tone only, and its sign came from a memoryless fit.
model_gm plays three tones (each mode's bin 79: 3.0859 kHz slow, 12.344 kHz fast, and the
fast mode's bin 29, 4.531 kHz); benches/model.tcl takes from each the third's phasor P3
against the input sine (the tone's start time is known) and writes G3(j 3 w) = -4 P3 / a^3
(a = 0.2121 V), in phase (re) and in quadrature (im); the memory term G3(s) = g3 + (g3d1 s +
g3d2 s^2) / (1 + s tg)^2, band 500 kHz (tg = 0.32 us, well above the fast band's third
harmonics), is fitted to the three points by least squares (six equations, three unknowns).
G3 in A/V^3 at the third harmonics 9.258, 13.594 and 37.031 kHz, HD3 of the first Gm alone:

| corner | static cubic | G3 at 9.258 kHz | G3 at 13.594 kHz | G3 at 37.031 kHz | g3, g3d1, g3d2 | fit off by (9.3 / 13.6 / 37.0 kHz) |
|---|---|---|---|---|---|---|
| tt | -4.09e-7 (-72.74 dBc) | -3.660e-7 + 0.401e-7 j (-73.65 dBc) | -3.433e-7 + 0.573e-7 j (-74.14 dBc) | -0.743e-7 + 1.021e-7 j (-82.95 dBc) | -3.861e-7, 6.45e-13, -5.45e-18 | 0.9 / 1.3 / 2.0 % |
| ss_1v62_m40 | +1.46e-7 (-81.07 dBc) | +2.056e-7 + 0.486e-7 j (-77.85 dBc) | +2.302e-7 + 0.694e-7 j (-76.73 dBc) | +5.213e-7 + 1.258e-7 j (-69.76 dBc) | +1.839e-7, 7.68e-13, -5.85e-18 | 2.2 / 2.6 / 0.7 % |
| ff_1v98_105 | -9.49e-7 (-66.59 dBc) | -9.086e-7 + 0.314e-7 j (-66.97 dBc) | -8.854e-7 + 0.445e-7 j (-67.18 dBc) | -6.103e-7 + 0.662e-7 j (-70.38 dBc) | -9.291e-7, 4.96e-13, -5.68e-18 | 0.4 / 0.5 / 0.4 % |

Units of g3d1: A s/V^3, of g3d2: A s^2/V^3. One rational form holds the three tones within
2.6 % at every corner. Its g3 (G3 towards DC) lands within 6 % of the static cubic at tt and
within 2 % at ff_1v98_105 (not a point of the fit); at ss_1v62_m40 the static cubic is small
(+1.46e-7) and the fit's +1.84e-7 follows the tones. The quadrature part is positive at every
corner and tone, so the old memoryless fit's sign at one tone (the review's DR-20) no longer
decides the harmonic's phase against the loop's own.

### The other parameters

| parameter | tt | ss_1v62_m40 | ff_1v98_105 |
|---|---|---|---|
| temperature | 27 C | -40 C | 105 C |
| gm1 (two units) | 19.951 uS | 18.543 uS | 22.831 uS |
| g1_out (integrator 1's node) | 81.9 nS | 85.6 nS | 82.4 nS |
| gm2 | 9.976 uS | 9.271 uS | 11.415 uS |
| g2_out | 41.2 nS | 43.1 nS | 41.5 nS |
| C1 slow / fast | 49.38 / 12.29 pF | 55.25 / 13.79 pF | 43.72 / 10.86 pF |
| C2 slow / fast | 26.34 / 6.565 pF | 29.47 / 7.365 pF | 23.32 / 5.806 pF |
| Rz at the corner (at 27 C) | 52.81 kOhm (52.81) | 56.54 kOhm (58.16) | 48.73 kOhm (46.60) |
| Rz tc1, tc2 | 4.94e-4 /C, 1.19e-6 /C^2 (7.35 % over -40..105 C) | the same | the same |
| gr | 0.1312 uS | 0.1186 uS | 0.1458 uS |
| Idac1, Idac2 | 5.962, 0.8044 uA | 5.516, 0.7440 uA | 6.777, 0.9147 uA |
| full scale Idac1/gm1 | 0.2988 V | 0.2975 V | 0.2968 V |
| dq1 rise / fall (differential) | +13.15 / -12.90 fC | +16.37 / -15.90 fC | +13.30 / -12.88 fC |
| dq2 rise / fall | +2.17 / -2.12 fC | +2.50 / -2.42 fC | +2.34 / -2.24 fC |
| Idac1's edge skew (sum of both over the step) | 20.9 ps | 42.8 ps | 30.7 ps |
| comparator offset, hysteresis | below 0.05 mV (0.0005, 0.018 mV) | below 0.05 mV | below 0.05 mV |
| integrator 1 noise: thermal density, flicker Kf (slow band fit) | 94.6 nV/rtHz, 1.04e-10 V^2 | 87.2 nV/rtHz, 1.11e-10 V^2 | 97.5 nV/rtHz, 8.86e-11 V^2 |
| DAC noise over gm1: thermal, flicker Kf | 106 nV/rtHz, 3.58e-11 V^2 | 104 nV/rtHz, 4.00e-11 V^2 | 103 nV/rtHz, 2.84e-11 V^2 |
| in-band noise, slow / fast band | 28.8 / 39.2 uV rms | 29.3 / 39.1 uV rms | 26.9 / 37.6 uV rms |

The quantizer's ramp steps 0.1 mV a clock, so offsets and hysteresis below about 0.05 mV are
under its resolution; the run gives both below that (the circuit has no mismatch here). The
dq's rise and fall charges are close to equal and opposite: each DAC edge lands about 1.1 ns
(tt) after the clock's falling edge, an extra loop delay of 0.6 % of the fast clock; their sum,
the unequal part, is the skew.

## Results (model)

Each mode plays five -3 dBFS coherent tones of 2^15 clocks after 1024 settling clocks (seed
1): bins 13, 29, 47, 61 and 79, from 1/20 to 1/3 of the band (0.51 to 3.09 kHz slow, 2.03 to
12.34 kHz fast). Hann window, SNDR over bins 3 to 2^15/128 (the band fs/128) with every
harmonic in band counted; HD3 the third harmonic against the tone. The rows sndr_slow and
sndr_fast take the worst of the five.

| corner | mode | bin 13 | bin 29 | bin 47 | bin 61 | bin 79 | worst (row) |
|---|---|---|---|---|---|---|---|
| tt | slow | 68.19 dB / -70.9 dBc | 69.22 / -72.1 | 70.30 / -74.6 | 71.47 / -78.2 | 72.20 / -83.3 | 68.19 dB (bin 13) |
| tt | fast | 67.72 / -70.5 | 67.75 / -71.5 | 70.10 / -77.9 | 70.75 / -87.0 | 68.70 / -73.2 | 67.72 dB (bin 13) |
| ss_1v62_m40 | slow | 68.64 / -76.0 | 69.37 / -77.3 | 68.83 / -80.7 | 71.18 / -81.7 | 70.09 / -77.8 | 68.64 dB (bin 13) |
| ss_1v62_m40 | fast | 69.02 / -77.9 | 68.59 / -77.0 | 67.48 / -73.5 | 67.19 / -70.9 | 66.72 / -69.1 | 66.72 dB (bin 79) |
| ff_1v98_105 | slow | 63.57 / -64.3 | 63.94 / -64.6 | 65.16 / -66.1 | 66.36 / -67.6 | 68.65 / -71.2 | **63.57 dB** (bin 13) |
| ff_1v98_105 | fast | 63.07 / -65.0 | 64.37 / -66.4 | 64.47 / -67.2 | 64.89 / -69.1 | 67.11 / -74.6 | **63.07 dB** (bin 13) |

One tone's SNDR moves by up to about 1 dB with a change of the parameters far below their
accuracy (the 1-bit loop's pattern follows them): with the memory term fitted to two tones
instead of three (g3, g3d1 within 1.2 %), ss_1v62_m40 gave 67.63 dB at bin 47 slow and 65.88
dB at bin 79 fast (the same command and day, before the third tone was added). The worst of five tones takes the lowest
of these.

Dynamic range: full scale over the in-band noise and distortion with a small input, dr =
-10 log10(mean of the in-band noise and distortion powers of tones at -40, -50, -60 and -70
dBFS at bin 79, each against a full-scale tone's power), seeds 2 to 5. fu_err: the model's own
fu against the transistors' (model_fu), worst of both integrators and modes. Swing and peaks:
over the five -3 dBFS tones.

| corner | DR slow | DR fast | fu_err | swing warnings slow / fast | peak v1 / y slow | peak v1 / y fast |
|---|---|---|---|---|---|---|
| tt | 69.94 dB | 73.45 dB | 1.03 % | 0 / 0 | 0.189 / 0.226 V | 0.195 / 0.184 V |
| ss_1v62_m40 | 64.04 dB | 66.33 dB | 0.96 % | 0 / 0 | 0.156 / 0.188 V | 0.156 / 0.162 V |
| ff_1v98_105 | 76.08 dB | 73.76 dB | 1.13 % | 0 / 16 | 0.261 / 0.301 V | 0.309 / 0.399 V |

Rows: fu_agree (at most 3 %) is met at the three corners against the schematic core, which
carries no drawn wiring; the drawn core's fu1 is about 8 % lower, so the row fails against
what is drawn (pending drawn-core-modulator); sndr_slow and sndr_fast (at least
64 dB) are met at tt and ss_1v62_m40 and **missed at ff_1v98_105** (63.57 dB slow, 63.07 dB
fast), where the lowest tone is the worst: the first Gm's third harmonic is -66.6 dBc static
and -67.0 dBc at 9.26 kHz there, and at the low tones nothing in the loop cancels it (bin 13:
-64.3 dBc slow, -65.0 dBc fast in the bitstream). Judged at bin 79 alone, as before, the rows
would read 68.65 and 67.11 dB. The remedy is the circuit's (the review's DR-20: the first Gm
brought to its -76 dBc design value at DC, 3 kHz and 12 kHz at every corner), not the model's.
The stretch rows dr_slow and dr_fast (78 dB) are missed at every corner: with -40 to -70
dBFS inputs the in-band noise and distortion reads -68.8 to -77.2 dBFS; the noise estimate
alone (26.9 to 29.3 uV rms in the slow band, 37.6 to 39.2 uV rms in the fast band, docs/noise.md)
is -77.2 to -77.9 and -74.7 to -75.0 dBFS against a full-scale tone's 0.212 V rms, and the
rest is the 1-bit loop's quantization noise and its in-band tones at small inputs, worst at
ss_1v62_m40 (-62.3 to -66.5 dBFS in the slow mode).

What the excess phase changed, at tt against the same parameters with td1 = td2 = 0 (a hand
run of the tt run's model build, 2026-12-24): SNDR at bin 79 72.20 against 70.85 dB slow, 68.69
against 70.09 dB fast; DR 69.94 against 68.91 dB slow, 73.45 against 68.30 dB fast (the small
tones of the 1-bit loop move with the loop's phase).

### Set against the transistor tone record

The model at the record's tone (bench mod_tone: -3 dBFS at bin 7 of 4096 clocks after 32
settling clocks, 2.19 kHz slow, 8.75 kHz fast), every noise source off, as the model bench
prints it (`<mode>_rec_sndr_db`, `_hd3_dbc`, `_v1_peak_v`) or `make model-tone CORNER=C`
prints it from a run's parameters; and the spread of the same tone started after 32 to 39
settling clocks (`_rec_sndr_min_db`, `_max_db`): with no noise the 1-bit loop's pattern
follows its start, which is not the transistor record's (its tone starts with the supply,
the model's with the record). Transistor figures: the review's tone runs (whole modulator,
schematic, no device noise; the design review, DR-20), not rerun here; "record": `make
tone-record` (docs/runs/tone.txt, commit d32d956: the same circuit as these model runs, before
the first Gm's attempt 3 and the headroom changes), 4128 clocks from the supply's start.

| corner | mode | model SNDR, HD3, v1 peak (32 clocks) | model over 32..39 clocks | transistors | the model before the two terms (DR-20) |
|---|---|---|---|---|---|
| tt | slow | 71.14 dB, -74.9 dBc, 0.189 V | 69.70 to 73.05 dB | 73.64 dB, -76.2 dBc, 0.178 V (record) | |
| tt | fast | 75.51 dB, -83.7 dBc, 0.184 V | 73.50 to 77.05 dB | 72.97 dB, -90.6 dBc, 0.177 V (record; 73.3 dB in DR-20) | 77.4 dB |
| ss_1v62_m40 | slow | 70.77 dB, -79.8 dBc, 0.156 V | 69.70 to 72.40 dB | 72.0 dB | 71.0 dB |
| ss_1v62_m40 | fast | 68.07 dB, -71.7 dBc, 0.150 V | 68.07 to 70.93 dB | 70.4 dB | 66.6 dB |
| ff_1v98_105 | slow | 66.04 dB, -66.8 dBc, 0.284 V | 66.04 to 66.66 dB | 66.66 dB, -67.5 dBc, 0.248 V (record; 67.0 dB in DR-20) | 66.6 dB |
| ff_1v98_105 | fast | 66.91 dB, -68.5 dBc, 0.281 V | 64.08 to 66.91 dB | 65.62 dB, -68.8 dBc, 0.295 V (record; 65.2 dB in DR-20) | 69.6 dB, v1 peak 0.255 V |

At the record's own start (32 clocks) the model against the record (docs/runs/tone.txt): tt
slow -2.5 dB, tt fast +2.5 dB, ff_1v98_105 slow -0.6 dB, ff_1v98_105 fast +1.3 dB; HD3 within
1.3 dB at tt slow and 0.7 / 0.3 dB at ff (at tt fast both sit near the noise floor). At ff, the
worst corner, both modes are within 2 dB; at tt the record lies 0.6 dB over the model's spread
over the start (slow) and 0.5 dB under it (fast): one noiseless tone of 4096 clocks moves 3.4 to
3.6 dB with its start there, so tt is not settled to 2 dB by one tone (signoff/pending,
tone-model-agreement). Against the review's runs (DR-20 column) ss_1v62_m40 is within 1.2 dB
slow and 2.3 dB fast. Integrator 1's peak at ff fast: model 0.281 V, record 0.295 V (0.255 V
before the excess phase). Left out of the model and measured above: the Rz-C2
network's own lag in Idac2's path and at y (about 4 ns), and the static cubic's gap to the fit
at low tones (6 % at tt).

## The planted circuit fault

tests/faults/idac2_ratio.patch (a [[fault]] of signoff/modulator.toml, fails = spec:
sndr_fast) sizes Idac2's devices in ip/dac.spice for twice the design's current (the direct
path computed against one of Rz's two halves): Idac2 reads 1.553 uA at tt (model_quant).
On a patched copy, `signoff sim signoff/modulator.toml model --corner tt --samples 0`
(2026-12-23, the model before the excess phase and the memory term, SNDR at bin 79 only) gave
SNDR 59.69 dB slow and 61.33 dB fast (model), both under 64 dB; fu_err stays 1.06 %. Not rerun
with this model.

## Running it

- `make sndr MODE=fast|slow [CORNER=tt]`: the bench through `signoff sim` (all block runs and
  both modes), prints the mode's five tones, its SNDR (the worst) and DR; an unknown MODE or
  CORNER stops with the list.
- `make model-tone [CORNER=tt] [MODEL_PARAMS=FILE]`: the model at the transistor tone record's
  tone, noise off, both modes, with the parameters of make sndr's run at that corner (or
  FILE): SNDR, HD3 and integrator 1's peak.
- One model run per corner (`signoff sim ... model --samples 0`: block runs, Verilator build,
  21 model runs of 2^15 clocks and 16 of 4096, about 1 s and 0.2 s each): 188 CPU-seconds at
  tt, 201 at ss_1v62_m40, 181 at ff_1v98_105 (2026-12-24, /usr/bin/time of signoff sim, the
  machine shared); the decks take 78 to 86 s (model_gm, three tones), 6 to 13 s (model_fu a
  mode), 32 to 43 s (model_quant).
- tests/model.test builds the model and checks it against the loop equations (design values
  in tests/cases/model_params_design.txt): its fu, SQNR, the direct path, swing counter, noise
  level and seeds, the excess phase (the tone's delay through A1, fu unchanged, A2 in the
  loop), the memory term (HD3 of g3, of its quadrature term, of both, cancelled and doubled,
  against the closed form), `+noise=0`, and a parameter file with a missing, garbled, unknown or
  repeated line; tests/sndr.test checks the SNDR measure, the worst of a sweep of tones and the
  bench's fits (the tone's G3 in phase and quadrature, the memory fit, the all-pass fit) on
  closed forms.
