ring_core: power-up at the slowest setting, band 0 with the control and band currents below the window's bottom
* the ring must run before the sequencer's bias wait of 16 reference cycles (512 ns) ends; the
* references copy vco_vi's diodes at 120 and 27 uA, under its 125 and 28 uA at 0.35 V and slow
.include build/xschem/ring_level.spice

vsup vdd 0 pwl(0 0 20n {vdd})
xdc ictl ictl vdd vdd sg13_lv_pmos w=256u l=2u ng=128
ictl ictl 0 pwl(0 0 20n 120u)
xdb iband iband vdd vdd sg13_lv_pmos w=16u l=1u ng=8
iband iband 0 pwl(0 0 20n 27u)
xdut ictl 0 0 0 outp outn iband vdd 0 ring_core
xlv outp outn clk vdd 0 ring_level
cl clk 0 15f

.control
set num_threads=1

* 50 steps a cycle at 500 MHz
tran 40p 600n 0 40p
meas tran tfour when v(clk)=0.6 rise=4
meas tran tten when v(clk)=0.6 rise=10
meas tran ttwenty when v(clk)=0.6 rise=20
let start_ns = (tfour - 20n) * 1e9
let freq_mhz = 10 / (ttwenty - tten) / 1e6
echo "start_ns = $&start_ns"
echo "freq_mhz = $&freq_mhz"
.endc
.end
