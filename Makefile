# ------------------------------------------------------------------------------
# Makefile  build, simulate and sign off imtick
# ------------------------------------------------------------------------------
CORNER ?= tt_1v20_27c
IIN    ?= 250n
PYTHON ?= python3
export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all sim trim trim-test test unit-test signoff core-gds core-layout ramp datasheet clean

all: logic

include mk/logic.mk

# ------------------------------------------------------------ whole circuit
sim: logic
	$(PYTHON) scripts/sim.py --corner $(CORNER) --current $(IIN)

trim: logic
	$(PYTHON) scripts/sim.py --corner $(CORNER) --trim-only

# ------------------------------------------------------------------- checks
unit-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff: logic $(CORE_GDS)
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: unit-test rtl-test signoff

# --------------------------------------------------------------- drawn core
KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_GDS      = build/layout/imtick_core.gds
export KLAYOUT_PATH

# Drawn afresh on every call, with the old GDS removed first, so that a
# layout script that fails leaves no stale layout for the checks.
core-gds:
	rm -f build/layout/imtick_*.gds
	$(KLAYOUT) -zz -r layout/imtick_core.py -rd out=build/layout

$(CORE_GDS): core-gds ;

# generated plan view, committed with its generator
doc/imtick_core.png: $(CORE_GDS) layout/plot_core.py
	$(KLAYOUT) -zz -r layout/plot_core.py -rd gds=$(CORE_GDS) -rd png=$@

core-layout: core-gds doc/imtick_core.png
	signoff run signoff/core.toml

# ------------------------------------------------------------- not built yet
ramp datasheet:
	@echo "make $@: not built yet; it is listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build

# trim procedure near both ends of its range
trim-test: logic
	$(PYTHON) scripts/trim_range.py
