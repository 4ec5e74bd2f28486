RTL_MODULES := gv_sync gv_filter gv_sdm gv_window gv_loop
RTL_SOURCES := $(RTL_MODULES:%=rtl/%.sv)
LOGIC_BUILD := build/logic

.PHONY: rtl-lint rtl-synth rtl-power rtl-test

rtl-lint: $(RTL_SOURCES)
	for module in $(RTL_MODULES); do verilator --lint-only -Wall -y rtl rtl/$$module.sv || exit 1; done
	verilator --lint-only -Wall --top-module gv_loop $(RTL_SOURCES)
	iverilog -g2012 -Wall -o /dev/null $(RTL_SOURCES)

$(LOGIC_BUILD)/gv_loop.v: $(RTL_SOURCES) flow/synth.tcl
	mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth.log -c flow/synth.tcl

rtl-synth: $(LOGIC_BUILD)/gv_loop.v
	grep -E ' cells$$|Chip area' $(LOGIC_BUILD)/gv_loop_cells.txt

rtl-power: $(LOGIC_BUILD)/gv_loop.v flow/power.tcl
	sta -no_init -no_splash -exit flow/power.tcl | grep '^logic_power_mw = '

$(LOGIC_BUILD)/tb_gv_loop.vvp: $(RTL_SOURCES) tests/rtl/tb_gv_loop.sv
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -Wall -o $@ $(RTL_SOURCES) tests/rtl/tb_gv_loop.sv

rtl-test: $(LOGIC_BUILD)/tb_gv_loop.vvp
	vvp -n $<
