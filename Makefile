PDK_ROOT ?= /opt/pdk
# the shell's PDK may name another kit
override PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
CELL_NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

.PHONY: all cells rtl layout plots sweep test signoff crossings seeds convergence startup clean

all: cells rtl layout

test: all
	python3 -m pytest -q tests
	$(MAKE) signoff

# every configuration, whole; an open row is printed, a failed one stops here
signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

cells: $(CELL_NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder; the kit's rc appends
# XSCHEM_USER_LIBRARY_PATH, which finds the project's own symbols
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p build/cells $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/cells xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/cells $<
	@test -s $@
	@! grep -l 'IS MISSING' $@

# the stack's netlist carries the pixel subcircuit
build/cells/pixel_stack.spice: cells/pixel.sch

rtl: build/rtl/calibration.vvp

# the FSM as d_cosim loads it through ivlng
build/rtl/calibration.vvp: rtl/calibration.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

layout: build/layout/dac.gds build/layout/pixel.gds build/layout/pixel_stack.gds

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

# Magic draws the cell from the kit's device generators; it writes the GDS only
build/layout/dac.gds: layout/dac.tcl layout/paint.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dac.tcl > build/layout/dac.log 2>&1 </dev/null
	@if grep -q 'Error' build/layout/dac.log || ! test -s $@; then cat build/layout/dac.log; rm -f $@; exit 1; fi

# one run draws the tile and the stack of eleven tiles
build/layout/pixel.gds build/layout/pixel_stack.gds &: layout/pixel.tcl layout/paint.tcl
	@mkdir -p build/layout
	@rm -f build/layout/pixel.gds build/layout/pixel_stack.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pixel.tcl > build/layout/pixel.log 2>&1 </dev/null
	@if grep -q 'Error' build/layout/pixel.log || ! test -s build/layout/pixel.gds || ! test -s build/layout/pixel_stack.gds; then \
	  cat build/layout/pixel.log; rm -f build/layout/pixel.gds build/layout/pixel_stack.gds; exit 1; fi

# the datasheet's plots, from a signoff run of the column configuration and the excess-bias sweep
PLOT_RUNS ?= build/signoff/column
PLOT_SWEEP ?= build/sweep

plots: build/layout/dac.gds build/layout/pixel.gds build/layout/pixel_stack.gds
	python3 -m pip install -q matplotlib
	@mkdir -p doc/plots
	klayout -zz -r scripts/dac_array_png.py -rd gds=build/layout/dac.gds -rd png=build/layout/dac_array_raw.png
	python3 scripts/dac_array_plot.py build/layout/dac_array_raw.png doc/plots/dac_array.png
	klayout -zz -r scripts/pixel_png.py -rd tile=build/layout/pixel.gds -rd stack=build/layout/pixel_stack.gds -rd out=build/layout
	python3 scripts/pixel_plot.py build/layout doc/plots
	python3 scripts/datasheet_plots.py --runs $(PLOT_RUNS) --sweep $(PLOT_SWEEP) --out doc/plots

# the model testbench between the two excess levels, once outside CI, for the dead-time plot, and the
# rearm testbench there at the typical code of that run, at the corners and at the crossings
sweep: all
	signoff sim signoff/column.toml model --at vex=1.5 -j 3 --out build/sweep
	signoff sim signoff/column.toml rearm --at vex=1.5 --at code=54 -j 3 --out build/sweep_rearm
	signoff sim benches/crossings.toml rearm --at vex=1.5 --at code=54 -j 4 --out build/sweep_rearm_crossings

# the column at typical, vex 1.0 V, with a tenth of CI's reltol and a tenth of its largest step,
# once outside CI; the README keeps the figures beside CI's
convergence: all
	@mkdir -p build/convergence
	sed 's/^\.tran 0\.1n {tstop} 0 0\.4n$$/.tran 0.1n {tstop} 0 0.04n/' benches/column.spice > build/convergence/column_step.spice
	grep -q '^\.tran 0\.1n {tstop} 0 0\.04n$$' build/convergence/column_step.spice
	signoff sim benches/convergence_reltol.toml column --corner typical --at vex=1.0 --samples 0 -j 1 --out build/convergence/reltol
	signoff sim benches/convergence_step.toml column --corner typical --at vex=1.0 --samples 0 -j 1 --out build/convergence/step

clean:
	rm -rf build

# supply, temperature and rppd crossings, once outside CI; the README keeps the figures
crossings: all
	signoff sim benches/crossings.toml column dac comparator_offset rearm -j 4 --out build/crossings

# the column under eight fixed mismatch seeds at typical, both excess levels; the README keeps every sample
seeds: all
	signoff sim benches/seeds.toml column --corner typical -j 8 --out build/seeds

# the column from zero supplies and iref at the three corners, rst_n released 3 us after the ramp,
# once outside CI; the README keeps the figures
startup: all
	signoff sim benches/startup.toml startup -j 6 --out build/startup
