ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD := $(ROOT)/build

NGSPICE   ?= ngspice
VERILATOR ?= verilator
PYTHON    ?= python3

# vlnggen is an ngspice script installed with ngspice; ngspice finds it on its sourcepath
VLNGGEN_DIR ?= /usr/local/share/ngspice/scripts

.PHONY: all deps check-tools cosim cosim-smoke logic-sim logic lint-logic synth-logic test-logic clean

all: cosim

# ---------------------------------------------------------------------------------------------
# tools
# ---------------------------------------------------------------------------------------------
# Python packages the benches, the model and the logic bench import (pinned in requirements.txt)
deps:
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check -r $(ROOT)/requirements.txt

check-tools: deps
	@ok=1; \
	if [ -z "$$PDK_ROOT" ]; then echo "check-tools: PDK_ROOT is not set (the sky130A kit lives under it)"; ok=0; \
	elif [ ! -d "$$PDK_ROOT/sky130A" ]; then echo "check-tools: PDK_ROOT=$$PDK_ROOT holds no sky130A"; ok=0; fi; \
	for t in $(NGSPICE) $(VERILATOR) iverilog vvp yosys signoff; do \
	  command -v $$t >/dev/null 2>&1 || { echo "check-tools: $$t not found on PATH"; ok=0; }; \
	done; \
	if [ ! -f "$(VLNGGEN_DIR)/vlnggen" ]; then echo "check-tools: ngspice's vlnggen script not found in $(VLNGGEN_DIR)"; ok=0; fi; \
	if [ $$ok = 1 ]; then echo "check-tools: PDK_ROOT, ngspice, verilator, iverilog, yosys, signoff found"; else exit 1; fi

# ---------------------------------------------------------------------------------------------
# logic
# ---------------------------------------------------------------------------------------------
# Order matters only for readability: leaves first, the d_cosim wrapper last.
RTL := $(ROOT)/rtl/kagero_pkg.sv $(ROOT)/rtl/kagero_rst_sync.sv $(ROOT)/rtl/kagero_fbcount.sv \
       $(ROOT)/rtl/kagero_watchdog.sv $(ROOT)/rtl/kagero_trim.sv $(ROOT)/rtl/kagero_lockdet.sv \
       $(ROOT)/rtl/kagero_regs.sv $(ROOT)/rtl/kagero_seq.sv $(ROOT)/rtl/kagero_logic.sv \
       $(ROOT)/rtl/kagero_cosim.sv
COSIM_DIR := $(BUILD)/cosim
COSIM_SO  := $(COSIM_DIR)/kagero_cosim.so

cosim: $(COSIM_SO)

# vlnggen names its output after the first *.v argument; with .sv sources it writes ".so" and
# "_obj_dir" in its working directory (note 060), so it runs in a scratch folder of its own
# (two builds at once must not share one) and the library is renamed to its stable path (a
# rename: a deck loading it meanwhile sees the old or the new file, never half of one).
# Verilator flags: no --timing (the RTL has no delays), no -march=native.
$(COSIM_SO): $(RTL)
	@command -v $(NGSPICE) >/dev/null 2>&1 || { echo "cosim: ngspice not found"; exit 1; }
	@command -v $(VERILATOR) >/dev/null 2>&1 || { echo "cosim: verilator not found"; exit 1; }
	@mkdir -p $(COSIM_DIR)
	@w=$$(mktemp -d $(COSIM_DIR)/vlnggen.XXXXXX); \
	  ( cd $$w && $(NGSPICE) vlnggen -- --top-module kagero_cosim $(RTL) ) > $$w.log 2>&1; \
	  if [ ! -f $$w/.so ]; then tail -30 $$w.log; \
	    echo "cosim: vlnggen made no library (log: $$w.log)"; exit 1; fi; \
	  mv -f $$w/.so $(COSIM_SO) && mv -f $$w.log $(COSIM_DIR)/vlnggen.log && rm -rf $$w
	@echo "cosim: built $(COSIM_SO)"

# The smoke deck runs from the project root (it names build/cosim/kagero_cosim.so and
# tests/cases/ relative to it). It quits with status 1 on a failed check; a deck that stops
# before its summary line (ngspice error, library not loaded) fails here too.
cosim-smoke: $(COSIM_SO)
	@mkdir -p $(BUILD)/tests
	@log=$$(mktemp $(BUILD)/tests/cosim_smoke.XXXXXX.log); \
	  cd $(ROOT) && $(NGSPICE) -b tests/cosim_smoke.sp > $$log 2>&1; \
	  rc=$$?; grep -E '^(CHECK|FAIL|cosim_smoke|write_edge)' $$log; \
	  if grep -q '^cosim_smoke_failures = 0$$' $$log && [ $$rc = 0 ]; then rm -f $$log; \
	  else echo "cosim-smoke: failed (rc $$rc; log $$log)"; exit 1; fi

# The logic bench's simulator: kagero_logic in tests/logic/tb_logic.sv, Verilator with cocotb's
# VPI library, as cocotb's runner builds it, at two make jobs.
LOGIC_DIR := $(BUILD)/logic
LOGIC_SIM := $(LOGIC_DIR)/tb_logic
LOGIC_TB  := $(ROOT)/tests/logic/tb_logic.sv

