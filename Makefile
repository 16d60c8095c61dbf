# ---------------------------------------------------------------------------
# Makefile : builds, simulations and tests of the esphal column ADC
# ---------------------------------------------------------------------------

PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= $(PYTHON)
CELLS    := integrator comparator reference_buffer bias phase_generator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SEQUENCER := build/rtl/sequencer.vvp
MODEL    := build/model/column.vvp
CONFIG   := signoff/esphal.toml
DRAWN    := signoff/integrator.toml
SEED     ?= 7
SEEDS    ?= 20
RECORD   ?= build/signoff
RUN      ?=
CORNER   ?= tt

export PDK := ihp-sg13g2

.PHONY: all setup build netlists rtl layout extract test typical trim corners crossed mismatch null comparator model logic signoff datasheet clean

all: build

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt
	$(MAKE) build

build: netlists rtl layout

# -- leaf cells --------------------------------------------------------------
# xschem needs a settings folder in HOME, and a memory undo buffer when many
# netlists start at once.
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl "append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells; set undo_type memory" \
	    -o $(CURDIR)/$(@D) -N $(@F) $< >/dev/null
	@grep -q '^\*\*\.subckt $*' $@ || { echo "netlist of $* is incomplete"; rm -f $@; exit 1; }

netlists: $(NETLISTS)

# -- integrator layout -------------------------------------------------------
# LVS compares the layout with the schematic less its cap_cpara wire loads
# (Xw_*), which the extracted netlist replaces.
build/netlist/integrator_drawn.spice: build/netlist/integrator.spice
	grep -v '^Xw_' $< > $@

# Magic leaves the rppd's EXTBlock out of its GDS; extblock.py adds it.
build/layout/integrator.gds: layout/integrator.tcl layout/extblock.py
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1
	@test -s $@ || { echo "magic wrote no layout, see build/layout/magic.log"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

layout: build/layout/integrator.gds build/netlist/integrator_drawn.spice

# Draws the integrator, checks it, extracts it and prints the A/B top-plate
# parasitics and the picture of the layout.
extract: build
	@start=$$(date +%s); \
	signoff run $(DRAWN) --only drc,lvs || exit 1; \
	signoff extract $(DRAWN) integrator || exit 1; \
	$(PYTHON) -m esphal.parasitics build/extracted/integrator.spice || exit 1; \
	$(PYTHON_EXE) layout/png.py build/layout/integrator.gds doc/integrator_layout.png || exit 1; \
	echo "make extract: $$(( $$(date +%s) - start )) s wall time"

# -- sequencer ---------------------------------------------------------------
$(SEQUENCER): rtl/sequencer.sv rtl/sequencer_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s sequencer_cosim -o $@ $^

rtl: $(SEQUENCER) $(MODEL)

$(MODEL): model/ramp.sv model/column.sv rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s column_ramp -o $@ $^

# The testbench and the reset test in Icarus, then the sequencer through the
# stock OpenROAD flow in build/flow.
logic:
	$(PYTHON) benches/logic.py
	flow/run.sh

# -- tests and simulations ---------------------------------------------------
test:
	$(PYTHON) -m pytest -q

# The transfer bench runs its trim, end points and centres side by side.
typical: build
	@start=$$(date +%s); status=0; \
	signoff sim $(CONFIG) transfer --corner tt || status=$$?; \
	echo "make typical: $$(( $$(date +%s) - start )) s wall time"; \
	exit $$status

trim: build
	$(PYTHON) benches/trim_sample.py --seed $(SEED)

corners: build
	signoff sim $(CONFIG) transfer ota buffer startup power

crossed: build
	signoff sim benches/crossed.toml ota buffer startup halving

# After the sweep, make null SEED=N runs five conversions after reset on the
# sample whose halving bench printed the largest node error.
mismatch: build
	signoff sim $(CONFIG) halving transfer --corner tt --samples $(SEEDS)
	signoff sim benches/extra.toml offset --corner tt --samples $(SEEDS)

comparator: build
	signoff sim $(CONFIG) comparator

# The model bench at one corner, then its DNL and INL plots into doc/.
model: build
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/signoff/model_$(CORNER) || exit 1
	$(PYTHON) benches/model_plots.py build/signoff/model_$(CORNER)/spec/model/$(CORNER)

null: build
	$(PYTHON) benches/null_settle.py --seed $(SEED)

signoff: build test
	signoff run $(CONFIG)
	@echo "--- signoff/pending ---"
	@cat signoff/pending

# -- datasheet ---------------------------------------------------------------
# The plots are read from a finished sign-off run. RECORD may name another
# run's build/signoff folder, and RUN names that run in each title.
datasheet:
	$(PYTHON) doc/plots.py $(RECORD) --out doc --run "$(RUN)"

clean:
	rm -rf build
