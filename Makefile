# Juniper-quad: netlists, benches, sign-off and tests.
#   make            the main bench at tt (prints its figures)
#   make test       the project's tests
#   make netlist    xschem leaf cells -> build/xschem/<cell>.spice
#   make sim BENCH=sweep [CORNER=tt]   one bench at one corner
#   make signoff    signoff run on every configuration in signoff/
#   make integ-check  the whole-circuit benches' integration against a finer reference (not in CI;
#                   writes doc/integration.rst)
#   make psrr-split the supply tone's AM and FM split by block (a diagnostic, not in CI)
#   make crossings  each block bench at the crossings of the ranges (not in CI; doc/crossings.rst)

SHELL  := /bin/bash
# a recipe that fails leaves no target behind (a half-written netlist never counts as built)
.DELETE_ON_ERROR:
PDK    ?= ihp-sg13g2
export PDK
CELLS  := $(basename $(notdir $(wildcard xschem/jq_*.sch)))
NETS   := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
CORNER ?= tt
BENCH  ?= main

.PHONY: all main netlist rtl sim signoff test clean integ-check psrr-split crossings
all: main

netlist: $(NETS)

# the logic, compiled for d_cosim (whole-circuit decks) and its sequence bench
rtl: build/rtl/jq_ctrl
build/rtl/jq_ctrl: rtl/jq_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<
build/rtl/jq_ctrl_seq_tb: rtl/jq_ctrl.sv tb/jq_ctrl_seq_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@[ -n "$$PDK_ROOT" ] && [ -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/xschem" ] || { echo "PDK_ROOT must point at the IHP kit (PDK_ROOT/ihp-sg13g2)" >&2; exit 1; }
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

main: netlist rtl
	signoff sim signoff/juniper_quad.toml main --corner tt

sim: netlist rtl
	signoff sim signoff/juniper_quad.toml $(BENCH) --corner $(CORNER)

# every configuration in signoff/ but the locked limits it includes
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: netlist rtl
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

integ-check: netlist rtl
	python3 benches/integ_check.py $(BENCHES)

psrr-split: netlist rtl
	signoff sim benches/diag.toml psrr_split --corner $(CORNER)

crossings: netlist rtl
	python3 benches/crossings.py $(BENCHES)

# the tests need no kit and no simulator: measurement code, bench scripts' worst-picks, the logic
test: build/rtl/jq_ctrl_seq_tb
	python3 -m unittest discover -s tests -p 'test_*.py' -v
	vvp -n build/rtl/jq_ctrl_seq_tb

clean:
	rm -rf build