logic-sim: $(LOGIC_SIM)

$(LOGIC_SIM): $(RTL) $(LOGIC_TB)
	@command -v $(VERILATOR) >/dev/null 2>&1 || { echo "logic-sim: verilator not found"; exit 1; }
	@$(PYTHON) -c "import cocotb" 2>/dev/null || { echo "logic-sim: cocotb not installed (requirements.txt)"; exit 1; }
	@mkdir -p $(LOGIC_DIR)
	@libs=$$(cocotb-config --lib-dir); \
	  share=$$(cocotb-config --share); \
	  $(VERILATOR) -cc --exe -Mdir $(LOGIC_DIR) --top-module tb_logic --vpi --public-flat-rw \
	    --prefix Vtop -o tb_logic --timing --no-sched-zero-delay --timescale 1ps/1ps \
	    -LDFLAGS "-Wl,-rpath,$$libs -L$$libs -lcocotbvpi_verilator" \
	    $$share/lib/verilator/verilator.cpp $(filter-out %/kagero_cosim.sv,$(RTL)) $(LOGIC_TB) \
	    > $(LOGIC_DIR)/verilator.log 2>&1 || { tail -30 $(LOGIC_DIR)/verilator.log; exit 1; }
	@$(MAKE) --no-print-directory -j2 -C $(LOGIC_DIR) -f Vtop.mk >> $(LOGIC_DIR)/verilator.log 2>&1 \
	  || { tail -30 $(LOGIC_DIR)/verilator.log; echo "logic-sim: build failed"; exit 1; }
	@# Verilator's own make relinks only what changed: the binary may keep an older time than a source
	@touch $(LOGIC_SIM)
	@echo "logic-sim: built $(LOGIC_SIM)"

# The logic bench as signoff runs it (tests, failures, a line a case).
logic: $(LOGIC_SIM)
	cd $(ROOT) && $(PYTHON) tests/logic/run_logic.py

lint-logic:
	$(VERILATOR) --lint-only -Wall --top-module kagero_cosim $(RTL)

# Generic synthesis (no library): the RTL is synthesisable and yosys's check finds no problem
# (no latch, no multiple driver, no combinational loop). TMPDIR=/tmp: abc hangs on a long one.
synth-logic:
	@command -v yosys >/dev/null 2>&1 || { echo "synth-logic: yosys not found"; exit 1; }
	@mkdir -p $(BUILD)/tests
	@log=$$(mktemp $(BUILD)/tests/synth_logic.XXXXXX.log); \
	TMPDIR=/tmp yosys -q -l $$log -p "read_slang \
	    $(filter-out %/kagero_cosim.sv,$(RTL)) --top kagero_logic; \
	    synth -top kagero_logic -noabc; check -assert; stat" >/dev/null || \
	  { echo "synth-logic: failed (log $$log)"; exit 1; }; \
	grep -E '^ +[0-9]+ +(cells|\$$_DFF)' $$log | tail -4; rm -f $$log

# Each test is one command that exits non-zero on failure (a missing tool is a failure).
# Prints `tests = N` and `failures = N` (figures, for a signoff command bench) and, last,
# `N passed, N failed`.
LOGIC_TESTS := lint synth regmap cosim_smoke

test-logic:
	@pass=0; fail=0; \
	for t in $(LOGIC_TESTS); do \
	  echo "=== test $$t"; \
	  case $$t in \
	    lint)        $(MAKE) --no-print-directory lint-logic ;; \
	    synth)       $(MAKE) --no-print-directory synth-logic ;; \
	    regmap)      $(PYTHON) $(ROOT)/tests/test_regmap.py ;; \
	    cosim_smoke) $(MAKE) --no-print-directory cosim-smoke ;; \
	  esac; \
	  if [ $$? = 0 ]; then echo "=== PASS $$t"; pass=$$((pass+1)); \
	  else echo "=== FAIL $$t"; fail=$$((fail+1)); fi; \
	done; \
	echo "tests = $$((pass+fail))"; echo "failures = $$fail"; \
	echo "$$pass passed, $$fail failed"; \
	[ $$fail = 0 ]

# ---------------------------------------------------------------------------------------------
# analog: benches through signoff (the project's sign-off command; only SIGNOFF PASS is signed off)
# ---------------------------------------------------------------------------------------------
LOOP_DIR := $(BUILD)/signoff/kagero.sim.loop/spec/loop/tt

loop: check-tools $(COSIM_SO) $(LOGIC_SIM)
	cd $(ROOT) && signoff sim signoff/kagero.toml loop --corner tt | tee $(BUILD)/loop_tt.out
	@grep -q '^row lock_typ, .*at tt$$' $(BUILD)/loop_tt.out && grep -q '^row model_agreement, .*at tt$$' $(BUILD)/loop_tt.out \
	  || { echo "loop: the bench printed no lock or agreement figures"; exit 1; }
	cd $(ROOT) && $(PYTHON) benches/plot_lock.py $(LOOP_DIR) \
	  "run: signoff sim signoff/kagero.toml loop --corner tt, $$(date -u +%Y-%m-%d); schematic (no extraction); model on the run's own tables"

