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

.PHONY: all tran mc headroom gatestress trip ddasweep model spectrum datasheet layout symmetry rules picture check test signoff clean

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
# Gate voltages of every device
# ----------------------------------------------------------------------
# Both operating points, the supply ramp and both MODE edges, with the
# core extracted. MODE gives the mode that the run starts in. The head of
# each device table is printed even when a row is missed, and the target
# then fails.
gatestress:
	rm -rf build/gatestress
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) gatestress --corner $(corner_name) $(at_values) --out build/gatestress \
	  | grep -v '^row ' || status=1; \
	for log in build/gatestress/spec/gatestress/*/post.log; do echo "== $$log"; head -n 25 $$log; done; \
	exit $$status

# ----------------------------------------------------------------------
# MODE trip points
# ----------------------------------------------------------------------
# The trip bench at one corner, nominal, from slow mode.
trip:
	$(SIGNOFF) sim $(CONFIG) trip --corner $(corner_name) --at mode=0 --samples 0$(if $(VDD), --at vdd=$(VDD)) --out build/trip | grep -v '^row '

# ----------------------------------------------------------------------
# Open DDA against the Taylor series
# ----------------------------------------------------------------------
# The fit takes the rated swing, 0.8 V of Vod. The PNG goes beside the
# sweep unless DDA_PNG names another file.
DDA_FOLDER = build/blocks/ddasweep.$(corner_name)
DDA_PNG   ?= $(DDA_FOLDER)/ddasweep-fit.png

ddasweep:
	benches/blocks/run ddasweep $(corner_name) mode=$(mode_value)$(if $(VDD), vdd=$(VDD))
	$(PYTHON) -m lardiff.ddafit $(DDA_FOLDER)/ddasweep.txt --vod-max 0.8 --png $(DDA_PNG) \
	  --label "Open DDA, $(corner_name), $(MODE) mode, schematic: points simulated, lines fitted"

# ----------------------------------------------------------------------
# Behavioural model
# ----------------------------------------------------------------------
MODEL_OSDI := build/model/lardiff_ota.osdi

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/lardiff_ota.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# The model bench fits the model at one corner and mode and runs a
# 200-period tone on it. Its spectrum is drawn beside the run.
spectrum: model
	rm -rf build/spectrum
	$(SIGNOFF) sim $(CONFIG) model --corner $(corner_name) $(at_values) --out build/spectrum > build/spectrum.log
	grep -hE '^(hd2_dbc|hd3_dbc|sfdr_db|bw_err_pct|hd3_err_db|voc2f_err_pct) = ' build/spectrum/spec/model/*/command.log
	$(PYTHON) -m lardiff.plots build/spectrum --out build/spectrum --run spectrum \
	  --plot model_spectrum --corner $(corner_name)

# ----------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------
# Tables and curves of doc/datasheet.md and the README's results, from the
# last sign-off run of the whole circuit (RUN names it), and the DDA fit
# at tt in slow mode.
RUN      ?= last
SIGNOFFS := build/signoff/lardiff

datasheet:
	$(PYTHON) -m lardiff.datasheet --values $(SIGNOFFS)/spec/values.csv --limits signoff/lardiff.limits.toml \
	  --config $(CONFIG) --run $(RUN) --datasheet doc/datasheet.md --readme README.md
	$(PYTHON) -m lardiff.plots $(SIGNOFFS) --out doc --run $(RUN)
	$(MAKE) ddasweep CORNER=tt MODE=slow DDA_PNG=doc/ddasweep-fit.png
	{ echo "<!-- Generated by make datasheet RUN=$(RUN): the sign-off tool's tables of run $(RUN). -->"; \
	  echo; echo "# Sign-off tables, run $(RUN)"; \
	  echo; echo "## 1. Whole circuit (signoff/lardiff.toml)"; echo; cat $(SIGNOFFS)/spec/table.md; \
	  echo; echo "## 2. Drawn core (signoff/core.toml)"; echo; cat build/signoff/core/spec/table.md; \
	} > doc/results/signoff-$(RUN).md
	{ echo "<!-- Generated by make datasheet RUN=$(RUN): python3 -m lardiff.modelbench --summary. -->"; \
	  echo; echo "# Model bench, run $(RUN)"; echo; \
	  echo "The fitted parameters and the comparison with the transistors at every corner and mode."; echo; \
	  $(PYTHON) -m lardiff.modelbench --summary $(SIGNOFFS); \
	} > doc/results/model-bench-$(RUN).md

# ----------------------------------------------------------------------
# Drawn core
# ----------------------------------------------------------------------
# The layout scripts need the klayout module, which PYTHON_EXE has. The
# kit's PCell library writes fixed file names in the temporary folder and
# removes them, so each project copy gets a folder of its own, or the
# copies that the fault checks build at once break each other's layout.
CORE_GDS := build/gds/core.gds
KLAYOUT  := mkdir -p build/tmp && TMPDIR=$(CURDIR)/build/tmp $(PYTHON_EXE)

CORE_OWN := build/extracted/core_own.spice

layout:
	$(KLAYOUT) layout/core.py
	$(KLAYOUT) layout/extract.py $(CORE_GDS) core -o $(CORE_OWN)

# Coupling of every differential pair of nets in the core's extraction. The
# full table goes to build/symmetry.txt and the misses and the largest
# asymmetry are printed.
symmetry:
	$(PYTHON) layout/symmetry.py $(CORE_OWN) --table build/symmetry.txt

rules:
	@status=0; for rule in lub widespace; do \
	  $(KLAYOUT) layout/rules.py $$rule $(CORE_GDS) --top core || status=1; \
	done; exit $$status

picture:
	$(KLAYOUT) layout/picture.py $(CORE_GDS) doc/core-layout.png --top core

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, since the drawn core's DRC and
# extraction run mostly on one thread, and each log is printed whole when
# both have ended.
signoff:
	@mkdir -p build; status=0; configs=; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  configs="$$configs $$config"; log=build/$$(basename $$config .toml).signoff.log; \
	  ( $(SIGNOFF) run $$config > $$log 2>&1; echo $$? > $$log.status ) & \
	done; wait; \
	for config in $$configs; do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  echo "== signoff run $$config"; cat $$log; \
	  [ "$$(cat $$log.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

check: test model layout symmetry rules signoff

clean:
	rm -rf build
