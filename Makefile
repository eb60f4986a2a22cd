CONFIG := signoff/trswitch.toml
CORNER ?= tt_1v80_27
PYTHON ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)

.PHONY: all venv rtl typical cal test measures-test signoff pending layout extract model datasheet sweeps crossings clean

all: typical

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

venv: $(VENV)/.done

build/rtl/trsw_cal.vvp: rtl/trsw_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

rtl: build/rtl/trsw_cal.vvp

typical: venv rtl
	signoff sim $(CONFIG) switching --corner tt_1v80_27
	signoff sim $(CONFIG) sparam --corner tt_1v80_27
	signoff sim $(CONFIG) compression --corner tt_1v80_27

cal: venv rtl
	signoff sim $(CONFIG) calibration --corner $(CORNER)

measures-test: venv
	$(VENV)/bin/python -m pytest -q tests

signoff: venv rtl
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending

test: measures-test signoff pending
	@$(VENV)/bin/python tools/bench_times.py build/signoff/trswitch/spec

layout extract model datasheet sweeps:
	@echo "make $@: not built yet; it stands in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build

CROSSINGS := ss_1v62_m40_vddh_high ff_1v62_85_low ss_res_low_m40 ff_res_high_85
CROSSING_BENCHES := ls throw sparam bypass oneshot replica

crossings: venv
	@for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSINGS); do \
	        signoff sim tools/crossings.toml $$bench --corner $$corner || true; \
	    done; \
	done
