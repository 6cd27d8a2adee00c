# ------------------------------------------------------------------------------
# Makefile  build, simulate and sign off imtick
# ------------------------------------------------------------------------------
CORNER ?= tt_1v20_27c
IIN    ?= 250n
JOBS   ?= 4
PYTHON ?= python3
CORE_GDS     := build/layout/imtick_core.gds
CORE_NETLIST := build/extracted/imtick_core.spice
NEEDS  := $(PYTHON) scripts/needs.py
export PDK ?= ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: all sim trim trim-test test unit-test psp-check signoff core-gds core-layout ramp datasheet clean
.PHONY: tolerance sweep speed oneshot-tolerance corner-mismatch model-sweep wake-edge

all: logic osdi

include mk/logic.mk
include mk/osdi.mk

# ------------------------------------------------------------ whole circuit
# on the extracted core, as sign-off simulates it
sim: logic $(CORE_NETLIST)
	@$(NEEDS) $@ numpy
	$(PYTHON) scripts/sim.py --corner $(CORNER) --current=$(IIN) --jobs $(JOBS) --core $(CORE_NETLIST)

trim: logic $(CORE_NETLIST)
	@$(NEEDS) $@ numpy
	$(PYTHON) scripts/sim.py --corner $(CORNER) --trim-only --jobs $(JOBS) --core $(CORE_NETLIST)

# ---------------------------------------------------------- recorded runs
# Each writes its record under doc/records/, misses too, on the extracted core.
tolerance: logic $(CORE_NETLIST)
	@$(NEEDS) $@ numpy
	$(PYTHON) scripts/tolerance.py --jobs $(JOBS) --core $(CORE_NETLIST)

sweep: logic $(CORE_NETLIST)
	@$(NEEDS) $@ numpy
	$(PYTHON) scripts/sweep.py --corner $(CORNER) --jobs $(JOBS) --core $(CORE_NETLIST)

corner-mismatch: logic $(CORE_NETLIST)
	@$(NEEDS) $@ numpy
	$(PYTHON) scripts/corner_mismatch.py --jobs $(JOBS) --core $(CORE_NETLIST)

speed: logic $(CORE_NETLIST)
	@$(NEEDS) $@ numpy
	$(PYTHON) scripts/speed.py --jobs $(JOBS) --core $(CORE_NETLIST)

# SREF events just before a clock edge at the extreme corners
wake-edge: logic $(CORE_NETLIST)
	@$(NEEDS) $@ numpy
	$(PYTHON) scripts/wake_edge.py --jobs $(JOBS) --core $(CORE_NETLIST)

oneshot-tolerance: osdi
	@$(NEEDS) $@ numpy
	$(PYTHON) scripts/deck_tolerance.py --deck benches/oneshot.sp --jobs $(JOBS)

# the model, fitted at each corner, against the recorded transistor sweeps
model-sweep: logic $(CORE_NETLIST)
	@$(NEEDS) $@ numpy
	$(PYTHON) scripts/model_sweep.py --jobs $(JOBS) --core $(CORE_NETLIST)

# the accuracy inputs at trim code 16 on Magic's netlist and the merged one
.PHONY: merged-check
merged-check: logic $(CORE_NETLIST)
	@$(NEEDS) $@ numpy
	$(PYTHON) scripts/merged_check.py --jobs $(JOBS) --magic $(MAGIC_NETLIST) --merged $(CORE_NETLIST)

# the accuracy inputs at trim code 16 on the circuit of BEFORE and on this one
BEFORE ?= 7e5004d
.PHONY: side-by-side
side-by-side: logic $(CORE_NETLIST)
	@$(NEEDS) $@ numpy
	$(PYTHON) scripts/side_by_side.py --jobs $(JOBS) --before $(BEFORE) --core $(CORE_NETLIST)

# ------------------------------------------------------------------- checks
unit-test:
	@$(NEEDS) $@ numpy matplotlib
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# the project's PSP build against the kit's: device currents, bias point, codes
psp-check: logic osdi
	@$(NEEDS) $@ numpy
	$(PYTHON) -m unittest tests/check_psp_build.py -v

