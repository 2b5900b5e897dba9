SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := ac noise poly_noise supply loop vdd_sweep function twotone
CORNER ?= tt

.PHONY: test unit signoff typical crossings mismatch layout sizing-sweeps sizing-fit sizing clean

# CI ENTRY
test: build/sizing/nfet_params.json unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# RESULTS AT ONE CORNER
typical:
	@set -o pipefail; for bench in $(BENCHES); do \
		signoff sim signoff/lna.toml $$bench --corner $(CORNER) | grep -v '^Not a sign-off' || exit 1; \
	done

# RECORDS OUTSIDE CI
crossings:
	bash benches/crossings.sh

mismatch:
	bash benches/mismatch.sh

clean:
	rm -rf build spec

# SIZING
sizing-sweeps:
	$(PYTHON) sizing/fit.py sweep

sizing-fit: sizing-sweeps
	$(PYTHON) sizing/fit.py fit

sizing:
	$(PYTHON) sizing/size.py

# the fit again from fresh sweeps, beside the committed file, for signoff's rebuilt check
build/sizing/nfet_params.json: sizing/fit.py sizing/nfet_sweep.sp
	$(PYTHON) sizing/fit.py sweep
	$(PYTHON) sizing/fit.py fit $@
