yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/logic
set sources [lsort [glob rtl/*.sv]]

read_slang {*}$sources --top pll_logic
synth -top pll_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# a tie cell for every constant bit, and a buffer wherever two ports would share a net,
# so that every port of the SPICE subckt is a net of its own
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets
insbuf -buf sg13g2_buf_1 A X
opt_clean
yosys rename -enumerate

# cell modules let check and the converter see each pin's direction
read_liberty -lib $liberty
check -assert -noinit
tee -o $out/pll_logic.stat stat -liberty $liberty

write_verilog -noattr $out/pll_logic.v
write_json $out/pll_logic.json
