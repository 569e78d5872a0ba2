# ------------------------------------------------------------------------------
# Makefile  copsteer netlists, logic, simulations and tests
# ------------------------------------------------------------------------------

SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG   := signoff/copsteer.toml

CORNER ?= typ
RANGE  ?= hi
DEM    ?= off

CELLS := copsteer_bias copsteer_array copsteer_switch copsteer_driver copsteer_term
RTL   := rtl/copsteer_lfsr.sv rtl/copsteer_prdem.sv rtl/copsteer_logic.sv

range_bit = $(if $(filter hi,$(RANGE)),1,$(if $(filter lo,$(RANGE)),0,$(error RANGE is hi or lo)))
dem_bit   = $(if $(filter on,$(DEM)),1,$(if $(filter off,$(DEM)),0,$(error DEM is on or off)))

.PHONY: all netlists rtl gds stimulus sim static fullscale settle loop corners mc crossings logic flow layout layout-image model plots test signoff clean
.DELETE_ON_ERROR:

all: netlists rtl gds

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlists: $(CELLS:%=build/xschem/%.spice) build/loop/copsteer_bias_loop.spice

build/xschem/copsteer_array.spice: xschem/copsteer_unit.sch xschem/copsteer_unit.sym
build/xschem/copsteer_switch.spice: xschem/copsteer_switch.sym

# xschem can exit 1 with no netlist where HOME has no .xschem folder. The top
# .subckt line leaves out the symbol's parameters, so they are added from it.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$${HOME:?HOME is not set}/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "$@ holds no .subckt $*"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@ has a missing symbol"; exit 1; }
	@if [ -f xschem/$*.sym ]; then \
	  parameters=$$($(PYTHON) scripts/symbol_parameters.py xschem/$*.sym) && \
	  sed -i "s/^\.subckt $* .*/& $$parameters/" $@; fi

# the loop bench's copy of the bias, split at VBN
build/loop/copsteer_bias_loop.spice: build/xschem/copsteer_bias.spice scripts/break_loop.py
	@mkdir -p build/loop
	$(PYTHON) scripts/break_loop.py $< $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

gds: build/layout/copsteer_array.gds build/layout/copsteer_array.spice

# The Magic script writes the GDS and Magic's flat extraction beside it.
# Magic exits 0 after an error in its script, so the log is read too.
build/layout/copsteer_array.gds build/layout/copsteer_array_magic.spice &: layout/copsteer_array.tcl layout/copsteer_array_placement.txt
	@mkdir -p build/layout
	rm -f build/layout/copsteer_array.gds build/layout/copsteer_array_magic.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/copsteer_array.tcl < /dev/null > build/layout/magic.log 2>&1
	@! grep -n '^Error' build/layout/magic.log || { rm -f $@; exit 1; }
	@test -s build/layout/copsteer_array.gds && test -s build/layout/copsteer_array_magic.spice \
	  || { tail -20 build/layout/magic.log; echo "Magic wrote no GDS or extraction"; exit 1; }

build/layout/copsteer_array.spice: build/layout/copsteer_array_magic.spice layout/merge_fingers.py
	$(PYTHON) layout/merge_fingers.py $< $@

layout: all
	signoff run signoff/array.toml --only drc,lvs,pex

# KLayout's Python module comes with the kit's tools, not with pip
layout-image: build/layout/copsteer_array.gds layout/render.py
	$${PYTHON_EXE:?PYTHON_EXE names the Python that has the klayout module} layout/render.py $< doc/copsteer_array.png

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

rtl: build/rtl/copsteer_logic_cosim.vvp build/rtl/tb_copsteer_prdem.vvp build/rtl/tb_copsteer_logic.vvp

build/rtl/copsteer_logic_cosim.vvp: $(RTL) rtl/copsteer_logic_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s copsteer_logic_cosim -o $@ $^

build/rtl/tb_copsteer_prdem.vvp: tests/logic/tb_copsteer_prdem.sv rtl/copsteer_prdem.sv
build/rtl/tb_copsteer_logic.vvp: tests/logic/tb_copsteer_logic.sv $(RTL)

build/rtl/tb_%.vvp:
	@mkdir -p build/rtl
	iverilog -g2012 -s tb_$* -o $@ $^

logic: build/rtl/tb_copsteer_prdem.vvp build/rtl/tb_copsteer_logic.vvp
	vvp -n build/rtl/tb_copsteer_prdem.vvp
	vvp -n build/rtl/tb_copsteer_logic.vvp

# the kit's stock OpenROAD flow, then routed timing at slow and fast
flow:
	bash flow/run.sh

# ------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------

stimulus:
	$(PYTHON) scripts/gen_stimulus.py

sim: all
	signoff sim $(CONFIG) tone --corner $(CORNER) --at hi=$(range_bit) --at dem=$(dem_bit)

static: all
	signoff sim $(CONFIG) static --corner $(CORNER) --at hi=$(range_bit)

fullscale: all
	signoff sim $(CONFIG) fullscale --corner $(CORNER) --at hi=$(range_bit)

settle: all
	signoff sim $(CONFIG) settle --corner $(CORNER) --at hi=1

loop: all
	signoff sim $(CONFIG) loop --corner $(CORNER) --at hi=$(range_bit)

# Each command runs its corners in parallel. The static sweep of make corners
# is the nominal one; make mc adds the mismatch set in the range of RANGE.
corners: all
	signoff sim $(CONFIG) tone --corner typ,slow,fast --at hi=0,1 --at dem=0
	signoff sim $(CONFIG) static --corner typ,slow,fast --samples 0

mc: all
	signoff sim $(CONFIG) static --corner typ,slow,fast --at hi=$(range_bit) --samples 12

# block benches at the crossed corners, outside CI
CROSSINGS := slow_cold,fast_hot_low,fast_wcs,slow_bcs

crossings: all
	signoff sim benches/crossings.toml array_dc unit_ac driver_switch fullscale loop \
	  --corner $(CROSSINGS) -j 2

# One tone of the error model at typ, with its own block runs. The cycle
# count is the odd prime nearest FIN x 4096 / 250 MHz, and a FIN outside
# 0 < FIN < 125 MHz stops the target before any simulation. signoff sim
# exits 1 because the model's rows get no figure in this case, so success is
# the printed case_sfdr_dbc.
FIN ?= 30e6

model: all
	@$(PYTHON) -m model.case '$(FIN)'
	@mkdir -p build
	MODEL_CASE_FIN='$(FIN)' MODEL_CASE_RANGE=$(RANGE) MODEL_CASE_DEM=$(DEM) \
	  signoff sim $(CONFIG) model --corner typ --at hi=$(range_bit) | tee build/model_case.log
	@grep -q 'case_sfdr_dbc=' build/model_case.log

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------

# RUNS lists the run folders to read, of signoff run or signoff sim, by
# default the one that make signoff leaves. RUN_NAME is their name in the
# datasheet's list of runs, for the plots' titles, and PLOTS may pick some
# of the plots by name.
RUNS     ?= build/signoff/copsteer
RUN_NAME ?= R1
PLOTS    ?=

plots:
	$(PYTHON) scripts/plot_datasheet.py $(RUNS) --run "$(RUN_NAME)" $(if $(PLOTS),--only $(PLOTS)) --out doc

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
