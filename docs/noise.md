# Noise estimates (schematic, .noise)

These are **estimates**. ngspice has no periodic noise analysis, and its devices are silent
in transient, so the noise of the clocked modulator cannot be simulated as such: each figure
is an ngspice `.noise` analysis at an operating point of the blocks, referred to the input,
and the model (docs/model.md) takes it as seeded noise samples. Figures are from the bench
`model` (`signoff sim signoff/modulator.toml model --corner C --samples 0`, 2026-12-23,
schematic netlists), run benches/model_noise.sp and benches/model_dacnoise.sp:

- **Integrator 1** (model_noise): integrator 1 with its closed tuning loop, bias, ladder and
  loads as in tune_temp, driven by one floating source through noiseless 1 kOhm resistors
  (the source's noise is not the IP's); output v(o1p,o1n), each generator's contribution
  referred to the input by the analysis' own gain. Fast mode; the input-referred noise does
  not depend on the bank.
- **DAC** (model_dacnoise): the DAC with its reference (dacloop: erramp_p, dacref, the bridge
  copy, the ladder's vd and the bias cell), d held high, its Idac1 outputs into noiseless
  10 kOhm to 0.9 V; the differential noise current, half of i(o1p) - i(o1n), divided by the
  corner's gm1 (model_gm). In the modulator the steering multiplies this current by the DAC
  level (+-1); the model does so (so the DAC's flicker is partly moved out of band by the
  bitstream), the figures here are the held state's.
- **Thermal** is every term but flicker: channel thermal (BSIM4 id), gate and body resistance
  terms, and the resistors' thermal noise; **flicker** is BSIM4's 1overf and the poly
  resistors' 1overf. The bench checks that the contributions sum to the total (within 1 %)
  and that res_high_po units of the core (and of the DAC reference) make thermal noise.
- **Bands**: from 3 fs/2^15 (the first bin the SNDR counts) to fs/128: slow 117 Hz to 10 kHz,
  fast 469 Hz to 40 kHz. The integrals take each density as a power law between the sweep's
  points (10 a decade, 1 Hz to 1 MHz).

In-band noise, input-referred, uV rms (schematic; model bench at each corner, 2026-12-23,
with the DAC reference of the section below: ip/dacref.spice and ip/erramp_p.spice as they
stand):

| corner | band | integrator 1 thermal | integrator 1 flicker | DAC thermal | DAC flicker | total |
|---|---|---|---|---|---|---|
| tt (27 C) | slow, 10 kHz | 9.40 | 21.55 | 10.96 | 12.45 | 28.78 |
| tt | fast, 40 kHz | 18.80 | 24.06 | 20.99 | 12.81 | 39.20 |
| ss_1v62_m40 (-40 C) | slow | 8.67 | 22.25 | 10.79 | 13.14 | 29.32 |
| ss_1v62_m40 | fast | 17.34 | 24.84 | 20.61 | 13.59 | 39.08 |
| ff_1v98_105 (105 C) | slow | 9.69 | 19.85 | 10.61 | 11.10 | 26.90 |
| ff_1v98_105 | fast | 19.38 | 22.15 | 20.39 | 11.40 | 37.58 |

The first circuit's figures (the same bench, 2026-12-23, before the DAC reference's noise
changes), for comparison:

| corner | band | integrator 1 thermal | integrator 1 flicker | DAC thermal | DAC flicker | total |
|---|---|---|---|---|---|---|
| tt (27 C) | slow, 10 kHz | 9.40 | 21.55 | 25.34 | 20.56 | 40.22 |
| tt | fast, 40 kHz | 18.80 | 24.06 | 47.29 | 21.80 | 60.36 |
| ss_1v62_m40 (-40 C) | slow | 8.67 | 22.26 | 25.39 | 20.58 | 40.48 |
| ss_1v62_m40 | fast | 17.34 | 24.85 | 46.37 | 21.66 | 59.48 |
| ff_1v98_105 (105 C) | slow | 9.69 | 19.85 | 24.48 | 20.01 | 38.57 |
| ff_1v98_105 | fast | 19.38 | 22.15 | 46.55 | 21.45 | 59.10 |

Densities the model takes: integrator 1's thermal 87 to 98 nV/rtHz (the design review's
120 nV/rtHz estimate of the first Gm, DR-19, is of the same order), the DAC's 106 nV/rtHz at tt
(233 to 238 before); flicker coefficients Kf = 0.89e-10 to 1.39e-10 V^2 (S = Kf/f) for
integrator 1 and 3.6e-11 V^2 for the DAC at tt (about 1.0e-10 before; model_params.txt of each
run; The real-number model, parameter table).

## The DAC reference's noise

The DAC's noise is that of its reference: the servo (erramp_p) holds the bridge copy's output
at vd, so the amplifier's input-referred noise lands on vd and reaches the full scale with a
gain of 1.5 (0.3 V over 0.2 V); the reference units' noise is mirrored into the DAC's units
by 6/8; and below the export filters' 80 kHz corner each filter resistor's 4kTR sits on its
gate. In the first circuit the fast band's DAC noise power was, at tt: the gate filters'
resistors 39 % (xrfng 24 %, xrfpg 14 %; 500 kOhm each), erramp_p 43 % (its fold sinks and
their resistors 26 %, the input devices and their 20 kOhm source resistors 14 %), the ng
generation's four unit pairs 6 %. The circuit now (ip/dacref.spice, ip/erramp_p.spice):

