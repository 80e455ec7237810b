PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup test pytest convert signoff ci clean

-include rtl/rtl.mk

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

pytest:
	$(PYTHON) -m pytest -q tests

test: pytest rtl-test

convert: rtl-vvp
	signoff sim signoff/nosphase.toml conversion --corner tt

signoff: rtl-vvp
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

ci:
	bash .ci/run

clean:
	rm -rf build
