* behavioural stand-ins with the ports of the transistor blocks, for the model form of the loop

.model pll_adc adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd})
.model pll_dac dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)

* tristate pfd: two flops reset by their and, 120 ps of reset path
.subckt pfd_model ref fb up upb dn dnb phase_err vdd vss
aref [ref fb] [refd fbd] pll_adc
ahigh high pll_high
aup high refd low rst upd upnd pll_dff
adn high fbd low rst dnd dnnd pll_dff
areset [upd dnd] rst pll_and
aout [upd upnd dnd dnnd low] [up upb dn dnb phase_err] pll_dac
alow low pll_low
.model pll_high d_pullup
.model pll_low d_pulldown
.model pll_dff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model pll_and d_and(rise_delay=90p fall_delay=90p)
.ends

* pump: icp into vcp and alpha icp out of vcz on up, the reverse on down
.subckt cp_track_model up upb dn dnb en nsel ibias vcp vcz vdd vss
.param icp_unit=2.25u alpha=0.8
bvcp vss vcp i = {icp_unit}*(3 + (v(nsel) > {vdd/2}))*(v(en) > {vdd/2})*(v(up) - v(dn))/{vdd}
bvcz vcz vss i = {alpha*icp_unit}*(3 + (v(nsel) > {vdd/2}))*(v(en) > {vdd/2})*(v(up) - v(dn))/{vdd}
.ends

.subckt cp_acq_model up dn en nsel ibias vcp vcz vdd vss
.param icp_unit=5.625u alpha=0.7
bvcp vss vcp i = {icp_unit}*(3 + (v(nsel) > {vdd/2}))*(v(en) > {vdd/2})*(v(up) - v(dn))/{vdd}
bvcz vcz vss i = {alpha*icp_unit}*(3 + (v(nsel) > {vdd/2}))*(v(en) > {vdd/2})*(v(up) - v(dn))/{vdd}
.ends

* oscillator: fc at band bc and vcp = vcz = vc, k1 on vcp, beta k1 on vcz, fstep a band
.subckt vco_model vcp vcz band0 band1 band2 clk vdd vss
.param fc=1e9 vc=0.6923 bc=3 fstep=115e6 k1=650e6 beta=-0.3
bctl ctl vss v = v(vcp) - {vc} + {beta}*(v(vcz) - {vc})
+ + {fstep/k1}*((v(band0) > {vdd/2}) + 2*(v(band1) > {vdd/2}) + 4*(v(band2) > {vdd/2}) - {bc})
aosc ctl clkd pll_osc
.model pll_osc d_osc(cntl_array=[-0.5 0.5] freq_array=[{fc - 0.5*k1} {fc + 0.5*k1}] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p)
aclk [clkd] [clk] pll_dac
.ends


* mid-rail only: the pump models need no unit current
.subckt bias_gen_model en vmid ibias_cpl ibias_cph vdd vss
bmid vmid vss v = {vdd/2}
.ends

* divide by 8 to the tap and by 3 or 4 to the feedback, each on the input's rising edge
.subckt fb_path_model clk rst_n nsel tap fb vdd vss
.param n=32 delay=200p
aclk [clk] [clkd] pll_adc
atap clkd tapd pll_div8
adiv clkd fbd pll_divn
aout [tapd fbd] [tap fb] pll_dac
.model pll_div8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=1p fall_delay=1p)
.model pll_divn d_fdiv(div_factor={n} high_cycles={n/4} i_count=0 rise_delay={delay} fall_delay={delay})
.ends

* output gate without its latch
.subckt out_buf_model in en out vdd vss
bout out vss v = {vdd}*(v(in) > {vdd/2})*(v(en) > {vdd/2})
.ends
