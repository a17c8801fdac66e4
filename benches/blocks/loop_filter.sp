loop filter: rz, cp, cz, precharge and switch leakage
vsup vdd 0 {vdd}

* precharge from opposite ends of the window, vmid through bias_gen's output resistance
* pre is high from the start, so the operating point has no floating node
vpre prein 0 {vdd}
xdrv1 prein pren vdd 0 bench_inv
xdrv2 pren pre vdd 0 bench_inv
vmidsrc vmidi 0 {vdd/2}
rmid vmidi vmid 2k
xpre vcp vcz pre vmid vdd 0 loop_filter
.ic v(vcp)=0.35 v(vcz)=0.85

* switches off, each node held at a window end
vhp hp 0 0.35
vhz hz 0 0.85
vmid2 vmid2 0 {vdd/2}
xoff hp hz 0 vmid2 vdd 0 loop_filter

* small-signal: cp side driven, cz side held
vap ap 0 dc {vdd/2} ac 1
vaz az 0 {vdd/2}
vmid3 vmid3 0 {vdd/2}
xac ap az 0 vmid3 vdd 0 loop_filter
vbp bp 0 {vdd/2}
vbz bz 0 dc {vdd/2} ac 1
xbc bp bz 0 vmid3 vdd 0 loop_filter

.subckt bench_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends

.control
set num_threads=1

op
let rz_kohm = 0.5/abs(i(vhz))/1e3
let net = abs(i(vhp) + i(vhz))*1e9
echo "rz_kohm = $&rz_kohm"
echo "leak_na = $&net"

ac lin 1 1meg 1meg
let ycp = -i(vap)
let yrz = real(ycp)
let cp_pf = imag(ycp)/(2*pi*1e6)*1e12
let ycz = -i(vbz)
let cz_pf = imag(ycz)/(2*pi*1e6)*1e12
echo "cp_pf = $&cp_pf"
echo "cz_pf = $&cz_pf"

tran 1n 3u uic
let tcp = -1
let tcz = -1
let errp = abs(v(vcp) - v(vmid))
let errz = abs(v(vcz) - v(vmid))
meas tran tcp when errp=5m cross=last
meas tran tcz when errz=5m cross=last
if tcp < 0 | tcz < 0
  echo "precharge did not settle within 5 mV"
  quit 1
end
let precharge_ns = max(tcp, tcz)*1e9
echo "precharge_ns = $&precharge_ns"
.endc
.end
