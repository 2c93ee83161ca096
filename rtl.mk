all: rtl

rtl_sources := rtl/column_ctrl.sv rtl/column_ctrl_cosim.sv

.PHONY: rtl logic

rtl: build/rtl/column_ctrl.vvp

build/rtl/column_ctrl.vvp: $(rtl_sources)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s column_ctrl_cosim -o $@ $(rtl_sources)

# the logic bench compiles its own sources
logic:
	tclsh benches/logic.tcl
