set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

yosys read_slang rtl/fb_divider.sv
yosys proc
yosys rename fb_divider gold
yosys design -stash gold

# cell functions come from the liberty
yosys read_liberty -ignore_miss_func $liberty
yosys read_verilog build/logic/fb_divider.v
yosys flatten fb_divider
yosys rename fb_divider gate
yosys design -stash gate

yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
yosys async2sync
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv

# induction covers every register state, not only those reached from reset
yosys equiv_simple -seq 4
yosys equiv_induct -seq 4
yosys equiv_status -assert
