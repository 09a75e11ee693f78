PYTHON ?= python3
BUILD ?= build
WORKERS ?= $(shell nproc)

.PHONY: all build views data report opcheck test signoff clean

all: build

# netlists, layout and LEF, and the sizing report
build:
	$(PYTHON) -m schwerpunkt --out $(BUILD)
	$(PYTHON) -m schwerpunkt.sizing --report $(BUILD)/doc/sizing_report.rst

# refresh the committed views after a change to the generator
views: build
	cp $(BUILD)/views/*.spice $(BUILD)/views/*.lef views/

data:
	$(PYTHON) -m schwerpunkt.characterise --out data --workers $(WORKERS)

report:
	$(PYTHON) -m schwerpunkt.sizing --report doc/sizing_report.rst

opcheck: build
	$(PYTHON) -m schwerpunkt.opcheck --netlist $(BUILD)/views/psd_chain.spice --workers $(WORKERS)

test:
	$(PYTHON) -m pytest -q

signoff: build
	signoff run signoff/psd.toml

clean:
	rm -rf $(BUILD)
