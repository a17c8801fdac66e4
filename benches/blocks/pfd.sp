pfd bench: reset overlap, gain through zero, window sampler and power

* a short settling pulse on both inputs clears the power-up state, then three
* reference cycles follow with fb offsets big, phb and phc (positive: fb late, ref leads)
.param tref=32n t0=8n edge=60p
.param big=3n phb=0 phc=0

* own supply for the cell, so that its power is read alone
Vpfd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* sources and two-inverter drivers
Vref sref 0 PWL(0 0 {1n-edge/2} 0 {1n+edge/2} {vdd} {2.5n-edge/2} {vdd} {2.5n+edge/2} 0
+ {t0-edge/2} 0 {t0+edge/2} {vdd} {t0+tref/2-edge/2} {vdd} {t0+tref/2+edge/2} 0
+ {t0+tref-edge/2} 0 {t0+tref+edge/2} {vdd} {t0+1.5*tref-edge/2} {vdd} {t0+1.5*tref+edge/2} 0
+ {t0+2*tref-edge/2} 0 {t0+2*tref+edge/2} {vdd} {t0+2.5*tref-edge/2} {vdd} {t0+2.5*tref+edge/2} 0)
Vfb sfb 0 PWL(0 0 {1n-edge/2} 0 {1n+edge/2} {vdd} {2.5n-edge/2} {vdd} {2.5n+edge/2} 0
+ {t0+big-edge/2} 0 {t0+big+edge/2} {vdd} {t0+tref/2+big-edge/2} {vdd} {t0+tref/2+big+edge/2} 0
+ {t0+tref+phb-edge/2} 0 {t0+tref+phb+edge/2} {vdd} {t0+1.5*tref+phb-edge/2} {vdd} {t0+1.5*tref+phb+edge/2} 0
+ {t0+2*tref+phc-edge/2} 0 {t0+2*tref+phc+edge/2} {vdd} {t0+2.5*tref+phc-edge/2} {vdd} {t0+2.5*tref+phc+edge/2} 0)

XNR1 rmid sref 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XPR1 rmid sref vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u ng=1
XNR2 ref rmid 0 0 sg13_lv_nmos w=0.7u l=0.13u ng=1
XPR2 ref rmid vdrv vdrv sg13_lv_pmos w=1.4u l=0.13u ng=1
XNF1 fmid sfb 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1
XPF1 fmid sfb vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u ng=1
XNF2 fb fmid 0 0 sg13_lv_nmos w=0.7u l=0.13u ng=1
XPF2 fb fmid vdrv vdrv sg13_lv_pmos w=1.4u l=0.13u ng=1

* device under test, loaded by the pumps' drive gates at about 1.7 fF/um with the floorplan's wires
* (CP_l's 5.2 and 10 um on up and upb, CP_h's 6 um and 16.6 fF of run on up_h), and the logic's input
Xpfd ref fb up upb dn dnb up_h dn_h phase_err vdd 0 pfd
Cup up 0 9f
Cdn dn 0 9f
Cupb upb 0 17f
Cdnb dnb 0 17f
Cuph up_h 0 26f
Cdnh dn_h 0 26f
Cerr phase_err 0 5f

.control
set num_threads=1
save v(vdd) v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(phase_err) i(vpfd)

* steps by count: about 6400 a reference period where widths are read, 1600 for the
* window. The counts are kept off round numbers because a step that lands on a source
* corner by rounding stops the run with a time step too small.
let tref = 32e-9
let fine = tref/6397
let coarse = tref/1601
let tstop = 8e-9 + 2.5*tref + 4e-9
let tshort = 8e-9 + 2*tref + 2e-9
let ta = 8e-9
let tb = ta + tref
let tc = tb + tref
let flaga = ta + 0.5*tref + 3e-9
let flagb = tb + 0.5*tref + 3e-9
let flagc = tc + 0.5*tref + 3e-9
let pstart = tb + 0.5*tref + 1e-9
let pstop = pstart + tref

* results, made before the first run so that they live in the const plot
let bad = 0
let overlap = 0
let skew = 0
let offset = 0
let power = 0
let flagdelay = 0
let gainworst = 0
let gainerr = 0
let dphi = 0
let wup = 0
let wdn = 0
let lolead = 0.5e-9
let hilead = 3e-9
let lolag = 0.5e-9
let hilag = 3e-9
let dlolead = lolead
let dhilead = hilead
let dlolag = lolag
let dhilag = hilag
let xlead = 0
let xlag = 0

