# Gm-locked second-order continuous-time delta-sigma modulator: the project's commands.
#   make sim [CORNER=tt] [MODE=slow]   whole modulator on transistors, +0.4 FS DC input: bitstream mean
#   make corners                       make sim at every corner and in both modes
#   make tune-temp [CORNER=tt]         integrator unity-gain frequencies over temperature, both modes
#   make review [CORNER=tt]            the design-review benches with no row: capbank, gm_offset, quantizer, fs_chain, bridge_temp
#   make loop-seed                     the loop equations over the Gm/C spread (model/runs/loop_seed.txt)
#   make crossings                     each block's shortest bench at the four crossing corners (docs/runs/crossings.txt)
#   make mismatch-record               30 fixed-seed mismatch samples of mod_dc and tune_temp (docs/runs/mismatch30.txt)
#   make power-up                      the modulator and its controller from a supply ramp, each corner (docs/runs/powerup.txt)
#   make tone-record                   the whole modulator with a -3 dBFS tone, tt and ff_1v98_105, both modes (docs/runs/tone.txt)
#   make extracted-record              the whole modulator on the extracted core: mod_dc, fast mode, each corner (docs/runs/extracted.txt)
#   make logic-bench                   the controller's self-checking bench around the model (Verilator)
#   make reset-test                    the controller's reset test: unknown outputs after reset (Icarus)
#   make flow                          the controller through the stock OpenROAD flow (sky130hd): figures
#   make sndr MODE=fast|slow [CORNER=tt] the real-number model at a corner: SNDR and dynamic range
#   make model-tone [CORNER=tt]        the model at the transistor tone record's tone, noise off (after make sndr)
#   make model-bench                   the model bench's command (signoff sets SIGNOFF_*): block runs, model
#   make test                          the project's own tests, then signoff run on each configuration
SHELL   := bash
CORNER  ?= tt
MODE    ?= slow
CONFIG  := signoff/modulator.toml
CORNERS := tt ss_1v62_m40 ff_1v98_105
MODES   := slow fast
fclk_slow := 1.28
fclk_fast := 5.12
VERILATOR ?= verilator
BUILD   := build

LAYOUT_PNG := core

.PHONY: layout layout-draw layout-png sim corners tune-temp review loop-seed crossings mismatch-record test unit-tests signoff check-args help \
        logic logic-bench reset-test flow ctrl-spice power-up power-up-summary tone-record tone-summary plots-fu crossings-summary mc30-mod-dc mc30-tune-temp mismatch-summary sndr model-tone model-bench plots-model \
        extracted-record extracted-summary

help:
	@sed -n '2,17p' Makefile

check-args:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown CORNER '$(CORNER)'; valid: $(CORNERS)" >&2; exit 2;; esac
	@case " $(MODES) " in *" $(MODE) "*) ;; *) echo "unknown MODE '$(MODE)'; valid: $(MODES)" >&2; exit 2;; esac

sim: check-args
	@mkdir -p $(BUILD)
	signoff sim $(CONFIG) mod_dc --corner $(CORNER) --samples 0 --at fclk_mhz=$(fclk_$(MODE)) --at vin_fs=0.4 \
	  --out $(BUILD)/sim_$(CORNER)_$(MODE) | tee $(BUILD)/sim_$(CORNER)_$(MODE).log
	@grep -o 'mean=[-0-9.e+]*' $(BUILD)/sim_$(CORNER)_$(MODE).log | head -1 | \
	  sed 's/^/bitstream $(CORNER) $(MODE): /' || { echo "no mean printed" >&2; exit 1; }

corners:
	@for c in $(CORNERS); do for m in $(MODES); do \
	  $(MAKE) --no-print-directory sim CORNER=$$c MODE=$$m || exit 1; done; done

tune-temp: check-args
	signoff sim $(CONFIG) tune_temp --corner $(CORNER) --samples 0 --at fclk_mhz=$(fclk_slow),$(fclk_fast) \
	  --out $(BUILD)/tune_temp_$(CORNER)

