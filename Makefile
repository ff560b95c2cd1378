PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNER ?= tt
DELAY ?= 0.58
CYCLES ?= 2248
SPECTRUM_CORNERS ?= tt,ss_cold,ff_hot
RECORDS ?=
JOBS ?= 4
CROSSED := ss_cold_passives_low,ff_hot_passives_high,ff_cold,ss_hot

LEAVES := gm_in gm_res cmfb qenh capbank dac gm_sum strongarm srlatch bias
NETLISTS := $(LEAVES:%=build/netlists/%.spice)
KIT_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_CELLS := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkinv_1
KIT_NETLISTS := $(KIT_CELLS:%=build/netlists/%.spice)

.PHONY: all netlists coeffs tran model spectrum crossed mismatch test clean

all: netlists

netlists: $(NETLISTS) $(KIT_NETLISTS)

# xschem needs a user folder even with an empty HOME, and runs started together need the memory undo
build/netlists/%.spice: design/%.sch
	@mkdir -p build/netlists $(HOME)/.xschem
	cd design && xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o ../build/netlists $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# the kit's flop and clock cells with junction areas, which the kit's own netlist leaves at zero
$(KIT_NETLISTS): build/netlists/%.spice: $(KIT_LIBRARY) ridbp/kit_cells.py
	@mkdir -p build/netlists
	$(PYTHON) -m ridbp.kit_cells $(KIT_LIBRARY) $* $@

build/python.stamp:
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy matplotlib
	@touch $@

coeffs: build/python.stamp
	$(PYTHON) -m ridbp.coeffs --delay $(DELAY)

tran: netlists model core build/python.stamp
	signoff sim signoff/ridbp.toml modulator --corner $(CORNER)

MODEL_SOURCES := model/ridbp_model.sv model/ridbp_bench.sv

model: build/model/ridbp_model

# the binary is moved into place, so that a run in flight keeps the one it started with
build/model/ridbp_model: $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --binary -O3 -Wall -CFLAGS -O3 -j $(JOBS) --top-module ridbp_bench \
	  --Mdir build/model/obj -o ridbp_model $(MODEL_SOURCES) > build/model/verilator.log
	mv build/model/obj/ridbp_model $@

# long records and crossed corners run outside CI; their results are recorded in the README

# One run a corner and input phase, each on one core. RECORDS names a copy of an earlier output
# folder, since each run empties build/sweeps/spectrum.
SPECTRUM_BENCHES := spectrum_0 spectrum_1 spectrum_2 spectrum_3
comma := ,
SPECTRUM_JOBS ?= $(words $(foreach corner,$(subst $(comma), ,$(SPECTRUM_CORNERS)),$(SPECTRUM_BENCHES)))

spectrum: netlists model core build/python.stamp
	signoff sim sweeps/spectrum.toml $(SPECTRUM_BENCHES) --corner $(SPECTRUM_CORNERS) -j $(SPECTRUM_JOBS) \
	  -D cycles=$(CYCLES) -D records=$(RECORDS) --out build/sweeps/spectrum
	$(PYTHON) -m ridbp.inband summary build/sweeps/spectrum --corners $(SPECTRUM_CORNERS)

crossed: netlists core build/python.stamp
	signoff sim sweeps/crossed.toml notch ring cmfb comparator im3 compress --corner $(CROSSED) \
	  --samples 0 -j $(JOBS) --out build/sweeps/crossed
	cat build/sweeps/crossed/spec/table.md

mismatch: netlists model core build/python.stamp
	signoff sim sweeps/mismatch.toml modulator --corner tt --samples 3 -j 3 --out build/sweeps/mismatch

test: build/python.stamp model
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# the resonator drawn in Magic and extracted; Magic waits for input after a script error, hence /dev/null
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: core layout-png

# the build fails if the extraction's p and n wiring capacitance differ by 1 fF or more
core: netlists build/layout/resonator.gds
	signoff extract signoff/resonator.toml resonator
	$(PYTHON) layout/symmetry.py build/extracted/resonator.spice

build/layout/resonator.gds: layout/resonator.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/resonator.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { grep -i error build/layout/magic.log; exit 1; }

# doc/resonator-layout.png is rendered by layout/png.py from the drawn GDS
layout-png: build/layout/resonator.gds
	$(KLAYOUT_PYTHON) layout/png.py build/layout/resonator.gds doc/resonator-layout.png

# the commit that is checked out now names the runs, since the sign-off report records none
RUN ?= $(shell git describe --always --dirty)

.PHONY: datasheet

datasheet: build/model/ridbp_model build/python.stamp
	$(PYTHON) -m ridbp.datasheet --run $(RUN)
