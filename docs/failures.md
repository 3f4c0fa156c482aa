# Design failures

Each failure met while designing, as seen in a run: symptom, cause, fix. Newest last.

## Loop coefficients (model: loop equations, `make loop-seed`)

- **Symptom:** the loop sized to equal the (1 - z^-1)^2 prototype exactly at nominal Gm/C gave
  72.4 dB SQNR at -3 dBFS at x1.0 but 62.7 dB at x1.30, 54.9 dB at x1.40 and integrator 2 peaks
  of 1.5 V differential (run of model/loop_seed.sv with +centre_pct=100 +gr_centre_pct=100).
  **Cause:** the Gm/C spread is a time scaling of the loop; above x1 the proportional and
  direct terms fall behind the double integrator and the 1-bit loop overloads.
  **Fix:** the loop equals the prototype at Gm/C x1.30 (damped below it) and the resonator's
  zeros are placed for x1.10; integrator 2 scaled to k2 = 0.30 (C2 6.51 pF fast) so its output
  stays within +-0.5 V at x1.45. Recorded in model/runs/loop_seed.txt: 65.8 dB at x0.75,
  67.6 dB at x0.79, 70.6 dB at x1.40, 66.5 dB at x1.45; at or above 68 dB from x0.85 to x1.40 but not
  over the whole x0.75 to x1.45 (listed in docs/review.md under DR-3).

## Comparator, DAC and bias (schematic, hand runs and `signoff sim` quantizer / bias_startup)

- **Symptom:** with +-1 mV at the comparator input, q never left its first decision; +-5 mV
  worked. **Cause:** the NAND latch's input capacitance depends on the state it stores, so it
  loaded the StrongARM outputs unequally, towards the last decision (about 2 mV of
  hysteresis). **Fix:** two minimum inverters per side between the StrongARM and the latch.
- **Symptom:** Idac2 from width-scaled unit devices (W 1.2 and 0.6) gave a source of 0.72 unit
  against a sink of 0.59 unit (134 nA of common-mode error). **Cause:** at these narrow widths
  the current is not proportional to W. **Fix:** separate widths for the source and the sink
  (w2p, w2n in ip/dac.spice), set from a run.
- **Symptom:** minimum DAC switches (W 0.42) dropped 0.11 to 0.17 V at 6 uA and pushed the pMOS
  cascode out of saturation at the top of the swing. **Fix:** pfet_01v8_lvt W=1 and nfet W=0.84
  switches for Idac1 (0.06 to 0.08 V); a pfet_01v8 switch does not turn on with its source at
  0.9 V and its gate at 0 V.
- **Symptom:** at ff_1v98_105 the comparator decided wrongly at +0.92 mV in the clock after each
  rising DAC edge. **Cause:** ngspice's default reltol (1e-3) against 1 mV at 0.9 V; the error
  vanished at reltol 1e-5. **Fix:** `.option reltol=1e-5` in benches that resolve millivolts.
- **Symptom:** the bias current was 5 % lower under `signoff sim` than in hand runs with the
  kit's `.lib ... tt`. **Cause:** signoff loads the kit's resistor and capacitor corner files
  that the hand runs left out. **Fix:** the beta multiplier's resistor set under signoff (2.004
  uA at tt).
- **Symptom:** a pfet_01v8 W=2 L=4 receiver diode over 0.3 V of degeneration left a bias pin at
  0.16 V at tt and below 0 V at ss_1v62_m40 (Vsg 1.34 to 1.42 V at 2 uA). **Fix:** receivers are
  pfet_01v8_lvt (W=8, Vsg 0.75 V at tt); the bias sinks work down to about 0.4 V.

## gm_unit (schematic, hand runs at tt with the outputs held at 0.9 V)

- **Symptom:** a plain degenerated pair came to about -53 dBc HD3 at 0.2121 V peak within the
  22 uA budget (hand estimate, HD3 = n UT V^2 / (6 A^3)). **Fix:** a constant-current follower
  input (servo-loop voltage follower onto the degeneration resistor; "A CMOS Transconductor
  with Enhanced Linearity and Tunability in 0.18 um Technology", Figure 2).
- **Symptom:** an nMOS shunt in the follower lost saturation at ff. **Fix:** a pMOS shunt.
- **Symptom:** pfet_01v8 devices at Vsg 1.0 to 1.3 V left no headroom; the ib pin fell to
  0.29 V at ss. **Fix:** pfet_01v8_lvt throughout, the ib diode W=8 L=2 (0.48 V at ss).
- **Symptom:** -38 dBc HD3. **Cause:** the shunt's copy ran at Vsd 0.13 V against the shunt's
  1.2 V. **Fix:** a cascode on the shunt, gated at vb.
- **Symptom:** follower gain 0.83 and about -58 dBc from the input device's body effect.
  **Fix:** the lvt input devices' bodies tied to their sources (deep n-well in the layout).
- **Symptom:** -49 dBc HD3: the shunt current dipped to 0.2 uA at the crest (Rdeg 57 kohm,
  4.5 uA). **Fix:** Rdeg 70 kohm and the shunt degeneration cut to 0.1 V: -70 dBc.
- **Symptom:** Rout 3 Mohm. **Cause:** the dump device's source conductance at the divider
  node. **Fix:** an output cascode: 41 Mohm; larger or longer cascodes raised Rout (75 to 124
  Mohm) but cost HD3 (-63 and -56 dBc). Open: Rout is under 50 Mohm.
- **Symptom:** the output DC current moved threefold over the tuning range, more than a CMFB
  absorbs. **Fix:** the main output sink is set by a 1/9 replica of the divider; cmc trims.
- **Symptom:** harmonics at -70 dBc read wrong. **Cause:** ngspice's default reltol 1e-3.
  **Fix:** reltol 1e-5 where harmonics are measured.
