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

.PHONY: all venv rtl tables layout extract-rc test signoff function clean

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

# Wire resistance around the gain resistors, by hand on a drawn cell
RC_GDS  ?= build/gds/amplifier_core.gds
RC_CELL ?= amplifier_core

extract-rc: venv
	$(PYTHON) layout/extract_rc.py --gds $(RC_GDS) --cell $(RC_CELL)

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

function: rtl venv
	signoff sim $(CONFIG) function --corner tt

test: rtl venv
	$(PYTHON) -m pytest -q tests
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	signoff run $(CONFIG)

clean:
	rm -rf build