* zero phase error: overlap, swing, crossing skew, power and the flag's set and clear
alterparam big = 3e-9
alterparam phb = 0
alterparam phc = 0
reset
tran $&fine $&tstop 0 $&fine
let vh = 0.5*v(vdd)[0]
let from = tc - 2e-9
let to = tc + 2e-9
let m_tr = -1
let m_tf = -1
let m_tur = -1
let m_tuf = -1
let m_tdr = -1
let m_tdf = -1
let m_tubf = -1
let m_tubr = -1
let m_tdbf = -1
let m_tdbr = -1
let m_umax = -1
let m_dmax = -1
let m_ubmin = 9
let m_dbmin = 9
let m_fa = -1
let m_fb = -1
let m_fc = -1
let m_refdown = -1
let m_flagdown = -1
let m_ipfd = 1
meas tran m_tr when v(ref)=$&vh rise=1 td=$&from
meas tran m_tf when v(fb)=$&vh rise=1 td=$&from
meas tran m_tur when v(up)=$&vh rise=1 td=$&from
meas tran m_tuf when v(up)=$&vh fall=1 td=$&from
meas tran m_tdr when v(dn)=$&vh rise=1 td=$&from
meas tran m_tdf when v(dn)=$&vh fall=1 td=$&from
meas tran m_tubf when v(upb)=$&vh fall=1 td=$&from
meas tran m_tubr when v(upb)=$&vh rise=1 td=$&from
meas tran m_tdbf when v(dnb)=$&vh fall=1 td=$&from
meas tran m_tdbr when v(dnb)=$&vh rise=1 td=$&from
meas tran m_umax max v(up) from=$&from to=$&to
meas tran m_dmax max v(dn) from=$&from to=$&to
meas tran m_ubmin min v(upb) from=$&from to=$&to
meas tran m_dbmin min v(dnb) from=$&from to=$&to
meas tran m_fa find v(phase_err) at=$&flaga
meas tran m_fb find v(phase_err) at=$&flagb
meas tran m_fc find v(phase_err) at=$&flagc
meas tran m_refdown when v(ref)=$&vh fall=1 td=$&tb
meas tran m_flagdown when v(phase_err)=$&vh fall=1 td=$&tb
meas tran m_ipfd avg i(vpfd) from=$&pstart to=$&pstop
if m_tr < 0 or m_tf < 0 or m_tur < 0 or m_tuf < 0 or m_tdr < 0 or m_tdf < 0
  let bad = bad + 1
  echo "error: an up or dn edge is missing at zero phase error"
end
if m_tubf < 0 or m_tubr < 0 or m_tdbf < 0 or m_tdbr < 0
  let bad = bad + 1
  echo "error: an upb or dnb edge is missing at zero phase error"
end

* no dead zone: both pulses and both complements reach the rails
if m_umax < 1.9*vh or m_dmax < 1.9*vh or m_ubmin > 0.1*vh or m_dbmin > 0.1*vh
  let bad = bad + 1
  echo "error: a reset pulse does not reach full swing"
end
if m_fa < vh or m_fb > vh or m_fc > vh
  let bad = bad + 1
  echo "error: the window flag did not set on the large error and clear at zero"
end

* the flag may change only just after a falling ref edge
let flagdelay = m_flagdown - m_refdown
if m_refdown < 0 or m_flagdown < 0 or flagdelay < 0 or flagdelay > 2e-9
  let bad = bad + 1
  echo "error: the window flag did not change just after the falling ref edge"
end
let wup = m_tuf - m_tur
let wdn = m_tdf - m_tdr
let overlap = wup
if wdn > overlap
  let overlap = wdn
end
let offset = wup - wdn
let skew = abs(m_tur - m_tubf)
if abs(m_tuf - m_tubr) > skew
  let skew = abs(m_tuf - m_tubr)
end
if abs(m_tdr - m_tdbf) > skew
  let skew = abs(m_tdr - m_tdbf)
end
if abs(m_tdf - m_tdbr) > skew
  let skew = abs(m_tdf - m_tdbr)
end
if m_ipfd > 0
  let bad = bad + 1
  echo "error: no supply current read"
end
let power = -m_ipfd*v(vdd)[0]
destroy all

