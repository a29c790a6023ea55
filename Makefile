ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BUILD := $(ROOT)/build

NGSPICE   ?= ngspice
VERILATOR ?= verilator
PYTHON    ?= python3

# vlnggen is an ngspice script installed with ngspice; ngspice finds it on its sourcepath
VLNGGEN_DIR ?= /usr/local/share/ngspice/scripts

.PHONY: all check-tools cosim cosim-smoke lint-logic synth-logic test-logic clean

all: cosim

# ---------------------------------------------------------------------------------------------
# tools
# ---------------------------------------------------------------------------------------------
check-tools:
	@ok=1; \
	if [ -z "$$PDK_ROOT" ]; then echo "check-tools: PDK_ROOT is not set (the sky130A kit lives under it)"; ok=0; \
	elif [ ! -d "$$PDK_ROOT/sky130A" ]; then echo "check-tools: PDK_ROOT=$$PDK_ROOT holds no sky130A"; ok=0; fi; \
	for t in $(NGSPICE) $(VERILATOR) signoff; do \
	  command -v $$t >/dev/null 2>&1 || { echo "check-tools: $$t not found on PATH"; ok=0; }; \
	done; \
	if [ ! -f "$(VLNGGEN_DIR)/vlnggen" ]; then echo "check-tools: ngspice's vlnggen script not found in $(VLNGGEN_DIR)"; ok=0; fi; \
	if [ $$ok = 1 ]; then echo "check-tools: PDK_ROOT, ngspice, verilator, signoff found"; else exit 1; fi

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

loop: check-tools $(COSIM_SO)
	cd $(ROOT) && signoff sim signoff/kagero.toml loop --corner tt | tee $(BUILD)/loop_tt.out
	@grep -q '^loop tt:.*settle_ns=' $(BUILD)/loop_tt.out || { echo "loop: the bench printed no figures"; exit 1; }
	cd $(ROOT) && $(PYTHON) benches/plot_lock.py $(LOOP_DIR) \
	  "run: signoff sim signoff/kagero.toml loop --corner tt, $$(date -u +%Y-%m-%d); schematic (no extraction)"

loop-behav:
	@mkdir -p $(BUILD)/loop_behav
	cd $(BUILD)/loop_behav && $(NGSPICE) -b $(ROOT)/benches/loop_behav.sp > loop_behav.log 2>&1 \
	  || { tail -20 loop_behav.log; exit 1; }
	$(PYTHON) $(ROOT)/benches/plot_lock.py --behav $(BUILD)/loop_behav/loop_behav.txt

tuning: check-tools
	cd $(ROOT) && signoff sim signoff/kagero.toml vco --corner tt | tail -3
	cd $(ROOT) && $(PYTHON) benches/plot_tuning.py $(BUILD)/signoff/kagero.sim.vco/spec/vco/tt/run.log --corner tt \
	  --run "signoff sim signoff/kagero.toml vco"

signoff: check-tools $(COSIM_SO)
	cd $(ROOT) && signoff run signoff/kagero.toml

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
