# Supply current

Schematic figures (ngspice on the hand-written netlists with junction areas and estimated wire
loads), signoff 1.6c, 2026-12-24.

## Each block, reset state

Bench idd_blocks (benches/idd_blocks.sp): the whole modulator with each leaf block's vdd pin
behind its own 0 V probe, beside ip/modulator.spice itself on a separate supply (the bench fails
when the two draw more than 0.5 % apart, when the probes do not sum to the supply current, or
when the comparator's latch sits at its midpoint). Reset state as mod_dc solves it before its
clocks: rst_n low, clk low, inputs at 0.9 V, fast mode, tuning loop and DAC reference in lock.
A block's figure is what its vdd pin draws: the bias cell's line is its own branches (and the
spare sink ib11), while the 2 uA each of its sinks pulls is drawn by the receiving block.

Runs: `signoff sim signoff/modulator.toml idd_blocks tune_loop cmfb_loop --corner C --samples 0`
(build/fin2_C), C = tt, ss_1v62_m40, ff_1v98_105. "Before" is the same bench on the circuit
before the headroom changes of 2026-12-24 (the earlier DAC reference, erramp_n, erramp_p,
repbuf and comparator; build/base_tt), where the operating point left the comparator's SR latch
at its metastable midpoint.

| block (instances) | before, tt | tt | ss_1v62_m40 | ff_1v98_105 |
|---|---|---|---|---|
| bias (xbias) | 8.05 | 8.05 | 5.71 | 11.67 |
| vbgen, the gm_units' shared generator | 9.99 | 9.99 | 8.40 | 12.33 |
| gm_unit, integrator 1 (xgm1a + xgm1b) | 45.82 | 45.82 | 42.34 | 50.22 |
| gm_unit, replica (xrep1 + xrep2) | 45.82 | 45.82 | 42.34 | 50.22 |
| gm_unit, integrator 2 (xgm2) | 22.91 | 22.91 | 21.17 | 25.11 |
| cmfb, integrator 1 | 4.33 | 4.33 | 2.95 | 6.54 |
| cmfb, replica | 4.33 | 4.33 | 2.93 | 6.56 |
| cmfb, integrator 2 | 4.33 | 4.33 | 2.95 | 6.54 |
| capbank_c1, capbank_c2 | 0.00 | 0.00 | 0.02 | 0.00 |
| repbuf | 18.94 | 19.18 | 13.56 | 27.82 |
| erramp_n | 9.92 | 10.03 | 7.03 | 14.64 |
| tunestart | 2.80 | 2.80 | 1.90 | 4.25 |
| erramp_p (DAC reference servo) | 24.04 | 23.69 | 16.41 | 35.04 |
| dacref | 22.90 | 22.91 | 21.24 | 26.04 |
| resonator | 2.75 | 2.75 | 1.93 | 4.03 |
| dac | 6.77 | 6.77 | 6.28 | 7.69 |
| comparator | 29.06 | 0.00 | 0.02 | 0.23 |
| flip-flop, inverters, output buffer | 2.01 | 0.00 | 0.02 | 0.01 |
| **total from vdd (idd_ua)** | **264.78** | **233.73** | **197.20** | **288.94** |
| from vref into the ladder (iref_ua) | 7.64 | 7.64 | 6.95 | 8.50 |

Figures in uA. The bias cell's PTAT current moves every block's share from about x0.8 at
ss_1v62_m40 to x1.4 at ff_1v98_105; the gm_units' and dacref's currents hold better (their
own V/R references). Before, the comparator's 29 uA and the flip-flop's 2 uA were the latch's
crowbar at its midpoint, not a current the circuit draws: mod_dc's idd_op_ua (its op before the
clocks) still reads that state (264.79 uA at tt, build/fin2_moddc_tt).

The DAC reference (erramp_p and dacref) draws 46.6 uA at tt against the plan's 5 uA for dacref:
Iref = vd/Rt = 8 uA into the bridge copy, twelve unit pairs for ng (12 uA; eight pairs raised
the DAC's in-band noise 2 to 3 %: Design failures, DAC noise against the units' Vsd), 1 uA each for pc, nc and the servo's
diode; erramp_p's 24 uA buy the servo's low noise (Noise estimates, The DAC reference's noise). Not re-budgeted: open.

## The whole modulator, clocks running

Row idd: supply current in the fast mode at +0.4 FS, averaged over clocks 33 to 160 (mod_dc,
`signoff sim signoff/modulator.toml mod_dc --corner C --samples 0 --at fclk_mhz=5.12 --at
vin_fs=0.4`; build/fin2_moddc_tt, build/fin_moddc_ss_1v62_m40, build/fin_moddc_ff_1v98_105).

| corner | idd_ua (row: <= 250 at tt) | idd_op_ua (op before the clocks) |
|---|---|---|
| tt | 234.44 (met, 6.2 % under) | 264.79 (the latch at its midpoint) |
| ss_1v62_m40 | 197.80 | 197.20 |
| ff_1v98_105 | 290.06 | 399.20 (the latch at its midpoint) |

The crossings
were not rerun for this table: the crossings record (make crossings) holds mod_dc's
figures of the earlier circuit (184 to 255 uA).
