pump: net up and down currents of cp_track and cp_acq over the control window
vsup vdd 0 {vdd}

* bias from bias_gen, into each pump's reference input
xbias bias_en vmid icpl icph vdd 0 bias_gen
cmid vmid 0 20f

* control levels through two inverters each, set by alter in the control block
ven enin 0 {vdd}
vupl upin 0 0
vdnl dnin 0 0
venh enhin 0 {vdd}
vupa upain 0 0
vdna dnain 0 0
vnsel nselin 0 {vdd}
xd1 enin enb vdd 0 bench_inv
xd2 enb bias_en vdd 0 bench_inv
xd3 upin upb vdd 0 bench_inv
xd4 upb up vdd 0 bench_inv
xd5 dnin dnb vdd 0 bench_inv
xd6 dnb dn vdd 0 bench_inv
xd7 enin enlb vdd 0 bench_inv
xd8 enlb enl vdd 0 bench_inv
xd9 enhin enhb vdd 0 bench_inv
xd10 enhb enh vdd 0 bench_inv
xd11 upain upab vdd 0 bench_inv
xd12 upab upa vdd 0 bench_inv
xd13 dnain dnab vdd 0 bench_inv
xd14 dnab dna vdd 0 bench_inv
xd15 nselin nselb vdd 0 bench_inv
xd16 nselb nsel vdd 0 bench_inv

* pumps, each output held by a source that stands for the loop filter
xtrack up upb dn dnb enl nsel icpl tcp tcz vdd 0 cp_track
xacq upa dna enh nsel icph acp acz vdd 0 cp_acq
vhold hold 0 0.6
vtcp tcp hold 0
vtcz tcz hold 0
vacp acp hold 0
vacz acz hold 0

.subckt bench_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends

.control
set num_threads=1

op
let supply = v(vdd)
set hi = $&supply
set worst = 0
set points = ( 350 600 850 )

* up held, then dn held, each swept over the window points
foreach n 32 24
  if $n = 24
    alter vnsel dc=0
  end
  alter vupl dc=$hi
  alter vupa dc=$hi
  dc vhold 0.35 0.85 0.25
  let t = i(vtcp) + i(vtcz)
  let a = i(vacp) + i(vacz)
  let p = i(vtcp)
  let q = i(vacp)
  let u = t[0]
  set track_up1 = $&u
  let u = t[1]
  set track_up2 = $&u
  let u = t[2]
  set track_up3 = $&u
  let u = a[0]
  set acq_up1 = $&u
  let u = a[1]
  set acq_up2 = $&u
  let u = a[2]
  set acq_up3 = $&u
  let u = p[1]
  set track_icp = $&u
  let u = q[1]
  set acq_icp = $&u
  let ra = -i(vtcz)/i(vtcp)
  let rb = -i(vacz)/i(vacp)
  let u = ra[1]
  set track_alpha = $&u
  let u = rb[1]
  set acq_alpha = $&u

  alter vupl dc=0
  alter vupa dc=0
  alter vdnl dc=$hi
  alter vdna dc=$hi
  dc vhold 0.35 0.85 0.25
  let t = -(i(vtcp) + i(vtcz))
  let a = -(i(vacp) + i(vacz))
  alter vdnl dc=0
  alter vdna dc=0

  foreach k 1 2 3
    let j = $k - 1
    let tdn = t[j]
    let adn = a[j]
    if $k = 1
      let tup = $track_up1
      let aup = $acq_up1
    end
    if $k = 2
      let tup = $track_up2
      let aup = $acq_up2
    end
    if $k = 3
      let tup = $track_up3
      let aup = $acq_up3
    end
    let track_mm = 200*(tup - tdn)/(tup + tdn)
    let acq_mm = 200*(aup - adn)/(aup + adn)

    * a dead pump must not read as matched
    if tup + tdn < 1e-7
      let track_mm = 999
    end
    if aup + adn < 1e-7
      let acq_mm = 999
    end

    if $n = 32
      echo "track_mismatch_$points[$k]_pct = $&track_mm"
      echo "acq_mismatch_$points[$k]_pct = $&acq_mm"
      let x = abs(track_mm)
      let y = abs($worst)
      if x > y
        set worst = $&track_mm
      end
      let x = abs(acq_mm)
      let y = abs($worst)
      if x > y
        set worst = $&acq_mm
      end
      if $k = 2
        let x = $track_icp*1e6
        echo "track_icp_ua = $&x"
        let x = $acq_icp*1e6
        echo "acq_icp_ua = $&x"
        let x = tup*1e6
        echo "track_net_up_ua = $&x"
        let x = tdn*1e6
        echo "track_net_dn_ua = $&x"
        let x = aup*1e6
        echo "acq_net_up_ua = $&x"
        let x = adn*1e6
        echo "acq_net_dn_ua = $&x"
        echo "track_alpha = $track_alpha"
        echo "acq_alpha = $acq_alpha"
      end
    else
      echo "track_n24_mismatch_$points[$k]_pct = $&track_mm"
      echo "acq_n24_mismatch_$points[$k]_pct = $&acq_mm"
      if $k = 2
        let x = $track_icp*1e6
        echo "track_n24_icp_ua = $&x"
        let x = $acq_icp*1e6
        echo "acq_n24_icp_ua = $&x"
        let x = tup*1e6
        echo "track_n24_net_up_ua = $&x"
        let x = tdn*1e6
        echo "track_n24_net_dn_ua = $&x"
        let x = aup*1e6
        echo "acq_n24_net_up_ua = $&x"
        let x = adn*1e6
        echo "acq_n24_net_dn_ua = $&x"
        echo "track_n24_alpha = $track_alpha"
        echo "acq_n24_alpha = $acq_alpha"
      end
    end
  end
end
echo "mismatch_pct = $worst"

* leakage: cp_track enabled with no pulse, cp_acq disabled, n = 32
alter vnsel dc=$hi
alter venh dc=0
dc vhold 0.35 0.85 0.25
let t = abs(i(vtcp) + i(vtcz) + i(vacp) + i(vacz))*1e9
let leak = vecmax(t)
echo "leak_na = $&leak"
.endc
.end
