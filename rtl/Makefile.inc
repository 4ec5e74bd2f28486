RTL_MODULES := gv_sync gv_filter gv_sdm gv_window gv_loop
RTL_SOURCES := $(RTL_MODULES:%=rtl/%.sv)
LOGIC_MODULES := gv_sync gv_filter gv_sdm gv_window gv_clock_gate gv_divider_start gv_fcount gv_freq gv_freq_window \
                 gv_gearshift gv_lockdet gv_regs gv_release gv_search gv_seq gv_share gv_watchdog gv_logic
LOGIC_SOURCES := $(LOGIC_MODULES:%=rtl/%.sv)
LOGIC_BUILD := build/logic

.PHONY: rtl-lint rtl-synth rtl-power rtl-test

# LINT
# Each module alone, then the loop deck's logic and the whole logic as tops.
rtl-lint: $(RTL_SOURCES) $(LOGIC_SOURCES)
	for module in $(sort $(RTL_MODULES) $(LOGIC_MODULES)); do \
	  verilator --lint-only -Wall -y rtl rtl/$$module.sv || exit 1; done
	verilator --lint-only -Wall --top-module gv_loop $(RTL_SOURCES)
	verilator --lint-only -Wall --top-module gv_logic $(LOGIC_SOURCES)
	iverilog -g2012 -Wall -s gv_loop -o /dev/null $(RTL_SOURCES)
	iverilog -g2012 -Wall -s gv_logic -o /dev/null $(LOGIC_SOURCES)

# SYNTHESIS TO KIT CELLS
$(LOGIC_BUILD)/gv_loop.v: $(RTL_SOURCES) flow/synth.tcl
	mkdir -p $(LOGIC_BUILD)
	GV_TOP=gv_loop TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth.log -c flow/synth.tcl

$(LOGIC_BUILD)/gv_logic.v: $(LOGIC_SOURCES) flow/synth.tcl
	mkdir -p $(LOGIC_BUILD)
	GV_TOP=gv_logic TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth_logic.log -c flow/synth.tcl

rtl-synth: $(LOGIC_BUILD)/gv_loop.v $(LOGIC_BUILD)/gv_logic.v
	grep -E ' cells$$|Chip area' $(LOGIC_BUILD)/gv_loop_cells.txt $(LOGIC_BUILD)/gv_logic_cells.txt

rtl-power: $(LOGIC_BUILD)/gv_logic.v flow/power.tcl
	sta -no_init -no_splash -exit flow/power.tcl | grep '^logic_power_mw = '

# TESTBENCHES
$(LOGIC_BUILD)/tb_gv_loop.vvp: $(RTL_SOURCES) tests/rtl/tb_gv_loop.sv tests/rtl/check.svh
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -I tests/rtl -o $@ $(RTL_SOURCES) tests/rtl/tb_gv_loop.sv

$(LOGIC_BUILD)/tb_gv_freq.vvp: rtl/gv_freq.sv rtl/gv_freq_window.sv tests/rtl/tb_gv_freq.sv tests/rtl/check.svh
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -I tests/rtl -s tb_gv_freq -o $@ rtl/gv_freq.sv rtl/gv_freq_window.sv tests/rtl/tb_gv_freq.sv

$(LOGIC_BUILD)/tb_gv_logic.vvp: $(LOGIC_SOURCES) tests/rtl/tb_plant.sv tests/rtl/tb_gv_logic.sv tests/rtl/check.svh
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -I tests/rtl -s tb_gv_logic -o $@ $(LOGIC_SOURCES) tests/rtl/tb_plant.sv tests/rtl/tb_gv_logic.sv

$(LOGIC_BUILD)/tb_gv_logic_reset.vvp: $(LOGIC_SOURCES) tests/rtl/tb_gv_logic_reset.sv
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -s tb_gv_logic_reset -o $@ $(LOGIC_SOURCES) tests/rtl/tb_gv_logic_reset.sv

# each testbench ends in $$fatal, so a non-zero exit, on a failed check
rtl-test: $(LOGIC_BUILD)/tb_gv_loop.vvp $(LOGIC_BUILD)/tb_gv_freq.vvp $(LOGIC_BUILD)/tb_gv_logic.vvp $(LOGIC_BUILD)/tb_gv_logic_reset.vvp
	vvp -n $(LOGIC_BUILD)/tb_gv_loop.vvp
	vvp -n $(LOGIC_BUILD)/tb_gv_freq.vvp
	vvp -n $(LOGIC_BUILD)/tb_gv_logic.vvp
	vvp -n $(LOGIC_BUILD)/tb_gv_logic_reset.vvp
