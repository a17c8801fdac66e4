cp_acq: net up and down currents of CP_h alone over the control window, and its charge at zero phase error
vsup vdd 0 {vdd}

* the bias generator's CP_h's share at typical, from an ideal source
ibias vdd ibias 3.1u

* control levels through two inverters each
ven enin 0 {vdd}
* pulses of the PFD's shortest reset overlap, at fast, for the transient; up longer by dw
.param dw=0
vup upin 0 dc 0 pulse(0 {vdd} 4n 30p 30p {90p + dw} 16n)
vdn dnin 0 dc 0 pulse(0 {vdd} 4n 30p 30p 90p 16n)
vnsel nselin 0 {vdd}
xd1 enin enb vdd 0 bench_inv
xd2 enb en vdd 0 bench_inv
xd3 upin upb vdd 0 bench_inv
xd4 upb up vdd 0 bench_inv
xd5 dnin dnb vdd 0 bench_inv
xd6 dnb dn vdd 0 bench_inv
xd7 nselin nselb vdd 0 bench_inv
xd8 nselb nsel vdd 0 bench_inv

* outputs held by a source that stands for the loop filter
xdut up dn en nsel ibias cp cz vdd 0 cp_acq
vhold hold 0 0.6
vcp cp hold 0
vcz cz hold 0

.subckt bench_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends

.option chgtol=1e-17

.control
set num_threads=1

op
let supply = v(vdd)
set hi = $&supply
set worst = 0

* up held, then dn held, each over the window's ends and middle, at n = 32 and 24
foreach n 32 24
  if $n = 24
    alter vnsel dc=0
  end
  alter vup dc=$hi
  dc vhold 0.35 0.85 0.25
  let u = i(vcp) + i(vcz)
  let x = u[0]
  set up1 = $&x
  let x = u[1]
  set up2 = $&x
  let x = u[2]
  set up3 = $&x
  alter vup dc=0
  alter vdn dc=$hi
  dc vhold 0.35 0.85 0.25
  let d = -(i(vcp) + i(vcz))
  alter vdn dc=0
  foreach k 1 2 3
    if $k = 1
      let up = $up1
    end
    if $k = 2
      let up = $up2
    end
    if $k = 3
      let up = $up3
    end
    let dn = d[$k - 1]
    let mm = 200*(up - dn)/(up + dn)
    * a dead pump must not read as matched
    if up + dn < 1e-7
      let mm = 999
    end
    echo "n$n point $k: up $&up dn $&dn mismatch $&mm %"
    let x = abs(mm)
    let y = abs($worst)
    if x > y
      set worst = $&mm
    end
  end
end
echo "mismatch_pct = $worst"

* charge of the third cycle with equal pulses, then with up 100 ps longer; the static phase error is
* the offset at which the charge would cancel, positive when the feedback lags
alter vnsel dc=$hi
tran 2p 50n
meas tran qp integ i(vcp) from=32n to=48n
meas tran qz integ i(vcz) from=32n to=48n
let q = qp + qz
set equal = $&q
alterparam dw=100p
reset
tran 2p 50n
meas tran qp integ i(vcp) from=32n to=48n
meas tran qz integ i(vcz) from=32n to=48n
let longer = qp + qz
let equal = $equal
let slope = (longer - equal)/100p
let phase = -equal/slope*1e12
* a pump whose charge does not rise with the up pulse must not read as a small error
if slope <= 0
  let phase = 999
end
echo "equal pulses $&equal C, up 100 ps longer $&longer C"
echo "zero_error_ps = $&phase"
.endc
.end
