# CAVSEL build: netlists the xschem leaf cells, compiles the controller for ngspice's d_cosim,
# runs the benches and the tests.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCH := $(wildcard xschem/cavsel_*.sch)
NET := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))

.PHONY: all netlist sim test signoff clean
all: netlist rtl

# The main job: the pattern bench (whole macro and controller, 32 accesses) at the typical corner.
sim: netlist rtl
	signoff sim signoff/cavsel.toml pattern --corner tt

# The tests: measurement package known answers, generated inputs, the controller's Icarus bench.
test:
	python3 -m pytest -q tests

# The sign-off, whole: its last line is the verdict (only SIGNOFF PASS is signed off).
signoff: netlist rtl
	signoff run signoff/cavsel.toml

netlist: $(NET)

build/xschem/%.spice: xschem/%.sch | build/xschem
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $< >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

build/xschem:
	mkdir -p $@

clean:
	rm -rf build

# --- rtl (controller) ---
# The controller's self-checking bench and the d_cosim host (ngspice loads build/rtl/cavsel_host.vvp).
RTL_SRC := rtl/cavsel_ctrl.sv
.PHONY: rtl
rtl: build/rtl/tb_ctrl.vvp build/rtl/cavsel_host.vvp

build/rtl/tb_ctrl.vvp: $(RTL_SRC) benches/rtl/tb_ctrl.sv | build/rtl
	iverilog -g2012 -Wall -o $@ $^

build/rtl/cavsel_host.vvp: $(RTL_SRC) benches/rtl/cavsel_host.sv | build/rtl
	iverilog -g2012 -Wall -s cavsel_host -o $@ $^

build/rtl:
	mkdir -p $@
# --- end rtl ---
