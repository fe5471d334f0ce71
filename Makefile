# Bazring: build and check targets. Every output goes under build/, except the datasheet's
# generated records in doc/ (make layout, make plots, make vdda-sens).
#
#   make lint          Verilator lint of the product RTL (rtl/*.sv)
#   make synth         Yosys generic synthesis of bazring_logic: cells, latches
#   make logic-bench   Verilator bench of the logic; last line "failures = N"
#   make reset-test    Icarus (4-state) reset test of the logic; last line "unknowns = N"
#   make flow          the logic through the OpenROAD flow (ihp-sg13g2) into build/flow:
#                      slack at both corners, kit DRC, period (about 5 minutes, 2 threads)
#   make cosim         d_cosim model for ngspice: build/cosim/bazring_logic.so
#   make sim           the main job: converts VIN 0.15, 0.35, 0.55 V at tt on the drawn
#                      core, prints the codes
#   make test          what CI runs: the model's and the tester's tests, then both
#                      sign-off runs side by side (the drawn ring core, and the whole IP
#                      on its extracted core), then the open items
#   make layout        the drawn cells: build/gds/ring_core.gds, doc/ring_core.png and
#                      build/gds/restore.gds
#   make tester-test   pytest of the tester procedure (tester/trim.py, tests/tester)
#   make model-test    the model's own tests (pytest, tests/model)
#   make bench-test    the benches' own tests (pytest, tests/benches): the kicked ring runs'
#                      stopping rule against the post scripts', the wake bench's watch, and
#                      a wake that never settles failing its post script
#   make model-fit RUN=build/signoff/bazring [RUN_CMD="..."]
#                      the published model/fit.json from a sign-off run's model bench
#                      (its fit points and held-out inputs) at the three corners
#   make plots RUN=build/signoff/bazring [RUN_CMD="..."] [PLOTS_FLAGS=--skip-spectrum]
#                      the datasheet's PNGs and doc/figures.md from one sign-off run
#   make vdda-sens     the code's sensitivity to VDDA at each corner (9 short runs, -j 2):
#                      doc/vdda_sens.md
#   make clean         remove build/ outputs of these targets
#
# No target builds with -march=native. At most JOBS compiler processes.

SHELL    := /bin/bash
ROOT     := $(abspath .)
BUILD    := build
JOBS     ?= 2

VERILATOR ?= verilator
IVERILOG  ?= iverilog
VVP       ?= vvp
NGSPICE   ?= ngspice
YOSYS     ?= yosys
SIGNOFF   ?= signoff

