# ----------------------------------------------------------------------------
# Makefile  build, tables and tests of kahconveyamp
# ----------------------------------------------------------------------------

PYTHON   ?= python3
IVERILOG ?= iverilog
CONFIG   := signoff/kahconveyamp.toml

.PHONY: all rtl tables layout test signoff function clean

all: rtl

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

build/tables/summary.md: model/tables.py bench/tables_mos.sp bench/tables_driver.sp signoff/kahconveyamp.limits.toml
	$(PYTHON) model/tables.py --out build/tables

# ----------------------------------------------------------------------------
# Layout, drawn into build/gds
# ----------------------------------------------------------------------------

layout:
	$(PYTHON) layout/core.py --out build/gds

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

function: rtl
	signoff sim $(CONFIG) function --corner tt

test: rtl
	$(PYTHON) -m pytest -q tests
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	signoff run $(CONFIG)

clean:
	rm -rf build
