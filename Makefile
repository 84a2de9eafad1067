# Set-up, builds, tests and sign-off of ixcor
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)
FLIGHT := tt_025C_1v80,ss_100C_1v60,ss_n40C_1v60,ff_n40C_1v95,ff_100C_1v95

.PHONY: setup lib test signoff flight clean

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

lib: setup
	$(BIN)/ixcor char --set first --corner-set sample --jobs $(JOBS)

test: lib
	$(BIN)/python -m pytest -q

signoff: lib
	signoff run signoff/sample.toml

flight: setup
	$(BIN)/ixcor char --set first --corners $(FLIGHT) --jobs $(JOBS)
	signoff run signoff/flight.toml > build/flight.signoff.txt; status=$$?; cat build/flight.signoff.txt; exit $$status
	$(BIN)/ixcor corners --report build/signoff/flight/report.json \
	    --reference 'build/signoff/flight/models/reference.*.csv' --out reports/flight.md

clean:
	rm -rf build
