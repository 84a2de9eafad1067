# Set-up, builds, tests and sign-off of ixcor
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)
FLIGHT := tt_025C_1v80,ss_100C_1v60,ss_n40C_1v60,ff_n40C_1v95,ff_100C_1v95
LEFT_OUT := configs/left_out.toml

.PHONY: setup lib sample test signoff flight clean

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# the mapping set, then the committed counterpart of the sample from the same cache
lib: setup
	$(BIN)/ixcor char --set mapping --corner-set sample --jobs $(JOBS) --lib-dir lib --left-out $(LEFT_OUT)
	$(BIN)/ixcor char --set sample --corner-set sample --jobs $(JOBS) --name ixcor_sample --lib-dir lib/sample \
	    --left-out $(LEFT_OUT)

sample: setup
	$(BIN)/ixcor char --set sample --corner-set sample --jobs $(JOBS) --name ixcor_sample --left-out $(LEFT_OUT)

test: sample
	$(BIN)/python -m pytest -q

signoff: sample
	signoff run signoff/sample.toml

# the written libraries leave out the cells of $(LEFT_OUT), and the candidates hold every cell, whose
# errors against the kit's tables write $(LEFT_OUT) again
flight: setup
	$(BIN)/ixcor char --set mapping --corners $(FLIGHT) --jobs $(JOBS) --out build/flight --cache build/cache \
	    --left-out $(LEFT_OUT) --candidates build/flight/candidates
	signoff run signoff/flight.toml > build/flight.signoff.txt; status=$$?; cat build/flight.signoff.txt; exit $$status
	signoff run signoff/candidates.toml --only reference > build/candidates.signoff.txt; status=$$?; \
	    cat build/candidates.signoff.txt; exit $$status
	$(BIN)/ixcor corners --report build/signoff/candidates/report.json \
	    --reference 'build/signoff/candidates/models/reference.*.csv' --written build/signoff/flight/report.json \
	    --out reports/flight.md --left-out $(LEFT_OUT)

clean:
	rm -rf build
