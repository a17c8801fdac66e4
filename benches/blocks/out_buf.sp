outbuf: out_buf at 1.0 GHz into 150 fF, enable edges swept over one clock period and searched at the sampling instant

.param tclk=1n
.param ton=3n
.param toff=7n
.csparam vsup={vdd}
.csparam period={tclk}

vsup vdd 0 {vdd}
vdut vdut 0 {vdd}

* clock through two inverters, as from the ring's converter
vsrc src 0 pulse(0 {vdd} {0.5*tclk} 60p 60p {0.5*tclk-60p} {tclk})
xclk1n cmid src 0 0 sg13_lv_nmos w=0.5u l=0.13u
xclk1p cmid src vdd vdd sg13_lv_pmos w=1u l=0.13u
xclk2n in cmid 0 0 sg13_lv_nmos w=1u l=0.13u
xclk2p in cmid vdd vdd sg13_lv_pmos w=2u l=0.13u

* enable from the reference-domain logic, asynchronous to in
ven esrc 0 pwl(0 0 {ton} 0 {ton+80p} {vdd} {toff} {vdd} {toff+80p} 0)
xen1n emid esrc 0 0 sg13_lv_nmos w=0.3u l=0.13u
xen1p emid esrc vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xen2n en emid 0 0 sg13_lv_nmos w=0.3u l=0.13u
xen2p en emid vdd vdd sg13_lv_pmos w=0.6u l=0.13u

xdut in en out vdut 0 out_buf
cpin out 0 150f

.control
set num_threads=1
let v10 = 0.1*vsup
let v20 = 0.2*vsup
let v50 = 0.5*vsup
let v80 = 0.8*vsup
let v90 = 0.9*vsup
let tstep = period/250
let tstop = 11*period
let tcount = 3*period

* the first 32 runs step both enable edges by a 32nd of the period, ton from 3 ns and
* toff from 7 ns. the next 16 halve the distance of each edge to the falling edge of in
* at which the first latch samples it, so as to reach that latch's metastable point
let noffset = 32
let nsearch = 16
let onlow = 3.5*period
let onhigh = 4.5*period
let offlow = 7.5*period
let offhigh = 8.5*period
let runts = 0
let broken = 0
let n = 0
while n lt noffset + nsearch
  if n lt noffset
    let tonrun = 3*period + n*period/noffset
    let toffrun = 7*period + n*period/noffset
  else
    let tonrun = (onlow + onhigh)/2
    let toffrun = (offlow + offhigh)/2
  end
  alterparam ton = $&tonrun
  alterparam toff = $&toffrun
  reset
  tran $&tstep $&tstop 0 $&tstep

  * pulses are counted where out crosses 20% of vdd, so that none is missed, and only
  * after tcount, because the latches pass on their power-up state for two periods
  let wave = v(out)
  let npts = length(wave)
  let late = time[1,npts-1] gt tcount
  let after = wave[1,npts-1] gt v20
  let before = wave[0,npts-2] gt v20
  let nrise = mean(late*after*(1 - before))*(npts-1)
  let nfall = mean(late*(1 - after)*before)*(npts-1)
  meas tran vstart find v(out) at=$&tcount

  let bad = 0
  let whole = 0
  let void = (vstart gt v20) or (nrise ne nfall)
  let k = 1
  while (k le nrise) and (void = 0)
    meas tran tup when v(out)=$&v20 rise=$&k from=$&tcount
    meas tran tdown when v(out)=$&v20 fall=$&k from=$&tcount
    if tdown le tup
      let void = 1
      break
    end
    meas tran peak max v(out) from=$&tup to=$&tdown
    if peak lt v80
      let bad = bad + 1
    else
      meas tran t50up when v(out)=$&v50 rise=1 from=$&tup to=$&tdown
      meas tran t50down when v(out)=$&v50 fall=1 from=$&tup to=$&tdown
      if (t50down - t50up) lt 0.4*period
        let bad = bad + 1
      else
        let whole = whole + 1
      end
    end
    let k = k + 1
  end

  * the run is void unless out starts and ends low and passes about four whole pulses
  let expected = (toffrun - tonrun)/period
  let void = void or (abs(whole - expected) gt 1.5)

  * was en seen high at 4 ns, and still high at 8 ns, by the first latch
  let tfrom = 5.5*period
  let tto = 6.5*period
  meas tran firstpeak max v(out) from=$&tfrom to=$&tto
  let tfrom = 9.5*period
  let tto = 10.5*period
  meas tran lastpeak max v(out) from=$&tfrom to=$&tto
  let early = firstpeak gt v50
  let late = lastpeak gt v50

  echo "outbuf run: en rises at $&tonrun s, falls at $&toffrun s, whole pulses $&whole, runts $&bad, void $&void"
  set badrun = "$&bad"
  set voidrun = "$&void"
  set earlyrun = "$&early"
  set laterun = "$&late"
  destroy all
  let runts = runts + $badrun
  let broken = broken + $voidrun
  if n ge noffset
    if $earlyrun
      let onlow = tonrun
    else
      let onhigh = tonrun
    end
    if $laterun
      let offhigh = toffrun
    else
      let offlow = toffrun
    end
  end
  let n = n + 1
end

* edges, duty cycle and power with en high throughout
alterparam ton = 0.1n
alterparam toff = 100n
reset
let tlong = 14*period
tran $&tstep $&tlong 0 $&tstep
let tfrom = 5*period
let tto = 10*period
meas tran trise trig v(out) val=$&v10 rise=5 targ v(out) val=$&v90 rise=5
meas tran tfall trig v(out) val=$&v90 fall=5 targ v(out) val=$&v10 fall=5
meas tran thigh trig v(out) val=$&v50 rise=5 targ v(out) val=$&v50 fall=5
meas tran tcycle trig v(out) val=$&v50 rise=5 targ v(out) val=$&v50 rise=10
meas tran iavg avg i(vdut) from=$&tfrom to=$&tto
let rise_ps = trise*1e12
let fall_ps = tfall*1e12
let duty = 100*thigh/(tcycle/5)
let power = -iavg*vsup*1e6

* a void run counts as a thousand runts, so the row cannot pass on it
let runt_total = runts + 1000*broken
echo "runt_pulses = $&runt_total"
echo "out_rise_ps = $&rise_ps"
echo "out_fall_ps = $&fall_ps"
echo "duty_pct = $&duty"
echo "power_uw = $&power"
.endc
.end
