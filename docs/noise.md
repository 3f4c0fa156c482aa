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

In-band noise, input-referred, uV rms:

| corner | band | integrator 1 thermal | integrator 1 flicker | DAC thermal | DAC flicker | total |
|---|---|---|---|---|---|---|
| tt (27 C) | slow, 10 kHz | 9.40 | 21.55 | 25.34 | 20.56 | 40.22 |
| tt | fast, 40 kHz | 18.80 | 24.06 | 47.29 | 21.80 | 60.36 |
| ss_1v62_m40 (-40 C) | slow | 8.67 | 22.26 | 25.39 | 20.58 | 40.48 |
| ss_1v62_m40 | fast | 17.34 | 24.85 | 46.37 | 21.66 | 59.48 |
| ff_1v98_105 (105 C) | slow | 9.69 | 19.85 | 24.48 | 20.01 | 38.57 |
| ff_1v98_105 | fast | 19.38 | 22.15 | 46.55 | 21.45 | 59.10 |

Densities the model takes: integrator 1's thermal 87 to 98 nV/rtHz (the design review's
120 nV/rtHz estimate of the first Gm, DR-19, is of the same order), the DAC's 233 to 238
nV/rtHz; flicker coefficients Kf = 0.89e-10 to 1.39e-10 V^2 (S = Kf/f) for integrator 1 and
about 1.0e-10 V^2 for the DAC (docs/model.md, parameter table).

Findings:
- The architecture's budget, in-band noise including flicker at most 40 uV rms in either band
  at 105 C (Error budgets), is met in the slow band (38.6 uV at ff_1v98_105, 40.2 to 40.5 uV
  at the other corners) and missed in the fast band at every corner (59 to 60 uV).
- The largest term is the DAC reference's thermal noise: at 5 kHz (tt) dacref's RC filter
  resistors on the exported gates (xrfng 24 %, xrfpg 12 % of the DAC's output noise) and
  erramp_p's source devices (xmsa, xmsb 11 % each). Integrator 1's own noise is led by the
  gm_units' divider devices (Md, Ma) and the shunt and copy devices (M2, M3), 4 to 6 % each.
- Flicker is about as large as thermal in the slow band (integrator 1: 21.6 uV flicker against
  9.4 uV thermal at tt) and smaller in the fast band. SNDR does not miss because of flicker:
  the rows sndr_slow and sndr_fast are met at every corner (docs/model.md); the fast mode's
  SNDR (66.7 to 67.6 dB) is set by thermal noise, mostly the DAC reference's.
- Not estimated: the comparator's noise (noise-shaped by the loop), integrator 2's (divided by
  the first stage's gain), and the sampled noise that .noise cannot see (the DAC switches'
  charge, the clock's jitter).
