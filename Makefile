# ------------------------------------------------------------------------------
# Makefile  build, simulate and sign off imtick
# ------------------------------------------------------------------------------
CORNER ?= tt_1v20_27c
IIN    ?= 250n
JOBS   ?= 2
PYTHON ?= python3
export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all sim trim trim-test test unit-test psp-check signoff core-layout ramp datasheet clean
.PHONY: tolerance sweep speed oneshot-tolerance

all: logic osdi

include mk/logic.mk
include mk/osdi.mk

# ------------------------------------------------------------ whole circuit
sim: logic osdi
	$(PYTHON) scripts/sim.py --corner $(CORNER) --current $(IIN) --jobs $(JOBS)

trim: logic osdi
	$(PYTHON) scripts/sim.py --corner $(CORNER) --trim-only --jobs $(JOBS)

# ---------------------------------------------------------- recorded runs
# Each writes its record under doc/records/, misses too.
tolerance: logic osdi
	$(PYTHON) scripts/tolerance.py --jobs $(JOBS)

sweep: logic osdi
	$(PYTHON) scripts/sweep.py --corner $(CORNER) --jobs $(JOBS)

speed: logic osdi
	$(PYTHON) scripts/speed.py --jobs $(JOBS)

oneshot-tolerance: osdi
	$(PYTHON) scripts/deck_tolerance.py --deck benches/oneshot.sp --jobs $(JOBS)

# ------------------------------------------------------------------- checks
unit-test:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# the project's PSP build against the kit's: device currents, bias point, codes
psp-check: logic osdi
	$(PYTHON) -m unittest tests/check_psp_build.py -v

signoff: logic
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: unit-test rtl-test psp-check signoff

# ------------------------------------------------------------- not built yet
core-layout ramp datasheet:
	@echo "make $@: not built yet; it is listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build

# trim procedure near both ends of its range
trim-test: logic osdi
	$(PYTHON) scripts/trim_range.py
