yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/logic

read_slang rtl/fb_divider.sv
synth -top fb_divider -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
yosys rename -enumerate

# cell modules let check and the converter see each pin's direction
read_liberty -lib $liberty
check -assert -noinit
stat -liberty $liberty

write_verilog -noattr $out/fb_divider.v
write_json $out/fb_divider.json
