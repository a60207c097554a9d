PDK_ROOT ?= /opt/pdk
# the shell's PDK may name another kit
override PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard cells/*.sch)
CELL_NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

.PHONY: all cells rtl test signoff clean

all: cells rtl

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

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/cells $<
	@test -s $@
	@! grep -l 'IS MISSING' $@

rtl: build/rtl/calibration.vvp

# the FSM as d_cosim loads it through ivlng
build/rtl/calibration.vvp: rtl/calibration.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

clean:
	rm -rf build
