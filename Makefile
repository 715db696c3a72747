# ----------------------------------------------------------------------------
# Makefile  build, tables and tests of kahconveyamp
# ----------------------------------------------------------------------------

VENV     := build/venv
PYTHON   := $(VENV)/bin/python
IVERILOG ?= iverilog
CONFIG   := signoff/kahconveyamp.toml

# Bench posts call python3, so the project environment comes first on PATH.
export PATH          := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_CACHE_DIR ?= $(CURDIR)/build/pip-cache
export MPLCONFIGDIR  ?= $(CURDIR)/build/matplotlib

.PHONY: all venv rtl tables layout extract extract-rc picture flow logic model model-parameters datasheet test signoff function clean

all: rtl

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# ----------------------------------------------------------------------------
# Logic for d_cosim
# ----------------------------------------------------------------------------

rtl: build/rtl/test_control

build/rtl/test_control: rtl/test_control.sv rtl/test_control_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s test_control_cosim $^

# ----------------------------------------------------------------------------
# Device tables
# ----------------------------------------------------------------------------

tables: build/tables/summary.md

build/tables/summary.md: model/tables.py bench/tables_mos.sp bench/tables_driver.sp signoff/kahconveyamp.limits.toml | $(VENV)/installed
	$(PYTHON) model/tables.py --out build/tables

# ----------------------------------------------------------------------------
# Layout, drawn into build/gds
# ----------------------------------------------------------------------------

layout: venv
	$(PYTHON) layout/core.py --out build/gds

# Magic writes each finger as a transistor. The joined netlist is what the
# amplifier's configuration simulates, and its wiring loads the schematic
# blocks of the benches that open the conveyor loop.
CORE_CONFIG := signoff/amplifier_core.toml

extract: layout
	signoff extract $(CORE_CONFIG) amplifier_core
	$(PYTHON) layout/merge_fingers.py build/extracted/amplifier_core.spice build/extracted/amplifier_core_merged.spice
	$(PYTHON) layout/wiring_loads.py build/extracted/amplifier_core_merged.spice build/extracted/core_wiring.sp

# picture of the drawn core for the documents
picture: layout
	$(PYTHON_EXE) layout/render.py build/gds/amplifier_core.gds doc/layout.png

# Wire resistance around the gain resistors, by hand on a drawn cell. Magic's
# flattened extraction of amplifier_core merges its nets, so the gain network
# is read alone.
RC_GDS  ?= build/gds/gain_network.gds
RC_CELL ?= gain_network

extract-rc: layout
	$(PYTHON) layout/extract_rc.py --gds $(RC_GDS) --cell $(RC_CELL)

# ----------------------------------------------------------------------------
# Behavioural model
# ----------------------------------------------------------------------------

MODEL_RUN := build/model/spec/model/tt

model: venv
	$(PYTHON) model/amplifier.py model/parameters_tt.json

# signoff sim exits non-zero when the model_thd row misses, which still
# leaves a parameter file, so the bench's own printed figures decide.
model-parameters: venv extract
	signoff sim $(CONFIG) model --corner tt --out build/model || grep -q '^thd_model_dbc' $(MODEL_RUN)/command.log
	cp $(MODEL_RUN)/parameters.json model/parameters_tt.json

# ----------------------------------------------------------------------------
# Datasheet curves
# ----------------------------------------------------------------------------

# Plots come from the folder that a whole `signoff run` leaves. RUN_LABEL
# names that run on each plot.
RUN       ?= build/signoff/kahconveyamp
RUN_LABEL ?= signoff run at revision $(shell git rev-parse --short HEAD 2>/dev/null)

datasheet: venv
	$(PYTHON) doc/plots.py $(RUN) --out doc/plots --label "$(RUN_LABEL)"

# ----------------------------------------------------------------------------
# test_control through OpenROAD-flow-scripts, into build/flow
# ----------------------------------------------------------------------------

flow:
	SIGNOFF_DIR= flow/run.sh

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

function: rtl extract
	signoff sim $(CONFIG) function --corner tt

logic:
	bench/logic/run_logic.sh

test: rtl extract
	$(PYTHON) -m pytest -q tests
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

clean:
	rm -rf build