# The real-number model (model/modulator.sv) at one corner: the bench model of
# signoff/modulator.toml (block runs at the corner, parameters, Verilator in both modes), run by
# signoff sim; prints the rows' verdicts and the mode's SNDR at -3 dBFS and dynamic range (model
# figures), also when a row misses; fails when the bench gives no figure.
sndr: check-args
	@mkdir -p $(BUILD)
	@rm -rf $(BUILD)/model_$(CORNER)
	@signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out $(BUILD)/model_$(CORNER) \
	  > $(BUILD)/model_$(CORNER).log 2>&1; rc=$$?; \
	  f=$(BUILD)/model_$(CORNER)/spec/model/$(CORNER)/command.log; \
	  s=$$(sed -n 's/^sndr_$(MODE)_db = //p' $$f 2>/dev/null); d=$$(sed -n 's/^dr_$(MODE)_db = //p' $$f 2>/dev/null); \
	  [ -n "$$s" ] && [ -n "$$d" ] || { echo "no SNDR or DR from the bench (signoff sim status $$rc)" >&2; \
	    tail -20 $(BUILD)/model_$(CORNER).log >&2; exit 1; }; \
	  grep '^row ' $(BUILD)/model_$(CORNER).log; \
	  grep -E '^$(MODE)_(sndr_bin|hd3_bin)' $$f; \
	  echo "model $(CORNER) $(MODE): SNDR $$s dB at -3 dBFS (worst of five tones), DR $$d dB (model, $$f)"

# The model at the transistor tone record's tone (bench mod_tone: -3 dBFS at bin 7 of 4096
# clocks after 32 settling clocks, Hann window, OSR 64), every noise source off, both modes,
# with the parameters of a model bench run at CORNER (MODEL_PARAMS; by default make sndr's run
# at that corner): SNDR, HD3 and integrator 1's peak, to be set beside docs/runs/tone.txt.
MODEL_OBJ    := $(BUILD)/model_obj
MODEL_PARAMS ?= $(BUILD)/model_$(CORNER)/spec/model/$(CORNER)/model_params.txt
$(MODEL_OBJ)/Vmodel_tb: model/modulator.sv model/model_tb.sv
	@mkdir -p $(MODEL_OBJ)
	$(VERILATOR) --binary -O2 --sched-zero-delay --build-jobs 1 --top-module model_tb -Mdir $(MODEL_OBJ) \
	  -o Vmodel_tb model/modulator.sv model/model_tb.sv > $(MODEL_OBJ)/build.log
model-tone: check-args $(MODEL_OBJ)/Vmodel_tb
	@[ -f $(MODEL_PARAMS) ] || { echo "no $(MODEL_PARAMS): run make sndr CORNER=$(CORNER) first or give MODEL_PARAMS=FILE" >&2; exit 1; }
	@for m in slow fast; do r=$(BUILD)/model_tone_$(CORNER)_$$m; \
	  $(MODEL_OBJ)/Vmodel_tb +params=$(MODEL_PARAMS) +mode=$$m +amp_dbfs=-3 +bin=7 +nfft=4096 +nsettle=32 \
	    +noise=0 +out=$$r.txt > $$r.log 2>&1 || { cat $$r.log >&2; exit 1; }; \
	  echo "model $(CORNER) $$m, -3 dBFS at bin 7 of 4096, noise off ($(MODEL_PARAMS)):"; \
	  tclsh benches/sndr.tcl $$r.txt -bin 7 -osr 64 || exit 1; grep '^model_v1_peak_v' $$r.log || exit 1; done

# The command of bench model (signoff sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, ...).
model-bench:
	@tclsh benches/model.tcl

# Benches that no row of the specification uses (signoff run leaves them out): run by hand.
review: check-args
	@mkdir -p $(BUILD)
	@set -e; for b in capbank gm_offset quantizer fs_chain bridge_temp; do \
	  signoff sim $(CONFIG) $$b --corner $(CORNER) --samples 0 --out $(BUILD)/review_$${b}_$(CORNER); done

# The loop equations (the model's seed): SQNR at -3 dBFS and peak swings over Gm/C x0.75 to
# x1.45, the DC means of mod_dc's two inputs, and the loop without direct path or resonator.
$(BUILD)/loop_seed/Vloop_seed: model/loop_seed.sv
	@mkdir -p $(BUILD)/loop_seed
	$(VERILATOR) --binary -O2 --Mdir $(BUILD)/loop_seed -o Vloop_seed model/loop_seed.sv >$(BUILD)/loop_seed/build.log

