# Bridge over temperature (DR-18)

The bridge alone (ip/bridge.spice), driven by 4.0 uA, over -40 to 105 C at each res corner:
bench bridge_temp, `signoff sim signoff/modulator.toml bridge_temp --corner C --samples 0`
(signoff 1.6c, ngspice 45), schematic. The corner picks the kit's res corner: tt (typical),
ss_1v62_m40 (high), ff_1v98_105 (low); temperature and supply do not enter a poly resistor.

## What the schematic models

- res_high_po: the kit's model is a head (rhead, 345.8 Ohm/sq over w + 0.156 um, about
  221 Ohm a unit at w = 1.41, no tc, x1.125 / x0.875 at res high / low) in series with the
  body (325 Ohm/sq, tc1 5.14e-4, tc2 1.22e-6, tnom 30). The head holds the contacts; it
  lowers R2's tc by its share (2.3 % of R2 with twelve units).
- res_generic_po: the kit's model is the body only (48.2 Ohm/sq, tc1 8.92e-4, tc2 8.44e-7);
  its contacts are the kit's separate model mrcp1 (145 Ohm a contact at res typical, 214 at
  high, 61 at low; tc1 1.25e-3, tc2 -6.6e-6). The bridge now carries them as elements: 8
  contacts at each end of each R1 unit (m=8 of mrcp1), 3 units an arm: 109 Ohm an arm, 0.17 %
  of R1 at tt. Nine units with two contacts an end (the first circuit's layout) would be
  1.3 kOhm, 2.1 % of R1: about +0.8 ppm/C on R1's tc at tt and a corner spread of -1.2/+1.0 %
  of R1, a shift of the null that the res corners do not share.
- The kit's mrcp1 model line carries `tref = 30`, which ngspice 45 ignores (warning in every
  run log): the contacts' tc is taken about 27 C. At 0.17 % of R1 the difference is below
  0.001 % of Rt.

## Centring

Rt = (R2 - R1)/2 with R1/R2 = 0.556 at tt and 27 C (Rt = 25.1 kOhm: R1 = 62.9 kOhm, three
res_generic_po w=1 l=409.7 units with contacts; R2 = 113.1 kOhm, twelve res_high_po w=1.41
l=39.7 units). The first-order zero of Rt's tc lies at R1/R2 near 0.575 (res typical), 0.55
(res high) and 0.58 (res low), from the element values of the three res corners at the seven
temperatures (hand run of single units, the same models). 0.552 gives the smallest worst span
of the three (1.10 %); 0.556 was taken because the fu drift at the corners (tune_temp, below)
also carries the integrating capacitance's and the loop's own terms, which lean the same way.

| res corner (bench corner) | Rt at -40 / 27 / 105 C, kOhm | Rt span | limit (plan) |
|---|---|---|---|
| typical (tt) | 25.281 / 25.093 / 25.342 | 0.99 % | <= 1.0 % |
| high (ss_1v62_m40) | 27.003 / 26.698 / 26.858 | 1.18 % | <= 1.0 %: missed |
| low (ff_1v98_105) | 21.929 / 21.780 / 22.008 | 1.04 % | <= 1.0 %: missed |

Why 1.0 % is not reached at every res corner: the curvature. Rt's tc2 (about 1.7e-6 /C2,
from the two bodies' tc2 weighted by R2/(R2-R1) and R1/(R2-R1)) alone spans about 0.9 % over
-40..105 C, so a corner's own best is 0.92 % (typical, at R1/R2 0.575); the res corners want
different first-order nulls (0.55 to 0.58), and the best single ratio leaves 1.05 to 1.10 %.
The contacts cannot help: their share grows at res high, where the null wants less of R1's
tc, not more. Closing it needs a third element of different curvature; none is built.

## fu drift with this bridge (schematic, tune_temp, fast mode, 5.12 MHz)

| corner | fu1 | fu2 |
|---|---|---|
| tt | 0.53 % | 0.54 % |
| ss_1v62_m40 | 0.49 % | 0.47 % |
| ff_1v98_105 | 1.20 % | 1.22 % |
| ff_1v62_105 (crossing) | 1.56 % | 2.35 % |
| ss_1v62_m40_rlow (crossing) | 0.84 % | 0.92 % |
| ff_1v98_105_rhigh (crossing) | 1.09 % | 1.12 % |
| ss_1v98_m40 (crossing) | 0.48 % | 0.48 % |

At ff_1v62_105 fu2 rises 1.1 % from -40 to 50 C and then falls 2.3 % to 105 C (315.2 to
307.8 kHz): the gm_unit's headroom at 1.62 V and 105 C (DR-13), not the bridge; with the
first circuit's bridge (R1/R2 0.583, no contacts) the same run gave 1.94 %, the fall hidden by
a steeper rise.
