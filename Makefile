# Clock synthesiser build, benches and sign-off

PYTHON ?= python3
CONFIG ?= signoff/clockgen.toml
CORNER ?= tt
BLOCKS := bias pfd chargepump loopfilter vforce vco prescaler cml_divider cml_to_cmos tspc_divider outbuf
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)

.PHONY: all netlist bench test signoff plots clean

all: netlist

# Netlist each leaf schematic to one subcircuit
netlist: $(NETLISTS)

build/netlist/%.spice: design/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Run one bench at one corner, for example: make bench BENCH=osc CORNER=slow
bench: netlist
	@test -n "$(BENCH)" || { echo "set BENCH"; exit 1; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

plots: netlist
	$(PYTHON) doc/plots/make_plots.py

clean:
	rm -rf build
