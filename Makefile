# ======================================================================
# Makefile  lardiff benches, tests and sign-off
# ======================================================================

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIG  := signoff/lardiff.toml

MODE    ?= fast
CORNER  ?= tt
VDD     ?=
TEMP    ?=

mode_value   = $(if $(filter fast 1,$(MODE)),1,$(if $(filter slow 0,$(MODE)),0,$(error MODE must be fast or slow)))
corner_name  = $(if $(filter tt,$(CORNER)),tt,$(if $(filter ss,$(CORNER)),ss_cold,$(if $(filter ff,$(CORNER)),ff_cold,$(CORNER))))
at_values    = --at mode=$(mode_value)$(if $(VDD), --at vdd=$(VDD))$(if $(TEMP), --at temp=$(TEMP))

.PHONY: all tran mc headroom layout rules picture check test signoff clean

all: check

# ----------------------------------------------------------------------
# Tone at one condition
# ----------------------------------------------------------------------
# CORNER takes a process (tt, ss, ff) or a corner name of the limits file, and
# ss and ff take the passives of that corner. The rows' own verdicts are left
# out because MODE overrides their conditions.
tran:
	$(SIGNOFF) sim $(CONFIG) tone --corner $(corner_name) $(at_values) | grep -v '^row '

# ----------------------------------------------------------------------
# Mismatch pass count
# ----------------------------------------------------------------------
# 20 fixed-seed samples at slow process and -40 C (the ss_cold corner),
# with MODE and VDD as given.
MC_SAMPLES := 20

mc:
	rm -rf build/mc
	$(SIGNOFF) sim $(CONFIG) mc --corner ss_cold --at mode=$(mode_value) --at vdd=$(if $(VDD),$(VDD),3.0) \
	  --samples $(MC_SAMPLES) --out build/mc > build/mc.log
	$(PYTHON) -m lardiff.tally build/mc/spec/mc --samples $(MC_SAMPLES)

# ----------------------------------------------------------------------
# Saturation margin of the core at both ends of the swing
# ----------------------------------------------------------------------
headroom:
	benches/blocks/run headroom $(corner_name) mode=$(mode_value)$(if $(VDD), vdd=$(VDD))

# ----------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------
# The layout scripts need the klayout module, which PYTHON_EXE has.
CORE_GDS := build/gds/core.gds

layout:
	$(PYTHON_EXE) layout/core.py
	$(PYTHON_EXE) layout/extract.py $(CORE_GDS) core -o build/extracted/core_own.spice

rules:
	@status=0; for rule in lub widespace; do \
	  $(PYTHON_EXE) layout/rules.py $$rule $(CORE_GDS) --top core || status=1; \
	done; exit $$status

picture:
	$(PYTHON_EXE) layout/picture.py $(CORE_GDS) doc/core-layout.png --top core

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

check: test layout rules signoff

clean:
	rm -rf build