loop-seed: $(BUILD)/loop_seed/Vloop_seed
	@mkdir -p model/runs
	@{ echo "# Generated by 'make loop-seed' from model/loop_seed.sv (model: loop equations, no circuit)."; \
	   echo "# Tone -3 dBFS, bin 37 of 16384, band = 128 bins; swings in V differential, fast mode."; \
	   for s in 75 79 85 90 100 115 130 140 145; do $< +scale_pct=$$s | head -n 1; done; \
	   $< | grep '^design'; \
	   echo "# DR-1: without Idac2 (half a clock of delay uncompensated) and without the resonator, then without the resonator alone:"; \
	   $< +direct=0 +resonator=0 | grep -v '^[-d]'; $< +resonator=0 | grep -v '^[-d]'; \
	   echo "# mod_dc inputs (sinc2 mean over clocks 33 to 160):"; \
	   for d in 40 -70; do for s in 75 100 145; do $< +dc_fs_pct=$$d +scale_pct=$$s | grep -v '^[-d]'; done; done; \
	 } > model/runs/loop_seed.txt
	@cat model/runs/loop_seed.txt

# The crossings of the specification's ranges (signoff/crossings.toml: ff 1.62 V 105 C res/cap
# low; ss 1.62 V -40 C res/cap low; ff 1.98 V 105 C res/cap high; ss 1.98 V -40 C): each
# block's shortest bench once at each, mod_dc in both modes. Outside CI; the printed figures go
# to docs/runs/crossings.txt. The four corners run side by side, one folder each.
XCONFIG   := signoff/crossings.toml
XCORNERS  := ff_1v62_105 ss_1v62_m40_rlow ff_1v98_105_rhigh ss_1v98_m40
XBENCHES  := bias_startup tune_loop dacref_loop cmfb_loop capbank quantizer headroom gm_hd3 tune_temp tune_startup
crossings:
	@mkdir -p $(BUILD)/crossings docs/runs
	@set -e; for c in $(XCORNERS); do ( \
	  for b in $(XBENCHES); do signoff sim $(XCONFIG) $$b --corner $$c --samples 0 --out $(BUILD)/crossings/$${c}_$$b; done; \
	  for f in $(fclk_slow) $(fclk_fast); do signoff sim $(XCONFIG) mod_dc --corner $$c --samples 0 --at fclk_mhz=$$f \
	    --at vin_fs=0.4 --out $(BUILD)/crossings/$${c}_mod_dc_$$f; done ) > $(BUILD)/crossings/$$c.log 2>&1 & done; wait
	@$(MAKE) --no-print-directory crossings-summary
crossings-summary:
	@{ echo "# Generated by 'make crossings' (signoff sim on signoff/crossings.toml, schematic, one run a bench,"; \
	   echo "# corner and mode, no mismatch); each line is what signoff sim printed. $$(date -u +%F)."; \
	   for c in $(XCORNERS); do echo "## $$c"; grep -E '^[a-z0-9_]+ [a-z0-9_]+( [a-z_=0-9.-]+)*: ' $(BUILD)/crossings/$$c.log || \
	     { echo "no figure printed at $$c" >&2; exit 1; }; done; } > docs/runs/crossings.txt
	@cat docs/runs/crossings.txt

# The whole modulator on the drawn core: build/modulator_ext.toml (generated here, not kept) is
# signoff/modulator.toml with core, gm_unit and cmfb given their layouts, so that signoff
# simulates the extracted core and integrator 2's extracted cells, and patience = 4. mod_dc at
# +0.4 FS, fast mode, at each corner side by side. Outside CI: one extracted mod_dc run takes
# about 25 CPU-minutes at tt, ten times the schematic's (docs/benchmarks.md).
EXT_CONFIG := $(BUILD)/modulator_ext.toml
extracted-record: layout-draw
	@mkdir -p $(BUILD)/extracted_mod
	@awk '{print} /^schematic = "ip\/\{cell\}.spice"$$/ && !done { done = 1; \
	  print "\n# generated by make extracted-record: layouts of the drawn cells"; \
	  n = split("core gm_unit cmfb", c, " "); for (i = 1; i <= n; i++) \
	  printf "\n[[cell]]\nname = \"%s\"\nlayout = \"build/layout/%s.gds\"\n", c[i], c[i] }' \
	  $(CONFIG) | sed -e 's/^cells = \["bias",/cells = ["core", "bias",/' \
	  -e 's/^include = .*/&\n# generated: four times every time-out (mod_dc 30 minutes) for the extracted runs\npatience = 4/' > $(EXT_CONFIG)
	@grep -q '^cells = \["core",' $(EXT_CONFIG) && grep -q 'build/layout/core.gds' $(EXT_CONFIG) || \
	  { echo "extracted-record: $(EXT_CONFIG) lacks the core's layout" >&2; exit 1; }
	@signoff validate $(EXT_CONFIG)
	-@for c in $(CORNERS); do signoff sim $(EXT_CONFIG) mod_dc --corner $$c --samples 0 --at fclk_mhz=$(fclk_fast) \
	  --at vin_fs=0.4 --out $(BUILD)/extracted_mod/$$c > $(BUILD)/extracted_mod/$$c.log 2>&1 & done; wait
	@$(MAKE) --no-print-directory extracted-summary
