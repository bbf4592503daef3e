# Clock synthesiser build, benches and sign-off

PYTHON ?= python3
CONFIG ?= signoff/clockgen.toml
CORNER ?= tt
BLOCKS := bias pfd chargepump loopfilter vforce vco prescaler cml_divider cml_to_cmos tspc_divider outbuf
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
RTL := rtl/clockgen_regs_pkg.sv $(filter-out rtl/clockgen_regs_pkg.sv,$(wildcard rtl/*.sv))

.PHONY: all setup setup-sim netlist run bench test lint regs logic startup signoff plots clean

all: netlist

# Install the Python packages and check the tools
setup:
	@$(PYTHON) tools/check_setup.py test

setup-sim:
	@$(PYTHON) tools/check_setup.py sim

# Netlist each leaf schematic to one subcircuit
netlist: $(NETLISTS)

build/netlist/%.spice: design/%.sch | setup-sim
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Run one bench at one corner, for example: make bench BENCH=osc CORNER=slow
bench: netlist
	@test -n "$(BENCH)" || { echo "set BENCH"; exit 1; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Fit the model at one corner, lock it from reset under the logic, then run the transistor loop
run: netlist
	$(PYTHON) benches/model.py --corner $(CORNER)
	$(PYTHON) benches/model.py --loop --corner $(CORNER) --folder build/runs/loop/$(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

# Check the generated register views and lint the logic
regs:
	$(PYTHON) rtl/regs_gen.py --check

lint: regs
	verilator --lint-only -Wall --top-module clockgen_logic $(RTL)

# Logic bench and Icarus reset test, as sign-off runs them
logic: setup-sim
	$(PYTHON) benches/logic.py

# Joint zero-state start of bias, oscillator and dividers at every corner (outside CI)
startup: netlist
	@status=0; for corner in tt slow fast; do \
	  $(PYTHON) benches/startup.py --corner $$corner || status=1; \
	done; exit $$status

signoff: netlist
	signoff run $(CONFIG)

plots: netlist
	$(PYTHON) doc/plots/make_plots.py

clean:
	rm -rf build
