VENV = .venv
PYTHON = $(VENV)/bin/python
BUILD ?= build
WORKERS ?= $(shell nproc)

# The local environment is made only for the default PYTHON. An interpreter
# given on the command line must bring its own packages.
ifeq ($(PYTHON),$(VENV)/bin/python)
ENVIRONMENT_STAMP = $(VENV)/installed
else
ENVIRONMENT_STAMP =
endif

.PHONY: all build views data report opcheck loopcheck restcheck test signoff clean

all: build

# local environment
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -e ".[test]"
	touch $@

# netlists, layout and LEF, and the sizing report
build: $(ENVIRONMENT_STAMP)
	$(PYTHON) -m schwerpunkt --out $(BUILD)
	$(PYTHON) -m schwerpunkt.sizing --report $(BUILD)/doc/sizing_report.rst

# refresh the committed views after a change to the generator
views: build
	cp $(BUILD)/views/*.spice $(BUILD)/views/*.lef views/

data: $(ENVIRONMENT_STAMP)
	$(PYTHON) -m schwerpunkt.characterise --out data --workers $(WORKERS) --runs $(BUILD)/characterise

report: $(ENVIRONMENT_STAMP)
	$(PYTHON) -m schwerpunkt.sizing --report doc/sizing_report.rst

opcheck: build
	$(PYTHON) -m schwerpunkt.opcheck --netlist $(BUILD)/views/psd_chain.spice --workers $(WORKERS) --runs $(BUILD)/opcheck

loopcheck: build
	$(PYTHON) -m schwerpunkt.loopcheck --sensor $(BUILD)/views/psd.spice --workers $(WORKERS) --runs $(BUILD)/loopcheck

restcheck: build
	$(PYTHON) -m schwerpunkt.restcheck --sensor $(BUILD)/views/psd.spice --workers $(WORKERS) --runs $(BUILD)/restcheck

test: $(ENVIRONMENT_STAMP)
	$(PYTHON) -m pytest -q

# signoff may call the project's Python, so the environment goes first on PATH
signoff: build
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/psd.toml

clean:
	rm -rf $(BUILD)
