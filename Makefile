# Santrip build and sign-off

PYTHON ?= python3
CONFIG := signoff/santrip.toml

# The ten whole-macro function runs take most of the sign-off, so they start
# together even on fewer cores, rather than leaving two for a second round
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 10 ] && echo $$n || echo 10)

.PHONY: all function test signoff clean trip-corners hold-high

all: rtl netlist stimuli

include rtl/rtl.mk

# Function-bench stimuli
STIMULI := $(foreach mode,fast robust,build/function/$(mode)/stimulus.inc build/function/$(mode)/expected.json) build/energy/stimulus.inc build/access/stimulus.inc build/disturb/stimulus.inc

stimuli: $(STIMULI)

build/function/fast/stimulus.inc build/function/fast/expected.json &: santrip/pattern.py
	$(PYTHON) -m santrip.pattern build/function/fast --mode 0

build/function/robust/stimulus.inc build/function/robust/expected.json &: santrip/pattern.py
	$(PYTHON) -m santrip.pattern build/function/robust --mode 1

build/energy/stimulus.inc: santrip/pattern.py
	$(PYTHON) -m santrip.pattern build/energy --variant energy

build/access/stimulus.inc: santrip/pattern.py
	$(PYTHON) -m santrip.pattern build/access --variant access

build/disturb/stimulus.inc: santrip/pattern.py
	$(PYTHON) -m santrip.pattern build/disturb --variant disturb

# Whole-macro function bench at the typical corner
function: all
	signoff sim $(CONFIG) function_fast --corner tt

# Unit tests, then the whole sign-off
test: all
	$(PYTHON) -m pytest -q
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG)

signoff: all
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG)

# Trip point at every corner and both supplies, without mismatch
trip-corners: all
	for corner in tt ss ff sf fs; do \
		signoff sim $(CONFIG) trip --corner $$corner --samples 0 --at vdd=1.0,1.32 || exit 1; \
	done

clean:
	rm -rf build
