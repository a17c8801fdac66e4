retime: fb_retime on the 125 MHz tap, q into the pfd's fb input

.param tcyc=8n
.param tz=0.5n
.param apat=1
.param astep=0
.param son=1n
.param soff=2n
.csparam vsup={vdd}
.csparam period={tcyc}
.csparam tfirst={tz}

vsup vdd 0 {vdd}

* tap through two inverters, sized as the divider's output
vclk csrc 0 pulse(0 {vdd} {tz} 60p 60p {0.5*tcyc-60p} {tcyc})
xclk1n cmid csrc 0 0 sg13_lv_nmos w=0.5u l=0.13u
xclk1p cmid csrc vdd vdd sg13_lv_pmos w=1u l=0.13u
xclk2n clk cmid 0 0 sg13_lv_nmos w=0.6u l=0.13u
xclk2p clk cmid vdd vdd sg13_lv_pmos w=1.2u l=0.13u
clogic clk 0 13f

* terminal count: a pattern of gaps of 3 and 4 tap cycles, launched 0.3 to 1.5 ns after
* the tap's rising edge, in series with a single pulse for the setup and hold searches
vpat dpat 0 pwl(0 0
+ {tz+2*tcyc+0.3n} 0 {tz+2*tcyc+0.38n} {apat*vdd} {tz+3*tcyc+1.5n} {apat*vdd} {tz+3*tcyc+1.58n} 0
+ {tz+5*tcyc+1.5n} 0 {tz+5*tcyc+1.58n} {apat*vdd} {tz+6*tcyc+0.3n} {apat*vdd} {tz+6*tcyc+0.38n} 0
+ {tz+9*tcyc+0.9n} 0 {tz+9*tcyc+0.98n} {apat*vdd} {tz+10*tcyc+0.9n} {apat*vdd} {tz+10*tcyc+0.98n} 0
+ {tz+12*tcyc+0.3n} 0 {tz+12*tcyc+0.38n} {apat*vdd} {tz+13*tcyc+0.3n} {apat*vdd} {tz+13*tcyc+0.38n} 0
+ {tz+15*tcyc+1.5n} 0 {tz+15*tcyc+1.58n} {apat*vdd} {tz+16*tcyc+1.5n} {apat*vdd} {tz+16*tcyc+1.58n} 0
+ {tz+19*tcyc+0.6n} 0 {tz+19*tcyc+0.68n} {apat*vdd} {tz+20*tcyc+1.2n} {apat*vdd} {tz+20*tcyc+1.28n} 0
+ {tz+23*tcyc+1.2n} 0 {tz+23*tcyc+1.28n} {apat*vdd} {tz+24*tcyc+0.6n} {apat*vdd} {tz+24*tcyc+0.68n} 0
+ {tz+26*tcyc+0.3n} 0 {tz+26*tcyc+0.38n} {apat*vdd} {tz+27*tcyc+1.5n} {apat*vdd} {tz+27*tcyc+1.58n} 0)
vstep dsrc dpat pwl(0 0 {son} 0 {son+80p} {astep*vdd} {soff} {astep*vdd} {soff+80p} 0)
xd1n dmid dsrc 0 0 sg13_lv_nmos w=0.3u l=0.13u
xd1p dmid dsrc vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xd2n d dmid 0 0 sg13_lv_nmos w=0.3u l=0.13u
xd2p d dmid vdd vdd sg13_lv_pmos w=0.6u l=0.13u

xdut clk d q vdd 0 fb_retime
cfb q 0 6f
cwire q 0 2f

.control
set num_threads=1
let v10 = 0.1*vsup
let v50 = 0.5*vsup
let v90 = 0.9*vsup
let tstep = period/1600