- erramp_p: each input device at 4 uA (tails 8.8 and 8.0 uA), no source resistor, W=128 L=2
  (the same 256 um2): gm 73 uS a device against 11 uS degenerated; fold sinks W=72 L=8 at
  9 uA over 0.1 V; the mirror's degeneration 0.1 V and its self-bias resistor 160 kOhm
  (0.2 V and 250 kOhm put its diode-side cascode in triode at ss_1v62_m40 and at the crossing
  ff_1v62_105; Design failures, DAC reference noise). 23.8 uA (11 uA before).
- dacref: ng's filter 25 kOhm with 80 pF (eleven nfet_01v8_lvt W=50 L=20 capacitors), pg's
  100 kOhm with 22 pF (three pfet_01v8_lvt W=50 L=20), the same 2 us; twelve unit pairs make
  ng (four before); 12 pF of compensation (5 pF before). 23 uA (15 uA before). The cascode
  gates' filters (pc, nc) are as before: their noise hardly reaches the units' currents.
- The DAC's in-band noise power in the fast band at tt now (24.6 uV rms input-referred,
  model_dacnoise): the DAC's own twelve units 20 %, the reference's eight units 18 %, the
  bridge copy's resistors 14 %, pg's filter resistor 13 %, erramp_p 16 % (input devices 9 %),
  the ng generation 8 %, ng's filter resistor 6 %, the ladder's vd 3 %. The units' and the
  copy's shares (52 %) follow from the DAC's unit (ip/dac.spice) and the bridge, which the DAC
  reference's changes leave as they are.

What it costs (schematic, `signoff sim`, 2026-12-23): dacref_pm 64.2 deg at tt, 66.2 at
ss_1v62_m40, 63.3 at ff_1v98_105 (71.5, 74.4, 69.2 before); dacref_loop's vd error +0.04 %,
-0.34 %, -0.38 % (+0.01, -0.27, -0.18 %: the undegenerated pairs take the full tenth of the
copy's common-mode error, erramp_p's header), and -0.43 % at the crossing ff_1v62_105
(signoff/crossings.toml; -0.29 %); tune_startup 25.6 / 7.4 us at tt (1 / 100 us ramp; 25.6 /
7.4 before), 38.5 / 25.9 us at ss_1v62_m40 (38.5 / 25.9), 22.3 / 10.3 us at ff_1v98_105
(22.3 / 10.3), 45.6 us at the crossing ss_1v98_m40 (45.5): vtune's settling sets each figure.
The DAC reference's own (its copy output within 1 %) at the 1 us ramp is 24.4 us at tt (18.5
before), 35.1 us at ss_1v62_m40 (37.1) and 17.2 us at ff_1v98_105 (11.1). The exported
gates themselves (tune_startup's deck at the 1 us ramp with pg and ng saved, a hand run) come
within 1 mV of their final values 31.6 / 33.5 us (pg / ng) after the supply's 90 % at tt
(23.8 / 29.3 before), 37.8 / 44.0 us at ss_1v62_m40 (39.4 / 38.3) and 25.8 / 26.6 us at
ff_1v98_105 (15.5 / 21.3), inside the controller's 150 us hold. mod_dc at tt: mean 0.4010 /
0.4000 FS (slow / fast, +0.4 FS), -0.7000 / -0.7000 FS (-0.7 FS); supply current 234.4 uA
(fast mode; 213.6 uA before, at most 250).

Findings:
- The architecture's budget, in-band noise including flicker at most 40 uV rms in either band
  at 105 C (Error budgets), is met in both bands at every corner: fast band 37.6 uV at
  ff_1v98_105, 39.1 and 39.2 uV at ss_1v62_m40 and tt (0.8 uV of margin there); slow band
  26.9 to 29.3 uV. The crossings (signoff/crossings.toml) have no noise estimate.
- The fast band is now led by integrator 1 (30.5 uV of the 39.2 at tt, its flicker 24.1 uV),
  led in turn by the gm_units' divider devices (Md, Ma) and the shunt and copy devices (M2,
  M3), 4 to 6 % each; the DAC's 24.6 uV is spread over its own units, the reference's units
  and the bridge copy (above). A further step in the DAC needs THE UNIT at a lower gm/Id or
  more gate area (ip/dac.spice and the reference's units together).
- Flicker is about as large as thermal in the slow band (integrator 1: 21.6 uV flicker against
  9.4 uV thermal at tt). SNDR does not miss because of flicker: the rows sndr_slow and
  sndr_fast are met at every corner (model bench, the runs above: fast 70.6, 68.6 and
  70.1 dB at tt, ss_1v62_m40 and ff_1v98_105, slow 71.6, 69.7 and 69.7 dB; the fast mode's
  67.7, 66.9 and 67.4 dB in the whole CI run before); dr_fast 68.3, 64.8 and 74.4 dB, dr_slow
  68.9, 63.5 and 75.5 dB (stretch rows, 78 dB).
- Not estimated: the comparator's noise (noise-shaped by the loop), integrator 2's (divided by
  the first stage's gain), and the sampled noise that .noise cannot see (the DAC switches'
  charge, the clock's jitter).
