* the pll's analog core with the feedback divider, for the level above the leaf cells
.subckt pll_core ref_clk clk_out tap phase_err bias_en rst_n pre trk_en acq_en nsel band0 band1 band2 out_en vdd vss
xbias bias_en vmid ibias_cpl ibias_cph vdd vss bias_gen
xpfd ref_clk fb up upb dn dnb phase_err vdd vss pfd
xcpl up upb dn dnb trk_en nsel ibias_cpl vcp vcz vdd vss cp_track
xcph up dn acq_en nsel ibias_cph vcp vcz vdd vss cp_acq
xfilter vcp vcz pre vmid vdd vss loop_filter
xvco vcp vcz band0 band1 band2 clk vdd vss vco
xfb clk rst_n nsel tap fb vdd vss fb_path
xout clk out_en clk_out vdd vss out_buf

* estimated wire loads between blocks
cwref ref_clk vss 10f
cwfb fb vss 5f
cwup up vss 8f
cwupb upb vss 6f
cwdn dn vss 8f
cwdnb dnb vss 6f
cwclk clk vss 8f
.ends
