CORNER ?= tt
VENV = build/venv
PYTHON = $(VENV)/bin/python3
SIGNOFF_CONFIG = signoff/gelvane.toml
export TMPDIR ?= /tmp

include rtl/Makefile.inc

.PHONY: all venv rtl power cosim test loop loop-review signoff corners bringup datasheet clean

all: rtl cosim

# PYTHON PACKAGES
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# LOGIC
rtl: rtl-lint rtl-synth

power: $(LOGIC_BUILD)/power.log

$(LOGIC_BUILD)/power.log: $(LOGIC_BUILD)/gv_loop.v flow/power.tcl
	sta -no_init -no_splash -exit flow/power.tcl > $@
	grep '^logic_power_mw = ' $@

cosim: build/logic/gv_loop.vvp

build/logic/gv_loop.vvp: $(RTL_SOURCES) bench/cosim/build.sh
	bash bench/cosim/build.sh

# TESTS
test: venv cosim rtl-test
	$(PYTHON) -m pytest -q tests

# LOOP ON TRANSISTORS
loop: venv cosim power
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER)
	$(PYTHON) bench/loop_plot.py build/signoff/gelvane.sim.loop/spec/loop/$(CORNER) doc/plots/lock_$(CORNER).png

# Finding 10 of the design review: preset error 0 and +/-40 ppm, both signs of start error, run outside CI.
loop-review: venv cosim power
	$(PYTHON) bench/loop_review.py --out doc/loop_review.csv

signoff:
	signoff run $(SIGNOFF_CONFIG)

corners bringup datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
