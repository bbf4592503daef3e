# Clock synthesiser build, benches and sign-off

PYTHON ?= python3
CONFIG ?= signoff/clockgen.toml
CORNER ?= tt
BLOCKS := bias pfd chargepump loopfilter vforce vco prescaler cml_divider cml_to_cmos tspc_divider outbuf
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
RTL := rtl/clockgen_regs_pkg.sv $(filter-out rtl/clockgen_regs_pkg.sv,$(wildcard rtl/*.sv))

.PHONY: all setup setup-sim netlist layout extract run bench test lint regs sw logic startup signoff plots clean crossings loop-crossing prescaler-range band-check tspc-beyond flow range-half-step

all: netlist layout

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

# Draw the prescaler in Magic, then add the EXTBlock layer that Magic leaves out.
# The script writes the GDS last, so a GDS exists only when every step ran.
layout: build/layout/prescaler.gds

build/layout/prescaler.gds: layout/prescaler.tcl layout/extblock.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "set PYTHON_EXE to a Python with the klayout module"; exit 1; }
	@mkdir -p build/layout
	cd build/layout && rm -f *.mag *.gds && \
	  magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/prescaler.tcl < /dev/null > magic.log 2>&1; \
	  grep "magic drc" magic.log; test -s prescaler.gds || { tail -20 magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# Extracted prescaler, with its parallel fingers merged for the benches
extract: build/extracted/prescaler_merged.spice

build/extracted/prescaler_merged.spice: build/layout/prescaler.gds build/netlist/prescaler.spice layout/extract.tcl layout/merge_fingers.py
	@mkdir -p build/extracted
	cd build/layout && rm -f prescaler_magic.spice && \
	  magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl < /dev/null > extract.log 2>&1; \
	  test -s prescaler_magic.spice || { tail -20 extract.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/layout/prescaler_magic.spice $@ --schematic build/netlist/prescaler.spice

# Run one bench at one corner, for example: make bench BENCH=osc CORNER=slow
bench: netlist extract
	@test -n "$(BENCH)" || { echo "set BENCH"; exit 1; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Fit the model at one corner, lock it from reset under the logic, then run the transistor loop
run: netlist extract
	$(PYTHON) benches/model.py --corner $(CORNER)
	$(PYTHON) benches/model.py --loop --corner $(CORNER) --folder build/runs/loop/$(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

# Check the generated register views and lint the logic
regs:
	$(PYTHON) rtl/regs_gen.py --check

lint: regs
	verilator --lint-only -Wall --top-module clockgen_logic $(RTL)

# Bring-up library for the model and the logic bench
sw:
	@mkdir -p build/sw
	gcc -std=c11 -Wall -Wextra -Werror -O2 -fPIC -shared -o build/sw/libclockgen_bringup.so sw/clockgen_bringup.c

# Logic bench and Icarus reset test, as sign-off runs them
logic: setup-sim
	$(PYTHON) benches/logic.py

# Logic through the stock OpenROAD flow, with slack, routing violations and area
flow:
	$(PYTHON) benches/flow.py

# Joint zero-state start of bias, oscillator and dividers at every corner (outside CI)
startup: netlist extract
	@status=0; for corner in tt slow fast; do \
	  $(PYTHON) benches/startup.py --corner $$corner || status=1; \
	done; exit $$status

# Each block's shortest bench at the crossings, on the extracted prescaler (outside CI)
crossings: netlist extract
	$(PYTHON) benches/crossings.py $(if $(PRESCALER),--prescaler $(PRESCALER)) $(if $(JOBS),--jobs $(JOBS))

# Sweeps beyond the rows, at each corner, whose results the design notes keep (outside CI):
# the prescaler's range walk and the tank swing of every band against the lowest band's,
# every band against the bank's terms that the model fills in, and the TSPC stage past 2 GHz
prescaler-range: netlist extract
	@status=0; for corner in tt slow fast; do \
	  $(PYTHON) benches/prescaler.py --corner $$corner --walk --drive-check \
	    --folder build/checks/prescaler/$$corner || status=1; \
	done; exit $$status

band-check: netlist extract
	@status=0; for corner in tt slow fast; do \
	  $(PYTHON) benches/model.py --corner $$corner --band-check --folder build/checks/bands/$$corner || status=1; \
	done; exit $$status

tspc-beyond: netlist
	@status=0; for corner in tt slow fast; do \
	  $(PYTHON) benches/tspc_divider.py --corner $$corner --beyond --folder build/checks/tspc/$$corner || status=1; \
	done; exit $$status

# The range rows' ends at the oscillator bench's step and at half of it, at each corner in turn (outside CI)
range-half-step: netlist extract
	$(PYTHON) benches/range_half_step.py --folder build/checks/half_step

# The drawn prescaler's sensitivity over mismatch samples at one condition (outside CI). The defaults
# are the point of least margin: ff, 1.14 V, 125 C at 5.5 GHz, searched down from that crossing's
# tank swing (make crossings on commit d298c6a). FREQUENCIES is in GHz and may hold several.
CONDITION ?= ff_hot
FREQUENCIES ?= 5.5
SAMPLES ?= 10
START_MV ?= 671.7

.PHONY: prescaler-mismatch
prescaler-mismatch: netlist extract
	$(PYTHON) benches/prescaler_mismatch.py --condition $(CONDITION) --frequencies $(FREQUENCIES) \
	  --samples $(SAMPLES) --start-mv $(START_MV) $(if $(JOBS),--jobs $(JOBS)) --folder build/checks/prescaler_mismatch

# The drawn prescaler's sensitivity at five points of the row, at every corner and crossing (outside CI)
.PHONY: prescaler-window
prescaler-window: netlist extract
	$(PYTHON) benches/prescaler_window.py $(if $(JOBS),--jobs $(JOBS)) --folder build/checks/prescaler_window

# The loop bench at the fast hot crossing with the review's 196.6 MHz reference (outside CI)
loop-crossing: netlist extract
	$(PYTHON) benches/crossings.py --crossing ff_hot --bench loop --fref 196.6e6 --folder build/crossings/loop

signoff: netlist extract
	signoff run $(CONFIG)

plots: netlist extract
	$(PYTHON) doc/plots/make_plots.py

clean:
	rm -rf build
