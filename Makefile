# ==============================================================================
# Makefile  builds, tests and signs off pop-rail
# ==============================================================================

SHELL   := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
BENCH   ?= powerup
CORES   ?= $(shell nproc)

.PHONY: all main sim offset crossings limitstep coldstart netlists layout model rules test signoff pending check clean

all: check

# ------------------------------------------------------------------------------
# Main job: the whole macro at typical
# ------------------------------------------------------------------------------
main: netlists layout model
	signoff sim signoff/pop_rail.toml powerup --corner tt --out build/main

sim: netlists layout model
	signoff sim signoff/pop_rail.toml $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)_$(CORNER)

# The comparator's input offset over 40 mismatch samples at each corner. Its
# 3-sigma figure sets the limit of the comparator_margin row.
offset: netlists layout
	for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/pop_rail.toml offset --corner $$corner --samples 40 --out build/sim/offset_$$corner || exit 1; \
	done

# Each block's shortest testbench at the crossings of the specified ranges,
# outside CI. Writes doc/crossings.rst.
crossings: netlists layout
	tclsh crossings/run.tcl build/crossings

# The limiter at 0 dBm on a 50 nF store, about an hour a corner, outside CI.
limitstep: netlists layout
	for corner in tt ss_cold ff_hot; do \
	    signoff sim crossings/crossings.toml limitstep --corner $$corner --out build/sim/limitstep_$$corner || exit 1; \
	done

# The whole macro started from 0 V by the carrier at -10 dBm on a 1 nF store,
# about two CPU-hours a corner, outside CI. The three corners run side by side.
coldstart: netlists layout model
	@mkdir -p build/sim; status=0; pids=""; for corner in tt ss_cold ff_hot; do \
	    signoff sim crossings/crossings.toml coldstart --corner $$corner --out build/sim/coldstart_$$corner \
	        > build/sim/coldstart_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in tt ss_cold ff_hot; do tail -n 8 build/sim/coldstart_$$corner.log; done; exit $$status

# ------------------------------------------------------------------------------
# Generated netlists
# ------------------------------------------------------------------------------
# The committed ring load must equal what its generator types out.
build/ring173.sp: benches/loads/ring173.tcl
	@mkdir -p build
	tclsh $< > $@

netlists: build/ring173.sp
	cmp build/ring173.sp benches/loads/ring173.sp

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON  ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	$(PYTHON) layout/finish.py build/layout/core_magic.gds build/layout/core.gds

rules: layout
	$(PYTHON) layout/rules.py build/layout/core.gds

# ------------------------------------------------------------------------------
# Verilog-A model
# ------------------------------------------------------------------------------
# The model bench loads the compiled model from build/model.
model: build/model/pop_rail.osdi

build/model/pop_rail.osdi: model/pop_rail.va
	@mkdir -p build/model
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
# The rule tests run KLayout's Python, as layout/rules.py does.
test:
	PYTHON_EXE=$(PYTHON) tclsh tests/all.tcl

signoff: netlists layout model
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config -j $(CORES) || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: netlists test rules signoff pending

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Picture of the drawn core
# ------------------------------------------------------------------------------
.PHONY: picture
picture: layout
	$(PYTHON) layout/picture.py build/layout/core.gds doc/core_layout.png

# ------------------------------------------------------------------------------
# Datasheet curves
# ------------------------------------------------------------------------------
# Runs the curve testbenches and the ripple and model testbenches, outside CI,
# and writes the PNGs and doc/curves.txt. Needs gnuplot.
.PHONY: curves
curves: netlists layout model
	PYTHON_EXE=$(PYTHON) tclsh doc/curves.tcl -runs build/curves
