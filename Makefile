# firmlock: netlists, tests and sign-off
SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
RTL := $(sort $(wildcard rtl/*.sv))
RTL_TESTS := $(basename $(notdir $(wildcard tb/test_*.sv)))

.PHONY: all netlists layout layout-png flow plots area test test-python test-rtl check loop loop-whole lint clean crossings
all: netlists

# leaf cells, netlisted from their schematics; xschem wants a writable home of its own
netlists: $(NETLISTS)
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/cells -N $*.spice $< > build/cells/$*.log 2>&1
	@test -s $@ || { cat build/cells/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

# the drawn TDC core: Magic paints it from layout/tdc_core.py into build/gds/tdc_core.gds
layout:
	$(PYTHON) layout/tdc_core.py build

# the logic through the stock OpenROAD flow into build/flow, then its figures from the flow's reports
NUM_CORES ?= 2
flow:
	NUM_CORES=$(NUM_CORES) flow/run.sh
	$(PYTHON) flow/bench.py --read build/flow

# its picture for the docs, rendered by KLayout's Python module from that GDS
layout-png: layout
	$(PYTHON) layout/render.py build/gds/tdc_core.gds doc/tdc_core_layout.png

# the datasheet's plots from a run's folders (signoff's spec folder); PLOTS_TITLE names that run
PLOTS_RUN ?= build/signoff/firmlock/spec
PLOTS_TITLE ?= $(PLOTS_RUN)
PLOTS_OUT ?= doc/plots
plots: layout-png
	$(PYTHON) model/plots.py --run $(PLOTS_RUN) --title "$(PLOTS_TITLE)" --out $(PLOTS_OUT)

# the blocks around the drawn core, an estimate from their devices' footprints; CORE_UM2 is the
# drawn core's area from its signoff run
CORE_UM2 ?= 4988.8
area: netlists
	$(PYTHON) model/area.py --drawn-core-um2 $(CORE_UM2)

# measurement code and logic
test: test-python test-rtl
test-python:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v
test-rtl: $(RTL_TESTS:%=build/tb/%.pass)
build/tb/%.pass: tb/%.sv $(RTL) $(wildcard tb/*.svh)
	@mkdir -p build/tb
	iverilog -g2012 -Wall -I rtl -I tb -o build/tb/$*.vvp -s $* $< $(RTL) 2>&1 | tee build/tb/$*.build.log
	vvp -n build/tb/$*.vvp > build/tb/$*.log 2>&1 || { cat build/tb/$*.log; exit 1; }
	@cat build/tb/$*.log
	@! grep -q "FAIL" build/tb/$*.log && grep -q "^PASS" build/tb/$*.log && touch $@

lint: $(RTL)
	verilator --lint-only -Wall -Wno-DECLFILENAME -Irtl $(RTL) --top-module firmlock_logic

# the loop bench at the typical corner, in the form benches/loop_timing.csv records for it
loop: netlists
	signoff sim signoff/firmlock.toml loop --corner tt

# the whole form at the typical corner, outside CI: every block on transistors from a phase
# error to settled, several hours, past the bench's time-out in signoff; the corner's header
# and the cells are set up here as for a hand-run deck (the osdi files named in full: the kit's
# own .spiceinit names them through $PDK, which may name another kit in the caller's environment)
WHOLE := build/loop-whole
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
loop-whole: netlists
	rm -rf $(WHOLE) && mkdir -p $(WHOLE)
	{ for model in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi $(KIT)/osdi/$$model.osdi"; done; \
	  printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set norefvalue' 'set numdgt=10'; } \
	  > $(WHOLE)/.spiceinit
	{ echo '* tt'; for lib in MOSlv:mos_tt MOShv:mos_tt RES:res_typ CAP:cap_typ HBT:hbt_typ DIO:dio_tt; do \
	    echo ".lib $(KIT)/models/corner$${lib%:*}.lib $${lib#*:}"; done; \
	  printf '%s\n' '.include $(KIT)/models/sg13g2_bondpad.lib' '.option seed=1' '.temp 27' \
	    '.param vdd=1.2' '.param vcc=1.5'; } > $(WHOLE)/header.spice
	awk '/^\*\*\.subckt/ { sub(/^\*\*/, ""); joined = 1; print; next } joined && /^\*\+/ { sub(/^\*/, ""); print; next } \
	  { joined = 0 } /^\*\*\.ends/ { sub(/^\*\*/, "") } !/^\.end$$/ { print }' $(NETLISTS) > $(WHOLE)/cells.spice
	SIGNOFF_HEADER=$(CURDIR)/$(WHOLE)/header.spice SIGNOFF_NETLIST=$(CURDIR)/$(WHOLE)/cells.spice \
	  SIGNOFF_DIR=$(CURDIR)/$(WHOLE) SIGNOFF_CORNER=tt SIGNOFF_VDD=1.2 SIGNOFF_VCC=1.5 \
	  $(PYTHON) benches/loop.py --form whole --minutes 300 2>&1 | tee $(WHOLE)/loop.log

# one bench at one corner while designing: make sim-dco (CORNER=tt)
CORNER ?= tt
sim-%: netlists
	signoff sim signoff/firmlock.toml $* --corner $(CORNER)

# the specification's crossing corners, outside CI: each block's shortest bench at each corner of
# benches/crossings.toml, every run to the end; logs in build/crossings (doc/corners.md)
CROSSING_BENCHES := bias driver divider dco tdc
CROSSING_CORNERS := slow_cold fast_hot_low slow_rc_fast fast_rc_slow
crossings: netlists
	@mkdir -p build/crossings
	status=0; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 2>&1 \
	    | tee build/crossings/$$bench.$$corner.log || status=1; \
	done; done; exit $$status

# everything CI runs; the netlists, the layout and the tests on every core, then the sign-off
# of the drawn core alone and of the whole design, and the plots from its run into build/
JOBS ?= $(shell nproc)
check:
	$(MAKE) --no-print-directory -j$(JOBS) netlists
	$(MAKE) --no-print-directory layout
	$(MAKE) --no-print-directory -j$(JOBS) test
	signoff run signoff/tdc_core.toml
	signoff run signoff/firmlock.toml
	$(MAKE) --no-print-directory plots PLOTS_RUN=build/signoff/firmlock/spec PLOTS_TITLE="this check's run" PLOTS_OUT=build/plots

clean:
	rm -rf build
