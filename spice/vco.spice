* two-input ring oscillator: vco_vi, ring_core and ring_level
* ictl and iband are pmos gate lines referred to vdd; clk drives one tspc_div2 and out_buf
.subckt vco vcp vcz band0 band1 band2 clk vdd vss
xvi vcp vcz ictl iband vdd vss vco_vi
xrc ictl band0 band1 band2 outp outn iband vdd vss ring_core
xlv outp outn clk vdd vss ring_level
* wires between the cells
cw1 ictl vss 8f
cw2 iband vss 8f
cw3 outp vss 5f
cw4 outn vss 5f
cw5 clk vss 3f
.ends vco