TOP      := bazring_logic
RTL      := $(sort $(wildcard rtl/*.sv))

.PHONY: help lint synth logic-bench reset-test flow cosim sim test clean layout tester-test model-test bench-test model-fit plots vdda-sens

help:
	@sed -n '4,30p' Makefile

# --- lint -----------------------------------------------------------------
lint:
	$(VERILATOR) --lint-only -Wall --top-module $(TOP) $(RTL)

# --- synthesis check (generic cells; the sg13g2 flow comes later) ----------
SYNTH_DIR := $(BUILD)/synth

synth: $(SYNTH_DIR)/stat.txt
	@grep -E "cells|DFF|LATCH|DLATCH" $< || true

$(SYNTH_DIR)/stat.txt: $(RTL)
	@mkdir -p $(SYNTH_DIR)
	TMPDIR=/tmp $(YOSYS) -l $(SYNTH_DIR)/yosys.log -q -p \
	  'read_slang $(RTL) --top $(TOP); synth -top $(TOP); tee -o $@ stat'
	@! grep -q -i latch $@ || (echo "latch inferred" && false)

# --- Verilator bench --------------------------------------------------------
LOGIC_DIR := $(BUILD)/logic
LOGIC_BIN := $(LOGIC_DIR)/obj/tb_logic
LOGIC_SRC := tests/logic/tb_bazring.sv tests/logic/tb_logic.cpp

$(LOGIC_BIN): $(RTL) $(LOGIC_SRC)
	@mkdir -p $(LOGIC_DIR)
	@$(VERILATOR) --cc --exe --build -j $(JOBS) -Wall \
	  --x-assign unique --x-initial unique \
	  --top-module tb_bazring --Mdir $(LOGIC_DIR)/obj -o tb_logic \
	  tests/logic/tb_bazring.sv $(RTL) $(ROOT)/tests/logic/tb_logic.cpp \
	  > $(LOGIC_DIR)/build.log 2>&1 || (cat $(LOGIC_DIR)/build.log; false)

logic-bench: $(LOGIC_BIN)
	$(LOGIC_BIN)

# --- Icarus reset test (4-state: every register starts at X) -------------------
RESET_DIR := $(BUILD)/reset

reset-test: $(RTL) tests/logic/tb_reset.sv
	@mkdir -p $(RESET_DIR)
	@$(IVERILOG) -g2012 -Wall -Wno-timescale -s tb_reset -o $(RESET_DIR)/tb_reset.vvp \
	  tests/logic/tb_reset.sv $(RTL) > $(RESET_DIR)/build.log 2>&1 || (cat $(RESET_DIR)/build.log; false)
	$(VVP) -n $(RESET_DIR)/tb_reset.vvp

# --- OpenROAD flow of the logic (flow/config.mk, flow/constraint.sdc) ----------
flow:
	bash flow/run.sh

# --- d_cosim model ------------------------------------------------------------
# vlnggen names its output after the first *.v argument; with only *.sv
# sources it writes ".so" and "_obj_dir" in the current folder. So it runs in
# build/cosim/work and the library is renamed afterwards.
COSIM_DIR := $(BUILD)/cosim
COSIM_SO  := $(COSIM_DIR)/bazring_logic.so

cosim: $(COSIM_SO) layout

$(COSIM_SO): $(RTL) sim/bazring_cosim.sv
	@rm -rf $(COSIM_DIR)/work && mkdir -p $(COSIM_DIR)/work
	cd $(COSIM_DIR)/work && $(NGSPICE) vlnggen -- -Wall --top-module bazring_cosim \
	  $(addprefix $(ROOT)/,$(RTL)) $(ROOT)/sim/bazring_cosim.sv > vlnggen.log 2>&1 \
	  || (cat vlnggen.log; false)
	@so=$$(ls -A $(COSIM_DIR)/work | grep '\.so$$' | head -1); \
	  test -n "$$so" || (cat $(COSIM_DIR)/work/vlnggen.log; echo "vlnggen made no .so"; false); \
	  mv "$(COSIM_DIR)/work/$$so" $@
	@echo "built $@"

# --- the chain through signoff ----------------------------------------------
# sim: the convert bench at tt, one run for each VIN of the row converts.
sim: $(COSIM_SO) layout
	$(SIGNOFF) sim signoff/bazring.toml convert --corner tt

# test: the model's own tests first (seconds), then every check of both configurations.
# ring_core.toml signs off the drawn ring core (DRC, LVS, extraction, the ring alone);
# bazring.toml every row of the specification, with the benches on the extracted core.
# The two run side by side (the ring core's run is short and its output is printed after
# the other's); the last line of each run is its verdict (only SIGNOFF PASS is signed
# off), and a failing one fails the target. Then the list of open items.
test: model-test tester-test bench-test $(COSIM_SO) layout
	@rc=0; mkdir -p $(BUILD); \
	  $(SIGNOFF) run signoff/ring_core.toml > $(BUILD)/ring_core_run.log 2>&1 & pid=$$!; \
	  $(SIGNOFF) run signoff/bazring.toml || rc=1; \
	  wait $$pid || rc=1; \
	  echo "== signoff run signoff/ring_core.toml"; cat $(BUILD)/ring_core_run.log; \
	  echo "== open items (signoff/pending)"; cat signoff/pending; \
	  exit $$rc

# --- the model (model/) ---------------------------------------------------------
# model-test: the model's own tests (an ideal quantiser against theory, the fit and the
# model bench's fitting path, a steady input's code, the noise generator, the published
# fit, the bench's reading of its logs). model-fit: regenerates the published
# model/fit.json from a sign-off run (RUN is its out folder, or several: signoff run
# writes build/signoff/bazring): at each corner the cubic fitted to the model bench's own
# fit points (RUN/spec/model/CORNER/points.csv), as the bench fits them, its residual and
# its error at the held-out inputs; RUN_CMD, the command that made RUN, goes into its
# generated_by line. The model bench fits its own curve in CI and only
# prints how far fit.json is from it (fitjson_dev_pct), so no row reads fit.json.
PYTEST ?= python3 -m pytest
RUN    ?= build/signoff/bazring

model-test:
	$(PYTEST) -q -p no:cacheprovider tests/model

bench-test:
	$(PYTEST) -q -p no:cacheprovider tests/benches

model-fit:
	python3 model/fit.py $(RUN) --out model/fit.json $(if $(RUN_CMD),--command "$(RUN_CMD)")

# --- layout of the ring core and restore (KLayout with the kit's PCells) -----------
KLAYOUT ?= klayout

# always redrawn (2 s), so a patched script in a copied tree never meets a stale GDS
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/ring_core.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/restore.py

# --- tester procedure and the datasheet's records ------------------------------------
tester-test:
	python3 -m pytest -q -p no:cacheprovider tests/tester

# plots: from the folder of one sign-off run (signoff's default folder build/signoff/NAME
# names its own command; for any other folder give RUN_CMD, the command that made it)
RUN      ?= build/signoff/bazring
plots:
	python3 doc/plots.py $(RUN) $(if $(RUN_CMD),--command "$(RUN_CMD)") $(PLOTS_FLAGS)

# vdda-sens: the vdda_sens bench at VDDA 1.08, 1.2 and 1.32 V on each corner's process and
# temperature (extracted ring), gathered into doc/vdda_sens.md
vdda-sens: layout
	$(SIGNOFF) sim signoff/bazring.toml vdda_sens --corner tt,ss_cold,ff_hot \
	  --at vdd=1.08,1.2,1.32 -j 2 --out $(BUILD)/signoff/vdda_sens
	python3 doc/vdda_sens.py $(BUILD)/signoff/vdda_sens

clean:
	rm -rf $(SYNTH_DIR) $(LOGIC_DIR) $(RESET_DIR) $(COSIM_DIR) $(BUILD)/gds $(BUILD)/flow
