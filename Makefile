CORNER ?= tt
VENV = build/venv
PYTHON = $(VENV)/bin/python3
SIGNOFF_CONFIG = signoff/gelvane.toml
export TMPDIR ?= /tmp

include rtl/Makefile.inc

.PHONY: all venv rtl power cosim test loop loop-review kick signoff signoff-jobs spice-pool bands corners bringup datasheet clean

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

$(LOGIC_BUILD)/power.log: $(LOGIC_BUILD)/gv_logic.v flow/power.tcl
	sta -no_init -no_splash -exit flow/power.tcl > $@.tmp
	grep '^logic_power_mw = ' $@.tmp
	mv $@.tmp $@

cosim: build/logic/gv_loop.vvp

build/logic/gv_loop.vvp: $(RTL_SOURCES) bench/cosim/build.sh
	bash bench/cosim/build.sh

# TESTS
test: venv cosim rtl-test power
	$(PYTHON) -m pytest -q tests

# LOOP ON TRANSISTORS
loop: venv cosim power
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER)
	$(PYTHON) bench/loop_plot.py build/signoff/gelvane.sim.loop/spec/loop/$(CORNER) doc/plots/lock_$(CORNER).png

# Finding 10 of the design review: preset error 0 and +/-40 ppm, both signs of start error, run outside CI.
loop-review: venv cosim power
	$(PYTHON) bench/loop_review.py --out doc/loop_review.csv

# Phase kick of the proportional unit at each change of q, by hand outside CI (KICK_CORNERS=, KICK_BANDS= for fewer)
KICK_CORNERS ?= tt,ss_hot,ff_cold
KICK_BANDS ?= 64,128,255
KICK_JOBS ?= 8
kick: venv
	$(PYTHON) bench/prop_kick.py --corners $(KICK_CORNERS) --bands $(KICK_BANDS) --out build/kick -j $(KICK_JOBS)

# SHARED CORES: signoff's jobs take three quarters of the cores, and the benches' further ngspice runs at once wait
# for the rest as tokens of build/spice_pool (gelvane/spice.py), so that no more ngspice run at once than there are cores
CORES := $(shell nproc)
SIGNOFF_JOBS := $(shell c=$(CORES); j=$$((c * 3 / 4)); [ $$j -ge 1 ] || j=1; echo $$j)
SPICE_POOL = $(abspath build/spice_pool)

signoff-jobs:
	@echo $(SIGNOFF_JOBS)

spice-pool:
	rm -rf $(SPICE_POOL) && mkdir -p $(SPICE_POOL)
	for i in $$(seq 1 $$(($(CORES) - $(SIGNOFF_JOBS)))); do touch $(SPICE_POOL)/token$$i; done

signoff: spice-pool
	GELVANE_SPICE_POOL=$(SPICE_POOL) signoff run -j $(SIGNOFF_JOBS) $(SIGNOFF_CONFIG)

# BAND SWEEP outside CI, with the loop sweep: every band stepped up and down at both DAC ends at each corner (the
# rows from that sweep), and the largest difference of the structure's table, which CI's band bench prints, from it
BAND_JOBS ?= 2
bands: venv
	mkdir -p build/bands
	for corner in $$(echo $(CORNERS) | tr , ' '); do \
	  BAND_WORKERS=$(BAND_JOBS) $(PYTHON) bench/band.py --hand $$corner --full --folder build/bands/$$corner \
	    > build/bands/$$corner.log || echo "band sweep failed: exit $$?" >> build/bands/$$corner.log; \
	done
	{ echo "# Band sweep against the structure's table: corners $(CORNERS) (schematic)"; echo; \
	  echo "Figures of \`bench/band.py --full\` at each corner: the rows from the sweep, sweep_* the largest"; \
	  echo "difference of the structure's table from the sweep (as a share of the local band step, in MHz, the band)."; \
	  for corner in $$(echo $(CORNERS) | tr , ' '); do \
	    echo; echo "## $$corner"; echo; echo '```'; \
	    grep -E '^(low_mhz|high_mhz|overlap_|reversals|residue_max|sweep_|structure_|cpu_s|wall_s|band sweep failed)' \
	      build/bands/$$corner.log; echo '```'; \
	  done; } > doc/bands.md

# LOOP SWEEP outside CI: the transistor loop at each N and corner, about 35 min of a core each. Each run appends
# its figures, or why it failed, to doc/corners.csv; signoff's tables of the rows go to doc/corners.md.
# A crossing runs as the corner it shares process and passives with, at its own supply and temperature
# (signoff sim --at), in a sweep of its own. One case: make corners CORNERS=tt RATIOS=8 CROSSINGS=
CORNERS ?= tt,ss_hot,ff_cold
CROSSINGS ?= ss_cold
RATIOS ?= 8,10,12
CORNER_JOBS ?= 3
CROSSING_ss_cold = --corner ss_hot --at temp=-40
CROSSING_ff_hot_low = --corner ff_cold --at vdd=1.14 --at temp=125
comma := ,
crossings = $(subst $(comma), ,$(CROSSINGS))
loop_sweep = PATH=$(abspath $(VENV))/bin:$$PATH LOOP_JOBS=1 LOOP_RECORD=$(abspath doc/corners.csv) \
  signoff sim $(SIGNOFF_CONFIG) loop --at n=$(RATIOS) -j $(CORNER_JOBS)
corners: venv cosim power bands
	$(foreach c,$(crossings),$(if $(CROSSING_$(c)),,$(error crossing $(c): no corner of signoff/gelvane.toml has its process and passives)))
	$(if $(CORNERS),$(loop_sweep) --corner $(CORNERS) --out build/corners | tee build/corners.log)
	$(foreach c,$(crossings),$(loop_sweep) $(CROSSING_$(c)) --out build/corners_$(c) | tee build/corners_$(c).log;)
	{ echo "# Loop sweep: N $(RATIOS) at corners $(CORNERS) and crossings $(CROSSINGS) (schematic)"; echo; \
	  echo "Rows as signoff judged them; each run's figures in doc/corners.csv (a crossing under its corner's name,"; \
	  echo "with its vdd and temp)."; \
	  $(if $(CORNERS),echo; echo "## $(CORNERS)"; echo; cat build/corners/spec/table.md;) \
	  $(foreach c,$(crossings),echo; echo "## $(c): $(CROSSING_$(c))"; echo; cat build/corners_$(c)/spec/table.md;) \
	} > doc/corners.md

bringup datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
