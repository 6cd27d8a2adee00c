# ------------------------------------------------------------------------------
# osdi.mk  PSP 103 with voltage limiting, built from the kit's source
# ------------------------------------------------------------------------------

OSDI_BUILD  := build/osdi
PSP_LIMITED := $(OSDI_BUILD)/psp103.osdi
PSP_SOURCE  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/verilog-a/psp103

.PHONY: osdi

osdi: $(PSP_LIMITED)

$(PSP_LIMITED): scripts/psp_limited.py $(wildcard $(PSP_SOURCE)/*.va $(PSP_SOURCE)/*.include)
	$(PYTHON) scripts/psp_limited.py --output $@
