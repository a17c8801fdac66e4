ring_level: differential to cmos converter driven at the ring swing, 15 fF load
* the drivers copy one ring stage: starved inverters on a 0.78 V rail with a 10 um capacitor (158 fF),
* more than the drawn node's 28 fF capacitor and 88 fF of wiring, so the edges are a little slower
.param vring=0.78 tedge=60p

.subckt ringstage in out vr vss
xn out in vss vss sg13_lv_nmos w=32u l=0.26u ng=16
xp out in vr vr sg13_lv_pmos w=64u l=0.13u ng=32
xc out vss cap_cmim w=10u l=10u
.ends

vsup vdd 0 {vdd}
vlev vlev 0 {vdd}
vr vr 0 {vring}
vstim1 s1 0 pulse(0 {vring} 0 {tedge} {tedge} 0.44n 1.0n)
vstim2 s2 0 pulse({vring} 0 0 {tedge} {tedge} 0.44n 1.0n)
xd1 s1 inn vr 0 ringstage
xd2 s2 inp vr 0 ringstage
xdut inp inn out vlev 0 ring_level
cl out 0 15f

.control
set num_threads=1

* 1.0 GHz, 30 cycles at 100 steps a cycle
tran 10p 30n 0 10p
meas tran ta when v(inp)=v(inn) rise=20
meas tran tb when v(out)=0.6 rise=20
meas tran tc when v(out)=0.6 fall=20
meas tran td when v(out)=0.6 rise=21
let pa_vec = -v(vlev) * i(vlev)
meas tran pa avg pa_vec from=10n to=30n
let delay_ps = (tb - ta) * 1e12
let duty_pct = 100 * (tc - tb) / (td - tb)
let power_uw = pa * 1e6
echo "delay_ps = $&delay_ps"
echo "duty_pct = $&duty_pct"
echo "power_uw = $&power_uw"

* 1.7 GHz, above the fast corner's top band
alter @vstim1[pulse] = [ 0 0.78 0 60p 60p 0.234n 0.588n ]
alter @vstim2[pulse] = [ 0.78 0 0 60p 60p 0.234n 0.588n ]
tran 5.88p 17.64n 0 5.88p
meas tran te when v(inp)=v(inn) rise=20
meas tran tf when v(out)=0.6 rise=20
meas tran tg when v(out)=0.6 fall=20
meas tran th when v(out)=0.6 rise=21
let pb_vec = -v(vlev) * i(vlev)
meas tran pb avg pb_vec from=6n to=17.64n
let delay_top_ps = (tf - te) * 1e12
let duty_top_pct = 100 * (tg - tf) / (th - tf)
let power_top_uw = pb * 1e6
echo "delay_top_ps = $&delay_top_ps"
echo "duty_top_pct = $&duty_top_pct"
echo "power_top_uw = $&power_top_uw"
.endc
.end
