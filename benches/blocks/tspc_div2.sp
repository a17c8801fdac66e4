div2: three tspc_div2 in a chain to the fout/8 tap
.include spice/fb_chain.spice

.param fclk=1g
.param tclk={1/fclk}
.csparam vsup={vdd}

* supplies ramp up together, so every run starts from a power-up state
vsup vdd 0 pwl(0 0 0.2n {vdd})
vdut vdut 0 pwl(0 0 0.2n {vdd})

* clock through two inverters, as from the ring's converter
vsrc src 0 pulse(0 {vdd} {0.5*tclk} 60p 60p {0.5*tclk-60p} {tclk})
xdrv1n mid src 0 0 sg13_lv_nmos w=0.5u l=0.13u
xdrv1p mid src vdd vdd sg13_lv_pmos w=1u l=0.13u
xdrv2n clk mid 0 0 sg13_lv_nmos w=1u l=0.13u
xdrv2p clk mid vdd vdd sg13_lv_pmos w=2u l=0.13u

xdut clk tap vdut 0 div8

* tap load: the retime flop's clock and 10 fF of logic clock pins
xretime tap 0 fb vdd 0 fb_retime
cfb fb 0 6f
clogic tap 0 10f

.control
set num_threads=1
let v10 = 0.1*vsup
let v50 = 0.5*vsup
let v90 = 0.9*vsup

* a frequency passes when the tap divides exactly by 8 over four tap periods, after four to settle
compose freqs values 50e6 100e6 200e6 500e6 1e9 1.5e9 2e9 2.4e9 2.8e9 3.2e9 4e9 5e9
let nfreq = length(freqs)
let start = 4
let passed = vector(nfreq)*0
let power = -1

* walk up from 1.0 GHz, then down, and stop at the first failure each way
let order = vector(nfreq)
let j = 0
let i = start
while i lt nfreq
  let order[j] = i
  let j = j + 1
  let i = i + 1
end
let i = start - 1
while i ge 0
  let order[j] = i
  let j = j + 1
  let i = i - 1
end

let upfail = 0
let downfail = 0
let j = 0
while j lt nfreq
  let i = order[j]
  let up = i ge start
  let skip = (up and upfail) or ((i lt start) and downfail)
  if skip = 0
    let f = freqs[i]
    alterparam fclk = $&f
    reset
    let tp = 1/f
    let tstep = tp/40
    let tsettle = (0.5 + 8*4)*tp
    let tstop = tsettle + 8*5.5*tp
    tran $&tstep $&tstop

    * count rising crossings after settling first, so that no measure below can fail
    let wave = v(tap)
    let npts = length(wave)
    let late = time[1,npts-1] gt tsettle
    let above = wave[1,npts-1] gt v50
    let below = wave[0,npts-2] le v50
    let rises = mean(late*above*below)*(npts-1)

    let ok = rises ge 5
    let k = 1
    while (k lt 5) and ok
      meas tran ta when v(tap)=$&v50 rise=$&k from=$&tsettle
      let k1 = k + 1
      meas tran tb when v(tap)=$&v50 rise=$&k1 from=$&tsettle
      if k = 1
        let tfirst = ta
      end
      let tlast = tb
      let ratio = (tb - ta)/tp
      if abs(ratio - 8) gt 0.25
        let ok = 0
      end
      let k = k + 1
    end
    let pavg = 1
    if ok
      meas tran vhi max v(tap) from=$&tfirst to=$&tlast
      meas tran vlo min v(tap) from=$&tfirst to=$&tlast
      if (vhi lt v90) or (vlo gt v10)
        let ok = 0
      end
      meas tran pavg avg i(vdut) from=$&tfirst to=$&tlast
    end
    echo "div2 run: $&f Hz, divide by 8 $&ok"
    set okrun = "$&ok"
    set pavgrun = "$&pavg"

    * results go to the const plot, which outlives each run's own plot
    destroy all
    let passed[i] = $okrun
    if (i = start) and ($pavgrun lt 0)
      let power = -($pavgrun)*vsup*1e6
    end
    if $okrun = 0
      if i ge start
        let upfail = 1
      else
        let downfail = 1
      end
    end
  end
  let j = j + 1
end

* a chain that fails at 1.0 GHz prints figures far outside any limit
let fmax = 0
let fmin = 1e6
if passed[start]
  let i = start
  while (i lt nfreq)
    if passed[i] = 0
      break
    end
    let fmax = freqs[i]/1e6
    let i = i + 1
  end
  let i = start
  while (i ge 0)
    if passed[i] = 0
      break
    end
    let fmin = freqs[i]/1e6
    let i = i - 1
  end
end
if power lt 0
  let power = 1e6
end
echo "div8_fmax_mhz = $&fmax"
echo "div8_fmin_mhz = $&fmin"
echo "power_uw = $&power"
.endc
.end
