PYTHON ?= python3
CORNER ?= tt
RUN ?= /tmp/flashadc_$(CORNER)

.PHONY: check test signoff tone model model-params tables taps taps-drawn netlist layout extracted timestep pretrim crossed pelgrom candidates decision side-instants clean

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

# the top level's taps are sized on the slice that the converter benches simulate (the schematic);
# the drawn slice's own, in the middle of the three corners, on its extraction
taps:
	$(PYTHON) -m flashadc.taps --run-dir /tmp/flashadc_taps --corners tt

extracted build/extracted/slice.spice: build/slice.gds
	signoff extract signoff/slice.toml slice

taps-drawn: build/extracted/slice.spice
	$(PYTHON) -m flashadc.taps --run-dir /tmp/flashadc_taps_drawn --slice build/extracted/slice.spice \
	  --table flashadc/tables/threshold_taps_drawn.csv

netlist cells/adc.spice: flashadc/tables/threshold_taps.csv flashadc/toplevel.py
	$(PYTHON) -m flashadc.toplevel

layout build/slice.gds: layout/slice.py layout/pcells.py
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

decision:
	$(PYTHON) -m flashadc.decision --corner ss_cold --run-dir /tmp/run_decision

side-instants:
	$(PYTHON) -m flashadc.side_instants --corner $(CORNER) --run-dir /tmp/run_side_instants_$(CORNER)

clean:
	rm -rf build
