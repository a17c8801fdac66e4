KIT_CELLS ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC ?= build/logic
LOGIC_SOURCES := $(wildcard rtl/*.sv)

.PHONY: logic
all: logic
logic: $(LOGIC)/pll_logic.v $(LOGIC)/pll_logic.spice
	@awk '/ cells$$/ {print "pll_logic: " $$1 " cells"}' $(LOGIC)/pll_logic.stat

# abc hangs in a long TMPDIR when TERM is unset or dumb
$(LOGIC)/pll_logic.v $(LOGIC)/pll_logic.json $(LOGIC)/pll_logic.stat &: $(LOGIC_SOURCES) \
    syn/pll_logic.tcl $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	@mkdir -p $(LOGIC)
	TMPDIR=/tmp yosys -q -l $(LOGIC)/pll_logic.yosys.log -c syn/pll_logic.tcl

$(LOGIC)/pll_logic.spice: $(LOGIC)/pll_logic.json syn/yosys_to_spice.py \
    $(KIT_CELLS)/spice/sg13g2_stdcell.spice
	$(PYTHON) syn/yosys_to_spice.py --top pll_logic $< $(KIT_CELLS)/spice/sg13g2_stdcell.spice $@
