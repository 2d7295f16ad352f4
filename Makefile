# gosweave build, tests and benches

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
CORNER ?= tt
KIT_CELLS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CONFIG = signoff/gosweave.toml

.PHONY: all setup rtl layout layout-plot sequencer-check flow yield test chain bench plots signoff clean

all: rtl layout

# Python packages for the scripts and tests
build/.setup: requirements.txt
	@echo "setup: installing Python packages"
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

setup: build/.setup

# Sequencer: synthesis to sky130_fd_sc_hd and its SPICE netlist
rtl: build/rtl/sequencer.spice

build/rtl/cells.lib: $(KIT_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
	@mkdir -p build/rtl
	cp $< $@

build/rtl/sequencer.json: rtl/sequencer.sv rtl/synth.ys build/rtl/cells.lib
	@echo "rtl: synthesising the sequencer"
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log rtl/synth.ys
	@grep -A20 "Number of cells" build/rtl/synth.log | sed -n '1,20p'

build/rtl/sequencer.spice: build/rtl/sequencer.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(KIT_CELLS)/spice/sky130_fd_sc_hd.spice $@ \
		--top sequencer --source rtl/sequencer.sv

# Sequencer logic: bench and reset test in Icarus, bench in Verilator
sequencer-check:
	$(PYTHON) scripts/sequencer_check.py build/rtl/check --require-zero

# Core layout: Magic draws the core from the kit's generators
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= $(PYTHON)

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	@echo "layout: drawing the core"
	@rm -f $@
	$(MAGIC) layout/core.tcl < /dev/null > build/layout/core.log 2>&1 || (tail -20 build/layout/core.log; exit 1)
	@test -s $@ || (tail -20 build/layout/core.log; exit 1)
	@grep "^core size" build/layout/core.log

layout-plot: build/layout/core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< doc/plots/core_layout.png

# Sequencer through the stock OpenROAD flow
flow:
	$(PYTHON) scripts/flow.py build/flow

# Mismatch yield of the model, 200 fixed-seed samples at tt, outside CI
yield: setup rtl layout
	$(PYTHON) model/yield.py --samples 200 --cores 3 --out build/yield

# Unit tests and the sequencer's logic checks
test: setup rtl sequencer-check
	@echo "test: read-out and record reader cases in pytest"
	$(PYTHON) -m pytest -v tests

# Main bench: the whole chain at one corner
chain: setup rtl layout
	signoff sim $(CONFIG) chain --corner $(CORNER) --samples 0

# Any bench at one corner: make bench BENCH=ripple CORNER=ss_cold
bench: setup rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Datasheet plots from the chain and wake-up benches at typical
plots: setup rtl layout
	signoff sim $(CONFIG) chain --corner tt --samples 0 --at flo=100e6,150e6,200e6,250e6 -j 4 --out build/plots/chain
	signoff sim $(CONFIG) wakeup --corner tt --samples 0 --out build/plots/wakeup
	$(PYTHON) scripts/plots.py spectrum build/plots/chain/spec/chain/tt_flo_250000000.0 doc/plots/spectrum_tt.png \
		--title "chain bench, tt, 250 MHz LO, extracted core, nominal devices"
	$(PYTHON) scripts/plots.py frequency build/plots/chain/spec/chain/tt_flo_* doc/plots/hr_frequency_tt.png \
		--title "chain bench, tt, extracted core, nominal devices"
	$(PYTHON) scripts/plots.py wakeup build/plots/wakeup/spec/wakeup/tt doc/plots/wakeup_tt.png \
		--title "wakeup bench, tt, 100 MHz LO, extracted core, under the sequencer"

# Whole sign-off run of every configuration, as CI runs it
signoff: setup rtl layout
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff: $$config"; signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
