# InitBalanceDAC build

CONFIG := signoff/initbalancedac.toml
PYTHON ?= python3
IVERILOG ?= iverilog

RTL := rtl/initbalancedac_control.sv
COSIM := benches/control_cosim.sv

.PHONY: all setup rtl test system signoff crossings clean

all: rtl

# Install the Python test runner; the EDA tools come with the machine image
setup:
	@command -v ngspice >/dev/null && command -v $(IVERILOG) >/dev/null && command -v signoff >/dev/null \
	  || { echo "setup: ngspice, iverilog and signoff must be on PATH"; exit 1; }
	@command -v patch >/dev/null || { apt-get update -q && apt-get install -y -q patch; }
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q --no-cache-dir pytest

# Control logic compiled for d_cosim
rtl: build/control.vvp

build/control.vvp: $(RTL) $(COSIM)
	@mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ $(COSIM) $(RTL)

test: setup rtl
	$(PYTHON) -m pytest -v tests

# Whole circuit at the typical corner
system: setup rtl
	signoff sim $(CONFIG) system --corner tt

signoff: setup rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
