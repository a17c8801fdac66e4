* the pll's analog core with the feedback divider, for the level above the leaf cells
.subckt pll_core ref_clk clk_out tap phase_err bias_en rst_n pre trk_en acq_en nsel band0 band1 band2 out_en vdd vss
xbias bias_en vmid ibias_cpl ibias_cph vdd vss bias_gen
xpfd ref_clk fb up upb dn dnb up_h dn_h phase_err vdd vss pfd
xcpl up upb dn dnb trk_en nsel ibias_cpl vcp vcz vdd vss cp_track
xcph up_h dn_h acq_en nsel ibias_cph vcp vcz vdd vss cp_acq
xfilter vcp vcz pre vmid vdd vss loop_filter
xvco vcp vcz band0 band1 band2 clk vdd vss vco
xfb clk rst_n nsel tap fb vdd vss fb_path
xout clk out_en clk_out vdd vss out_buf

* wire loads between blocks from the floorplan, written by layout/floorplan.py spice
cwrefclk ref_clk vss 30.6f
cwfb fb vss 5.1f
cwup up vss 0.5f
cwupb upb vss 0.5f
cwdn dn vss 0.5f
cwdnb dnb vss 0.5f
cwuph up_h vss 16.9f
cwdnh dn_h vss 16.5f
cwclk clk vss 10.6f
.ends
