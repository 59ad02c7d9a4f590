SHELL := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it names the folder that holds the kit sky130A)
endif
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCH := $(wildcard xschem/cavsel_*.sch)
NET := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))

.PHONY: all netlist layout sim test signoff walltime clean
all: netlist rtl layout

# The main job: the pattern bench (whole macro and controller, 32 accesses) at the typical corner.
sim: netlist rtl layout
	signoff sim signoff/cavsel.toml pattern --corner tt

# The tests: measurement package known answers, generated inputs, the controller's Icarus bench.
test:
	python3 -m pytest -q tests

# The wall time of the access bench at tt (reset, then three 100 ns accesses: 480 ns simulated),
# with the time per simulated 100 ns. One run, one ngspice thread.
walltime: netlist rtl layout
	@t0=$$(date +%s.%N); signoff sim -j 1 signoff/cavsel.toml access --corner tt >/dev/null; \
	t1=$$(date +%s.%N); \
	python3 -c "import sys; w=float(sys.argv[2])-float(sys.argv[1]); print(f'access bench at tt: {w:.1f} s wall for 480 ns simulated, {w/4.8:.1f} s per 100 ns access')" $$t0 $$t1

# Each block's shortest bench at the crossings beyond the sign-off corners (outside CI; results in
# doc/crossings.md).
.PHONY: crossings
crossings: netlist rtl layout
	benches/crossings.sh

# The sign-off, whole: its last line is the verdict (only SIGNOFF PASS is signed off).
signoff: netlist rtl layout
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

# --- controller: logic bench around the model, and the stock flow ---
# The controller driving the real-number model in Icarus (figures: failures, checks, reset_unknowns).
.PHONY: logic flow
logic:
	SIGNOFF_DIR=build/logic bash benches/logic.sh

# The controller through the stock OpenROAD flow (sky130hd): violations, slack at the slow and fast
# corners with a 5% derate, and the review's DR-2 test on the routed netlist. Run folder: build/flow.
flow:
	SIGNOFF_DIR=build/flow bash flow/run.sh
# --- end controller ---

# --- model: parameters at every corner, datasheet curves, sweeps outside CI ---
# The model bench at every corner (about 3 CPU-minutes a corner); its run folders are kept in
# build/model_params/model/CORNER (parameters, header, netlist) for the targets below.
.PHONY: model-params datasheet dr14 sweeps
model-params: netlist rtl layout
	signoff sim signoff/cavsel.toml model || echo "model-params: rows missed (see signoff/pending); the parameters are kept"
	@for c in tt ss ff sf fs; do test -s build/signoff/cavsel.sim.model/spec/model/$$c/model.params \
	  || { echo "model-params: the model bench wrote no parameters at $$c"; exit 1; }; done
	rm -rf build/model_params && mkdir -p build/model_params
	cp -r build/signoff/cavsel.sim.model/spec/model build/model_params/model

# The datasheet's model curves (doc/img/model_*.png, doc/model_curves.csv) from the model alone.
datasheet:
	python3 doc/datasheet.py

# DR-14: the transistor standby bench at tt at -40, 27, 85 C against the model's leakage curve.
dr14: netlist rtl layout
	python3 doc/sweeps.py leakage

# The model against transistors at other supplies and at 1 MHz (doc/sweeps/*.md).
sweeps: netlist rtl layout dr14
	python3 doc/sweeps.py supply
	python3 doc/sweeps.py rate
# --- end model ---

# --- layout (drawn cells) ---
# Each drawn cell is one Magic Tcl script, run in batch from build/mag (where it saves its .mag, so a
# parent script can load its subcells) and writing build/gds/CELL.gds. A parent's rule lists its
# subcells' GDS as prerequisites.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := $(wildcard layout/cavsel_*.tcl)
GDS := $(patsubst layout/%.tcl,build/gds/%.gds,$(LAYOUT))
layout: $(GDS)

build/gds/%.gds: layout/%.tcl | build/gds build/mag
	cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; tail -20 build/mag/$*.log; exit 1; }

# the slice places the sense block, which its script loads from build/mag
build/gds/cavsel_colslice.gds: build/gds/cavsel_sense.gds
# the array places the cell and takes the height of its gap from the slice; the core places both
build/gds/cavsel_array.gds: build/gds/cavsel_bitcell.gds
build/gds/cavsel_array.gds: build/gds/cavsel_colslice.gds
build/gds/cavsel_core.gds: build/gds/cavsel_array.gds build/gds/cavsel_colslice.gds

build/gds build/mag:
	mkdir -p $@
# The layout pictures in doc/img (committed; made here from the GDS the build writes).
.PHONY: pictures
pictures: layout
	$(PYTHON_EXE) layout/pictures.py $(patsubst layout/%.tcl,%,$(filter-out layout/cavsel_sense.tcl,$(LAYOUT)))
# --- end layout ---
