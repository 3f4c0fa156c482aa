# Bridge over temperature (DR-18)

The bridge alone (ip/bridge.spice), driven by 4.0 uA, over -40 to 105 C at each res corner:
bench bridge_temp, `signoff sim signoff/modulator.toml bridge_temp --corner C` (crossings:
`signoff sim signoff/crossings.toml bridge_temp --corner C`; signoff 1.6c, ngspice 45),
schematic. The corner picks the kit's res corner and, through the transistor corner, the
kit's width biases of poly (polycd) and diffusion (activecd): tt (typical), ss_1v62_m40 (high,
polycd +5.5 nm), ff_1v98_105 (low, polycd -5.5 nm), and the crossings ss_1v62_m40_rlow (low
with polycd +5.5 nm) and ff_1v98_105_rhigh (high with polycd -5.5 nm). Temperature and supply
do not enter these resistors' models otherwise.

## The circuit now (bridge-span attempt 1)

Each arm: R1 = three res_generic_po units (w=1 l=409.7) in series; R2 = twelve res_high_po
units (w=1.41 l=39.7), R1/R2 = 0.556 at tt and 27 C, Rt = 25.1 kOhm (ip/bridge.spice). Rt
span over -40..105 C (bridge_temp, schematic, 2026-12-23): 0.998 % (tt), 1.129 %
(ss_1v62_m40), 1.047 % (ff_1v98_105), 1.268 % (ss_1v62_m40_rlow), 1.137 %
(ff_1v98_105_rhigh), against the plan's 1.0 % (pending row bridge-span). The fu rows are met
with it at every corner and crossing (whole run, README).

Attempt 2, below, met the span at every corner and was taken out again: with it, tune_temp's
five fixed-seed mismatch samples at tt gave fu1 drift 1.02, 1.27, 6.51, 2.56 and 0.95 %
(row fu1_drift_mc, at most 2 %: missed; whole run on a fresh clone, 2026-12-24): in samples 3
and 4 fu1 at -40 C stood 5.4 % and 2.3 % above its value at -15 C, with vtune smooth over
temperature (1.014 V at -40 C in sample 3). The same five samples with this bridge give 0.88
to 1.31 %. Not traced further (design failures, integration of the three block changes).
Every figure from here to the end is of attempt 2 unless it says "before" (the copy's lift
resistor is 3.0 kOhm again with the first bridge).

## Bridge-span attempt 2 (built, measured, taken out again)

Each arm: R1 = two res_generic_nd units (w=1 l=48.8, 5.76 kOhm each at tt) and four
res_generic_po units (w=2 l=355.275, 8.81 kOhm each) in series; R2 = twelve res_high_po units
(w=1.41 l=33.87, 8.08 kOhm each with the head). R1/R2 = 0.482 at tt and 27 C, nd 24.6 % of R1;
Rt = (R2 - R1)/2 = 25.1 kOhm (R1 46.75, R2 96.94 kOhm), load (R1 + R2)/2 = 71.8 kOhm (88 kOhm
before).

| corner | Rt at -40 / 27 / 105 C, kOhm | Rt span | limit (plan) |
|---|---|---|---|
| tt | 25.268 / 25.095 / 25.329 | 0.932 % | <= 1.0 %: met |
| ss_1v62_m40 | 28.308 / 28.117 / 28.384 | 0.945 % | met |
| ff_1v98_105 | 21.225 / 21.028 / 21.169 | 0.934 % | met |
| ss_1v62_m40_rlow (crossing) | 20.688 / 20.495 / 20.634 | 0.934 % | met |
| ff_1v98_105_rhigh (crossing) | 29.068 / 28.875 / 29.150 | 0.952 % | met |

Schematic, bridge_temp at each corner, 2026-12-23. The circuit before
(R1 three res_generic_po w=1 l=409.7, R2 twelve res_high_po w=1.41 l=39.7, R1/R2 0.556) gave,
same benches: 0.998 % (tt), 1.129 % (ss_1v62_m40), 1.047 % (ff_1v98_105), 1.268 %
(ss_1v62_m40_rlow), 1.137 % (ff_1v98_105_rhigh). Rt's spread over the corners: 20.5 to
28.9 kOhm at 27 C, against 19.8 to 29.5 before (more at ss_1v62_m40, 28.1 against 26.8, and
less at the crossings).

