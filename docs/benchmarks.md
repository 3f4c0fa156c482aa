# Bench run times

CPU time of each bench at the typical corner, measured with `/usr/bin/time` around
`signoff sim signoff/modulator.toml BENCH --corner tt --samples 0`, one bench at a time on an
otherwise idle machine (user seconds of signoff and its ngspice runs, one ngspice thread a
run, schematic netlists, 2026-12-23). A bench with several conditions at tt runs each of
them; the per-run figure divides by their count. A benchmark, not a timed test: nothing in CI
is gated on these times.

| bench | runs at tt | CPU s, all runs | CPU s a run | what one run is |
|---|---|---|---|---|
| mod_dc, fast mode, +0.4 FS | 1 | 145.9 | 145.9 | whole modulator: operating point, 160 clocks at 5.12 MHz, reltol 1e-4 |
| mod_dc, slow mode, +0.4 FS | 1 | 144.6 | 144.6 | the same at 1.28 MHz |
| quantizer | 1 | 30.7 | 30.7 | comparator, flip-flop, inverters and DAC, 32 clocks |
| tune_temp | 2 (both modes) | 30.2 | 15.1 | seven temperatures, operating point and ac each |
| cmfb_loop | 2 (both modes) | 8.6 | 4.3 | operating point, three ac runs (one loop each) |
| gm_hd3 | 1 | 8.3 | 8.3 | integrator 1 with the tuning loop, three periods of 12 kHz |
| headroom | 1 | 5.0 | 5.0 | two operating points, device queries |
| tune_loop | 1 | 3.4 | 3.4 | operating point and loop gain (ac) |
| gm_offset | 1 | 3.3 | 3.3 | two operating points |
| bias_startup | 2 (ramps of 1 and 100 us) | 2.9 | 1.4 | supply ramp transient |
| dacref_loop | 1 | 1.8 | 1.8 | operating points at three supplies and loop gain (ac) |
| capbank | 1 | 1.6 | 1.6 | ac sweeps of both banks |
| flow (command, no corner) | 1 | 61.8 | 61.8 | the controller through the stock OpenROAD flow, one thread (69 s of wall time; global route 16 s, detailed route 20 s) |
| logic (command, no corner) | 1 | 17.4 | 17.4 | Verilator build of the controller's bench (most of it) and its run (0.04 s), Icarus reset test |

The last two rows are the controller's RTL and its flow, not netlists (same measurement,
2026-12-23, from clean build folders).

One mod_dc run takes 146 CPU-seconds at tt, within the 3 CPU-minutes that the plan allows
(DR-11); at the default reltol 1e-3 it took 88 to 90 s but let the flip-flop glitch (docs/
failures.md). The whole `signoff run signoff/modulator.toml` (every corner, mode and condition,
with the five mismatch samples of mod_dc and tune_temp; quantizer, capbank, gm_offset and
headroom are left out by signoff as no row uses them) took 2298 CPU-seconds and 329 s of wall
time on this machine.

The whole of `.ci/run` on a fresh clone (the project's tests, then the whole signoff run,
SIGNOFF OPEN) took 5 min 27 s of wall time and 37 CPU-minutes on this machine (2026-12-23).

## Whole runs after the drawn core (2026-12-23)

