all: rtl

rtl_sources := rtl/column_ctrl.sv rtl/column_ctrl_cosim.sv

.PHONY: rtl logic

# the shipped image waits 1.1 ms for bias_ok; the short one (20 clocks) serves the CI benches,
# whose whole-column run the long wait would double
rtl: build/rtl/column_ctrl.vvp build/rtl/column_ctrl_short_wait.vvp

build/rtl/column_ctrl.vvp: $(rtl_sources)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s column_ctrl_cosim -o $@ $(rtl_sources)

build/rtl/column_ctrl_short_wait.vvp: $(rtl_sources)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s column_ctrl_cosim -P column_ctrl_cosim.BIAS_WAIT_CLOCKS=20 -o $@ $(rtl_sources)

# the logic bench compiles its own sources
logic:
	tclsh benches/logic.tcl