extracted-summary:
	@mkdir -p docs/runs
	@{ echo "# Generated by 'make extracted-record' (signoff sim of mod_dc on signoff/modulator.toml with the"; \
	   echo "# core, gm_unit and cmfb extracted from their layouts; fast mode, +0.4 FS, no mismatch); each"; \
	   echo "# line is what signoff sim printed. $$(date -u +%F)."; \
	   for c in $(CORNERS); do echo "## $$c"; grep -E '^mod_dc ' $(BUILD)/extracted_mod/$$c.log || \
	     { echo "no figure printed at $$c" >&2; exit 1; }; done; } > docs/runs/extracted.txt
	@cat docs/runs/extracted.txt

# 30 fixed-seed mismatch samples at tt, fast mode (DR-6): mod_dc at +0.4 FS and tune_temp.
# Outside CI (about 75 CPU-minutes); the summary goes to docs/runs/mismatch30.txt.
# signoff sim exits 1 when a sample misses a row, a result to record: the summaries below
# fail on a sample folder without its figure.
mismatch-record: mc30-mod-dc mc30-tune-temp mismatch-summary
mc30-mod-dc:
	@mkdir -p $(BUILD)
	-signoff sim $(CONFIG) mod_dc --corner tt --samples 30 --at fclk_mhz=$(fclk_fast) --at vin_fs=0.4 --out $(BUILD)/mc30_mod_dc
mc30-tune-temp:
	@mkdir -p $(BUILD)
	-signoff sim $(CONFIG) tune_temp --corner tt --samples 30 --at fclk_mhz=$(fclk_fast) --out $(BUILD)/mc30_tune_temp
