# Set-up, builds, tests and sign-off of ixcor
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
JOBS ?= $(shell nproc)
FLIGHT := tt_025C_1v80,ss_100C_1v60,ss_n40C_1v60,ff_n40C_1v95,ff_100C_1v95
LEFT_OUT := configs/left_out.toml

.PHONY: setup extract lib sample test paths signoff flight flight-paths study clean

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# Magic netlists of every mapping cell: the registers, which every run below characterises in place of the kit's,
# and the cells of the extracted path decks
extract: setup
	$(BIN)/ixcor extract --set mapping --out build/extracted

# the mapping set at the sample corners, then the committed counterpart of the sample from the same cache
lib: extract
	$(BIN)/ixcor char --set mapping --corner-set sample --jobs $(JOBS) --lib-dir lib --left-out $(LEFT_OUT)
	$(BIN)/ixcor char --set sample --corner-set sample --jobs $(JOBS) --name ixcor_sample --lib-dir lib/sample \
	    --left-out $(LEFT_OUT)

sample: extract
	$(BIN)/ixcor char --set sample --corner-set sample --jobs $(JOBS) --name ixcor_sample --left-out $(LEFT_OUT)

# the tests run on every core, and the long ngspice runs are collected last (tests/conftest.py), where a
# worker that has run out of tests takes half of those another has left
test: sample
	$(BIN)/python -m pytest -q -n $(JOBS) --dist worksteal

# the datapath's worst setup and hold paths at the sample corners, timed with the committed libraries and
# rebuilt as reduced decks, the first two of each kind at each corner as full-netlist decks, and every one as two
# decks of extracted cells for the shipped Liberty's evidence; the gate, the evidence decks and the SDF round trip
# decide make's status
PATH_FULL ?= 2
paths: extract
	$(BIN)/ixcor path --jobs $(JOBS) --out build/paths --full $(PATH_FULL)

signoff: sample
	signoff run signoff/sample.toml

# The candidates hold every cell, and their errors against the kit's tables write $(LEFT_OUT) again. The
# libraries are then written without those cells into build/flight/written/, from the same cache, and judged
# whole. The registers from the kit's plain netlists go beside the extracted ones in the report.
flight: extract
	$(BIN)/ixcor char --set mapping --corners $(FLIGHT) --jobs $(JOBS) --out build/flight --cache build/cache \
	    --left-out $(LEFT_OUT) --candidates build/flight/candidates
	# the candidates hold the cells that miss, so their verdict may be FAIL; ixcor corners reads their report.json
	signoff run signoff/candidates.toml --only reference > build/candidates.signoff.txt; \
	    cat build/candidates.signoff.txt
	$(BIN)/ixcor corners --report build/signoff/candidates/report.json --signoff signoff/candidates.toml \
	    --reference 'build/signoff/candidates/models/reference.*.csv' --out build/flight/candidates.md \
	    --left-out $(LEFT_OUT)
	# every run of this pass comes from the cache, so build/flight/measure keeps the CPU figures of the first
	$(BIN)/ixcor char --set mapping --corners $(FLIGHT) --jobs $(JOBS) --out build/flight/written \
	    --cache build/cache --left-out $(LEFT_OUT)
	# the verdict decides make's status once the report is written
	signoff run signoff/flight.toml > build/flight.signoff.txt; echo $$? > build/flight.status; \
	    cat build/flight.signoff.txt
	$(BIN)/ixcor char --cells dfxtp_1,dfrtp_2 --extracted '' --corners $(FLIGHT) --jobs $(JOBS) --out build/flight/plain \
	    --cache build/cache
	signoff run signoff/registers_plain.toml --only reference > build/registers_plain.signoff.txt; \
	    cat build/registers_plain.signoff.txt
	$(BIN)/ixcor corners --report build/signoff/candidates/report.json --signoff signoff/candidates.toml \
	    --reference 'build/signoff/candidates/models/reference.*.csv' --written build/signoff/flight/report.json \
	    --plain build/signoff/registers_plain/report.json --out reports/flight.md
	$(BIN)/ixcor cpu --measure build/flight/measure --out reports/cpu.flight.md
	$(BIN)/ixcor cpu --measure build/flight/measure --corner-set sample --out reports/cpu.sample.md
	$(MAKE) flight-paths JOBS=$(JOBS); echo $$? > build/flight.paths.status
	[ "$$(cat build/flight.paths.status)" -eq 0 ] && exit $$(cat build/flight.status)

# the path step of the flight run: ixcor's gate at the sample corners with every correlated path as a full-netlist
# deck too, and the shipped Liberty's evidence at every flight corner on that corner's own worst paths
flight-paths: extract
	$(BIN)/ixcor path --jobs $(JOBS) --out build/flight/paths --full all --shipped-corners $(FLIGHT)

# where the extracted registers' distance from the kit's tables comes from, at the hot-slow and cold-fast corners
STUDY_CORNERS := ss_100C_1v60,ff_n40C_1v95
STUDY := plain c rc without_mode ngspice_models sf fs
STUDY_JOBS ?= 2
STUDY_plain := --extracted ''
STUDY_c :=
STUDY_rc := --netlists build/study/extracted_rc
STUDY_without_mode := --init configs/init_without_mode.spinit
STUDY_ngspice_models := --models $(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice
STUDY_sf := --section sf
STUDY_fs := --section fs
# dfrtp_2 at ff_n40C_1v95 needs gmin stepping at its DC start with the older models, so that variant holds dfxtp_1
STUDY_CELLS := dfxtp_1,dfrtp_2
STUDY_CELLS_ngspice_models := dfxtp_1

study: $(STUDY:%=build/study/%.done)
	for variant in $(STUDY); do signoff run signoff/study/$$variant.toml --only reference \
	    > build/study/$$variant.signoff.txt; tail -n 1 build/study/$$variant.signoff.txt; done
	$(BIN)/ixcor study --out reports/extraction.md $(foreach variant,$(STUDY),build/signoff/study-$(variant)/report.json)

# extract is order-only, so a finished variant is not run again; Magic's resistance extraction writes some
# capacitors with another last digit on each run, so its netlists are made once
build/study/rc.done: build/study/extracted_rc.done
build/study/extracted_rc.done: | extract
	$(BIN)/ixcor extract --out build/study/extracted_rc --resistance
	touch $@

build/study/%.done: | extract
	$(BIN)/ixcor char --cells $(or $(STUDY_CELLS_$*),$(STUDY_CELLS)) --corners $(STUDY_CORNERS) --jobs $(STUDY_JOBS) \
	    --out build/study/$* \
	    --cache build/study/$*/cache $(STUDY_$*)
	touch $@

clean:
	rm -rf build
