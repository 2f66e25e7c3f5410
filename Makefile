PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   := signoff/clearshuffle.toml

LEAF_CELLS := bootstrap_switch cdac_driver two_stage_comparator
NETLISTS   := $(LEAF_CELLS:%=build/xschem/%.spice)
RTL        := rtl/clearshuffle_logic.sv rtl/prbs15.sv rtl/barrel_shifter.sv rtl/clock_gate.sv
COSIM      := build/cosim/clearshuffle_cosim.so
LAYOUT     := build/layout/cdac_side.gds
DRAWN      := build/layout/two_stage_comparator.gds build/layout/bootstrap_switch.gds
DEVICES    := $(DRAWN:build/layout/%.gds=build/xschem/%_devices.spice)
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_JOBS ?= 10

.PHONY: all setup netlists cosim function test clean

all: function

# MODEL, LOGIC, FLOW AND DATASHEET
include model/model.mk benches/logic.mk flow/flow.mk doc/datasheet.mk

# PYTHON AND XSCHEM SET-UP
setup:
	@python3 -c 'import numpy, pytest' 2>/dev/null \
	  || python3 -m pip install --quiet --disable-pip-version-check pytest numpy
	@mkdir -p $(HOME)/.xschem

netlists: $(NETLISTS)

cosim: $(COSIM)

build/xschem/%.spice: xschem/%.sch xschem/%.sym | setup
	@mkdir -p build/xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem $<
	@grep -qi '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# vlnggen names its library after the first .v file, so the shell is copied under that name.
# The d_cosim instance lists the outputs in the order of outputs.h, which is checked here.
$(COSIM): rtl/clearshuffle_cosim.sv $(RTL)
	@rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/clearshuffle_cosim.sv build/cosim/clearshuffle_cosim.v
	cd build/cosim && ngspice -b vlnggen -- -sv --top-module clearshuffle_cosim \
	  clearshuffle_cosim.v $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	@test -f $@ || { cat build/cosim/vlnggen.log; exit 1; }
	@printf 'VL_DATA(,dout_a,21,0)\nVL_DATA(,dout_b,21,0)\nVL_DATA(,dout_c,21,0)\nVL_DATA(,dout_d,21,0)\n' > build/cosim/expected_outputs.h
	@grep '^VL_DATA' build/cosim/clearshuffle_cosim_obj_dir/outputs.h | cmp -s - build/cosim/expected_outputs.h \
	  || { echo "vlnggen output order differs from spice/clearshuffle_macro.spice"; rm -f $@; exit 1; }

function: setup $(NETLISTS) $(COSIM) $(LAYOUT)
	signoff sim $(CONFIG) function --corner tt
	@cat build/signoff/clearshuffle.sim.function/spec/function/tt/post.log

# The measurement tests and the configurations run side by side, each with its log under
# build/test/, and every one must pass or end open. Each configuration takes ten jobs, because
# the machine gains throughput up to about twelve simulations at once, and signoff shares a
# run's jobs evenly among its faults.
test: setup $(NETLISTS) $(DEVICES) $(COSIM) $(LAYOUT) $(DRAWN) $(MODEL_BIN)
	@rm -rf build/test && mkdir -p build/test
	@{ python3 -m pytest -q tests > build/test/pytest.log 2>&1; echo $$? > build/test/pytest.status; } & \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { signoff run $$config -j $(SIGNOFF_JOBS) > build/test/$$name.log 2>&1; echo $$? > build/test/$$name.status; } & \
	done; wait
	@echo "python3 -m pytest -q tests"; cat build/test/pytest.log
	@status=0; test "$$(cat build/test/pytest.status)" = 0 || status=1; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat build/test/$$name.log; \
	  test "$$(cat build/test/$$name.status)" = 0 || status=1; \
	done; exit $$status

clean:
	rm -rf build


# CROSSED CORNERS
.PHONY: crossed crossed-split
crossed: $(NETLISTS) $(LAYOUT)
	crossed/run.sh

crossed-split: $(NETLISTS) $(LAYOUT)
	crossed/run.sh split

# CDAC LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-plot
layout: $(LAYOUT)

$(LAYOUT): layout/cdac_side.tcl
	@rm -f $@ && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cdac_side.tcl < /dev/null > magic.log 2>&1
	@grep -q '^cdac_side written' build/layout/magic.log && test -f $@ \
	  || { cat build/layout/magic.log; rm -f $@; exit 1; }

layout-plot: $(LAYOUT)
	$(KLAYOUT_PYTHON) layout/plot_layout.py $< doc/cdac_side_layout.png

# COMPARATOR AND SWITCH LAYOUTS
# Until a drawn block replaces its schematic in the converter's benches, its schematic keeps
# the estimated wire capacitors (instances named CW*). LVS matches the layout against the
# devices alone, in a copy without them.

build/xschem/%_devices.spice: build/xschem/%.spice
	grep -v -i '^cw' $< > $@

.PHONY: comparator-layout switch-layout
comparator-layout: build/layout/two_stage_comparator.gds
switch-layout: build/layout/bootstrap_switch.gds

$(DRAWN): build/layout/%.gds: layout/%.tcl
	@rm -f $@ && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	@grep -q '^$* written' build/layout/$*.log && test -f $@ \
	  || { cat build/layout/$*.log; rm -f $@; exit 1; }

doc/%_layout.png: build/layout/%.gds layout/plot_layout.py
	$(KLAYOUT_PYTHON) layout/plot_layout.py $< $@
