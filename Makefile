# InitBalanceDAC build

CONFIG := signoff/initbalancedac.toml
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
IVERILOG ?= iverilog

RTL := rtl/initbalancedac_control.sv
COSIM := benches/control_cosim.sv

.PHONY: all setup rtl layout test system signoff logic flow model-train plots crossings mismatch-record clean

all: rtl layout

# Install the Python test runner, patch and jq; the EDA tools and the stock flow come with the machine image
setup:
	@command -v ngspice >/dev/null && command -v $(IVERILOG) >/dev/null && command -v signoff >/dev/null \
	  || { echo "setup: ngspice, iverilog and signoff must be on PATH"; exit 1; }
	@command -v patch >/dev/null || { apt-get update -q && apt-get install -y -q patch; }
	@command -v jq >/dev/null || { apt-get update -q && apt-get install -y -q jq; }
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q --no-cache-dir pytest
	@$(KLAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || $(KLAYOUT_PYTHON) -m pip install -q --no-cache-dir klayout

# Control logic compiled for d_cosim
rtl: build/control.vvp

build/control.vvp: $(RTL) $(COSIM)
	@mkdir -p build
	$(IVERILOG) -g2012 -Wall -o $@ $(COSIM) $(RTL)

# Drawn sink array; the GDS and its picture are build products
layout: build/gds/sink_array.gds

build/gds/sink_array.gds: layout/sink_array.py
	$(KLAYOUT_PYTHON) layout/sink_array.py --out build/gds

test: setup rtl
	$(PYTHON) -m pytest -v tests

# Whole circuit at the typical corner, without the mismatch samples
system: setup rtl layout
	signoff sim $(CONFIG) system --corner tt --samples 0

signoff: setup rtl layout
	signoff run $(CONFIG)
	signoff run signoff/sink_array.toml
	signoff run signoff/crossings.toml

# Shortest bench of each block at the corner crossings, outside CI, JOBS at a time (4 by default);
# the log is kept in build/
CROSSINGS := crossings/initbalancedac_crossings.toml
CROSSING_CORNERS := ss_cold_high ff_hot_low ss_passive_low ff_passive_high
CROSSING_BENCHES := sink_step source_step shifter_check cal_sensor_check supply_monitor_check reference_check

crossings: setup rtl layout
	@mkdir -p build/crossings
	@date -u +"crossings run on %Y-%m-%d %H:%M UTC at commit $$(git rev-parse --short HEAD)" > build/crossings.log
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done \
	  | xargs -P $(or $(JOBS),4) -n 2 sh -c 'signoff sim $(CROSSINGS) $$0 --corner $$1 --samples 0 -j 1 --out build/crossings/$$0.$$1 \
	    > build/crossings/$$0.$$1.log 2>&1 || echo "$$0 at $$1 failed" >> build/crossings/$$0.$$1.log'
	@status=0; for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench at $$corner" | tee -a build/crossings.log; \
	  cat build/crossings/$$bench.$$corner.log >> build/crossings.log; \
	  grep -E "^row|rror|failed" build/crossings/$$bench.$$corner.log || true; \
	  ! grep -q "failed$$" build/crossings/$$bench.$$corner.log || status=1; \
	done; done; exit $$status

# Twenty fixed-seed mismatch samples of the array and reference benches at tt, outside CI
# (JOBS=N limits the cores)
# (MISMATCH_BENCHES and MISMATCH_LOG pick some benches and their log)
MISMATCH_BENCHES ?= sink_dc source_dc reference_check
MISMATCH_LOG ?= build/mismatch.log

mismatch-record: setup rtl layout
	@mkdir -p build
	@date -u +"mismatch record run on %Y-%m-%d %H:%M UTC at commit $$(git rev-parse --short HEAD)" > $(MISMATCH_LOG)
	@for bench in $(MISMATCH_BENCHES); do \
	  echo "== $$bench, 20 samples at tt" | tee -a $(MISMATCH_LOG); \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 20 $(if $(JOBS),-j $(JOBS)) --out build/mismatch/$$bench \
	    >> $(MISMATCH_LOG) 2>&1 || echo "$$bench failed" | tee -a $(MISMATCH_LOG); \
	done

# Control logic alone: the self-checking bench and reset test, and the stock flow
logic: setup
	bash scripts/logic_bench.sh

flow:
	bash flow/run_flow.sh

# The model and the control over a 1 ms train of biphasic pulses, with the parameters that the
# model bench fitted at tt in the last sign-off run
MODEL_PARAMS ?= build/signoff/initbalancedac/spec/model/tt/initbalancedac_params.txt

model-train: setup
	@test -f $(MODEL_PARAMS) || { echo "model-train: $(MODEL_PARAMS) is missing; run make signoff first"; exit 1; }
	@mkdir -p build
	$(IVERILOG) -g2012 -o build/model_train.vvp $(RTL) model/initbalancedac_model.sv benches/model_train_tb.sv
	bash -c 'time vvp -n build/model_train.vvp +initbalancedac_params=$(MODEL_PARAMS)'

# Datasheet plots from a sign-off run's outputs (matplotlib is installed on first use)
PLOT_RUN ?= build/signoff/initbalancedac/spec
PLOT_LABEL ?= $(PLOT_RUN)

plots:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q --no-cache-dir matplotlib
	$(PYTHON) scripts/plot_datasheet.py $(PLOT_RUN) doc/plots --label "$(PLOT_LABEL)"

clean:
	rm -rf build