## What the models hold (as ngspice 45 runs them)

Single units of each kit resistor, 1 uA into each, seven temperatures, at the three corners
and the two crossings, with the header signoff writes for the corner (hand runs of the kit's
models). Fits about 27 C at tt; corner factor = R(27 C) at the corner over R(27 C) at tt:

| element | tc1 /C | tc2 /C2 | ss_1v62_m40 | ff_1v98_105 | ss_rlow | ff_rhigh |
|---|---|---|---|---|---|---|
| res_high_po body (w=1.41) | 5.08e-4 | 1.22e-6 | 1.130 | 0.859 | 0.846 | 1.147 |
| res_high_po head (w=1.41, 221 Ohm) | 0 | 0 | 1.118 | 0.881 | 0.869 | 1.133 |
| res_generic_po w=1 | 8.92e-4 | 8.44e-7 | 1.181 | 0.854 | 0.894 | 1.127 |
| res_generic_po w=2 | 8.92e-4 | 8.44e-7 | 1.167 | 0.864 | 0.883 | 1.141 |
| res_generic_po w=4 | 8.92e-4 | 8.44e-7 | 1.160 | 0.869 | 0.878 | 1.147 |
| res_generic_nd w=1 | 1.42e-3 | 6.5e-7 | 1.053 | 0.942 | 0.862 | 1.151 |
| res_generic_nd w=2 | 1.42e-3 | 6.3e-7 | 1.076 | 0.921 | 0.880 | 1.125 |
| res_generic_l1 (li, w=1) | 6.05e-4 | -3.7e-7 | 1.227 | 0.765 | 0.765 | 1.227 |
| res_xhigh_po (w=1.41 l=2) | -2e-5 | -5.9e-7 | 1.149 | 0.851 | 0.851 | 1.149 |
| res_generic_pd (w=1) | no value | | | | | |

- res_generic_po's width bias enters as w - 4 polycd - 0.056 um: 2.4 % of R at w=1 for
  polycd 5.5 nm, opposite to res_high_po's (wider at ss); that is what moved the first-order
  null of the first circuit from R1/R2 0.575 (typical) to 0.55 (high).
- res_generic_nd: its diffusion width bias (activecd, +-22.5 nm at ss and ff) opposes its
  sheet's corner move, so at the three corners it moves least of all (x1.053 / x0.942); at
  the crossings it moves with the others.
- res_xhigh_po: ngspice applies no tc to its body (a resistor whose value is an expression of
  node voltages); only the heads' tc (-4.3e-4, -1.3e-5) shows. The kit's body tc1
  (-1.47e-3 - 5e-7 x 2000 = -2.47e-3 /C) is not simulated, so a design that leaned on it
  would be one the benches cannot judge: not used (Design failures, section "Tuning loop,
  bridge and DAC reference").
- res_generic_pd: the kit's subcircuit gives no usable value (the same voltage at -40 and
  27 C, 20,971.52 Ohm exactly from a 20 mV source): not used (same section).
- Contacts: the kit's mrcp1 (poly, 145 Ohm a cut at tt, 229 high, 61 low; tc1 1.25e-3,
  tc2 -6.6e-6) and mrcn (n diffusion, 182 / 296 / 70 Ohm; tc1 2.25e-4, tc2 -1.0e-6) are not
  elements of the schematic (LVS refuses them) nor of a capacitance-only extraction; estimated
  below.

## Attempt 2: the third element (hand calculation, then the bench)

Rt = (R2 - R1)/2 with each arm a sum of units; in the hand calculation every element's R(T)
at each corner comes from the single-unit runs above, so the sum reproduces bridge_temp (the
circuit before: 0.998 / 1.129 / 1.048 % by hand, 0.998 / 1.129 / 1.047 % on the bench). Over
a range of +-L = 72.5 C about its centre a curve of slope a and curvature b spans
b (L + |a|/2b)^2: with Rt's b = 1.7e-6 /C2 the curvature alone spans 0.91 % and leaves
|a| <= 1.2e-5 /C, about +-1 % of R1/R2 about the null, for 1.0 %. The first circuit's nulls
lie 4.5 % apart (high against typical), so no ratio holds all three. Two ways out: lower the
curvature (a third tc2), or pull the corners' nulls together (a third corner move).

