# ----------------------------------------------------------------------------
# Makefile   Logta simulation, sweeps and tests
# ----------------------------------------------------------------------------
CORNER ?= tt
VDD    ?= 1.8
TEMP   ?= 27
MODE   ?= low-power
PYTHON ?= python3
SHELL  := /bin/bash
.SHELLFLAGS := -o pipefail -c

CORNERS := tt ss ff sf fs

# ============================================================================
# Argument checks
# ============================================================================
ifeq ($(filter $(CORNER),$(CORNERS)),)
$(error CORNER=$(CORNER) is not a SKY130 process corner; use one of: $(CORNERS))
endif
ifneq ($(shell $(PYTHON) -c 'import sys; v = float(sys.argv[1]); print(1 if 1.6 <= v <= 2.0 else "")' '$(VDD)' 2>/dev/null),1)
$(error VDD=$(VDD) is outside the supply range; use a value from 1.6 to 2.0 V)
endif
ifneq ($(shell $(PYTHON) -c 'import sys; v = float(sys.argv[1]); print(1 if -55 <= v <= 125 else "")' '$(TEMP)' 2>/dev/null),1)
$(error TEMP=$(TEMP) is outside the temperature range; use a value from -55 to 125 C)
endif
ifeq ($(filter $(MODE),full low-power),)
$(error MODE=$(MODE) is not a mode; use one of: full low-power)
endif

RUN := $(PYTHON) scripts/run_bench.py --corner $(CORNER) --vdd $(VDD) --temp $(TEMP)
LP  := $(if $(filter full,$(MODE)),0,1)

.PHONY: sim sweep step crossings margins test clean

# ============================================================================
# Targets
# ============================================================================
sim:
	$(RUN) ac --param lp=1 | grep '^#'

sweep:
	$(RUN) ac --param lp=$(LP) | grep '^#'

step:
	$(RUN) step

# Drawn core: GDS under build/layout; the committed pictures under doc are
# written only by make pictures
CORE_CELLS := ncore pcore ncmfb pcmfb
.PHONY: layout pictures pex
layout:
	$(PYTHON) layout/core.py --png '' $(CORE_CELLS)

pictures:
	$(PYTHON) layout/core.py $(CORE_CELLS)

pex: layout
	signoff extract signoff/core.toml $(CORE_CELLS)
	signoff sim signoff/core.toml ac --corner tt --out build/pex/ac
	signoff sim signoff/logta.toml step --corner tt --out build/pex/step

# Each block's shortest bench at the crossing corners, outside CI
CROSSINGS := ss_cold_high ff_hot_low ff_rc_high ss_rc_low
crossings:
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  for bench in ac cmloop targets trip power function; do \
	    at=""; case $$bench in ac|cmloop) at="--at lp=1,0" ;; esac; \
	    signoff sim bench/crossings.toml $$bench --corner $$corner --samples 0 $$at \
	      --out build/crossings/$$bench-$$corner > build/crossings/$$bench-$$corner.log 2>&1 || exit 1; \
	    grep -v '^Not a sign-off' build/crossings/$$bench-$$corner.log; \
	  done; \
	done

# Verilog-A model fitted from the schematic blocks, against the transistors
.PHONY: model model-records
model:
	$(PYTHON) model/bench.py --corner $(CORNER) --vdd $(VDD) --temp $(TEMP)

# Model records at every corner of the limits, outside CI
model-records:
	$(PYTHON) model/records.py

# Datasheet from a sign-off run (SIGNOFF_RUN names another run folder,
# RUN_COMMIT the commit that it was made at, SCHEMATIC_RUN a schematic-only
# run of the benches and SCHEMATIC_COMMIT its commit)
SIGNOFF_RUN      ?= build/signoff
RUN_COMMIT       ?=
SCHEMATIC_RUN    ?=
SCHEMATIC_COMMIT ?=
.PHONY: datasheet
datasheet:
	$(PYTHON) scripts/datasheet.py $(SIGNOFF_RUN) $(if $(RUN_COMMIT),--commit $(RUN_COMMIT)) \
	  $(if $(SCHEMATIC_RUN),--schematic $(SCHEMATIC_RUN)) \
	  $(if $(SCHEMATIC_COMMIT),--schematic-commit $(SCHEMATIC_COMMIT))

# Vds - Vdsat of the core devices at the binding cases
margins:
	$(PYTHON) scripts/margins.py

test:
	$(PYTHON) -m unittest discover -s tests -v

clean:
	rm -rf build
