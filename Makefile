PYTHON ?= python3
BUILD ?= build

.PHONY: all build views test signoff clean

all: build

build:
	$(PYTHON) -m schwerpunkt --out $(BUILD)

# refresh the committed views after a change to the generator
views: build
	cp $(BUILD)/views/*.spice $(BUILD)/views/*.lef views/

test:
	$(PYTHON) -m pytest -q

signoff: build
	signoff run signoff/psd.toml

clean:
	rm -rf $(BUILD)