Best worst span over the three corners (and over all five) with the lengths free (hand):

| R2 | R1 | worst of tt, ss, ff | worst of five | note |
|---|---|---|---|---|
| high_po | generic_po w=1 | 1.08 % | 1.19 % | the first circuit's types |
| high_po | generic_po w=2 | 0.99 % | 1.07 % | |
| high_po | generic_po w=4 | 0.97 % | 1.02 % | 4x R1's area |
| high_po | generic_po w=1 + nd w=1 | 0.90 % | 0.98 % | |
| high_po | generic_po w=2 + nd w=1 | 0.91 % | 0.96 % | built |
| high_po | generic_po w=4 + nd w=1 | 0.92 % | 0.95 % | R1 3.4 mm an arm |
| high_po + li | generic_po w=1 | 0.41 % | 1.11 % | li moves x1.23 / x0.77 (1.74 % at the crossings with the three-corner lengths) |
| high_po + xhigh_po | generic_po | not used | | the body's tc is not simulated |

- The curvature: Rt's tc2 is (b2 R2 - b1 R1)/(R2 - R1); with high_po in R2 it can only fall
  if R1 gains curvature against its tc1 (res_generic_pd's 2.2e-6, res_xhigh_po's body, both
  unusable above) or R2 loses it (li's -3.7e-7: it halves the span at the three corners, but
  li's sheet moves x1.23 / x0.77, and where the transistor corner does not go with it the span
  reaches 1.74 %; centred over all five, 1.11 %). A parallel share lowers curvature only by the variance of the tc1s it
  joins (about 2e-7 /C2 at most with nd beside high_po): not worth its corner moves.
- The corners' nulls: res_generic_nd's small move at the three corners and its higher tc1 set
  R1's share at each corner, and generic_po w=2 halves its width-bias move. Lengths for the
  smallest worst span over the five corners, both without contacts and with a first contact
  estimate (4 and 2 cuts an end), so that the unsimulated share does not decide the figure.
  Worst of the five by hand: 0.97 %; on the bench 0.932 to 0.952 % (the table above).
- Left at the curvature's floor: about 0.9 % of the 1.0 % budget is curvature at every
  corner; the budget's margin is the remaining 5 %. A further step needs a kit element of a
  different tc2 whose corner moves follow the poly's, which these models do not offer.

## Contacts (DR-18, estimate; not simulated)

As drawn (layout/core.tcl, cuts counted in the GDS): generic_po w=2, 5 licon cuts an end:
29 Ohm an end at tt, 232 Ohm an arm (0.50 % of R1); nd w=1, 3 cuts an end: 61 Ohm an end,
243 Ohm an arm (0.52 %). Together 1.0 % of R1 (the first circuit: 2 cuts an end at w=1,
0.7 % of R1). Adding them by hand, with their tc and corner values, moves the span at the five
corners by -0.03 to +0.04 %: 0.93 / 0.93 / 0.97 / 0.97 / 0.94 % by hand (tt, ss, ff,
ss_rlow, ff_rhigh), so about 0.97 % at worst on the bench's scale. Rt at tt falls by 0.9 %
(25.1 to 24.9 kOhm), a full-scale term that the copy of the bridge shares.

## fu drift with this bridge (schematic, tune_temp, 2026-12-23)

| corner | fu1 slow / fast | fu2 slow / fast | before (fu1, fu2 fast) |
|---|---|---|---|
| tt | 0.909 / 0.908 % | 0.901 / 0.898 % | 0.940 / 0.930 % |
| ss_1v62_m40 | 0.955 / 0.923 % | 0.954 / 0.922 % | 1.093 / 1.096 % |
| ff_1v98_105 | 0.946 / 0.948 % | 0.961 / 0.966 % | 0.841 / 0.829 % |