* pattern: d is captured on the tap's falling edge, half a cycle after it was launched
let tpattern = tfirst + 29*period
tran $&tstep $&tpattern 0 $&tstep
compose cycles values 2 5 9 12 15 19 23 26
let nevent = length(cycles)
let delays = vector(nevent)
let rises = vector(nevent)
let e = 0
while e lt nevent
  let tedge = tfirst + (cycles[e] + 0.5)*period
  let tlow = tedge - 0.25*period
  let thigh = tedge + 0.25*period
  meas tran tclkfall when v(clk)=$&v50 fall=1 from=$&tlow to=$&thigh
  meas tran tqrise when v(q)=$&v50 rise=1 from=$&tlow to=$&thigh
  meas tran tq10 when v(q)=$&v10 rise=1 from=$&tlow to=$&thigh
  meas tran tq90 when v(q)=$&v90 rise=1 from=$&tlow to=$&thigh
  let delays[e] = tqrise - tclkfall
  let rises[e] = tq90 - tq10
  let e = e + 1
end
let tcq_nominal = mean(delays)
let clk_to_q = 1e12*tcq_nominal
let spread = 1e12*(vecmax(delays) - vecmin(delays))
let qrise = 1e12*vecmax(rises)
set tcqnom = "$&tcq_nominal"
echo "retime pattern: clock to q $&clk_to_q ps, spread $&spread ps, q rise $&qrise ps"
set figures = "$&clk_to_q $&spread $&qrise"
destroy all

* single d pulses around the tap's second falling edge. a pass captures d high with at
* most 10% more clock to q than the pattern's mean
alterparam apat = 0
alterparam astep = 1
let tcap = tfirst + 1.5*period
let tend = tcap + 0.25*period
let tnom = $tcqnom

* setup: d rises x before the edge and stays high
let lo = -0.3n
let hi = 1n
let setup = 1
let i = 0
while i lt 11
  let x = (lo + hi)/2
  if i = 0
    let x = hi
  end
  let t_on = tcap - x
  let t_off = tcap + 0.2*period
  alterparam son = $&t_on
  alterparam soff = $&t_off
  reset
  tran $&tstep $&tend 0 $&tstep
  meas tran tclkfall when v(clk)=$&v50 fall=2
  meas tran tdrise when v(d)=$&v50 rise=1
  let tcheck = tclkfall + 0.15*period
  meas tran qcheck find v(q) at=$&tcheck
  let pass = qcheck gt v50
  if pass
    let tlow = tclkfall - 0.1*period
    meas tran tqrise when v(q)=$&v50 rise=1 from=$&tlow
    let pass = (tqrise - tclkfall) le 1.1*tnom
  end
  let margin = tclkfall - tdrise
  set passrun = "$&pass"
  set marginrun = "$&margin"
  destroy all
  if $passrun
    let hi = x
    let setup = $marginrun
  else
    if i = 0
      let setup = 1
      break
    end
    let lo = x
  end
  let i = i + 1
end

* hold: d rose long before and falls x after the edge
let lo = -0.5n
let hi = 0.5n
let hold = 1
let i = 0
while i lt 11
  let x = (lo + hi)/2
  if i = 0
    let x = hi
  end
  let t_on = tcap - 0.2*period
  let t_off = tcap + x
  alterparam son = $&t_on
  alterparam soff = $&t_off
  reset
  tran $&tstep $&tend 0 $&tstep
  meas tran tclkfall when v(clk)=$&v50 fall=2
  meas tran tdfall when v(d)=$&v50 fall=1
  let tcheck = tclkfall + 0.15*period
  meas tran qcheck find v(q) at=$&tcheck
  let pass = qcheck gt v50
  if pass
    let tlow = tclkfall - 0.1*period
    meas tran tqrise when v(q)=$&v50 rise=1 from=$&tlow
    let pass = (tqrise - tclkfall) le 1.1*tnom
  end
  let margin = tdfall - tclkfall
  set passrun = "$&pass"
  set marginrun = "$&margin"
  destroy all
  if $passrun
    let hi = x
    let hold = $marginrun
  else
    if i = 0
      let hold = 1
      break
    end
    let lo = x
  end
  let i = i + 1
end

* a search whose easy end fails leaves 1 s, far outside any limit
let setup_ps = 1e12*setup
let hold_ps = 1e12*hold
compose result values $figures
let clk_to_q_ps = result[0]
let spread_ps = result[1]
let q_rise_ps = result[2]
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "spread_ps = $&spread_ps"
echo "q_rise_ps = $&q_rise_ps"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
.endc
.end
