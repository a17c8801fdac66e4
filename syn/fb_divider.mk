KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC := build/logic

.PHONY: divider
divider: $(LOGIC)/fb_divider.v $(LOGIC)/fb_divider.spice

# abc hangs in a long TMPDIR when TERM is unset or dumb
$(LOGIC)/fb_divider.v $(LOGIC)/fb_divider.json &: rtl/fb_divider.sv syn/fb_divider.tcl \
    $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	@mkdir -p $(LOGIC)
	TMPDIR=/tmp yosys -q -l $(LOGIC)/fb_divider.yosys.log -c syn/fb_divider.tcl

$(LOGIC)/fb_divider.spice: $(LOGIC)/fb_divider.json syn/yosys_to_spice.py \
    $(KIT_CELLS)/spice/sg13g2_stdcell.spice
	$(PYTHON) syn/yosys_to_spice.py --top fb_divider $< $(KIT_CELLS)/spice/sg13g2_stdcell.spice $@