loop-behav:
	@mkdir -p $(BUILD)/loop_behav
	cd $(BUILD)/loop_behav && $(NGSPICE) -b $(ROOT)/benches/loop_behav.sp > loop_behav.log 2>&1 \
	  || { tail -20 loop_behav.log; exit 1; }
	$(PYTHON) $(ROOT)/benches/plot_lock.py --behav $(BUILD)/loop_behav/loop_behav.txt

tuning: check-tools
	cd $(ROOT) && signoff sim signoff/kagero.toml vco --corner tt | tail -3
	cd $(ROOT) && $(PYTHON) benches/plot_tuning.py $(BUILD)/signoff/kagero.sim.vco/spec/vco/tt/run.log --corner tt \
	  --run "signoff sim signoff/kagero.toml vco"

# Phase noise by source at typical: the jitter bench (benches/jitter_meas.py: ISF, .noise, the loop's
# shaping) through signoff, then doc/plots/phase_noise.png; the caption names this run.
PN_TT := $(BUILD)/signoff/kagero.sim.jitter/spec/jitter/tt

phase-noise: check-tools
	cd $(ROOT) && signoff sim signoff/kagero.toml jitter --corner tt | tee $(BUILD)/jitter_tt.out
	@test -f $(PN_TT)/jitter.json || { echo "phase-noise: the jitter bench wrote no jitter.json"; exit 1; }
	cd $(ROOT) && $(PYTHON) benches/plot_phase_noise.py $(PN_TT)/jitter.json \
	  "run: signoff sim signoff/kagero.toml jitter --corner tt, $$(date -u +%Y-%m-%d)"

signoff: check-tools $(COSIM_SO) $(LOGIC_SIM)
	cd $(ROOT) && signoff run signoff/kagero.toml

# The preset bench at typical: the sequencer's preset timing from C1 = 0 V, window and code errors.
.PHONY: preset crossings
preset: check-tools
	cd $(ROOT) && signoff sim signoff/kagero.toml preset --corner tt

# Each block's shortest bench at the crossing corners signoff's five leave out (ss at -40 C, ff at
# 1.71 V and 105 C, tt with high and with low R and C): one table against the locked limits. About
# 30 core-minutes, two runs at a time; runs in build/crossings/. Outside signoff run and CI.
crossings: check-tools
	cd $(ROOT) && $(PYTHON) benches/crossings.py $(BUILD)/crossings --jobs 2

# ---------------------------------------------------------------------------------------------
# model: tests/cases/tables_$(TABLES_CORNER).json, the tables at one corner for the logic bench (tt by
# default; `make tables TABLES_CORNER=ff_cold` for ff_cold), measured by the model bench's own decks
# (benches/model.py, KAGERO_MODEL_TABLES_ONLY=1: ring, pump, filter, detector; no preset deck, since the
# sampled loop slews and settles the preset itself)
# ---------------------------------------------------------------------------------------------
TABLES_CORNER ?= tt
MODEL_TABLES := $(BUILD)/signoff/kagero.sim.model/spec/model/$(TABLES_CORNER)

tables: check-tools
	cd $(ROOT) && KAGERO_MODEL_TABLES_ONLY=1 signoff sim signoff/kagero.toml model --corner $(TABLES_CORNER) | head -1
	@test -f $(MODEL_TABLES)/tables.json || { echo "tables: the model bench wrote no tables.json"; exit 1; }
	cd $(ROOT) && $(PYTHON) -c "from model.tables import load; t = load('$(MODEL_TABLES)/tables.json'); \
	  t.generated = 'generated by make tables (signoff sim signoff/kagero.toml model --corner $(TABLES_CORNER), ' \
	  'KAGERO_MODEL_TABLES_ONLY=1): ' + t.generated + '; do not edit'; t.save('tests/cases/tables_$(TABLES_CORNER).json')"
	@echo "tables: wrote tests/cases/tables_$(TABLES_CORNER).json"

# ---------------------------------------------------------------------------------------------
# test: the README's test command. signoff exits 0 on PASS and OPEN (all that fails is pending),
# 1 on FAIL, 2 on ERROR. The pending list is printed whole: it is the one list of open items.
# ---------------------------------------------------------------------------------------------
test: check-tools
	@pass=0; fail=0; \
	if $(MAKE) --no-print-directory test-logic; then pass=$$((pass+1)); else fail=$$((fail+1)); fi; \
	echo "=== test signoff"; \
	if $(MAKE) --no-print-directory signoff; then echo "=== PASS signoff"; pass=$$((pass+1)); \
	else echo "=== FAIL signoff"; fail=$$((fail+1)); fi; \
	echo "=== signoff/pending (open items; a key with no colon is a cell, fault, case or stretch row not built yet)"; \
	cat $(ROOT)/signoff/pending; \
	echo "suites: $$pass passed, $$fail failed"; \
	[ $$fail = 0 ]

# ---------------------------------------------------------------------------------------------
clean:
	rm -rf $(BUILD)
