# Set-up, builds, tests and sign-off of ixcor
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)
FLIGHT := tt_025C_1v80,ss_100C_1v60,ss_n40C_1v60,ff_n40C_1v95,ff_100C_1v95

.PHONY: setup lib sample test signoff flight clean

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# the mapping set, then the committed counterpart of the sample from the same cache
lib: setup
	$(BIN)/ixcor char --set mapping --corner-set sample --jobs $(JOBS) --lib-dir lib
	$(BIN)/ixcor char --set sample --corner-set sample --jobs $(JOBS) --name ixcor_sample --lib-dir lib/sample

sample: setup
	$(BIN)/ixcor char --set sample --corner-set sample --jobs $(JOBS) --name ixcor_sample

test: sample
	$(BIN)/python -m pytest -q

signoff: sample
	signoff run signoff/sample.toml

flight: setup
	$(BIN)/ixcor char --set mapping --corners $(FLIGHT) --jobs $(JOBS) --out build/flight --cache build/cache
	signoff run signoff/flight.toml > build/flight.signoff.txt; status=$$?; cat build/flight.signoff.txt; exit $$status
	$(BIN)/ixcor corners --report build/signoff/flight/report.json \
	    --reference 'build/signoff/flight/models/reference.*.csv' --out reports/flight.md

clean:
	rm -rf build
