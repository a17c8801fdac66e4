fb_divider synthesised divide by 3 or 4 on kit cells

.include build/logic/fb_divider.spice

.param period=8n sel=1
.param trelease={3.25*period}

* supplies, the logic on its own source for power
vsup sup 0 {vdd}
vlogic vlg 0 {vdd}

* clock through two kit inverters
vsrc src 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
xdrv1 clkb src sup 0 sg13g2_inv_1
xdrv2 clk clkb sup 0 sg13g2_inv_2

* reset and ratio select through kit buffers
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
xbrst rst_n rst_src sup 0 sg13g2_buf_1
vsel sel_src 0 {sel*vdd}
xbsel nsel sel_src sup 0 sg13g2_buf_1

xdut clk rst_n nsel tc vlg 0 fb_divider

* fb_retime clock and data pins and wires
cclk clk 0 6f
ctc tc 0 5f

.control
set num_threads=1
let ok = 1
let delay_max = 0
let delay_min = 1
let power = 1e6
let divisions = 12

* reset is released a quarter period after a clock edge, so tc must rise on the
* Nth edge after it and every N edges on; the run ends half a period after the last fall
foreach f_mhz 125 250
  foreach n 4 3
    let t = 1e-6/$f_mhz
    let sel = $n - 3
    alterparam period = $&t
    alterparam sel = $&sel
    reset
    let tstop = (4.5 + divisions*$n)*t
    let tstep = t/200
    tran $&tstep $&tstop 0 $&tstep
    let vsupply = v(sup)[0]
    let vhalf = vsupply/2

    let k = 1
    while k <= divisions
      let trise = -1
      let tfall = -1
      meas tran trise when v(tc)=$&vhalf rise=$&k
      meas tran tfall when v(tc)=$&vhalf fall=$&k
      if trise < 0
        let ok = 0
        let delay_max = 1
      end
      if tfall < 0
        let ok = 0
        let delay_max = 1
      end

      * period and high time in clocks
      if k = 1
        let tfirst = trise
      else
        if abs((trise - tlast)/t - $n) > 0.1
          let ok = 0
        end
      end
      if abs((tfall - trise)/t - 1) > 0.1
        let ok = 0
      end
      let tlast = trise
      if k = 9
        let tninth = trise
      end

      * delay from the clock edge before each tc edge, which holds while it is under a period
      let window = trise - t
      let tclk = -1
      meas tran tclk when v(clk)=$&vhalf rise=1 td=$&window
      if tclk < 0
        let delay_max = 1
      end
      let delay_max = max(delay_max, trise - tclk)
      let delay_min = min(delay_min, trise - tclk)
      let window = tfall - t
      let tclk = -1
      meas tran tclk when v(clk)=$&vhalf rise=1 td=$&window
      if tclk < 0
        let delay_max = 1
      end
      let delay_max = max(delay_max, tfall - tclk)
      let delay_min = min(delay_min, tfall - tclk)

      let k = k + 1
    end

    * no pulse before the first or after the last
    let tquiet = tfirst - t/4
    let vbefore = vsupply
    meas tran vbefore max v(tc) from=0 to=$&tquiet
    let tquiet = tfall + t/4
    let vafter = vsupply
    meas tran vafter max v(tc) from=$&tquiet to=$&tstop
    if vbefore > vhalf
      let ok = 0
    end
    if vafter > vhalf
      let ok = 0
    end

    * logic supply over eight whole divisions
    if $f_mhz = 125
      if $n = 4
        if tninth > tfirst
          let iavg = 1
          meas tran iavg avg i(vlogic) from=$&tfirst to=$&tninth
          if iavg < 0
            let power = -iavg*vsupply*1e6
          end
        end
      end
    end
  end
end

let delay_max = delay_max*1e9
let delay_min = delay_min*1e9
echo "divides_ok = $&ok"
echo "clk_to_tc_ns = $&delay_max"
echo "clk_to_tc_min_ns = $&delay_min"
echo "power_uw = $&power"
.endc
.end
