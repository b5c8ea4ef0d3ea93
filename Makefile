PYTHON ?= python3
CORNER ?= tt
RUN ?= /tmp/flashadc_$(CORNER)

.PHONY: check test signoff tone model model-params tables taps netlist layout timestep pretrim crossed pelgrom candidates clean

# TESTS AND SIGN-OFF
check:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	status=0; signoff run signoff/adc.toml || status=$$?; signoff run signoff/slice.toml || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	signoff run signoff/adc.toml
	signoff run signoff/slice.toml

# MAIN JOB
tone: cells/adc.spice
	CORNER=$(CORNER) $(PYTHON) -m flashadc.run tone --run-dir $(RUN)

model:
	CORNER=$(CORNER) $(PYTHON) -m flashadc.model sndr --run-dir $(RUN)_model

# CALIBRATION LOGIC
.PHONY: calibration
calibration:
	$(PYTHON) -m flashadc.calibration --run-dir /tmp/run_calibration

.PHONY: flow
flow:
	$(PYTHON) flow/flow.py

# GENERATED DESIGN DATA
model-params:
	$(PYTHON) -m flashadc.model params --run-dir /tmp/flashadc_model

tables:
	$(PYTHON) -m flashadc.sizing --run-dir /tmp/run_tables

taps:
	$(PYTHON) -m flashadc.taps --run-dir /tmp/flashadc_taps

netlist cells/adc.spice: flashadc/tables/threshold_taps.csv flashadc/toplevel.py
	$(PYTHON) -m flashadc.toplevel

layout:
	$(PYTHON) layout/slice.py

# RECORDED SWEEPS
timestep:
	$(PYTHON) -m flashadc.timestep --run-dir /tmp/run_timestep

pretrim:
	signoff sim signoff/adc.toml trim --corner tt,ss_cold,ff_hot --samples 0

crossed:
	$(PYTHON) -m flashadc.crossed --run-dir /tmp/run_crossed

pelgrom:
	$(PYTHON) -m flashadc.pelgrom --corner $(CORNER) --run-dir /tmp/run_pelgrom

candidates:
	$(PYTHON) -m flashadc.candidates --corner $(CORNER) $(if $(CELLS),--cells $(CELLS) --label $(notdir $(CELLS)))

clean:
	rm -rf build