* gain through zero, three phase errors a run, one in each cycle
let gaina = vector(2)
let gainb = vector(2)
let gainc = vector(2)
let starts = vector(3)
let gaina[0] = 20e-12
let gainb[0] = -20e-12
let gainc[0] = 100e-12
let gaina[1] = -100e-12
let gainb[1] = 500e-12
let gainc[1] = -500e-12
let starts[0] = ta - 2e-9
let starts[1] = tb - 2e-9
let starts[2] = tc - 2e-9
let run = 0
while run < 2
  let bigv = gaina[run]
  let phbv = gainb[run]
  let phcv = gainc[run]
  alterparam big = $&bigv
  alterparam phb = $&phbv
  alterparam phc = $&phcv
  reset
  tran $&fine $&tshort 0 $&fine
  let vh = 0.5*v(vdd)[0]
  let cycle = 0
  while cycle < 3
    let from = starts[cycle]
    let to = from + 4e-9
    let m_tr = -1
    let m_tf = -1
    let m_tur = -1
    let m_tuf = -1
    let m_tdr = -1
    let m_tdf = -1
    let m_umax = -1
    let m_dmax = -1
    meas tran m_tr when v(ref)=$&vh rise=1 td=$&from
    meas tran m_tf when v(fb)=$&vh rise=1 td=$&from
    meas tran m_tur when v(up)=$&vh rise=1 td=$&from
    meas tran m_tuf when v(up)=$&vh fall=1 td=$&from
    meas tran m_tdr when v(dn)=$&vh rise=1 td=$&from
    meas tran m_tdf when v(dn)=$&vh fall=1 td=$&from
    meas tran m_umax max v(up) from=$&from to=$&to
    meas tran m_dmax max v(dn) from=$&from to=$&to
    if m_tr < 0 or m_tf < 0 or m_tur < 0 or m_tuf < 0 or m_tdr < 0 or m_tdf < 0
      let bad = bad + 1
      echo "error: an up or dn edge is missing in a gain run"
    end
    if m_umax < 1.9*vh or m_dmax < 1.9*vh
      let bad = bad + 1
      echo "error: a pulse does not reach full swing in a gain run"
    end
    let dphi = m_tf - m_tr
    let gainerr = 100*abs((m_tuf - m_tur) - (m_tdf - m_tdr) - dphi)/abs(dphi)
    if gainerr > gainworst
      let gainworst = gainerr
    end
    let cycle = cycle + 1
  end
  destroy all
  let run = run + 1
end

* window threshold: lag (fb early) in cycle b and lead in cycle c, each by its own
* bisection, eight halvings of 0.5 to 3 ns
repeat 8
  let xlag = 0.5*(lolag + hilag)
  let xlead = 0.5*(lolead + hilead)
  let phbv = -xlag
  let phcv = xlead
  alterparam big = 3e-9
  alterparam phb = $&phbv
  alterparam phc = $&phcv
  reset
  tran $&coarse $&tstop 0 $&coarse
  let vh = 0.5*v(vdd)[0]
  let m_trb = -1
  let m_tfb = -1
  let m_trc = -1
  let m_tfc = -1
  let m_fa = -1
  let m_fb = -1
  let m_fc = -1
  let from = tb - 4e-9
  meas tran m_trb when v(ref)=$&vh rise=1 td=$&from
  meas tran m_tfb when v(fb)=$&vh rise=1 td=$&from
  let from = tc - 4e-9
  meas tran m_trc when v(ref)=$&vh rise=1 td=$&from
  meas tran m_tfc when v(fb)=$&vh rise=1 td=$&from
  meas tran m_fa find v(phase_err) at=$&flaga
  meas tran m_fb find v(phase_err) at=$&flagb
  meas tran m_fc find v(phase_err) at=$&flagc
  if m_trb < 0 or m_tfb < 0 or m_trc < 0 or m_tfc < 0 or m_fa < -0.5 or m_fb < -0.5 or m_fc < -0.5
    let bad = bad + 1
    echo "error: a window run lost an edge or a flag reading"
  end
  if m_fa < vh
    let bad = bad + 1
    echo "error: the window flag did not set on the large error"
  end
  if m_fb > vh
    let hilag = xlag
    let dhilag = m_trb - m_tfb
  else
    let lolag = xlag
    let dlolag = m_trb - m_tfb
  end
  if m_fc > vh
    let hilead = xlead
    let dhilead = m_tfc - m_trc
  else
    let lolead = xlead
    let dlolead = m_tfc - m_trc
  end
  destroy all
end

* the threshold lies between the largest phase error left unflagged and the
* smallest flagged, both as measured at the cell's pins. A threshold outside the
* bracket ends at 0.5 or 3 ns, which fails its row.
let thlow = dhilead
if dhilag < thlow
  let thlow = dhilag
end
let thhigh = dlolead
if dlolag > thhigh
  let thhigh = dlolag
end

* figures, or values far outside their limits when a check failed
if bad > 0
  let overlap = 1
  let thlow = 0
  let thhigh = 1e-6
  let gainworst = 1e3
end
let overlap_ps = overlap*1e12
let skew_ps = skew*1e12
let offset_ps = offset*1e12
let flagdelay_ps = flagdelay*1e12
let window_low = thlow*1e9
let window_high = thhigh*1e9
let power_uw = power*1e6
echo "reset_overlap_ps = $&overlap_ps"
echo "crossing_skew_ps = $&skew_ps"
echo "zero_offset_ps = $&offset_ps"
echo "flag_delay_ps = $&flagdelay_ps"
echo "gain_error_pct = $&gainworst"
echo "window_low_ns = $&window_low"
echo "window_high_ns = $&window_high"
echo "power_uw = $&power_uw"
.endc

.end
