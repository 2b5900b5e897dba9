SHELL := /bin/bash
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := ac noise ac_2g4 noise_2g4 band poly_noise noise_split stability mixer_loads supply loop vdd_sweep function twotone bias_op replica_op model
CORNER ?= tt

.PHONY: test unit model-check signoff typical crossings mismatch plot-packages curves linearity layout plots antenna sizing-sweeps sizing-fit sizing clean

# CI ENTRY
test: build/sizing/nfet_params.json layout unit signoff

unit: model-check
	KLAYOUT_PYTHON=$(KLAYOUT_PYTHON) $(PYTHON) -m pytest -q tests

model-check:
	mkdir -p build/model
	iverilog -g2012 -o build/model/lna_tb.vvp model/lna.sv model/lna_tb.sv
	vvp -n build/model/lna_tb.vvp

signoff:
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# LAYOUT
# Every cell is redrawn each time, so a patched layout script never meets a stale GDS.
layout:
	cd layout && $(KLAYOUT_PYTHON) lna.py && $(KLAYOUT_PYTHON) lef.py

plots: layout
	$(KLAYOUT_PYTHON) layout/render.py build/layout/lna.gds doc/lna_layout.png 1400 480

# Kit's antenna rules in Magic, outside CI, on a probe cell that must fail and then on lna
antenna: layout
	$(KLAYOUT_PYTHON) layout/antenna_cells.py build/antenna build/layout/lna.gds
	$(PYTHON) layout/antenna.py

# RESULTS AT ONE CORNER
# Every target that simulates the drawn lna draws it first, so each runs on a fresh clone.
typical: layout
	@set -o pipefail; for bench in $(BENCHES); do \
		signoff sim signoff/lna.toml $$bench --corner $(CORNER) | grep -v '^Not a sign-off' || exit 1; \
	done

# RECORDS OUTSIDE CI
crossings: layout
	bash benches/record.sh crossings

mismatch: layout
	bash benches/record.sh mismatch

# The plots of the records need numpy and matplotlib, kept in build/venv.
plot-packages:
	test -x build/venv/bin/python || $(PYTHON) -m venv build/venv
	build/venv/bin/python -c 'import numpy, matplotlib' 2>/dev/null || build/venv/bin/pip install numpy matplotlib

# Datasheet curves from the extracted lna
curves: layout plot-packages
	bash benches/curves/run.sh
	build/venv/bin/python benches/curves/plot.py

# Model IIP3 and P1dB over input power at each corner, beside the transistors' two-tone figure at tt
linearity: layout plot-packages
	bash benches/model/linearity.sh
	build/venv/bin/python benches/model/linearity.py build/linearity doc/linearity.md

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
