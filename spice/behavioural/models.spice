* oscillator and dividers as one block for the settling run: the feedback edge at fc / n, no ring
* clock, so the time step can grow between reference edges. The band pins are not read, because
* the run holds its preset band. d_osc schedules each edge from the control a quarter of a half
* period before it, and the edge reaches the pfd through two kit inverters.
.subckt vco_fb_model vcp vcz band0 band1 band2 fb vdd vss
.param fc=1e9 vc=0.6923 k1=650e6 beta=-0.3 n=32
bctl ctl vss v = v(vcp) - {vc} + {beta}*(v(vcz) - {vc})
aosc ctl fbd pll_fb_osc
.model pll_fb_osc d_osc(cntl_array=[-0.5 0.5] freq_array=[{(fc - 0.5*k1)/n} {(fc + 0.5*k1)/n}] duty_cycle=0.5
+ init_phase=90 rise_delay=1p fall_delay=1p)
afb [fbd] [fbi] pll_fb_dac
.model pll_fb_dac dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
xn1 fbm fbi vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp1 fbm fbi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn2 fb fbm vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp2 fb fbm vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends
