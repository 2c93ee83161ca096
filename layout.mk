MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout_cells := pixel load cg_amp load_pair

.PHONY: layout layout-png

layout: $(patsubst %,build/layout/%.mag,$(layout_cells))

# one magic run draws every cell
$(patsubst %,build/layout/%.mag,$(layout_cells)) &: layout/core.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/core.tcl) $(abspath build/layout) \
		</dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@# magic exits 0 after an error in its script
	@! grep -B2 -A2 '^Error' build/layout/magic.log
	@grep '^drc ' build/layout/magic.log

PYTHON_EXE ?= python3

layout-png: layout
	$(PYTHON_EXE) doc/layout_plot.py doc/layout_core.png $(patsubst %,build/layout/%.gds,$(layout_cells))
