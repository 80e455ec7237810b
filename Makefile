PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup test pytest convert signoff ci clean offset-run crossed-corners mismatch-run trim-check clock-figures plots layout layout-png extract

include rtl/rtl.mk

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

pytest:
	$(PYTHON) -m pytest -q tests

test: pytest rtl-test

# signoff sim exits non-zero while any row of the bench is unmet (agreement waits for the
# model), so the target is judged on the typical row itself
convert: rtl-vvp extract
	mkdir -p build
	scripts/convert_progress.sh build/signoff/convert build/convert.log 60 \
	  signoff sim signoff/nosphase.toml conversion --corner tt --samples 0 --at temp=27 \
	  --out build/signoff/convert; cat build/convert.log
	grep -q "^row convert_typical, met" build/convert.log

# integ1 layout, build/layout/integ1.gds; Magic's output goes to build/layout/magic.log, and its
# tail is printed when the run fails or leaves no GDS
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/integ1.tcl \
	  < /dev/null > build/layout/magic.log 2>&1 && test -s build/layout/integ1.gds \
	  || { tail -n 40 build/layout/magic.log; exit 1; }

# the netlists that signoff simulates, without the overlap that Magic counts through each MIM;
# signoff/nosphase.toml takes the one with parallel fingers merged
# layout/extract.toml names no netlist of its own, since signoff extract checks the one named
extract: layout
	signoff extract layout/extract.toml integ1
	$(PYTHON) -m nosphase.extraction integ1 build/extracted/integ1.spice build/extracted/integ1_corrected.spice --keep-fingers
	$(PYTHON) -m nosphase.extraction integ1 build/extracted/integ1.spice build/extracted/integ1_merged.spice

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/integ1.gds doc/images/integ1_layout.png --width 900

signoff: extract rtl-vvp
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

ci:
	bash .ci/run

clean:
	rm -rf build

# recorded runs, too long for CI
# both records are written even when the first misses its expected move
offset-run: rtl-vvp
	status=0; $(PYTHON) scripts/offset_run.py || status=1; \
	$(PYTHON) scripts/offset_run.py --patch tests/cases/ota1_offset_3sigma.patch \
	  --config scripts/crossed_corners.toml --corner ss_high_hot --temp 125 --expected 0 \
	  --record runs/offset_3sigma_ss_high_hot.txt || status=1; \
	exit $$status

crossed-corners: rtl-vvp
	$(PYTHON) scripts/crossed_corners.py

# 15 transistor conversions and the model bench at three corners, about 150 CPU-minutes
trim-check: rtl-vvp extract
	$(PYTHON) scripts/trim_check.py

# signoff sim exits non-zero on an unmet row; the record is kept either way
mismatch-run: rtl-vvp
	mkdir -p runs
	{ echo "Mismatch at ss, recorded by make mismatch-run on $$(date +%F) from scripts/mismatch.toml."; \
	  echo "What signoff sim printed, unchanged:"; \
	  signoff sim scripts/mismatch.toml loop2 comparator_offset --corner ss --samples 40 \
	    --out build/mismatch -j 4 2>&1; } > runs/mismatch_ss.txt; \
	status=$$?; cat runs/mismatch_ss.txt; exit $$status

# the clock's requirements in the datasheet, from the decoder's bridge
clock-figures:
	mkdir -p runs
	{ echo "Written by make clock-figures (python3 -m nosphase.clock) on $$(date +%F)."; \
	  $(PYTHON) -m nosphase.clock; } > runs/clock_figures.txt
	cat runs/clock_figures.txt

plots:
	$(PYTHON) -m pip install --quiet -r requirements-doc.txt
	$(PYTHON) scripts/plots.py
