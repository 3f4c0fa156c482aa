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

## Whole modulator (schematic, `signoff sim ... mod_dc --corner tt`)

- **Symptom:** all five mismatch samples of mod_dc stopped after the operating point.
  **Cause:** the deck's check that the loops are solved asked for the bridge outputs within
  1 % of their targets, and mismatch moves them by more: tuning loop -2.3 to +2.9 %, DAC
  reference -3.1 to +14.1 % (erramp_p's offset against vd = 0.2 V). **Fix:** the check asks
  only that each error amplifier is in its linear range (within 25 %) and prints both errors
  (lock_err_pct, dref_err_pct); the offsets themselves are open under DR-6 (docs/review.md).
- **Symptom:** -0.677 FS in the slow mode at -0.7 FS (limit -0.67), against -0.703 in the fast
  mode; in a later run (ss_1v62_m40, slow) the post script stopped on bs at mid-supply at a
  rising clock edge. **Cause:** not the sinc2 window, as first read (the plain mean of the
  same run was -0.6875): the kit flip-flop's output flipped at a rising clock edge with its D
  input steady, within one time step (0.2 ns, clk at 0.35 V), and fell back at the next
  falling edge: a false solution of the simulator at ngspice's default reltol 1e-3 after the
  19.5 ns steps of the slow mode. Each glitch added a +1 bit. **Fix:** mod_dc runs at
  reltol 1e-4 (-0.701 FS slow at tt; one run 140 to 167 CPU-seconds, against 82 to 90), and
  benches/sinc2_mean.tcl fails when bs moves anywhere but within a tenth of a period after a
  falling clock edge (tests: glitch, late, swapped).

## Design-review figures (schematic, benches capbank, gm_offset, headroom)

- **Symptom:** the first Gm's untrimmed input offset is 3.03 mV 1 sigma (five fixed-seed
  samples at tt: 1.964, -3.511, 4.021, -1.738, 1.524 mV; gm_offset with `--samples 5`) against
  the 1 mV that DR-6 budgets. **Cause:** each side's output-branch DC current (~3.2 uA) is set
  by small devices; 1 % of it moves the output by ~0.3 V/Rdeg-referred. Shares of the variance
  (one device at a time, 1 mV or 1 % each, hand runs in the simulator's hs a mode): divider
  Ma/Md 33 %, shunt M2/M3 with their 22 kOhm resistors 29 %, tail Mt with its 14.5 kOhm
  resistor 20 %, input M1 7 %. **Fix:** open (mismatch closure): about 16x the area on those
  devices and w=1.41 resistors estimates 0.99 mV, at a cost in capacitance and HD3; chopping
  the first Gm is the fallback.
- **Symptom:** at ss_1v62_m40, at the -3 dBFS crest, the gm_unit's shunt M2 and its copy M3
  are in triode (Vds - Vdsat = -30 mV, headroom bench; -25.9 mV, M2, after the replica moved
  to v1 = 0.2 V); +15 mV at tt. **Cause:** the bias
  outputs give 1.42 uA at ss, so Rvb drops 0.28 V instead of 0.37 V, while the shunt's signal
  drop at the crest (vin/Rdeg) stays 0.15 V. **Fix:** open (corners): M2/M3 W=80 L=2 and Rvb
  l=371 -> ~420 proposed, then rerun headroom, gm_hd3 and cmfb_loop.
- **Symptom:** hand runs at ss disagreed with `signoff sim` (vb 0.638 V against 0.695 V).
  **Cause:** signoff runs ngspice in the hs a compatibility mode; without it the bias outputs
  read 1.53 uA instead of 1.42 uA. **Fix:** hand runs use `set ngbehavior=hsa` in .spiceinit.
- **Symptom:** a device query in .control returned 2e-06 for every device. **Cause:** the
  control language read `$d[vds]` as an index into a list and `$u.$d` as a variable `u.`.
  **Fix:** `{$u}.{$d}[vds]`, and each query's vector is unset first so a failed query cannot
  reuse the last device's value.

## Integrator unity-gain frequency over temperature (schematic, tune_temp)

- **Symptom:** fu1 and fu2 drifted 4.44 % (fast) and 4.49 % (slow) over -40 to 105 C at tt
  (limit 2 %), fu1 269.6 kHz at -40 C against 257.9 to 264.2 kHz elsewhere; 8.2 % at
  ss_1v62_m40, 2.1 % at ff_1v98_105. **Cause:** the lock holds the replica's chord Gm at its
  input v1 = 0.3 V (full scale), while the integrators work at the small-signal Gm. At 0.3 V
  the signal current (4.3 uA peak) nearly empties the gm_unit's 4.5 uA shunt, and the chord
  fell below the small-signal Gm by 5.6 % at -40 C, 0.8 % at -15 C, 0.4 % at 27 C and 2.8 % at
  105 C (DC sweep of integrator 1 at the locked vtune, hand run at tt); the bridge's Rt itself
  spans only 1.1 %. **Fix (attempt 1 of the row):** v1 = 0.2 V, at the -3 dBFS crest (ladder
  taps 40 and 32), with the bridge scaled by 1.5 to keep Gm1 = (vt/v1)/Rt = 20 uS (Rt 25.1
  kOhm: 9 + 12 units per arm) and the DAC reference cut to 8 units (Iref 8 uA, unit 1.0 uA).
  Result at tt: 1.90 % fast, 1.85 % slow (met); tune_loop's phase margin fell from 66.6 to
  60.6 deg with the larger bridge. Cost: the replica's offset weighs 1.5 times more against
  v1 (DR-6).

## Common-mode loops (schematic, cmfb_loop)

- **Symptom:** cmfb_pm 53.05 deg at ff_1v98_105 in the fast mode (second stage); with the
  replica's loop added, integrator 1's loop read 179.5 deg at the lowest frequency (positive
  feedback) at every corner. **Cause:** the bench drove all its ac injections at once; the
  loops are coupled (integrator 1's output CM is integrator 2's input CM, and the replica's CM
  reaches every gm_unit through vtune), so each loop's return carried the others' responses.
  **Fix:** one injection live per ac run (alter of the other sources' ac magnitude); every CM
  loop then shows 66 deg or more at the three corners in both modes.
- **Symptom:** tune_loop at tt read a lock error of -0.11 % and a replica output CM of 0.914 V,
  where mod_dc's operating point read +0.013 % and 0.900 V. **Cause:** the integrators that
  load vtune in the bench had DC feedback from each output to the opposite input, with the
  inputs on the ladder's vcm through 1 kOhm: they sat at a second operating point and pulled
  the vcm tap. **Fix:** 1 kH across each output pair (as tune_temp); now +0.013 % and 0.900 V.
- **Symptom (open):** after attempt 1, fu1 drifts 6.5 % at ss_1v62_m40. **Cause:** at ss the
  replica's Gm loaded by the bridge falls from 0.996 (-40 C) to 0.944 (105 C) of its
  short-circuit Gm (hand run at ss, the replica's outputs at vcm +- 0.19 V), while its
  chord-to-small-signal ratio at 0.2 V stays within 0.5 %: the lock holds the loaded Gm flat
  (1.4 %, Rt's own span) and the integrators' Gm moves 6.8 %. **Fix:** not made yet: DR-12's
  first option (a cascode current buffer between replica and bridge, so the replica's outputs
  sit at vcm as the integrators' do) is the candidate for the corners.

## tune_temp (schematic, bench development)

- **Symptom:** |h| about 1e-3 at every frequency at tt, and one mismatch sample's operating
  point failed. **Cause:** 1 kH from each integrator output to the opposite input tied the
  input common mode to the output's; op found a second operating point with every node of
  both integrators near 0 V (pulling the inputs to vcm through 10 MOhm left it near 3 mV).
  **Fix:** 1 kH across each output pair, inputs fed at 0.9 V through 1 kOhm, as in gm_hd3.
- **Symptom:** `wrdata fu_$t.txt` wrote a file named `fu_`. **Cause:** the control language
  read `$t.txt` as one variable name. **Fix:** `set fn = "fu_t{$t}.txt"`.
- **Symptom:** a column named e was missing from the written file. **Cause:** `let e = ...`
  went into ngspice's constants plot (e is Euler's number). **Fix:** columns cm1 and cm2.

## Layout (Magic, layout/core.tcl; checked by signoff extract and signoff run --only drc,lvs,pex)
- Symptom: `gencell sky130_fd_pr__nfet_01v8` stopped with "No import routine". Cause: the
  generators live in the sky130 namespace. Fix: `magic::gencell sky130::DEVICE`.
- Symptom: a second run drew over the first (two capacitor cells, renamed instances, out
  shorted to vss). Cause: `load CELL` read last run's .mag from build/layout. Fix: the script
  deletes its own .mag and .gds before drawing.
- Symptom: LVS: ports vss and out shorted (erramp_n). Cause: the capacitor column's top-plate
  spine stood at x < 0 among the metal4 risers. Fix: the MIM array starts right of x = 0.
- Symptom: the same short after that fix. Cause: in the gap between two capacitor columns the
  bottom-plate jog of one column crossed the top-plate spine of the next. Fix: top-plate spine
  left of its column, bottom-plate spine right of it, so no jog crosses a spine.
- Symptom: LVS: output MIM w = l = 30 in the layout, 70.7 in the schematic. Cause: the kit's
  generator draws no MIM side above 30 um. Fix: six units of 28.87 um (10.0 pF) in the layout;
  the schematic needs the same split (erramp_n's xcout).
- Symptom: LVS: res_high_po L = 146.1 / 124.38 / 297.1 in the layout for 150 / 130 / 300 in the
  schematic. Cause: Magic extracts a PCell snake shorter than the sum of its legs, by 0.9 to
  4.3 %. Fix: straight resistors (exact l); a folded resistor needs its legs in series as
  separate units in the schematic.
- Symptom: DRC nwell.2a (1.27 um) between pfets of one row. Cause: the generator's n-well
  reaches 0.27 um past its FIXED_BBOX. Fix: the device box holds its n-well.
- Symptom: LVS: 19 nfet_01v8_lvt in the layout for 7 (capbank_c1 switches). Cause: at
  L = 0.15 the generator alternates the gate contacts of a multi-finger device between its
  two ends; only the lower ones were strapped. Fix: such a device is drawn as nf one-finger
  devices side by side (LVS merges them).
- Symptom: LVS fails with "the schematic holds ideal elements": cw_* estimated wire loads in
  ip/bridge.spice, ip/erramp_n.spice, ip/capbank_c1.spice, ip/gm_unit.spice, ip/cmfb.spice.
  Cause: a drawn block keeps its estimated loads. Fix: the drawn leaves lost their cw_ lines
  and their long resistors are series units (ip/core.spice's leaves).
- Symptom: erramp_n 259 um tall with a straight 300 um bias resistor, over half of it empty.
  Cause: long resistors drawn straight. Fix: series units of <= 50 um, the bias degenerations
  in one array (58,170 um2 from 112,060); the schematic needs the same units.
- Symptom: LVS of the core: 110 res_generic_po in the layout, no res_high_po; core.gds held no
  resistor implant (RPM, 86/20), the blocks' GDS did. Cause: a second `gds write` in one Magic
  session drops the layers that bloat-all makes in cells it wrote before. Fix: each GDS is
  written by a fresh Magic.
- Symptom: inn's and o1p's core tracks side by side: 119 fF from integrator 1's input to one
  output only (extracted). Cause: the core's risers, and so its port lanes, in port order.
  Fix: risers in their own order with vss between inputs and outputs (37 fF left).

- Symptom: LVS of the bridge and of the core against ip/: "the schematic holds ideal elements,
  which can't be drawn: xbr/rcr1a1x ..." (12 elements). Cause: the bridge models R1's poly
  contacts as R elements with the kit's contact model (`rcr... a r1ac1x mrcp1 m=8`); no layout
  device stands for a contact (the licons are wiring to LVS), so signoff takes them as ideal.
  With those 12 elements removed (their nets joined) in a scratch copy, the core matches.
  Fix pending in the schematic (the contacts left to extraction).
- Symptom: vbgen LVS: "the port vtune has no label on a drawn shape of the top cell". Cause: no
  device of vbgen uses vtune, so no riser was drawn for it. Fix: a labelled riser stub for a
  port that no device uses.
- Symptom: tune_temp on the extracted core: operating point by neither gmin nor source stepping
  ("singular matrix: check node xcore.net_254_175_200_91_m3"), vtune 1.735 V and integrator 1's
  output common mode 211.5 mV below vcm at -40 C (tt, fast mode). Cause: capbank_c1's dummy MIM
  units had their plates shorted and nothing else: nodes with capacitors only. Fix: the side
  columns' and the bottom row's dummies tied to vss on metal5 (vtune 1.006 V, common mode
  +1.5 mV at -40 C after, same run).
- Symptom: LVS of capbank_c1: ports vss and n shorted, after the first tie of the dummy ring.
  Cause: the top row's dummies were already on their column's bottom-plate net (the bottom-plate
  spine touches their plate strips, which reach 1.44 um past the generator's box). Fix: the top
  row left on its column's net; only the side columns and the bottom row on vss.

## Shared gm_unit bias, vbgen (schematic, `signoff sim`, first cut of DR-13/DR-14/DR-16)

- **Symptom:** with the units' references moved into the shared generator, the outputs of
  every gm_unit sat at 0.38 V and vtune ran to 1.59 V (headroom bench, tt). **Cause:** the
  generator's divider replica is fed by a pb copy under 400 kOhm (0.2 V: yr sits 0.37 V under
  vdd), which gives 0.66 uA, not 0.5 uA; eight main-sink copies then sank more than the
  output branch carries. **Fix:** six copies (W=6 L=4, 80 kOhm).
- **Symptom:** tune_loop pm_deg 11.2 deg at tt (90 deg before); the loop gain stays near 1.4
  up to 316 kHz. **Cause:** with one vb for five units, the replica's vb no longer follows its
  own yp through the divider's gate capacitance, so the replica's Gm follows vtune to higher
  frequencies (|L| at 100 kHz 2.9 against 1.65 before). Caps on pb, nb, nc, na, vz changed
  nothing (hand runs on the bench's deck, ideal 20 pF each). **Fix:** not in this block:
  erramp_n's output capacitor 10 -> 20 pF gave 108.8 deg at tt (scratch copy of the tune_loop
  run); open.
- **Symptom:** headroom bench -122 mV at ff_1v62_105 and -121 mV at ff_1v98_105 (Mb1, the
  followers' source), gm_hd3 -40.8 dBc (ff_1v62_105), -40.5 (ff_1v98_105), -40.2
  (ff_1v98_105_rhigh). **Cause:** d1 = vdd - Rs2 I2 - Vsg(M2) tracks vdd, and Vsg of the
  pfet_01v8_lvt shunt spans 0.24 V (W=40 L=2, 2 uA, ff, 105 C) to 0.75 V (8 uA, ss, -40 C).
  Mb1 needs d1 <= vdd - 0.30 - 0.18 V; M1 needs d1 >= xp crest + 0.085 V (0.62 V at ss,
  0.77 V at ff). A source degeneration on M2 carries the signal (0.04 V at the trough, 0.17 V
  at the crest at 22 kOhm), so no resistor closes both ends; with Mb1 in triode Ib follows d1
  and the follower loses its constant current. **Fix:** open. Candidates: a constant level
  shift (about 0.25 V, V/R) between d1 and the shunts' gates; Mb1's degeneration cut to the
  0.1 V the window allows (against the 0.3 V rule for the generator's copies).
- **Symptom:** output cascode Mz -32 mV (ss_1v62_m40) and -50 mV (ff_1v62_105) at the crest
  with the outputs at +-0.3 V. **Cause:** the pMOS output stack (Rs3, M3, Ma, Mz) needs
  0.17 + 3 x (Vdsat + 0.05 V) = 0.62 to 0.68 V, and 1.62 V - 1.05 V leaves 0.57 V. **Fix:**
  open: the signal copy and the divider belong on the nMOS side (0.75 V from vss).
- **Symptom:** rep_gm_ratio 0.988 to 1.027 (sigma 1.1 to 1.6 %) in tune_loop with five
  samples (4.5 % before), gm1_offset_mv sigma 3.65 mV (gm_offset, five samples). **Cause:** the
  kit's mismatch coefficient of pfet_01v8_lvt is 10.9 mV um (nfet_01v8 3.36, nfet_01v8_lvt
  5.46, pfet_01v8 5.86, res_high_po 2.06 % um): the shunt copy M2/M3 (W=40 L=2, 0.1 V of
  degeneration) is about 1 % a unit, the divider Ma/Md (W=40 L=1, alpha 0.7) 1.4 %. 0.5 %
  needs over 1000 um2 a pfet_01v8_lvt device. **Fix:** open: a topology with the copy and the
  divider on nfet_01v8.
- **Symptom:** gm_hd3 at ss_1v98_m40 not judged: output CM 86 mV off vcm. **Cause:** the
  cmfb's trim sinks run out of range at 1.98 V, -40 C (main sinks 6 copies of the replica).
  **Fix:** open.
- **Symptom:** at ss_1v62_m40 the generator's servo node s sat at 1.063 V instead of
  v(vcm) = 0.9 V (Rvb 0.432 V, Rb1 0.357 V: the drops 17 % high). **Cause:** the amplifier's
  pfet_01v8 mirror load (Vsg ~1.05 V cold) left its input device at the s side out of
  saturation. **Fix:** pfet_01v8_lvt load: s 0.896 V; drops Rvb 0.365 / Rb1 0.300 / Rvz 0.148 V
  at ss_1v62_m40 against 0.378 / 0.300 / 0.153 V at ff_1v62_105 (headroom bench's operating
  point, vin 0); headroom at ss_1v62_m40 -31.8 -> -2.3 mV.

### Second pass: folded follower, nMOS copy and divider (schematic, `signoff sim`, fast mode)

The unit was rebuilt: M1's drain folded through a pMOS cascode (fp = vdd - 0.55 V), the shunt
M2, its copy M3, the divider and the output cascodes on nfet_01v8/nfet_01v8_lvt, the divider's
dump device draining into the other output, a V/R pMOS main source. Figures below are
gm_hd3 and headroom runs; where the run said "merged", erramp_n's output capacitor was 20 pF to
vdd in a scratch copy of the run (the mend noted above).

- **hd3 attempt 1 (divider dump to vdd, main output source from a divider replica at vtune,
  net pa):** gm_hd3 at tt -76.3 dBc and ff_1v98_105 -69.6 dBc (merged); at ss_1v62_m40 the
  three output common modes oscillated together at ~125 kHz (cm 703 mV off). **Cause:** the
  replica's pa node (1/gm of a 300 kOhm-degenerated diode against ten W=44 L=4 gates, a pole
  near 45 kHz) put vtune into every output common mode with a lag; cmfb_loop read the
  replica's common-mode loop crossing at 76 kHz with its phase past -180 deg. **Fix:** the
  dump device drains into the other output: each output's DC is Ib + Ip at any vtune, the
  main source is a plain V/R copy, and Gm = (2 alpha - 1)/Rdeg.
- **hd3 attempt 2 (pa from a pfet_01v8 diode):** outputs at 0.08 V at ss_1v62_m40. **Cause:**
  the pfet_01v8 diode's Vsg at 1 uA, -40 C, ss is 1.28 V: pa 0.11 V, its sink in triode.
  **Fix:** pfet_01v8_lvt diode, W=88 L=4 main sources (0.17 % of their current).
- **hd3 attempt 3 (as committed):** gm_hd3 tt -78.5 dBc (-84.0 merged), ss_1v62_m40 -73.4
  (-70.4), ff_1v98_105 -68.9 (-70.7). **headroom attempt 1:** +70.4 mV at ff_1v62_105 (worst:
  the divider's pass device, outputs at +0.3 V; was -121 mV). **Open, blocking:** no DC
  operating point converges at tt or ss_1v62_m40 with the tuning loop closed (gmin and source
  stepping fail; ff_1v98_105 converges), so headroom at ss_1v62_m40, mod_dc and tune_loop do
  not run; gm_hd3 runs only through ngspice's transient operating point. **Cause:** vtune at
  lock is vb + 1.7 n UT, and vb = 0.33 V + Vgs(nfet_01v8) is referenced to vss: 0.96 V at
  tt, 1.13 V at ss_1v62_m40 with yp at 0.42 V; erramp_n's output range follows vdd (its pMOS
  mirror's top, its nMOS cascodes' bottom). With erramp_n replaced by an ideal gain of 100
  (scratch deck) the level converges at tt and ss_1v62_m40 (vtune 1.129 V at ss); with yp
  raised to 0.42 V the tt point converged (vtune 1.07 V) but ss did not, and the pass device
  kept 26 mV at ff_1v62_105. **Fix:** open: erramp_n's output must cover about 0.9 to 1.15 V
  at every corner (its lower end is the shortfall at tt), or the divider's reference moves.
- **hd3 figures drift with the tuning loop:** the same deck read -78.5 and -84.0 dBc at tt
  (-86.99 and -76.2 with yp at 0.42 V) with erramp_n's capacitor 10 pF to vss or 20 pF to vdd.
  **Cause:** not settled: vtune's own ripple through the shared bias nets is the suspect.
  **Fix:** open; measure vtune's ripple at 12 and 36 kHz.

### Matching of the units and linearity over frequency (schematic, `signoff sim` gm_offset, tune_loop, gm_hd3; hand runs of their decks)

- **Symptom:** the replica against the integrator's units, rep_gm_ratio 1.74 % 1 sigma
  (tune_loop, five samples at tt; 1.40 % over 30 samples, 0.976 to 1.020), and the first Gm's
  offset 1.86 mV (gm_offset, five samples; 1.61 mV over 30) against 0.7 % and 1 mV.
  **Cause:** not the divider alone. A sensitivity run at tt on gm_offset's deck (no mismatch;
  one device of one unit at a time, its gate moved 1 mV or a resistor 1 %, weighted by the
  kit's coefficients: nfet_01v8 3.36 mV um, nfet_01v8_lvt 5.46, pfet_01v8_lvt 10.9,
  res_high_po 2.06 % um) gives 2.39 mV a unit, 1.69 mV for the two units of Gm1, and these
  shares of the variance: divider Ma/Md 19 %, shunt and copy M2/M3 18 %, input followers M1
  13 %, the degenerations of Mo 9 %, of M2/M3 9 % and of Mp 8 %, trim sinks Mt 5 %, Mo 5 %,
  Mn1 4 %, the degeneration of Msf 4 %, Msf 4 %, Mp 2 %. Every output-branch current error
  reaches the input as dI/Gm, and the unit's 5 uA of DC against 10 uS is 0.5 V of it. The
  replica ratio is mostly the offsets of the replica and of the short-circuit replica against
  v1 = 0.2 V (0.85 % each); the units' Gm mismatch is 0.45 % a unit (divider 0.30 %, the
  shunts' degenerations 0.25 %, Rdeg 0.19 %). **Fix (attempt 2, partial; taken out again, see Integration of the three block changes):** four times the
  area on the devices outside the follower loop (Msf W=64 L=8 under six w=0.7 units, Mn1 W=8
  L=8 under four w=0.7 units, Mt W=4 L=4; Mp's, Mo's and M2/M3's degenerations at twice the
  width and twice the length) and M2/M3 at L=3. The same sensitivity run then gives 1.34 mV
  for Gm1 and 0.38 % a unit; measured (tt, 30 samples, with the unit lengths of the resistor
  item below): first-Gm offset 1.33 mV 1 sigma (-2.30 to +2.91 mV), rep_gm_ratio 1.10 % (0.975
  to 1.021); five of the same seeds had read 0.99 mV and 0.48 % (before that item): five draws
  do not settle a sigma. The other rows with it (`signoff sim`, schematic): headroom +98.2 mV
  (tt), +111.9 (ss_1v62_m40), +73.2 (ff_1v62_105, crossings); fu1 drift 0.94 / 0.98 % (tt,
  slow / fast), 0.96 / 1.07 (ss_1v62_m40), 0.82 / 0.90 (ff_1v98_105), fu1_drift_mc 0.84 to
  1.36 % (tt, five samples); fu1_drift_core 0.92 / 0.94 % (tt, extracted); loop_pm 60.0 deg
  (tt); supply current 213.1 uA (tt). **Open:** the divider (32 % of what is left), M1 (21 %) and
  M2/M3 (19 %). Each sits
  on a node whose capacitance sets the unit's third harmonic at 12 kHz (next items): the
  divider at W=60 L=3 gave -65.9 dBc at ss_1v62_m40 (gm_hd3's tone, hand run), M2/M3 at
  W=80 L=4 -67.8 dBc there. A larger alpha (Rdeg up, Gm = (2 alpha - 1)/Rdeg) cuts only the
  divider's term (by alpha (1 - alpha)) and spends the tuning range; not tried.
- **Symptom:** the first Gm's HD3 is -67.0 dBc at ff_1v98_105 with the slow mode's 3.09 kHz
  tone and -68.8 dBc with gm_hd3's 12 kHz; at ss_1v62_m40 the order is reversed (-77.8 slow,
  -72.5 at 12 kHz). **Cause:** two parts. (1) The unit's static curve (hand run: gm_hd3's deck,
  the differential input swept in DC with the tuning loop closed, the cubic read at the
  -3 dBFS crest) gives -66.8 dBc at ff_1v98_105, -73.3 at tt, -79.1 at ss_1v62_m40: the slow
  tone is quasi-static. Split by device currents at ff_1v98_105: the shunt currents
  I2p - I2n are linear to -88 dBc, the copies I3p - I3n carry -65.8 dBc. The copy error: M2's
  drain is xp, which follows the input (+-0.105 V), M3's is yp, which moves only by the
  divider's n UT ln(I) (+-0.03 V); at L=2 the drain's hold on the channel (drain-induced
  barrier lowering, exponential in weak inversion) turns that Vds difference into a cubic term.
  A second term of opposite phase is the divider's split: at fixed gates alpha falls with the
  current (isolated pair at ss_1v62_m40, yp held: 0.842 at 2 uA, 0.821 at 8 uA for W=40 L=2;
  0.858 to 0.844 at W=200 L=2: moderate inversion at -40 C and the slope factor's dependence on
  the gate), which dominates at ss_1v62_m40. (2) Above the static curve, the even-order ripple
  of the divider nodes (yp, yn, zap: 2.8 to 4.6 mV at 2f) couples through the divider's and
  cascodes' gate capacitance into the shared nets vtune, vb and vz (0.07 to 0.3 mV at 2f, rising
  with frequency) and moves alpha at 2f; that term grows with the tone's frequency, partly
  cancels the static cubic at ff_1v98_105 and adds to it at ss_1v62_m40 (with vtune, vb and vz
  of integrator 1's units held by ideal sources, hand run only: -75.5 dBc at ss_1v62_m40,
  12 kHz, against -72.9 closed). **Fix (attempt 1; taken out again with the third unit, see Integration of the three block changes):** M2/M3 at L=3 (W=40): static -68.9 dBc at
  ff_1v98_105; the slow tone -69.0 dBc at ff_1v98_105 (hand run of gm_hd3's deck at 3.086
  kHz, three periods; -73.5 at ss_1v62_m40, -78.7 at tt; the bench model's tone runs at
  ff_1v98_105: -69.07 dBc slow, -73.17 fast, -68.57 static, sndr_slow / sndr_fast 70.2 / 67.6
  dB) and gm_hd3 -70.25 (ff_1v98_105), -69.21 (ss_1v62_m40), -79.72 (tt); at the crossings
  -69.4 (ss_1v98_m40) to -72.1 dBc (ff_1v98_105_rhigh); final unit, resistor lengths as below.
  **Tried:** L=4
  (W=80, 4x area): static -70.3 at ff_1v98_105 but -67.8 dBc at ss_1v62_m40 at 12 kHz: with
  four times the gate on d1, the follower loop's dominant node, the shunt currents I2p - I2n
  themselves carry -69.2 dBc at 12 kHz (in quadrature: the loop's error, not the curve);
  W=40 L=4: -68.5 there. Twice the follower current (Ib 2 uA with Ip 3 uA, the shunt's DC
  unchanged) halved the follower's third harmonic but left ss_1v62_m40 at 12 kHz at -67.6. A
  resistor Rdeg/2 in M2's drain to cancel its Vds swing: -45 dBc (the shunt current falls when
  xp rises, so the drain's swing doubles instead). A cascode on M2 and M3: no room under xp's
  trough at ss_1v62_m40 (0.35 V). yp raised 68 mV (the generator's vb resistor): -72.8 dBc
  static at ff_1v98_105, but the divider's pass device keeps 73 mV at ff_1v62_105 with none to
  give. **Open:** the ripple of vtune, vb and vz (a common-mode copy of the divider nodes); a
  filter on vb and vtune moves the tuning loop's poles.
- **Symptom:** with the matching attempt 2 drawn, the gm_unit cell grew from 65,471 to
  135,944 um2 and the core from 1,144,765 to 2,118,466 um2 (2452 um wide; make layout).
  **Cause:** the folding sources Msf (W=64 L=8) and their dummies in eight fingers of 8 um
  gate length made their row 412 um long, and the row sets the unit's width. **Fix:** Msf in
  two fingers of W=32: the unit 76,188 um2, the core 1,217,936 um2 (1366.5 x 891.3 um); DRC
  pass, LVS match (792 devices).
- **Symptom:** with the wider resistor units, mod_dc's supply current at tt read 216.4 uA
  (213.6 before); cmfb_loop's worst phase margin fell
  from 65.9 to 59.8 deg at ff_1v98_105 (slow mode), 67.2 to 61.1 at tt, 69.7 to 63.2 at
  ss_1v62_m40. **Cause:** the degenerations of Msf, Mn1 and Mp went from w=0.35 to w=0.7 units
  at twice the count and the same length, but the kit's res_high_po narrows a unit under
  0.69 um (weff = w - 0.067 (0.69 - w) + ...): the w=0.7 units were 6.4 % (6.1 % for Mp's) low
  at tt, Ib + Ip rose by that share and the trim sinks under cmc, which carry the 10 % of Mo's
  current above Ib + Ip, lost two thirds of their current and of their range. **Fix:** unit
  lengths 52.75 um (Msf, Mn1) and 25.53 um (Mp), the old resistances at tt (hand run of the
  units alone); over the res corners the new units track Mo's w=1.4 units better than the old
  w=0.35 did. Supply current 213.1 uA at tt (mod_dc), cmfb_pm 62.7 deg at ff_1v98_105 (slow
  mode; 65.9 before the matching attempt: the rest of the drop not traced, the trim sinks' four
  times larger gates on cmc are the suspect).

## Tuning loop, bridge and DAC reference (schematic, tune_loop, tune_temp, bridge_temp, tune_startup, dacref_loop)

- **Symptom (closed):** fu1 6.5 % at ss_1v62_m40 (the open item above), 10.2 % and 11.5 % at
  the crossings ff_1v62_105 and ss_1v62_m40_rlow. **Cause:** the replica's outputs carried
  the bridge's 0.38 V (DR-12). **Fix:** ip/repbuf.spice, a folded common-gate buffer that holds
  the replica's outputs at vcm; the replica's cmfb senses the bridge's midpoints. tune_temp
  (fast) with the first circuit's bridge: 1.27 % (ss_1v62_m40), 1.43 % (tt), 1.78 % and
  1.67 % at those crossings.
- **Symptom:** after the buffer, ff_1v98_105 still drifted 2.01 %, the lock error rising from
  +0.06 % (27 C) to +0.79 % (105 C) (tune_loop at ff, hand temperature sweep). **Cause:**
  erramp_n's own offset: 0.03 mV at 27 C, 0.85 mV at 105 C (erramp_n alone, inputs balanced,
  output held at 1.33 V); the mirror's main devices sat at Vsd 0.22 V, and hot at ff the
  output side sourced 24 nA (0.8 %) more than the diode side. Longer cascodes (L=8) made it
  worse (2.6 mV): their higher Vgs squeezed the input pairs. **Fix:** mirror cascodes W=32 L=4
  (low Vsg raises the main devices' Vsd): 0.13 mV at 105 C; lock error +0.05 % at ff.
- **Symptom (closed):** the bridge alone spans 0.99 % (res typical), 1.18 % (high), 1.04 % (low)
  over -40..105 C at R1/R2 = 0.556 (bridge_temp), against the plan's 1.0 %. **Cause:** Rt's
  curvature (about 0.9 % on its own) and the res corners' different nulls (R1/R2 0.55 to
  0.58), set by generic_po's width bias at w=1 (w - 4 polycd) against high_po's. **Fix**
  (bridge-span attempt 2, Bridge over temperature): R1 = two res_generic_nd units (w=1, 24.6 %
  of R1), whose corner move is the smallest of the kit's resistors at the three corners, and
  four res_generic_po units at w=2; lengths centred over the three corners and the two
  crossings. bridge_temp (schematic): 0.932 % (tt), 0.945 % (ss_1v62_m40), 0.934 %
  (ff_1v98_105), 0.934 / 0.952 % at the crossings ss_1v62_m40_rlow / ff_1v98_105_rhigh.
- **Symptom:** a hand run of single res_generic_pd units read the same voltage at -40 and
  27 C (18.72 mV for 1 uA, where the resistor's own listing said 19.62 kOhm) and, driven by
  20 mV, 20,971.52 Ohm exactly at -40, 27 and 105 C. **Cause:** not traced to the line: the
  kit's subcircuit hangs a parasitic p+/n-well diode (sky130_fd_pr__model__parasitic__diode_pd2nw)
  on each end, and with it the solution is quantized; the same resistor through the kit's
  rpdiff model alone reads its tc (18.16 / 19.62 / 21.81 kOhm). **Fix:** not used in the
  bridge (its tc2 of 2.2e-6 would have lowered Rt's curvature); res_generic_nd, whose diodes
  solve, is the third element.
- **Symptom:** res_xhigh_po units came out nearly flat over temperature (3.00 kOhm at w=1.41
  l=2 from -40 to 105 C within 0.5 %), where the kit gives the body tc1 -2.47e-3 /C.
  **Cause:** the kit writes the body as a resistor whose value is an expression of node
  voltages (its voltage coefficients); ngspice applies no model tc to it, so only the heads'
  tc (-4.3e-4, -1.3e-5) shows. **Fix:** not used: a bridge leaning on it would rest on a
  temperature behaviour the benches cannot see.
- **Symptom:** in the whole run, gm_hd3 and cmfb_loop took ngspice's transient operating
  point at some corner. With the first bridge (signoff sim, schematic, each run's run.log):
  gm_hd3 at ss_1v62_m40 (dynamic gmin, true gmin and source stepping all failed; tt and
  ff_1v98_105 solved by gmin stepping); cmfb_loop at ss_1v62_m40 in fast mode, all seven
  analyses (slow mode there: true gmin stepping; tt and ff_1v98_105 both modes: gmin
  stepping). **Cause:** gm_hd3: its tolerances for the HD3 transient (reltol 1e-5, abstol
  1e-14, vntol 1e-7) also rule the operating point; on the same deck by hand, vntol 1e-6
  lets true gmin stepping complete (abstol 1e-14 and itl1 = 1000 change nothing), and at tt
  vntol 1e-6 gives the same hd3 (-79.15 dBc). The closed tuning loop's high-impedance nodes
  do not settle to 100 nV within the homotopy's steps with the first bridge's lock state
  (bridge top a at 1.079 V at 1.62 V and -40 C). cmfb_loop (default tolerances): not traced
  to a node; fast mode differs at DC only in the capacitor banks' off switches, whose extra
  units then hang on leakage and gmin. **Fix:** none in the benches yet: with the bridge of
  attempt 2 (a at 1.038 V) gmin stepping completed in both benches at tt, ss_1v62_m40 and
  ff_1v98_105, both modes, but that bridge was taken out again (integration of the three
  block changes, below), and the whole run of 2026-12-24 notes the fallback in both benches
  again. The transient fallback had found the same lock (vtune 1.0224 V against the DC
  solution's 1.0220 V at ss_1v62_m40). **Open:** vntol 1e-6 for gm_hd3 (hd3 at tt unchanged
  by hand, -79.15 dBc) and a trace of cmfb_loop's fast mode; not run through a whole run.
- **Symptom:** with the bridge of attempt 2, mod_dc at ss_1v62_m40 in slow mode at -0.7 FS
  (a condition no row judges at that corner) took ngspice's transient operating point
  (dynamic gmin, true gmin and source stepping failed); the other three conditions there,
  and the same condition with the first bridge, solve by gmin stepping (signoff sim
  --samples 0, schematic). **Cause:** not traced; the closed tuning loop's operating point at
  ss_1v62_m40 sits at the edge of what the homotopy passes (see gm_hd3 and cmfb_loop above,
  where the first bridge failed and this one passes). **Fix:** none needed for the figure:
  the bench's lock check passed on the transient point (lock_err -0.046 % against -0.066 %
  from the solved points), mean -0.6990 FS as in fast mode. **Open:** a bench whose
  operating point should not depend on a power-up would want the loop's DC solution made
  easier (a nodeset on the bridge nodes, or vntol as in gm_hd3), not done.
- **Symptom:** bridge_temp printed a span from one value, then -7.9e27. **Cause:** `let v[k] =`
  after each op wrote into the new op's plot, `compose ... values $list` of a quoted list made
  one value, and the control language's `a > b ? a : b` did not pick a maximum. **Fix:** each
  temperature's value kept in a string list; max and min as (a + b +- |a - b|)/2.
- **Symptom:** a hand run at ss_1v62_m40 with vtune held at 0 V for 60 us and released
  settled at vtune 0.708 V in lock (against 0.768 V). **Cause:** the hand run lacked signoff's
  hs a compatibility mode (the trap noted above); with it the same run returns to 0.768 V.
  **Fix:** hand runs with HOME pointing at signoff's spice folder (its .spiceinit).
- **Symptom:** erramp_p with its pairs balanced at lock and equal tails: dacref_loop at
  ss_1v62_m40 found, after stepping the supply to 1.98 V, an operating point at 2.4 x Iref
  (idac_ratio_198 0.993); the tune_startup runs with a 100 us ramp ended with the DAC
  reference 1.4 to 1.5 times vd. **Cause:** far from lock both pairs saturate and cancel (a
  dead zone on each side); a start-up clamp on ea (a follower that lifted ea while the copy's
  top sat below an lvt threshold) drove Iref to its maximum, into the upper dead zone.
  **Fix:** clamp removed; pair 1's tail 10 % larger than pair 2's, so a saturated servo is
  driven toward lock from either side.
- **Symptom:** with erramp_p's fold nodes raised to 0.4 V (for 0.2 V of sink degeneration),
  vd error 3.7 % at ff_1v98_105. **Cause:** pair 2 (gate at vdn 0.275 V) kept 0.14 V of Vsd
  hot at ff, and the output cascode left saturation at ea 0.586 V. **Fix:** fold nodes back at
  0.25 V; the sinks W=12 L=8 over 0.1 V instead.
- **Symptom:** erramp_p with 50 kOhm source resistors and undegenerated W=6 L=4 fold sinks:
  vd error -5.1 to +2.5 % (3.4 % 1 sigma, dacref_loop, 5 samples at tt). **Cause:** the sinks'
  mismatch (tens of nA at 3 uA) over a pair gm of 11 uS. **Fix:** 20 kOhm source resistors,
  larger degenerated sinks and mirror: -0.94 to +1.45 % (0.90 % 1 sigma).
- **Symptom:** tune_startup at ss_1v62_m40, 1 us ramp: settle 52.3 us (limit 50); the DAC
  reference sat at 0 V until 38 us. **Cause:** leaving the dead zone, erramp_p's drive is only
  its 10 % tail difference (0.2 uA) into 10 pF. **Fix:** 5 pF on ea: 32.9 us; dacref_pm 70 to
  75 deg.
- **Symptom (open):** at the crossing ff_1v62_105 fu2 drifts 2.35 % (fast) after the bridge's
  re-centring (1.94 % before): fu2 rises 1.1 % from -40 to 50 C, then falls 2.3 % to 105 C.
  **Cause:** the gm_unit's headroom at 1.62 V and 105 C (DR-13): the integrators' units lose
  Gm hot while the replica holds its own. **Fix:** the gm_unit and bias redesign for DR-13.
- **Symptom (open):** tune_loop with five samples at tt: lock_err_pct -1.96 to +4.15 %
  (2.28 % 1 sigma); the sample at +4.15 % has the bridge's common mode 27 mV below vcm
  (br_cm_v 0.873 V; samples -27 to +24 mV). **Cause:** the replica's cmfb (small W=4 L=2 pairs
  over 800 kOhm) sets the bridge's common mode with its own offset, and erramp_n's pairs are
  not equal (pair 1's tail also carries the cascode-gate diode's 1 uA), so a common-mode error
  of both its pairs becomes an offset. **Fix:** not made: a lower-offset sense of the bridge's
  common mode, or erramp_n pairs with equal tails of their own.
- **Symptom (open):** dacref_loop with five samples at tt: the DAC's nMOS half sinks 0.720 to
  0.788 of Iref (ideal 0.75; 3.9 % 1 sigma) where the pMOS half sources 0.744 to 0.757
  (0.8 %). **Cause:** the nMOS gate ng is made from one nfet_01v8 W=1 L=4 unit sinking what one
  pMOS unit sources (ip/dacref.spice), and the DAC's nMOS units are as small; both draws add.
  **Fix:** not made: a larger, repeated nMOS reference (and units) for the sink half.

### Closing the lock over PVT (schematic, `signoff sim` tune_loop, tune_startup, fast mode)

- **Symptom:** tune_loop pm_deg 406.8 deg at tt: the loop gain's phase rose from +3 deg at
  1 Hz to about +210 deg near its 200 kHz crossing. **Cause:** the bench cut the loop at the
  replica's gate only; integrator 1, integrator 2 and the short-circuit replica stayed on
  erramp_n's output vtd, and through the shared vb the loop stayed closed around the cut: each
  unit's divider node yp follows vtune (0.7 V/V) and couples into vb through the dump devices'
  gate capacitance, against vb's 0.37 MOhm diode (hand run on the bench's deck at tt: vb moved
  5.3 V per V of the replica's vtune at 1 kHz, 0.002 at 0.1 Hz; the replica's dI/dvtune read
  +32 uS at DC and -137 uS at 1 kHz). **Fix:** the bench cuts at erramp_n's output with every
  gm_unit on the load side and reads the loop gain by double injection. Measured: pm_deg 57.5
  at tt with the old erramp_n; with the new one (below) 58.9 (tt), 60.3 (ff_1v98_105), 61.1
  (ff_1v62_105), 62.0 (ff_1v98_105_rhigh), one crossing each, phase falling from 0 deg.
- **Symptom:** no DC operating point with the tuning loop closed (Newton, gmin and source
  stepping fail; ngspice's transient operating point returns states such as vtune 0.60 V
  with the bridge's common mode at 0.2 V). **Cause (in part):** those states are not DC
  solutions (KCL fails at erramp_n's output; Newton from a full nodeset of them diverges): the
  pseudo-transient stops before the loops settle. Hand runs without gmin and nodesets on a
  deck of the lock alone (replica, repbuf, bridge, erramp_n): an ideal error amplifier
  (tanh, also with DDA-like saturation per pair) converges at tt and ss_1v62_m40 by dynamic
  gmin stepping; erramp_n does not, nor with its mirror, or its tails, or its cascode-gate
  bias idealized alone; with all three idealized it converges. **Fix (attempt 1):** erramp_n's
  pairs with equal 2 uA tails and the cascode-gate diode on its own node sc held by a follower
  (gate inp1) over its own tail: the lock alone converges at tt (source stepping) and at
  ss_1v62_m40 (true gmin stepping). In the full tune_loop deck, without gmin: tt (source
  stepping), ff_1v98_105, ff_1v62_105, ff_1v98_105_rhigh (dynamic gmin) converge; ss_1v62_m40,
  ss_1v62_m40_rlow and ss_1v98_m40 still fall back to the transient operating point. **Open:**
  at ss_1v62_m40 the same deck converges with tunestart's output disconnected (true gmin
  stepping), and at that lock tunestart is released (xb 1.50 V, Msw Vsg 0.12 V): its pull-up
  path is what the homotopy cannot cross. Also seen: with vtune forced to 1.6 V at
  ss_1v62_m40 repbuf's common gates cut off (rp 1.32 V, rn 0.38 V) and the replica's cmfb
  saturates (cmcr 0.04 V); repbuf's fixed currents raised from 6 to 9 uA (hand run) did not
  rescue the closed loop.
- **Symptom:** with the follower's gate on inp2, lock_err_pct +1.22 % at ff_1v98_105.
  **Cause:** sc sat at pair 2's source level, 75 mV under pair 1's: pair 1 kept 0.06 V of Vds.
  **Fix:** gate on inp1 (as the old diode on pair 1's tail): +0.24 % (ff_1v98_105), +0.001 %
  (tt), +0.16 % (ff_1v62_105), +0.22 % (ff_1v98_105_rhigh).
- **Symptom (closed):** tune_startup at ss_1v62_m40: 89.5 us (1 us ramp) and 76.9 us (100 us
  ramp) against 50 us (with the old erramp_n: no settling in the run, and 111.3 us). tt 41.3 /
  15.3 us, ff_1v98_105 33.8 / 10.2 us. **Cause:** vtune runs to 1.57 V while the replica's path
  comes alive (20 us), then falls at 12 mV/us: above lock the replica's Gm saturates at 1.15 x
  its lock value, so erramp_n sees at most 14.6 mV of error and sinks ~0.27 uA (traced further
  in the next section). **Fix:** the start-up of attempt 2 (next section).

### Tuning start-up, attempt 2 (schematic, `signoff sim` tune_startup one corner at a time, hand runs of its deck with more nodes saved)

- **Symptom:** tune_startup 88.3 / 75.7 us (1 / 100 us ramp) at ss_1v62_m40, 79.6 us at
  ss_1v98_m40, 52.7 us at ff_1v98_105_rhigh (attempt 1: 3 uA into vtune while
  v(m1) - v(m2) < vt/2). **Cause:** the shared generator's vb stays near 0 V for 15 us after a
  1 us ramp at ss_1v62_m40 and settles at 30 us (pa at 36 us); meanwhile erramp_n (bridge dead,
  m1 = m2) and the pull-up drive vtune to 1.57 V. When the replica comes alive vtune - vb is
  0.6 V against 67 mV at lock: repbuf's common gates cut off (rp 1.30 V, rn 0.38 V), the bridge
  clips at 1.15 vt, the replica's cmfb sits at its rail (cmcr 0.03 V), and vtune falls at
  12 mV/us down to 1.044 V (lock + 22 mV), then 10 us more while cmcr recovers. The pull-up's
  switch (pfet_01v8 W=1 L=1, gate xb) passed 0.6 uA, not 3 uA, at ss_1v62_m40: xb's low level
  is the comparator's tail node (0.37 V) and |Vth| of pfet_01v8 is about 1.1 V there.
  **Fix:** below.
- **Symptom:** a servo in place of the pull-up (a copy of the units' divider, Ms1 on vtune
  against Ms2 on vb, equal W=24 L=2, a 1:4 pfet_01v8_lvt mirror, its tail fed through the old
  switch, released with the pull-up): 53.9 us at ss_1v62_m40, and the lock moved +0.63 % at
  ff_1v98_105_rhigh (tlock 1.0086 against 1.0022). **Cause:** the lvt mirror's output device
  leaked 12.4 nA into vtune at Vgs 0 V, 105 C; and the comparator released at 36 us while the
  bridge's common mode was still rising through 0.65 V: vb then fell back from 1.05 to 0.95 V
  while erramp_n raised vtune from 1.10 to 1.14 V, and the buffer cut off again. **Fix:**
  pfet_01v8 mirror; pair A's tail through Mcv, gated by the replica cmfb's output cmcr, so the
  start-up holds until that loop is in its range.
- **Symptom:** then 48.6 us at ss_1v62_m40 and 45.8 us at ss_1v98_m40. **Cause:** the servo's
  target (divider ratio 0.8) lay about 30 mV under lock; while the bridge's common mode sat at
  1.3 V erramp_n's pairs were in their dead zone and the servo pulled vtune down to its own
  target, so vtune left the 1 % band again at release. **Fix:** target at the lock's ratio
  (mirror 1:9): 39.3 us (ss_1v62_m40), 45.6 us (ss_1v98_m40).
- **Symptom:** with the 1:9 mirror, the servo's tail at ss_1v62_m40 was 1.8 uA instead of 9 uA
  and Ms2's drain sat 10 to 40 mV above its source (triode). **Cause:** the tail still came
  through the pfet_01v8 switch at xb (0.6 uA), and a pfet_01v8 diode of W/L 0.5 needs a Vsg near
  1.2 V at ss cold. **Fix:** en made rail to rail by an inverter (Mip, Min) and an nMOS switch
  (Mts) in the tail, which now copies the nMOS reference (8 uA at tt, 6.2 uA at ss_1v62_m40);
  the ratio moved into the pair's widths (Ms2 = 5 x Ms1, 1:1 mirror of pfet_01v8 W=32 L=0.5).
  The old pull-up (xmpu, xmsw, xrpu) is gone. tune_startup: 38.5 / 25.9 us (ss_1v62_m40),
  25.6 / 7.4 us (tt), 22.3 / 10.3 us (ff_1v98_105), 45.5 / 20.1 us (ss_1v98_m40), 28.0 /
  10.9 us (ff_1v98_105_rhigh), 22.7 / 10.1 us (ff_1v62_105), 27.3 / 16.0 us
  (ss_1v62_m40_rlow), 1 / 100 us ramp; final vtune as with attempt 1 at every corner; 0.11 nA
  left in vtune at lock at ff_1v98_105 (block alone).
- **Tried, no gain:** a device on pair B's tail gated by m2 (out of range while the bridge's
  common mode is high) and 1 pF on xb (a slower release): neither shortened the worst corner
  (ss_1v98_m40 within 0.2 us) and each lengthened tt or ff_1v98_105_rhigh by 2.4 to 3.6 us:
  dropped. Mcv taken out of the final servo: 54.4 us at ss_1v62_m40, kept.
- **Open (outside this block):** at ss_1v98_m40 vtune is in its band from 37.7 us; the 45.5 us
  is the DAC reference's copy output, disturbed at 46 us when integrator 1's outputs, at
  1.64 V since the generator's start, fall back to vcm. At every corner the start-up time is
  mostly the shared generator's (vb, pa) and the recovery of the replica's and integrator 1's
  common modes.

## Integration of the core (schematic and layout, `signoff run`, 2026-12-23)

- **Symptom:** LVS of the core: "the schematic holds ideal elements" for the bridge's twelve
  contact resistors (`rcr... mrcp1 m=8`). **Cause:** the kit's contact model, written as an
  element, is no device signoff's LVS can match to the drawn contacts. **Fix:** the contacts
  left to the layout (the generator draws two cuts a unit end, about 0.7 % of R1, not the
  eight of the 0.17 % estimate); they are not simulated (a capacitance-only extraction leaves
  them out too).
- **Symptom:** LVS of erramp_n: one nfet_01v8 and one nfet_01v8_lvt more in the schematic.
  **Cause:** erramp_n gained a follower and a tail (equal pair tails, DR-16's lock error) after
  the layout's device list was written. **Fix:** the schematic keeps the equal-tail
  erramp_n (with the drawn version back in, tune_loop found no operating point even at tt and
  every mod_dc mismatch sample failed: whole run, schematic); the layout's device list took
  the follower (four fingers, two at each end of the pair row), the tail mtc beside t1 and
  t2, mcb's source on sc and t1 at W = 4: core LVS matches (make layout, 2026-12-23).
- **Symptom:** at ss_1v62_m40, ss_1v62_m40_rlow and ss_1v98_m40, every bench that closes
  the tuning loop found no DC operating point (Newton, gmin and source stepping fail; the
  transient fallback ended with integrator 1's outputs about -0.8 V off vcm), so tune_temp,
  tune_loop, cmfb_loop (slow mode), headroom and mod_dc (slow mode) gave no figure there.
  **Cause:** with tunestart's output disconnected the closed loop converges at ss_1v62_m40
  although the start-up is released at lock (hand run of the lock alone), so its pull-up path
  is what ngspice's homotopy cannot pass; and ngspice's transient operating point, the last
  resort, runs 10 us by default, while the tuning loop needs up to 90 us to settle from a
  power-up (tune_startup at ss_1v62_m40): it stopped mid-start-up. **Fix:** every bench that
  closes the loop sets `optran 1 1 1 100n 300u 0` (DC methods first, then 300 us of transient
  from all capacitors at 0 V). At ss_1v62_m40 (signoff sim, schematic): tune_temp fu1 drift
  0.92 % slow / 1.09 % fast, mod_dc mean 0.4029 / 0.4024 with lock_err -0.05 %, headroom
  +111.3 mV, loop_pm 57.6 deg; at the crossings fu1 drift 1.35 % (ss_1v62_m40_rlow), 0.97 %
  (ff_1v98_105_rhigh), 1.10 % (ss_1v98_m40). The transient point is a power-up, not a proof
  that the loop has one DC solution; tune_startup shows the same state from a supply ramp.
  With the start-up's attempt 2 (Tuning start-up, attempt 2) gmin stepping completes again at
  ss_1v62_m40: tune_temp and mod_dc there use no transient operating point (signoff sim,
  schematic: fu1 drift 0.94 % slow / 1.09 % fast, mod_dc mean 0.4019 fast); the optran line
  stays in the benches as the last resort.
- **Symptom:** with the fix above, cmfb_loop at ss_1v62_m40 read a loop gain of 2.4e-4 at
  10 Hz (no unity crossing). **Cause:** the bench broke each common-mode loop with a 1 GH
  inductor, which is open in a 300 us transient: the common modes floated in the transient
  operating point. **Fix:** each loop cut by a 0 V source and a 0 A source at the cmc node,
  loop gain by double injection as tune_loop: cmfb_pm 69.7 deg at ss_1v62_m40, 67.2 deg at tt
  (signoff sim, schematic; 68.4 deg at tt with the inductor break).
- tune_startup's 89 us at ss (vtune overshooting to 1.57 V while the replica starts, then
  falling at 12 mV/us) was mended by the start-up's attempt 2 (Tuning start-up, attempt 2).

## Controller (RTL, `make logic-bench`, `make reset-test`, `make flow`, 2026-12-23)

- **Symptom:** the first flow run of rtl/ctrl.sv spent 4 min 43 s in detailed routing (27
  iterations) on two met3 spacing violations between the bs pin and VDD at the die's right
  edge, before clearing them. **Cause:** the pin placer put bs on met3 on the side, beside a
  power strap's via stack. **Fix:** pins on the top and bottom edges only (PLACE_PINS_ARGS in
  flow/config.mk): detailed routing takes 20 s and ends with no violation.
- **Symptom:** the reset test counted every sample unknown (5996 of 5996) while the printed
  outputs were all 0 or 1. **Cause:** Icarus 13 returns 1 for `$isunknown` of a
  concatenation whose bits are all known (a single bit answers right). **Fix:** the test takes
  the reduction XOR of the outputs and compares it with `=== 1'bx`; 0 unknowns since.

## Real-number model and its parameter bench (model and schematic, `signoff sim ... model`)

- **Symptom:** a DC sweep of integrator 1's input with the tuning loop closed (benches/
  model_gm.sp, first cut) took 8 minutes for 75 points. **Cause:** Newton failed from the
  previous point at every point (also with itl2 = 1000 and with optran's first flag at 0), so
  each point went through gmin and source stepping again (6 s a point at tt). **Fix:** one
  transient after the operating point, the input and the outputs stepped through held levels
  (10 us each, the last 2 us averaged): the same currents within 0.03 % (Gm1 19.951 against
  19.956 uS at tt), 15 s for the levels.
- **Symptom:** the first Gm's cubic term from the static curve gave HD3 -72.8 dBc at the
  -3 dBFS crest at tt, where gm_hd3 reads -79.2 dBc at 12 kHz. **Cause:** the first Gm's
  third harmonic depends on frequency: on the same deck a 3.09 kHz tone gives -73.7 dBc and a
  12.3 kHz tone -82.8 dBc (tt); -77.8 / -69.8 dBc at ss_1v62_m40 and -67.0 / -70.4 dBc at
  ff_1v98_105 (slow / fast tone). Not traced further. **Fix:** the model's cubic term is taken
  at the tone each mode plays (79 cycles in 2^15 clocks), one term a mode. **Open:** at
  ff_1v98_105 the slow-mode tone's HD3 (-67.0 dBc) is worse than the hd3 row's -68 dBc, which
  gm_hd3 judges at 12 kHz only.
- **Symptom:** with the DAC and its reference on integrator 1's nodes, the noise deck's
  operating point at ss_1v62_m40 (transient fallback) ended with integrator 1's outputs
  161 mV off vcm. **Cause:** the closed tuning loop's operating point at the slow corners
  (Integration of the core, above) with one more loop in the deck. **Fix:** the DAC's noise in
  its own deck (benches/model_dacnoise.sp: the DAC and its reference alone, held state,
  current into a noiseless load); integrator 1's deck as model_fu's.
- **Symptom:** the model's parameter file parser took "1e-3x" for 1e-3 and rejected a good
  last line. **Cause:** Verilator's $sscanf stops at the first character it cannot read, and
  returns -1, not the count, when a conversion finds the end of the line. **Fix:** the model
  splits each line into words itself and checks the value's characters before converting.
- **Symptom:** tests/sndr.test's worst-fu case read 100 % for pairs {103 100} and {99 100}.
  **Cause:** Tcl's integer division in the ratio (103 / 100 = 1). **Fix:** double() in
  model::fu_err_pct.

- **Symptom:** with the first Gm's cubic fitted at one tone a mode, the model's SNDR at
  ff_1v98_105 read 69.7 dB (slow) at bin 79 of 2^15, where the cubic alone gives HD3
  -67.0 dBc; the same parameters gave 63.7 dB at bin 13, and 63.2 dB at bin 79 with the
  cubic's sign flipped. **Cause:** the cubic's third harmonic fell in antiphase with the 1-bit
  loop's own at the one judged tone; a memoryless cubic with its sign fitted at that tone
  cannot represent a unit whose third harmonic turns with frequency. **Fix:** the model
  carries the first Gm's third-order term with memory (in phase and in quadrature, fitted to
  three tones) and each integrator's excess phase; the rows take the worst of five tones
  (docs/model.md). With it the rows miss at ff_1v98_105 (63.57 / 63.07 dB, bin 13 in both
  modes; `signoff sim ... model`, 2026-12-24, model): the first Gm's linearity itself is what
  they need (DR-20).

## DAC reference noise (schematic, hand runs of the model_dacnoise, dacref_loop and tune_startup decks, then `signoff sim`, 2026-12-23)

- **Symptom:** erramp_p with four times its pair currents (undegenerated pairs, 9 uA fold
  sinks) and its mirror's first 0.2 V of degeneration gave dacref_loop a vd error of -1.05 %
  at ss_1v62_m40 (-0.27 % before). **Cause:** the mirror's diode-side cascode xmca had 25 mV
  of Vds: at 1.62 V and -40 C the mirror's stack left its diode side at 0.19 V over a 0.16 V
  fold node, so the two sides' currents parted, and the fold difference met the pairs' gm as
  an offset. **Fix:** 0.1 V of mirror degeneration (100 kOhm) and W=72 sinks (Vdsat 0.07 V
  at ss): vd error -0.39 % (dacref_loop, signoff sim; -0.34 % with the self-bias resistor of
  the note below).
- **Symptom:** with the compensation scaled to the pairs' new gm (20 pF), the DAC reference
  settled at 29.5 us at tt (tune_startup's deck, 1 us ramp; 18.5 us before); with pg's
  filter at 50 kOhm and 44 pF it settled at 48 us at ss_1v62_m40 (37 us before). **Cause:**
  at power-up the servo leaves its dead zone on the tails' 10 % imbalance into the
  compensation capacitor, and pg's filter hangs on the servo's node pgi, whose first fall
  also pulls the filter's charge: ea winds up meanwhile and overshoots. **Fix:** 12 pF (63 to
  66 deg, dacref_loop) and pg at 100 kOhm with 22 pF; ng's filter, outside the loop, carries
  the larger capacitor (80 pF on 25 kOhm): 24.4 us at tt, 35.1 us at ss_1v62_m40 (with the
  mirror of the note below).
- **Symptom:** at the crossing ff_1v62_105 (signoff/crossings.toml, dacref_loop) the vd error
  was -0.95 % (-0.29 % with the first erramp_p). **Cause:** the mirror's diode-side cascode
  xmca again in triode (66 mV of Vds against 0.12 V of Vdsat): the folded-cascode branch
  carries the sinks' 9 uA less the pairs' 8.4 uA, a difference of two large currents from two
  mirrors, which came to 1.6 uA there (1 uA at tt), and the self-bias resistor's 250 kOhm
  dropped 0.4 V of the 1.62 V supply. **Fix:** 160 kOhm (xmca 0.18 V of Vds there, mla
  still 0.29 V of Vsd at ss_1v62_m40 against 0.20 V of Vdsat): vd error -0.43 %
  (`signoff sim signoff/crossings.toml dacref_loop --corner ff_1v62_105`).

## Integration of the three block changes (schematic, `bash .ci/run` on a fresh clone, 2026-12-24)

- **Symptom:** with the DAC reference's noise change, bridge-span attempt 2 and the third
  gm_unit (matching attempt 2) merged, the whole run failed on signoff/crossings.toml:
  tune_startup 55.63 us at ss_1v98_m40 with the 1 us ramp (limit 50). Both vtune and the DAC
  reference's output were out of 1 % until 55 us; tlock and vdref stayed near zero until 25 to
  30 us. **Cause:** the third gm_unit. The same bench and crossing (`signoff sim
  signoff/crossings.toml tune_startup --corner ss_1v98_m40`) on each change alone: 45.6 us
  with the DAC reference's change, 46.2 us with the new bridge, 55.1 us with the third
  gm_unit; its devices outside the follower loop at four times the area hang more gate
  capacitance on the five units' shared bias nets. Which net's start-up sets the delay was not
  traced. **Fix:** the gm_unit and its layout went back to the second unit (46.2 us there,
  38.6 us at ss_1v62_m40); the third unit's matching figures stay recorded as attempt 2 of
  rep-gm-ratio and attempt 1 of hd3-slow-tone in signoff/pending, not kept. The third unit's
  own runs had not included tune_startup, as its divider was unchanged.
- **Symptom:** with the DAC reference's change and bridge-span attempt 2 (the third gm_unit
  already out), the next whole run failed on signoff/modulator.toml: fu1_drift_mc 6.51 % and
  2.56 % in samples 3 and 4 of five at tt (limit 2 %; 1.02, 1.27, 0.95 % in the others). In
  both, fu1 at -40 C stood 5.4 % and 2.3 % above its -15 C value while vtune stayed smooth
  over temperature. **Cause:** the bridge of attempt 2: the same five samples on the bridge
  alone changed (`signoff sim signoff/modulator.toml tune_temp --corner tt --samples 5`) give
  the same 6.51 %, and with the DAC reference's change alone 0.88 to 1.31 %. Which device
  moves the lock at -40 C in those samples was not traced. **Fix:** the bridge, its copy's
  lift, the bench levels, its layout and the planted fault went back to attempt 1 (fu1 drift
  0.88 to 1.31 % over the five samples again; tune_startup 45.6 us at ss_1v98_m40); the span
  figures of attempt 2 stay in the bridge notes, and bridge-span stays pending.


## First Gm's third harmonic at 0.5, 3 and 12 kHz (schematic, `signoff sim` gm_hd3 with ftone_khz; hand runs of its deck at 500 Hz and 12 kHz with the unit's device currents saved, 2026-12-24)

Split used below: from the device currents of one unit, the output's HD3 into the copy's
term ((2 alpha - 1)(I3p - I3n), alpha at its mean) and the divider's split term (alpha as
Map/(Map + Mdp) at each instant on a pure-tone I3); "static" is the 500 Hz run (quasi-static).
The unit before this section: static -66.8 dBc at ff_1v98_105 (copy -65.8, split -81.7), -79.0
at ss_1v62_m40 (copy -74.4 at 0 deg, split -69.6 at 180 deg: they cancel there).

- **Attempt 1, a copy of the divider as M2's cascode (gates vtune and vb, drains on xp):**
  M2's drain then sits at yp as M3's does. gm_hd3 at 3 kHz: -84.86 dBc ff_1v98_105, -75.81
  tt, but -66.93 at ss_1v62_m40 (12 kHz there: -72.71). **Cause:** at ss_1v62_m40 xp's trough
  is 0.344 V and yp at the current's crest 0.313 V: the cascode runs in triode over the
  trough, its copy term turns to 180 deg and adds to the split's. Any cascode under xp needs
  xp's trough above M2's source (0.112 V at 8 uA) plus two saturation margins (0.26 V): 0.232
  V is there. A copy of the divider at a quarter of its W/L (d2p lower by n UT ln 4) put M2
  itself at the knee at ff, 105 C (copy term -66.3 dBc, 180 deg). **Fix:** taken out.
- **Attempt 2, the divider's body tied to yp (isolated p-well), with and without the output
  cascodes' body on their sources, M2/M3 at L=2 or 3:** the split's static term fell from
  -69.6 to -74.0 dBc at ss_1v62_m40, and yp rose 70 mV (no body effect), which lifted M3's Vds
  and the copy term at ff_1v98_105 (-69.5 dBc). Static -79.9 / -68.5 dBc (ss_1v62_m40 /
  ff_1v98_105) at L=2, -75.1 / -71.3 at L=3; 12 kHz -70.1 / -73.2 and -68.55 / -78.7.
  **Cause of the miss:** headroom at ff_1v62_105 (crossings): -3.6 mV with the cascodes' body
  tied (their Vds), +0.5 mV without (the divider's pass device: zap - yp lost the 70 mV);
  the dump cascode keeps only 80 mV, so vz cannot follow yp up. The tied body also couples
  the gate to yp's even-order ripple (2f ripple on vtune 0.36 against 0.22 mV), so 12 kHz at
  ss_1v62_m40 got worse. **Fix:** taken out.
- **Tried on the way (hand runs of the deck):** the divider at four times W/L (W=80 L=1 or
  W=160 L=2, vb's diode to match): the split's static term worse (-63.7, -66.1 dBc at
  ss_1v62_m40); W=80 L=4: the same static term, -63.0 dBc at 12 kHz; the output cascodes at
  four times W: no change; yp and zp raised 47 and 50 mV in the generator: the copy term at
  ff_1v98_105 -68.3 dBc, the dump cascode's headroom spent; M2/M3's degeneration at 21 kOhm
  (L=3): -61.0 dBc at ff_1v98_105 (M3 at the weak-inversion knee). The copy error at ff is
  M3's Vds at the current's crest (0.19 V against 4 UT = 0.13 V), not M2's.
- **Attempt 3 (kept): M2/M3 at L=3 and Rdeg 73.5 kOhm (alpha 0.90 at lock):** the split's
  share of the output goes as alpha (1 - alpha)/(2 alpha - 1) (0.146 at 0.875, 0.112 at 0.90)
  and the signal current falls 5 %. gm_hd3 (`signoff sim signoff/modulator.toml gm_hd3
  --corner C --samples 0 --at ftone_khz=F`): 0.5 / 3 / 12 kHz -80.33 / -80.79 / -83.91 dBc tt,
  -75.22 / -74.89 / -70.90 ss_1v62_m40, -70.48 / -70.61 / -72.33 ff_1v98_105; crossings
  (signoff/crossings.toml): -70.51 / -70.68 / -73.25 ff_1v62_105, -74.14 / -74.00 / -72.13
  ss_1v62_m40_rlow, -71.66 / -71.99 / -74.54 ff_1v98_105_rhigh, -75.50 / -75.17 / -71.20
  ss_1v98_m40. Rows (-68 dBc) met everywhere; the design aim (-76) is missed at ff (the copy
  term, -69.0 dBc static) and at 12 kHz at the slow corners (the split's 2f term through
  vtune, vb and vz). With it: headroom +106.8 mV ss_1v62_m40, +65.5 ff_1v62_105 (was 73.2);
  tune_startup 40.54 us ss_1v62_m40, 29.65 tt, 20.46 ff_1v98_105, 45.55 ss_1v98_m40, 31.81
  ss_1v62_m40_rlow, 22.94 ff_1v62_105, 28.17 ff_1v98_105_rhigh (1 us ramp; limit 50).
  **Open:** Rdeg 80 kOhm gives static -84.2 / -70.8 dBc (ss_1v62_m40 / ff_1v98_105, L=2) and
  87 kOhm -89.5 / -73.3, but they leave less than +20 % of Gm above the lock (the tuning
  range the architecture asks of the unit); the copy term at ff needs M3's Vds matched to
  M2's without a cascode under xp (no room at ss_1v62_m40).

## Headroom outside integrator 1 (DR-23; schematic, `signoff sim ... headroom`, 2026-12-24)

- **Symptom:** with every transistor of the modulator judged in its reset state (the headroom
  bench's second fixture), devices sat under Vdsat + 50 mV where no bench had looked: at
  ss_1v62_m40 dacref's translator copy mnp (Vds 20 mV, Vdsat 53 mV), erramp_n's mbm (-25 mV of
  margin), repbuf's chain ends Mgt (-31 mV) and Mgb (+3 mV), erramp_p's fold sinks (+39 mV);
  at the crossing ff_1v62_105 erramp_n's mbm (-207 mV: Vsd 0.11 V, Vdsat 0.32 V), its mirror
  cascode mpa (-47 mV) and input pair (+31 mV), repbuf's follower tail mft (-18 mV) and
  erramp_p's diode-side cascode xmca (-17 mV). **Cause:** current sources gated from a
  degenerated bias diode keep about Vgate + |Vth| - Vdrain of margin in strong inversion,
  whatever their width and resistor; the bias cell's PTAT current (x1.4 hot, x0.8 cold) moves
  every I.R drop, so a stack sized at tt lost its margin at one end: 0.43 V across erramp_n's
  0.3 V degeneration at ff_1v62_105, the self-biased mirrors' I rsb split between their main
  device and cascode. dacref's pc came from a pfet_01v8 cascode diode needing 1.32 V of Vsg at
  ss_1v62_m40, which pulled mnp into triode. **Fix:** dacref's cascodes and pc's diode as
  pfet_01v8_lvt, the units at 0.31 V of Vsd (290 kOhm); erramp_n's bias at 0.1 V of
  degeneration with a W=32 diode, mcb W=1, the mirror's cascodes W=64 and rsb 68 kOhm; repbuf's
  chain ends and follower tail from their own 50 mV-degenerated gate references (chain at 1 uA);
  erramp_p's fold nodes at 0.28 V, its mirror W=8 / W=32 with 118 kOhm.
- **Symptom:** the headroom bench with both fixtures powered took 12 minutes a run at
  ss_1v62_m40: at every operating point Newton, gmin and source stepping failed and ngspice
  fell back to its transient operating point. **Cause:** the two circuits solved as one
  matrix: the whole modulator's and the crest fixture's closed tuning loop each converge by a
  different method. **Fix:** each fixture is solved with the other's supply, reference and
  input at 0 V (about 1 min at ff_1v62_105, 4 to 5 min at ss_1v62_m40).

## The comparator's SR latch at the operating point (DR-24; schematic, `signoff sim ... idd_blocks --corner tt`, 2026-12-24)

- **Symptom:** with rst_n low and clk low the comparator drew 29.1 uA and the kit flip-flop
  2.0 uA at tt (idd_blocks), q = qb = 0.87 V: the NAND SR latch at its metastable midpoint; a
  nodeset q = 0, qb = 1.5 V in the comparator's cell did not change it. **Cause:** the signoff
  runs' ngspice (compatibility mode hsa) reaches the operating point by gmin stepping, which
  starts from its own large-gmin point (every node near 0 V, q = qb) and tracks the symmetric
  solution; the nodeset only seeds Newton. Attempt: xb2 (qb's pull-up from q) at W=1.2 against
  xq2's 1 reached q = 0 by dynamic gmin stepping in one circuit state and the midpoint again
  (30.4 uA) by true gmin stepping after other blocks changed, so it was taken out. **Fix:** the
  benches that judge the reset state (headroom, idd_blocks) solve it with the latch held at
  q = 0, qb = vdd (.ic, no uic) and release it for 5 ns, reading the last time point, and fail
  when the latch is not there; the comparator keeps its nodeset for Newton. mod_dc's idd_op_ua
  (its op before the clocks) still reads the midpoint; its idd_ua row averages clocks 33 to 160,
  where the latch has resolved.

## DAC noise against the units' Vsd (schematic, benches/model_dacnoise.sp by hand at tt, 2026-12-24)

- **Symptom:** raising the DAC's and the reference's units from 0.25 to 0.33 V of Vsd (the
  headroom fix's first value) raised the DAC's output noise current, integrated 1 Hz to 40 kHz,
  from 558.4 to 581.2 pA rms (+4.1 %), and to 10 kHz from 403.9 to 427.0 pA (+5.7 %). **Cause:**
  the kit's pfet_01v8 flicker grows with Vds: the eight reference units and six DAC units
  (about 35 % of the DAC's in-band noise power) rose 8 % each in rms. **Fix:** the least Vsd
  that keeps 50 mV at ff_1v62_105, where the units' Vdsat is 0.26 V (0.31 V, 290 kOhm: 576.4 /
  422.1 pA), and pg's filter at 75 kOhm with 29 pF (100 kOhm, 22 pF before: 10 % of the fast
  band's noise power): 570.0 / 419.5 pA, still 2.1 % and 3.9 % over the circuit before (with
  the final erramp_p; noise integrated by ngspice's noise summary on the deck's circuit, tt).
- **Symptom (DR-24, the DAC reference's budget):** dacref draws 22.9 uA at tt (idd_blocks)
  against the plan's 5 uA. **Cause:** Iref = vd/Rt = 8 uA into the bridge copy alone exceeds
  it; ng's twelve unit pairs (12 uA) set the ng generation's share of the DAC's noise (6/N of
  one pair's); pc, nc and the servo's diode take 1 uA each. Attempt: ng from eight pairs
  (-4 uA): the DAC's noise 582.0 / 431.8 pA (1 Hz to 40 kHz / 10 kHz, tt) against 570.0 /
  419.5 with twelve, so not kept. **Fix:** none within the noise: the budget stays open
  (docs/power.md).