fu1 at 27 C, fast: 256.4 kHz (tt), 203.9 (ss_1v62_m40), 346.1 (ff_1v98_105). Five mismatch
samples (fast): fu1 drift 0.83 to 1.27 % (tt), 0.79 to 1.30 % (ss), 0.81 to 1.43 % (ff).

fu1 drift on the extracted core (signoff/core.toml, `signoff sim signoff/core.toml tune_temp
--corner C`, 2026-12-23, the bridge of attempt 2 drawn; extracted), slow / fast: 0.892 /
0.871 % (tt; before 0.923 / 0.903), 0.934 / 0.886 % (ss_1v62_m40; before 0.967 / 1.133),
0.965 / 0.999 % (ff_1v98_105; before 0.808 / 0.798).

At the crossings (signoff/crossings.toml, `signoff sim signoff/crossings.toml tune_temp
--corner C --samples 0`, schematic, 2026-12-23), fu1 / fu2 drift slow, fast:
ff_1v62_105 0.985 / 0.981 %, 0.975 / 0.974 %; ss_1v62_m40_rlow 0.794 / 0.803 %, 0.976 /
0.978 %; ff_1v98_105_rhigh 0.803 / 0.793 %, 0.813 / 0.801 %; ss_1v98_m40 1.013 / 0.998 %,
0.951 / 0.939 %.

Other benches of the loop with this bridge (schematic, signoff sim, 2026-12-23), tt /
ss_1v62_m40 / ff_1v98_105: tune_startup 25.6 / 38.6 / 20.2 us (1 us ramp; before 25.6 /
38.5 / 22.3), 7.4 / 26.1 / 10.4 us (100 us ramp); cmfb_pm worst of the three loops and both
modes 67.17 / 69.25 / 65.85 deg; gm_hd3 -79.15 / -71.90 / -69.30 dBc (before -79.14 / -72.48 /
-68.76); loop_pm 60.1 / 58.6 / 62.1 deg (before 59.9 / 58.6 / 61.3); headroom at
ss_1v62_m40 +115.5 mV (before +111.4); mod_dc (--samples 0) mean at +0.4 FS slow / fast
0.3995 / 0.4000 (tt), 0.3990 / 0.3990 (ss_1v62_m40), 0.4024 / 0.4024 (ff_1v98_105), at -0.7 FS
-0.6986 / -0.6990 (tt), idd 213.7 uA at tt (fast; 262.7 uA at ff_1v98_105, where the first bridge gave 261.8:
Iref = vd/Rt and the lock's Gm follow Rt's 3.5 % lower value at res low); dref_err_pct +0.17 /
+0.32 / -0.40 %. At ss_1v62_m40, slow mode, -0.7 FS the operating point came from the
transient fallback (Design failures). In gm_hd3 and cmfb_loop every operating point now comes from gmin stepping at the
three corners (no transient operating point; Design failures, section "Tuning loop, bridge
and DAC reference").

## The copy in the DAC reference (ip/dacloop.spice)

The copy's midpoints stand vd R2/(R2 - R1) and vd R1/(R2 - R1) above its bottom: 0.386 and
0.186 V with R1/R2 = 0.482 (0.451 and 0.251 V before), so the lift resistor under the copy
grew from 3.0 to 10.0 kOhm (res_high_po w=1.41 l=42.2), chosen by hand so that erramp_p's
inputs m1c and m2c stay within -26 to +27 mV of the ladder's taps vdp and vdn over -40..105 C
at the three corners and the two crossings (the first bridge with 3.0 kOhm: -27 to +56 mV).
dacref_loop (schematic, 2026-12-23): dacref_pm 70.99 / 73.50 / 69.17 deg (tt / ss_1v62_m40 /
ff_1v98_105; before 71.51 / 74.39 / 69.21), vd_err_pct +0.17 / +0.32 / -0.40 % (before
+0.01 / -0.27 / -0.18 %): erramp_p's error follows the copy's common mode at about
-0.017 % a mV, and the corners' temperatures (-40 C at ss, 105 C at ff) sit at the two ends.
