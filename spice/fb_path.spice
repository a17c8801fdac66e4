* feedback path: three tspc stages to the fout/8 tap, the synthesised divide by 3 or 4, and the retiming flop
.subckt fb_path clk rst_n nsel tap fb vdd vss
xdiv8 clk tap vdd vss div8
xlogic tap rst_n nsel tc vdd vss fb_divider
xretime tap tc fb vdd vss fb_retime
cwtc tc vss 2f
.ends
