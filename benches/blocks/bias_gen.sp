bias_gen: start-up from the supply and from en, unit currents into the pumps, vmid

* supply ramps from zero in 1 us, then en falls at 3 us and rises again at 4 us
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ven enin 0 dc {vdd} pwl(0 {vdd} 3u {vdd} 3.05u 0 4u 0 4.05u {vdd})
xd1 enin enb vdd 0 bench_inv
xd2 enb en vdd 0 bench_inv
xbias en vmid icpl icph vdd 0 bias_gen

* loads: each unit current goes into its pump, vmid precharges the loop filter
vscpl icpl icpl_in 0
vscph icph icph_in 0
vlo lo 0 0
xtrack lo vdd lo vdd vdd vdd icpl_in vmid vmid vdd 0 cp_track
xacq lo lo vdd vdd icph_in vmid vmid vdd 0 cp_acq
xfilt fcp fcz vdd vmid vdd 0 loop_filter

* 22 kohm of rppd, 2 um wide like the loop's rz, measured at the corner
vrz rzp 0 0.1
xrz rzp 0 0 rppd w=2u l=169u b=0

.subckt bench_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends

.control
set num_threads=1

* steady state and the resistor
op
let vs = v(vdd)
let icpl_ua = i(vscpl)*1e6
let icph_ua = i(vscph)*1e6
let rz_kohm = 0.1/abs(i(vrz))/1e3
let icpl_rz_mv = icpl_ua*rz_kohm
let icph_rz_mv = icph_ua*rz_kohm
let vmid_v = v(vmid)
let vmid_err_mv = (v(vmid) - vs/2)*1e3
echo "icpl_ua = $&icpl_ua"
echo "icph_ua = $&icph_ua"
echo "rz_kohm = $&rz_kohm"
echo "icpl_rz_mv = $&icpl_rz_mv"
echo "icph_rz_mv = $&icph_rz_mv"
let icpl_rz_mv_per_v = icpl_rz_mv/vs
echo "icpl_rz_mv_per_v = $&icpl_rz_mv_per_v"
echo "vmid_v = $&vmid_v"
echo "vmid_err_mv = $&vmid_err_mv"
let final_cpl = i(vscpl)
let final_cph = i(vscph)
let final_mid = v(vmid)
set fcpl = $&final_cpl
set fcph = $&final_cph
set fmid = $&final_mid
let off = v(xtrack.vrep) - v(vmid)
set ftrk = $&off
let off = v(xacq.vrep) - v(vmid)
set facq = $&off
let power_uw = -i(vsup)*vs*1e6
echo "bias_pumps_power_uw = $&power_uw"

* 3 ns steps, pumps and filter included
tran 3n 8u uic
let ecpl = abs(i(vscpl)/$fcpl - 1)
let ecph = abs(i(vscph)/$fcph - 1)
let emid = abs(v(vmid) - $fmid)

* from the supply ramp: the last time a current is more than 1% off, or vmid 5 mV off
let sup_cpl_s = -1
let sup_cph_s = -1
let sup_mid_s = -1
meas tran sup_cpl_s when ecpl=0.01 cross=last from=0 to=3u
meas tran sup_cph_s when ecph=0.01 cross=last from=0 to=3u
meas tran sup_mid_s when emid=5m cross=last from=0 to=3u
if sup_cpl_s < 0 | sup_cph_s < 0 | sup_mid_s < 0
  echo "start-up from the supply not found"
  quit 1
end
let t = (max(sup_cpl_s, sup_cph_s) - 1u)*1e9
echo "supply_startup_ns = $&t"
let t = (sup_mid_s - 1u)*1e9
echo "supply_vmid_ns = $&t"

* from en (vmid is held by the filter while en is low), and both pump servos within 3 mV
let en_cpl_s = -1
let en_cph_s = -1
let en_track_s = -1
let en_acq_s = -1
meas tran en_cpl_s when ecpl=0.01 cross=last from=4.05u to=8u
meas tran en_cph_s when ecph=0.01 cross=last from=4.05u to=8u
let rtrk = abs(v(xtrack.vrep) - v(vmid) - $ftrk)
let racq = abs(v(xacq.vrep) - v(vmid) - $facq)
meas tran en_track_s when rtrk=3m cross=last from=4.05u to=8u
meas tran en_acq_s when racq=3m cross=last from=4.05u to=8u
if en_cpl_s < 0 | en_cph_s < 0 | en_track_s < 0 | en_acq_s < 0
  echo "start-up from en not found"
  quit 1
end
let t = (max(en_cpl_s, en_cph_s) - 4.05u)*1e9
echo "en_startup_ns = $&t"
let t = (en_track_s - 4.05u)*1e6
echo "track_ready_us = $&t"
let t = (en_acq_s - 4.05u)*1e6
echo "acq_ready_us = $&t"
.endc
.end