mismatch-summary:
	@mkdir -p docs/runs
	@{ echo "# Generated by 'make mismatch-record' (signoff sim, 30 fixed-seed mismatch samples at tt, fast mode,"; \
	   echo "# schematic); summaries by benches/mc_summary.tcl against the rows' limits. $$(date -u +%F)."; \
	   echo "## mod_dc mean at +0.4 FS (row mod_mean_mc: 0.37 to 0.43 FS)"; \
	   tclsh benches/mc_summary.tcl mean 0.37 0.43 $$(ls -d $(BUILD)/mc30_mod_dc/spec/mod_dc/*_sample_* | sort -V); \
	   echo "## mod_dc idd_ua (fast mode; row idd bounds tt alone: at most 250 uA)"; \
	   tclsh benches/mc_summary.tcl idd_ua - 250 $$(ls -d $(BUILD)/mc30_mod_dc/spec/mod_dc/*_sample_* | sort -V); \
	   echo "## tune_temp fu1_drift_pct (row fu1_drift_mc: at most 2 %)"; \
	   tclsh benches/mc_summary.tcl fu1_drift_pct - 2 $$(ls -d $(BUILD)/mc30_tune_temp/spec/tune_temp/*_sample_* | sort -V); \
	   echo "## tune_temp fu2_drift_pct (at most 2 %, as row fu2_drift)"; \
	   tclsh benches/mc_summary.tcl fu2_drift_pct - 2 $$(ls -d $(BUILD)/mc30_tune_temp/spec/tune_temp/*_sample_* | sort -V); \
	 } > docs/runs/mismatch30.txt
	@cat docs/runs/mismatch30.txt

# The controller as the kit's transistors for the power-up run: Yosys synthesizes rtl/ctrl.sv
# to sky130_fd_sc_hd cells (typical Liberty), benches/vnet2spice.tcl writes the subcircuit
# (build/ctrl/ctrl.spice, generated, not committed). This synthesis repeats the one inside
# `make flow` (its 1_synth.v) so that the power-up run needs no flow run first; the two
# netlists are not compared.
HD_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
ctrl-spice: $(BUILD)/ctrl/ctrl.spice
$(BUILD)/ctrl/ctrl.spice: rtl/ctrl.sv benches/vnet2spice.tcl
	@mkdir -p $(BUILD)/ctrl
	TMPDIR=/tmp yosys -q -l $(BUILD)/ctrl/yosys.log -p "read_slang rtl/ctrl.sv; synth -top ctrl -flatten; \
	  dfflibmap -liberty $(HD_LIB); abc -liberty $(HD_LIB); opt_clean -purge; \
	  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  splitnets -ports; insbuf -buf sky130_fd_sc_hd__buf_2 A X; opt_clean -purge; \
	  write_verilog -noattr -noexpr -nohex -nodec $(BUILD)/ctrl/ctrl_syn.v"
	tclsh benches/vnet2spice.tcl $(BUILD)/ctrl/ctrl_syn.v $(HD_SPICE) ctrl > $(BUILD)/ctrl/ctrl.spice.tmp
	mv $(BUILD)/ctrl/ctrl.spice.tmp $(BUILD)/ctrl/ctrl.spice

# The whole power-up run (bench powerup) at each corner and in both modes, side by side; outside
# CI (about 100 to 200 CPU-minutes a run, the six runs about 2.5 hours of wall time on this
# machine). Each run's folder keeps the commit it ran on (build/powerup/RUN.commit);
# power-up-summary writes docs/runs/powerup.txt from the six logs, each line what signoff sim
# printed under the commit it ran on; a run without its figures is written as such, with the
# first line of its log, and named on stderr.
PU_RUNS := $(foreach c,$(CORNERS),$(foreach f,$(fclk_slow) $(fclk_fast),$(c)_$(f)))
power-up: ctrl-spice
	@mkdir -p $(BUILD)/powerup
	@for r in $(PU_RUNS); do git rev-parse --short HEAD > $(BUILD)/powerup/$$r.commit; \
	  git diff --quiet HEAD -- ip benches rtl || echo "  (with uncommitted changes)" >> $(BUILD)/powerup/$$r.commit; \
	  signoff sim $(CONFIG) powerup --corner $${r%_*} --samples 0 --at fclk_mhz=$${r##*_} \
	  --out $(BUILD)/powerup/$$r > $(BUILD)/powerup/$$r.log 2>&1 & done; wait
	@$(MAKE) --no-print-directory power-up-summary
power-up-summary:
	@mkdir -p docs/runs
	@{ echo "# Generated by 'make power-up' (signoff sim, bench powerup, +0.4 FS, supply ramp 1 us, no nodeset,"; \
	   echo "# controller as kit cells, schematic; slow mode 1.28 MHz, fast mode 5.12 MHz). $$(date -u +%F)."; \
	   for r in $(PU_RUNS); do echo "## $$r, commit $$(cat $(BUILD)/powerup/$$r.commit 2>/dev/null | tr '\n' ' ')"; \
	     grep -E '^powerup ' $(BUILD)/powerup/$$r.log 2>/dev/null || { echo "no figure printed in $$r" >&2; \
	       echo "no figure: $$(head -1 $(BUILD)/powerup/$$r.log 2>/dev/null || echo 'no log')"; }; done; \
	 } > docs/runs/powerup.txt
	@cat docs/runs/powerup.txt

# The transistor tone record (bench mod_tone: the whole modulator, -3 dBFS coherent tone at
# bin 7 of 4096, 4128 clocks, Hann window, OSR 64, schematic) at tt and ff_1v98_105 in both
# modes, side by side; outside CI (about 2.5 CPU-hours a run). Each run's folder keeps its
# commit (build/tone/RUN.commit); tone-summary writes docs/runs/tone.txt from the four logs, each
# run's printed figures under its commit; a run without figures is written as such.
TONE_CORNERS := tt ff_1v98_105
TONE_RUNS := $(foreach c,$(TONE_CORNERS),$(foreach f,$(fclk_slow) $(fclk_fast),$(c)_$(f)))
tone-record:
	@mkdir -p $(BUILD)/tone
	@for r in $(TONE_RUNS); do git rev-parse --short HEAD > $(BUILD)/tone/$$r.commit; \
	  git diff --quiet HEAD -- ip benches || echo "  (with uncommitted changes)" >> $(BUILD)/tone/$$r.commit; \
	  signoff sim $(CONFIG) mod_tone --corner $${r%_*} --samples 0 --at fclk_mhz=$${r##*_} \
	  --out $(BUILD)/tone/$$r > $(BUILD)/tone/$$r.log 2>&1 & done; wait
	@$(MAKE) --no-print-directory tone-summary
tone-summary:
	@mkdir -p docs/runs
	@{ echo "# Generated by 'make tone-record' (signoff sim, bench mod_tone, -3 dBFS tone at bin 7 of 4096,"; \
	   echo "# 4128 clocks, Hann window, OSR 64, schematic, no device noise; slow 1.28 MHz, fast 5.12 MHz). $$(date -u +%F)."; \
	   for r in $(TONE_RUNS); do echo "## $$r, commit $$(cat $(BUILD)/tone/$$r.commit 2>/dev/null | tr '\n' ' ')"; \
	     grep -E '^mod_tone |sndr_db|hd3_dbc|int1_peak_v|idd_ua' $(BUILD)/tone/$$r.log 2>/dev/null || { echo "no figure printed in $$r" >&2; \
	       echo "no figure: $$(head -1 $(BUILD)/tone/$$r.log 2>/dev/null || echo 'no log')"; }; done; \
	 } > docs/runs/tone.txt
	@cat docs/runs/tone.txt

# ---- The controller (rtl/ctrl.sv) ------------------------------------------------------------
# Its self-checking bench runs around the model's interface (module modulator_model):
# model/modulator.sv once that file exists, the bench stand-in tb/modulator_standin.sv until
# then; each has its own build folder. One thread, fixed seed.
MODEL_SV   := $(if $(wildcard model/modulator.sv),model/modulator.sv,tb/modulator_standin.sv)
LOGIC_DIR  := $(BUILD)/logic_$(basename $(notdir $(MODEL_SV)))
LOGIC_SRC  := rtl/ctrl.sv $(MODEL_SV) tb/ctrl_tb.sv
LOGIC_SEED := 20261223
# The model's parameters for the controller's bench: the loop's design values
# (tests/cases/model_params_design.txt, the model's own test input); the stand-in takes none.
LOGIC_PARAMS := $(if $(wildcard model/modulator.sv),+params=tests/cases/model_params_design.txt,)
RESET_DIR  := $(BUILD)/reset
IVERILOG   ?= iverilog
VVP        ?= vvp

$(LOGIC_DIR)/Vctrl_tb: $(LOGIC_SRC)
	@mkdir -p $(LOGIC_DIR)
	@$(VERILATOR) --binary --timing --no-sched-zero-delay --timescale 1ns/1ps -O2 --threads 1 --build-jobs 1 \
	  --Mdir $(LOGIC_DIR) --top-module ctrl_tb -o Vctrl_tb $(LOGIC_SRC) > $(LOGIC_DIR)/build.log 2>&1 || \
	  { tail -n 30 $(LOGIC_DIR)/build.log >&2; exit 1; }

$(RESET_DIR)/ctrl_reset.vvp: rtl/ctrl.sv tb/ctrl_reset_tb.sv
	@mkdir -p $(RESET_DIR)
	@$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ $^ > $(RESET_DIR)/build.log 2>&1 || \
	  { cat $(RESET_DIR)/build.log >&2; exit 1; }

# The bench prints failures, checks and clock_compares; it exits non-zero on a failure.
logic-bench: $(LOGIC_DIR)/Vctrl_tb
	@echo "logic bench: rtl/ctrl.sv around $(MODEL_SV), seed $(LOGIC_SEED)"
	@$< +verilator+quiet +seed=$(LOGIC_SEED) $(LOGIC_PARAMS)

# Prints reset_unknowns; fails when the simulation does not run to its end or N > 0.
reset-test: $(RESET_DIR)/ctrl_reset.vvp
	@$(VVP) -n $< > $(RESET_DIR)/run.log 2>&1; rc=$$?; cat $(RESET_DIR)/run.log; \
	  n=$$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$$/\1/p' $(RESET_DIR)/run.log); \
	  [ $$rc -eq 0 ] && [ -n "$$n" ] || { echo "reset test did not run to its end" >&2; exit 1; }; \
	  [ "$$n" -eq 0 ] || { echo "reset test: $$n output samples unknown" >&2; exit 1; }

# The command bench "logic" of signoff/modulator.toml: the bench, then the reset test. Their
# failures are figures (rows logic_bench, logic_checks, logic_reset); this exits non-zero only
# when one of them does not run to its end.
logic: $(LOGIC_DIR)/Vctrl_tb $(RESET_DIR)/ctrl_reset.vvp
	@echo "logic bench: rtl/ctrl.sv around $(MODEL_SV), seed $(LOGIC_SEED)"
	@$(LOGIC_DIR)/Vctrl_tb +verilator+quiet +seed=$(LOGIC_SEED) $(LOGIC_PARAMS) > $(LOGIC_DIR)/run.log 2>&1; cat $(LOGIC_DIR)/run.log; \
	  grep -Eq '^failures = [0-9]+$$' $(LOGIC_DIR)/run.log && grep -Eq '^checks = [0-9]+$$' $(LOGIC_DIR)/run.log || \
	  { echo "logic bench did not run to its end" >&2; exit 1; }
	@$(VVP) -n $(RESET_DIR)/ctrl_reset.vvp > $(RESET_DIR)/run.log 2>&1; rc=$$?; cat $(RESET_DIR)/run.log; \
	  [ $$rc -eq 0 ] && grep -Eq '^reset_unknowns = [0-9]+$$' $(RESET_DIR)/run.log || \
	  { echo "reset test did not run to its end" >&2; exit 1; }

# The controller through the kit's stock OpenROAD flow in $(FLOW_HOME) (flow/config.mk,
# flow/constraint.sdc), from a clean build/flow, one thread; then its figures from the reports
# (flow/figures.tcl): route_violations, setup_slack_ns, hold_slack_ns (worst of the slow and
# fast corners, and each), derate_pct. The command bench "flow" of signoff/modulator.toml.
FLOW_WORK := $(CURDIR)/$(BUILD)/flow
flow:
	@for t in openroad yosys tclsh; do command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@[ -n "$(FLOW_HOME)" ] && [ -f "$(FLOW_HOME)/Makefile" ] || { echo "missing FLOW_HOME: the stock OpenROAD flow" >&2; exit 1; }
	@rm -rf $(FLOW_WORK) && mkdir -p $(FLOW_WORK)
	@echo "flow: rtl/ctrl.sv through $(FLOW_HOME), platform sky130hd, in $(BUILD)/flow"
	@TMPDIR=/tmp $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(FLOW_WORK) NUM_CORES=1 finish > $(FLOW_WORK)/flow.log 2>&1 || \
	  { tail -n 30 $(FLOW_WORK)/flow.log >&2; exit 1; }
	@tclsh flow/figures.tcl $(FLOW_WORK)

# Plots of the datasheet (docs/plots/, generated files committed with their generators):
# fu_temp.png, integrator 1's fu over temperature at the three corners on the extracted core
# (needs make layout-draw first). gnuplot draws them.
plots-fu:
	@mkdir -p $(BUILD)/plots
	@for c in $(CORNERS); do signoff sim signoff/core.toml tune_temp --corner $$c --samples 0 --at fclk_mhz=$(fclk_fast) \
	  --out $(BUILD)/plots/tune_temp_$$c > $(BUILD)/plots/tune_temp_$$c.log 2>&1 || exit 1; done
	tclsh docs/plots/fu_temp.tcl $(foreach c,$(CORNERS),$(c) $(BUILD)/plots/tune_temp_$(c)/spec/tune_temp/$(c)_fclk_mhz_$(fclk_fast)/post.log) > docs/plots/fu_temp.dat
	gnuplot docs/plots/fu_temp.gp

# spectrum.png and sndr_amp.png: the model at each mode's worst corner (the lowest SNDR of the
# model bench's runs, given here: slow mode at ff_1v98_105, fast mode at ss_1v62_m40).
SLOW_WORST ?= ff_1v98_105
FAST_WORST ?= ss_1v62_m40
plots-model:
	@mkdir -p $(BUILD)/plots
	@for c in $(sort $(SLOW_WORST) $(FAST_WORST)); do [ -d $(BUILD)/plots/model_$$c/spec/model/$$c ] || \
	  signoff sim $(CONFIG) model --corner $$c --samples 0 --out $(BUILD)/plots/model_$$c > $(BUILD)/plots/model_$$c.log 2>&1; \
	  [ -f $(BUILD)/plots/model_$$c/spec/model/$$c/bits_fast_m3.txt ] || { echo "no bitstream at $$c" >&2; exit 1; }; done
	tclsh docs/plots/model_data.tcl spectrum $(BUILD)/plots/model_$(SLOW_WORST)/spec/model/$(SLOW_WORST)/bits_slow_m3.txt > $(BUILD)/plots/spectrum_slow.dat
	tclsh docs/plots/model_data.tcl spectrum $(BUILD)/plots/model_$(FAST_WORST)/spec/model/$(FAST_WORST)/bits_fast_m3.txt > $(BUILD)/plots/spectrum_fast.dat
	tclsh docs/plots/model_data.tcl sndr $(BUILD)/plots/model_$(SLOW_WORST)/spec/model/$(SLOW_WORST) slow > docs/plots/sndr_amp_slow.dat
	tclsh docs/plots/model_data.tcl sndr $(BUILD)/plots/model_$(FAST_WORST)/spec/model/$(FAST_WORST) fast > docs/plots/sndr_amp_fast.dat
	gnuplot -e 'SLOWTITLE="slow, $(SLOW_WORST)"; FASTTITLE="fast, $(FAST_WORST)"' docs/plots/spectrum.gp
	gnuplot -e 'SLOWTITLE="slow, $(SLOW_WORST)"; FASTTITLE="fast, $(FAST_WORST)"' docs/plots/sndr_amp.gp

unit-tests:
	@set -e; for t in tests/*.test; do echo "== $$t"; tclsh $$t; done

# One signoff run, whole, on each configuration in signoff/, the configurations side by side
# (each has its own folder build/signoff/NAME), after drawing the core. SIGNOFF OPEN (all misses
# pending) and PASS pass; FAIL and ERROR fail. The pending list is printed first.
signoff:
	@echo "== signoff/pending"; cat signoff/pending
	@echo "== make layout-draw (the drawn core, from layout/core.tcl, for signoff/core.toml)"
	@$(MAKE) --no-print-directory layout-draw
	@cs=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); \
	  for c in $$cs; do signoff run $$c > $(BUILD)/signoff_$$(basename $$c .toml).log 2>&1 & done; wait; \
	  rc=0; for c in $$cs; do echo "== signoff run $$c"; cat $(BUILD)/signoff_$$(basename $$c .toml).log; \
	  tail -n 1 $(BUILD)/signoff_$$(basename $$c .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || rc=1; done; exit $$rc

test:
	@mkdir -p $(BUILD)
	$(MAKE) --no-print-directory unit-tests
	$(MAKE) --no-print-directory signoff

# The drawn core: Magic draws its blocks and the core cell from layout/core.tcl into
# build/layout (layout-draw), then signoff checks DRC, LVS and extraction of each drawn leaf
# (layout/blocks.toml) and of the core against ip/core.spice (signoff/core.toml).
# Each step's CPU seconds go to build/layout/times.txt.
LAYOUT_TIME = /usr/bin/time -f "%U %S" -o $(BUILD)/layout/.t
layout-draw:
	@mkdir -p $(BUILD)/layout
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl \
	    > $(BUILD)/layout/magic.log 2>&1 || { tail -20 $(BUILD)/layout/magic.log; exit 1; }
	@! grep "^Error" $(BUILD)/layout/magic.log
	@test -s $(BUILD)/layout/core.gds || { echo "no build/layout/core.gds" >&2; exit 1; }

layout:
	@mkdir -p $(BUILD)/layout
	@set -e; t() { s=0; $(LAYOUT_TIME) "$$@" || s=$$?; \
	  awk -v n="$$*" 'END {printf "%-60s %.1f s CPU\n", n, $$1+$$2}' $(BUILD)/layout/.t >> $(BUILD)/layout/times.txt; \
	  return $$s; }; \
	  : > $(BUILD)/layout/times.txt; \
	  t $(MAKE) --no-print-directory layout-draw; \
	  rc=0; t signoff run layout/blocks.toml --only drc,lvs,pex || rc=1; \
	  t signoff run signoff/core.toml --only drc,lvs,pex || rc=1; \
	  cat $(BUILD)/layout/times.txt; exit $$rc

# A small PNG of the drawn core (layout/core.png) from the GDS that make layout-draw wrote.
layout-png:
	@for c in $(LAYOUT_PNG); do $(PYTHON_EXE) layout/plot.py $(BUILD)/layout/$$c.gds layout/$$c.png 600; done