Wall time of `signoff run` on this machine, schematic unless said: signoff/modulator.toml
577 s of spec checks (the benches that lose their operating point at ss_1v62_m40 fall back to
ngspice's transient operating point, which is slow), signoff/crossings.toml 290 s, and
signoff/core.toml 1,986 s of wall and 3,954 CPU-seconds (DRC, LVS and extraction of the core,
tune_temp on the extracted core at three corners in both modes, the planted layout fault).
`make layout` steps, CPU seconds: drawing every cell 6.7, the core's DRC 100.4, LVS 27.6,
extraction 23.6. `make test` runs the three configurations side by side, so its wall time is
set by signoff/core.toml.

## Records and extracted runs with the start-up of attempt 2 (2026-12-23)

Wall times on this machine with other runs beside them (load 6 to 14 on 8 cores), so they
bound rather than measure: tune_temp on the extracted core, both modes, about 15 min at
ss_1v62_m40 and 9 min at tt (`signoff sim signoff/core.toml tune_temp --samples 0`; every
temperature's operating point from gmin stepping); `make crossings` about 50 min for the four
crossings side by side; `make mismatch-record` about 25 min for mod_dc's 30 samples and 6 min
for tune_temp's; the planted bridge fault's check (`signoff run signoff/modulator.toml --only
faults`, which also ran the clean spec check) 1,146 s. The whole power-up run (bench powerup,
about 1,000 clocks of the modulator with the controller's cells) runs over 30 minutes a corner
and had its own time-out of 120 minutes, which ss_1v62_m40 did not meet; a 200-clock trial
took 10 CPU-minutes.

## Power-up and extracted runs (2026-12-23, later)

Wall times on this machine with other runs beside them (load 5 to 24 on 8 cores), so they
bound rather than measure. The power-up run, now with a time-out of 360 minutes: ss_1v62_m40
about 2 h 40 min in fast mode and in slow mode (ngspice about 100 CPU-minutes each, read
from the process table), tt in slow mode 2 h 25 min; the post script that reads
the run's 15 MB start-up table (benches/tune_start.tcl) takes about 6 CPU-minutes more. The
hold count is in clocks and the deck's time step is a fortieth of a clock, so both modes take
about the same number of steps. mod_dc on the extracted core (`make extracted-record`, fast
mode, +0.4 FS): 3,163 CPU-seconds for two runs at tt and one cut short (about 25
CPU-minutes a run, ten times the schematic's 146 s); the three corners side by side took
about 60 minutes of wall time at load 12 to 24 and ran past mod_dc's own 30-minute time-out
before patience = 4 was set in the generated configuration. That is why
signoff/modulator.toml keeps the schematic core: its 13 mod_dc runs alone would add about
5 CPU-hours to CI.

## The model bench (2026-12-23)

CPU time of `signoff sim signoff/modulator.toml model --corner C --samples 0` under
`/usr/bin/time` (user + system seconds of signoff, its ngspice runs, the Verilator build and
ten model runs; one ngspice thread a run; schematic netlists): 173 s at tt, 260 s at
ss_1v62_m40, 122 s at ff_1v98_105. Wall seconds of each deck (benches/model.tcl prints them as
run_s_*), tt / ss_1v62_m40 / ff_1v98_105:

| deck | tt | ss_1v62_m40 | ff_1v98_105 | what one run is |
|---|---|---|---|---|
| model_gm | 60.1 | 66.2 | 55.4 | operating point, 1.39 ms transient: held levels, then a 12.3 kHz and a 3.09 kHz tone |
| model_fu, slow / fast | 16.4 / 17.6 | 45.4 / 46.0 | 4.4 / 3.7 | two operating points (op, then ac's) and ac at the corner's temperature |
| model_quant | 24.0 | 23.6 | 29.1 | comparator, flip-flop, DAC with its reference, 40 clocks |
| model_noise | 21.6 | 47.4 | 4.1 | two operating points and .noise, 61 frequencies |
| model_pass, model_dacnoise | 0.8, 1.0 | 0.7, 1.0 | 0.7, 0.7 | ac and op of the banks, Rz and resonator; .noise of the DAC |

At tt and ss_1v62_m40 every operating point of the closed tuning loop is found by source
stepping or ngspice's transient operating point (30 to 45 s a deck at ss); at ff_1v98_105 it
converges directly. The Verilator build takes about 12 s and each model run (2^15 + 1024
clocks) 0.2 s, its Tcl FFT 0.3 s. A signoff run reruns the model bench once per corner for
the rows and again per corner for the planted fault idac2_ratio.

## Whole CI with the model, the controller and the drawn start-up (2026-12-23)

`bash .ci/run` on a fresh clone (CI=true, empty HOME, ../shared beside it): 25 min 34 s of
wall time, 178 CPU-minutes; spec checks 1,298 s (modulator), 509 s (crossings) and 1,106 s
(core, extracted), DRC of the drawn cells 328 s, LVS 113 s, extraction 105 s, the modulator's
three planted faults 202 s. Every configuration ended SIGNOFF PASS.

## Whole runs of 2026-12-24

`bash .ci/run` on a fresh clone (CI=true, empty HOME, ../shared beside it), this machine:
21 min 2 s of wall time and 146 CPU-minutes with nothing else running (SIGNOFF PASS on the
three configurations); an earlier run of the same day, with runs of make extracted-record,
make plots-fu and make plots-model beside it, took 26 min 23 s (it failed on fu1_drift_mc with the bridge of attempt 2, since taken out).

