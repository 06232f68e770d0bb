# Santrip build and sign-off

PYTHON ?= python3
CONFIG := signoff/santrip.toml
COLUMN_CONFIG := signoff/column.toml

SIGNOFF_JOBS ?= $(shell nproc)

# Integration of the whole-macro decks, tight or fast
# CI runs fast. It stopped a function run at sf until the data bank's
# clock-gate delay moved out of Icarus (doc/failures.md).
METHOD ?= fast
METHODS_JOBS ?= 2

.PHONY: all function function-methods test signoff clean trip-corners method FORCE

all: rtl netlist stimuli method layout

include rtl/rtl.mk

# Function-bench stimuli
STIMULI := $(foreach mode,fast robust,build/function/$(mode)/stimulus.inc build/function/$(mode)/expected.json) build/energy/stimulus.inc build/access/stimulus.inc build/disturb/stimulus.inc

stimuli: $(STIMULI)

build/function/fast/stimulus.inc build/function/fast/expected.json &: santrip/pattern.py
	$(PYTHON) -m santrip.pattern build/function/fast --mode 0

build/function/robust/stimulus.inc build/function/robust/expected.json &: santrip/pattern.py
	$(PYTHON) -m santrip.pattern build/function/robust --mode 1

build/energy/stimulus.inc: santrip/pattern.py
	$(PYTHON) -m santrip.pattern build/energy --variant energy --pwl

build/access/stimulus.inc: santrip/pattern.py
	$(PYTHON) -m santrip.pattern build/access --variant access

build/disturb/stimulus.inc: santrip/pattern.py
	$(PYTHON) -m santrip.pattern build/disturb --variant disturb

# Integration settings, rewritten only when METHOD picks other ones
method: build/method.inc

build/method.inc: FORCE
	@test -f benches/method_$(METHOD).inc || { echo "METHOD must be tight or fast, not $(METHOD)" >&2; exit 1; }
	@mkdir -p $(@D)
	@cmp -s benches/method_$(METHOD).inc $@ || { cp benches/method_$(METHOD).inc $@; echo "whole-macro decks: $(METHOD) integration"; }

# Whole-macro function bench at the typical corner
function: all
	signoff sim $(CONFIG) function_fast --corner tt

# Both function benches at every corner with tight and with fast
# integration, for comparison; outside CI
function-methods: all
	$(PYTHON) -m santrip.methods $(CONFIG) build/function_methods --jobs $(METHODS_JOBS)

# Both configurations run even when the first fails, so CI shows every verdict
SIGNOFF_ALL = status=0; for config in $(COLUMN_CONFIG) $(CONFIG); do \
		signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; exit $$status

# Unit tests, then the whole sign-off
test: all
	$(PYTHON) -m pytest -q
	$(SIGNOFF_ALL)

signoff: all
	$(SIGNOFF_ALL)

# Trip point at every corner and both supplies, without mismatch
trip-corners: all
	for corner in tt ss ff sf fs; do \
		signoff sim $(CONFIG) trip --corner $$corner --samples 0 --at vdd=1.0,1.32 || exit 1; \
	done

# Shortest bench of each block at the crossings of the ranges that no CI
# corner covers, with a configuration of their own in build/crossings
CROSSINGS_JOBS ?= 2

.PHONY: crossings
crossings: all
	$(PYTHON) -m santrip.crossings --jobs $(CROSSINGS_JOBS)

clean:
	rm -rf build

# Column layout in Magic, from the kit's device generators
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout
layout: build/layout/santrip_column.gds

build/layout/santrip_column.gds: layout/santrip_column.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; echo "Magic wrote no $@" >&2; exit 1; }
	@grep "santrip_column:" build/layout/magic.log

# Read-bitline coupling to every other net, from the extracted column
.PHONY: coupling
coupling: layout
	signoff extract $(COLUMN_CONFIG) santrip_column
	$(PYTHON) -m santrip.coupling build/extracted/santrip_column.spice

# Sense-amplifier charge per phase, one column at tt (outside CI)
KIT_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
.PHONY: sa-charge
sa-charge:
	@mkdir -p build/sa_charge
	@cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/sa_charge/
	@{ echo "* Santrip sense-amplifier charge at tt, 1.2 V, 27 C"; \
	  for part in "cornerMOSlv.lib mos_tt" "cornerMOShv.lib mos_tt" "cornerRES.lib res_typ" "cornerCAP.lib cap_typ" "cornerHBT.lib hbt_typ" "cornerDIO.lib dio_tt"; do \
	    set -- $$part; echo ".lib $(KIT_MODELS)/$$1 $$2"; done; \
	  echo ".include $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; \
	  echo ".option num_threads=1"; echo ".temp 27"; echo ".param vdd=1.2"; \
	  sed 1d benches/sa_charge.sp; } > build/sa_charge/run.sp
	cd build/sa_charge && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
	@grep "_fc = " build/sa_charge/run.log