# the commit that the sign-off results belong to, for make datasheet
define record-commit
@mkdir -p build/signoff
@{ echo "commit = $$(git rev-parse HEAD)"; \
   if [ -z "$$(git status --porcelain)" ]; then echo "tree = clean"; else echo "tree = modified"; fi; \
 } > build/signoff/run_commit.txt
endef

signoff: logic $(CORE_GDS) $(CORE_NETLIST)
	$(record-commit)
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# CI's whole test. The PSP build check and the smaller configurations run
# beside the converter's sign-off, whose benches would otherwise wait for them
# on idle cores, and their logs are printed once it ends.
test: unit-test rtl-test logic osdi $(CORE_GDS) $(CORE_NETLIST)
	@$(NEEDS) $@ numpy matplotlib
	@rm -rf build/test && mkdir -p build/test
	$(record-commit)
	@( $(MAKE) --no-print-directory psp-check > build/test/psp-check.log 2>&1; \
	   echo $$? > build/test/psp-check.status ) & \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|signoff/imtick.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/test/signoff-$$name.log 2>&1; \
	    echo $$? > build/test/signoff-$$name.status ) & \
	done; \
	echo "signoff run signoff/imtick.toml"; \
	signoff run signoff/imtick.toml; echo $$? > build/test/signoff-imtick.status; \
	wait; \
	failed=0; \
	for log in build/test/*.log; do \
	  echo "---- $$log"; cat $$log; \
	done; \
	for status in build/test/*.status; do \
	  if [ "$$(cat $$status)" != 0 ]; then echo "$$status: exit $$(cat $$status)"; failed=1; fi; \
	done; \
	exit $$failed
	$(MAKE) datasheet

# --------------------------------------------------------------- drawn core
KLAYOUT      ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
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

# Magic's extraction, then its fingers merged into the netlist that sign-off
# simulates. The configurations name that netlist as extracted, and signoff
# extract would return it, so the extraction blanks it with -D merged=.
MAGIC_NETLIST := build/extracted/magic/imtick_core.spice

define extract-core
rm -f $(CORE_NETLIST) $(MAGIC_NETLIST)
signoff extract signoff/core.toml imtick_core -D merged= --to $(dir $(MAGIC_NETLIST))
$(PYTHON) scripts/merge_extracted.py $(MAGIC_NETLIST) $(CORE_NETLIST)
endef

# the core's extraction and sign-off, then the trim and one conversion at
# 250 nA at typical on the merged netlist
core-layout: core-gds doc/imtick_core.png logic
	$(extract-core)
	signoff run signoff/core.toml
	$(PYTHON) scripts/sim.py --corner tt_1v20_27c --current 250n --jobs $(JOBS) --core $(CORE_NETLIST)

# Remade only when the layout script, a cell of the core or the merge script
# changes, so that recorded runs started side by side share one extraction.
$(CORE_NETLIST): layout/imtick_core.py cells/imtick_core.spice cells/imtick_steering.spice cells/imtick_capacitors.spice cells/imtick_comparator.spice scripts/merge_extracted.py
	$(MAKE) core-gds
	$(extract-core)

# ------------------------------------------------------------------- model
# The model fitted from block benches at CORNER (extracted core), or the
# parameter file given as PARAMS.
ramp: logic $(CORE_NETLIST)
	@$(NEEDS) $@ numpy matplotlib
	$(PYTHON) scripts/ramp.py --corner $(CORNER) --core $(CORE_NETLIST) $(if $(PARAMS),--params $(PARAMS))

# --------------------------------------------------------------- datasheet
# from the sign-off results under build/signoff (make signoff) and the records
datasheet:
	@$(NEEDS) $@ numpy matplotlib
	$(PYTHON) scripts/datasheet.py

clean:
	rm -rf build

# trim procedure near both ends of its range
trim-test: logic $(CORE_NETLIST)
	@$(NEEDS) $@ numpy
	$(PYTHON) scripts/trim_range.py
