PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CORNER ?= tt
RUN ?= build/signoff

schematics := $(wildcard xschem/*.sch)
netlists := $(patsubst xschem/%.sch,build/xschem/%.spice,$(schematics))

.PHONY: all netlist column bench ladder-mismatch test signoff clean crossings column-mismatch column-slow-ramp soa nodeset
.PHONY: symbols plots results calibration-noise column-crossings

all: netlist

include rtl.mk
include flow.mk
include layout.mk

netlist: $(netlists)

# xschem exits 1 with no netlist when HOME has no .xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# the whole column at one corner: power-up, calibration, three reads
column: netlist rtl layout
	signoff sim signoff/column.toml column --corner $(CORNER)

# any bench at one corner: make bench BENCH=noise CORNER=slow_cold
bench: netlist rtl layout
	signoff sim signoff/column.toml $(BENCH) --corner $(CORNER)

# ratio of the ten reference units to the 30 mV step over mismatch samples
ladder-mismatch: netlist
	signoff sim signoff/column.toml ladder_mismatch --corner tt --samples 16

test: netlist rtl
	python3 -m pytest -q tests

signoff: netlist rtl layout
	signoff run signoff/column.toml

clean:
	rm -rf build

# each block's short bench at the crossing corners, recorded in doc/crossings.rst
crossings: netlist rtl layout build/crossings/column.toml
	python3 crossings/run.py build/crossings/column.toml build/crossings doc/crossings.rst

# the whole column at each crossing corner, one run a corner (make -j6 runs them side by side);
# a corner whose run fails does not stop the others, and its log is the record
crossing_corners := ss_cold_high ff_hot_low ss_res_bcs ff_res_wcs tt_hot_low ff_cold_low

column-crossings: $(addprefix column-crossing-,$(crossing_corners))
	@for corner in $(crossing_corners); do tail -n 3 build/column-crossings/$$corner.log; done

build/crossings/column.toml: signoff/column.toml signoff/column.limits.toml crossings/corners.toml crossings/configure.py
	python3 crossings/configure.py . $@

column-crossing-%: netlist rtl layout build/crossings/column.toml
	@mkdir -p build/column-crossings
	-signoff sim build/crossings/column.toml column --corner $* --out build/column-crossings/$* \
		> build/column-crossings/$*.log 2>&1

# the whole column over 8 mismatch samples at tt and at slow_cold, code, gain and read gain of each
column-mismatch: netlist rtl layout
	signoff sim signoff/column.toml column --corner tt --samples 8 --out build/column-mismatch/tt
	signoff sim signoff/column.toml column --corner slow_cold --samples 8 --out build/column-mismatch/slow_cold

# the whole column after a 1 ms ramp of both supplies, with the controller's shipped wait
column-slow-ramp: netlist rtl layout
	signoff sim signoff/column.toml column_slow_ramp --corner tt --out build/column-slow-ramp

# the kit's safe-operating-area warnings over a 10x read cycle at 3.6 V; the power row
# misses at fast_hot (a stretch row), so the run's exit status is not the target's
soa_runs := build/soa/power_fast_hot/spec/power/fast_hot_soa_1.0/run.log

soa: netlist rtl layout
	-signoff sim signoff/column.toml power --corner fast_hot --at soa=1 --out build/soa/power_fast_hot
	python3 -m analysis.soa "Safe operating area at fast_hot" $(soa_runs) > build/soa/soa.rst
	mv build/soa/soa.rst doc/soa.rst

# the mismatch bench's operating-point seed; its nominal run at slow_cold gives the deck,
# and an operating point of that deck the nodes
nodeset_run := build/nodeset/spec/mismatch/slow_cold

nodeset: netlist rtl layout
	signoff sim signoff/column.toml mismatch --corner slow_cold --out build/nodeset
	python3 -m analysis.nodeset deck $(nodeset_run)/run.sp > $(nodeset_run)/op.sp
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(nodeset_run)/.spiceinit
	echo "set num_threads=1" >> $(nodeset_run)/.spiceinit
	cd $(nodeset_run) && PDK=ihp-sg13g2 ngspice -b op.sp > op.log 2>&1
	python3 -m analysis.nodeset write $(nodeset_run)/opall.txt xcolumn. benches/nodeset.spice
	python3 -m analysis.nodeset bare $(nodeset_run)/opall.txt xcolumn. benches/nodeset_core.spice

# symbols of the leaf schematics, pins in the order of their ports
symbols:
	python3 xschem/symbols.py $(schematics)

# the datasheet's curves and results table from a sign-off run: make plots RUN=build/signoff
plots:
	python3 doc/plots.py $(RUN)/column/spec

results:
	python3 doc/results.py $(RUN) doc/results.rst

# calibration in the model over 100 noise seeds and 64 mismatch draws at each corner, for vote
# counts 1, 3, 5 and up until the decision noise holds its budget line by two standard errors;
# doc/calibration.rst. The model bench misses model_gain away from tt, where it is not judged,
# so its status is not the target's; a run that wrote no parameters stops the sweep. The model
# benches take turns under a lock, since each runs two ngspice decks at a time, and the Icarus
# sweeps run side by side under make -j3.
calibration_corners := tt slow_cold fast_hot

calibration-noise: $(addprefix calibration-noise-,$(calibration_corners))
	cat $(foreach corner,$(calibration_corners),build/calibration-noise/$(corner)/runs/results.txt)

calibration-noise-%: netlist rtl layout
	@mkdir -p build/calibration-noise
	-flock build/calibration-noise/model.lock \
		signoff sim -j 1 signoff/column.toml model --corner $* --out build/calibration-noise/$*
	tclsh benches/calibration_noise.tcl $* build/calibration-noise/$*/spec/model/$*/params.txt \
		build/calibration-noise/$*/runs
