# Ring PLL for the network-on-chip clock, IHP SG13G2

This IP is an integer-N charge-pump PLL that multiplies a 31.25 MHz reference by 24 or 32 and clocks the network-on-chip of a switch ASIC at 750 MHz or 1.0 GHz. It is built in IHP SG13G2 with the 1.2 V core devices and works from 1.14 to 1.26 V between -40 and 125 °C. The oscillator is a three-stage differential ring with two control inputs: the main input follows the loop filter's `vcp` node with gain K1, and a weaker input follows the `vcz` node with gain β·K1 (β < 0). Two gear-shifted charge pumps drive both nodes at once in a current ratio α, which raises the filter's effective capacitance. The acquisition pump CP_h acquires lock, and the matched tracking pump CP_l holds it. The logic starts the PLL, searches the band, hands the loop from CP_h to CP_l, watches the lock and the output frequency, and holds the registers. The ring core with its band switches is drawn in Magic, and every bench that holds it simulates its extracted netlist.

```
                 +-----+  up/dn  +------+  vcp  +--------+        +-------+  clk   +---------+
 ref_clk ------->|     |-------->| CP_l |------>|        |------->|       |------->| out_buf |--> clk_out
                 | PFD |         | CP_h |------>| filter |  vcz   |  VCO  |        +---------+
           fb +->|     |-------->|      |  vcz  | Rz, Cp,|------->| ring  |
              |  +-----+         +------+       | Cz     |        | 8 bands|
              |     | phase_err     ^           +--------+        +-------+
              |     v               | bias_gen (unit currents, vmid)   |
              |  [pll_logic: sequencer, band search, lock, monitor, registers]
              |                                                        v
              +-- fb_retime <-- fb_divider (/3, /4) <-- tap <-- 3 x tspc_div2 (/8)
```

## Results

The ring core with its band switches is drawn (`layout/ring_core.tcl`), and the oscillator, drift, noise, model and loop figures below come from its extracted netlist, capacitance only, beside the other blocks' schematics. The figures come from one run of `.ci/run` on a clean clone of commit 59fe36b, with an empty HOME, whose `make test` ran the unit tests (384 passed, 3 listed misses), `signoff run signoff/ring.toml` and `signoff run signoff/pll.toml`, which ran every bench at typical, slow and fast. That run took 71 minutes of wall time on 8 cores. `ring.toml` ended in SIGNOFF PASS and `pll.toml` in SIGNOFF OPEN, with 32 of its 35 rows met and the three rows of the logic's OpenROAD flow open in `signoff/pending`. Every row that was met on the schematic is met on the extracted ring. The run of 27b0bf6 before it failed to lock at fast and N = 32 because the operating point that starts the loop bench left the PFD's dn output high, which paired every feedback edge with the next reference edge; the bench now starts the PFD reset (`doc/failures.rst`). Only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every item that failed stands in `signoff/pending`.

| figure | typical | slow | fast | limit | bench, source |
|---|---|---|---|---|---|
| ring core area, µm² | 6868 | | | at most 10000 | `ring.toml`, extracted layout |
| ring start-up from power-on at its slowest setting, ns | 19.3 | 19.9 | 17.4 | at most 512 (own row) | `ring`, extracted |
| lowest frequency of the lowest band, MHz | 503 | 447 | 573 | at most 750 | `vco`, extracted |
| highest frequency of the highest band, MHz | 1532 | 1340 | 1726 | at least 1000 | `vco`, extracted |
| least overlap of adjacent bands, % | 11.5 | 9.3 | 13.4 | at least 5 | `vco`, extracted |
| control left in the window after drift over -40 to 125 °C and ±5% supply, V | 0.210 | 0.162 | 0.145 | at least 0 (own row) | `drift`, extracted |
| net pump mismatch, 3σ about the mean of 30 samples, % | -11.8 to +14.4 | | | within ±20 | `pump`, schematic |
| net pump mismatch, nominal devices, % | 0.43 | 1.73 | 0.39 | within ±10 (own row) | `pump`, schematic |
| leakage onto the filter, nA | 0.02 | 1.73 | 0.05 | at most 3 (own row) | `pump`, schematic |
| static phase error from CP_l's charge at zero phase error, worst of 0.35, 0.6, 0.85 V and both N, ps | -48.0 | -79.3 | -38.2 | within ±100 (own row) | `charge`, schematic |
| PFD reset overlap, ps | not judged | 168 | 90 | at most 200 (own row) | `pfd`, schematic |
| runt pulses at `clk_out` over the enable sweep | 0 | 0 | 0 | 0 (own row) | `outbuf`, schematic |
| whole transistor loop after a 0.5 ns step, N = 32 | locked | locked | locked | locked | `loop`, extracted |
| whole transistor loop after a 0.5 ns step, N = 24 | locked | locked | locked | locked (own row) | `loop_n24`, extracted |
| static phase error with the pump bound, N = 32, ps | -27.8 | -173.0 | -56.6 | at most 200 | `loop`, extracted |
| static phase error with the pump bound, N = 24, ps | -62.5 | -116.9 | -100.9 | at most 200 (own row) | `loop_n24`, extracted |
| static phase error without the bound, N = 32 and 24, ps | -10.3, -13.4 | -37.2, -27.4 | -11.2, -17.1 | | `loop`, `loop_n24`, extracted (PFD and CP_l transient) |
| reference spur, N = 32 and 24, dBc | -81.3, -77.8 | -77.5, -79.5 | -70.9, -64.0 | at most -35 (stretch -45) | `loop`, `loop_n24`, extracted |
| model error on the same step, N = 32, % | 9.76 | 13.55 | 5.91 | at most 20 | `loop`, model against the extracted loop |
| CPU minutes of the closed loop alone, N = 32 and 24 | 21.9, 17.5 | 20.0, 16.4 | 23.6, 18.8 | 30 for the whole form | `loop`, `loop_n24` |
| power of the IP at 1.0 GHz, mW | 5.77 | | | at most 20 | `loop`, extracted ring (logic: synthesised gates on transistors) |
| reset to the lock flag, band search included, µs | 9.4 | 10.4 | 9.0 | at most 40 | `model`, model fitted to the extracted ring |
| N from 32 to 24 to the lock flag, µs | 8.9 | 8.2 | 8.1 | at most 20 | `model`, model fitted to the extracted ring |
| tracking bandwidth, N = 32 and 24, MHz | 0.92, 0.90 | 0.63, 0.63 | 1.17, 1.16 | 0.5 to 1.2 | `model`, linear loop on the fit |
| tracking peaking, N = 32 and 24, dB | 1.24, 1.18 | 1.30, 1.14 | 1.24, 1.32 | at most 2 | `model`, linear loop on the fit |
| phase margin of CP_l and CP_h, N = 32, degrees | 58, 46 | 60, 48 | 57, 41 | | `model`, linear loop on the fit |
| rms jitter, 10 kHz to 15.6 MHz, N = 24 and 32, ps | 11.94, 10.30 | | | at most 15 (stretch 12) | `noise`, estimate on the extracted ring |
| routed logic: detailed-route and antenna violations | | 0 | 0 | 0 | `flow`, OpenROAD on the kit's Liberty (`signoff sim`) |
| routed logic: worst setup slack, ns | | 0.923 | 2.075 | at least 0 | `flow`, as above |
| routed logic: worst hold slack, ns | | 0.317 | 0.101 | at least 0 | `flow`, as above |

The logic bench (`logic`, RTL in cocotb against the model's typical and slow fits of the circuits as drawn, and the reset test on the synthesised gates in Icarus, no corner) ran 47 cases with 0 failures and no listed miss, left 0 outputs unknown after reset, flagged a 2% frequency error within 2 monitor windows and raised 0 false flags in lock. Yosys maps `pll_logic` to 1199 of the kit's cells, and after placement and routing by the kit's OpenROAD flow scripts (`make flow`) it holds 1,743 cells with 29,564 µm² of cell area. The three flow rows come from three runs of `signoff sim signoff/pll.toml flow` on the flow sources as committed, which gave the same figures, not from the CI run above, which came before the flow; the flow times the kit's slow and fast Liberty at 1.08 and 1.32 V. The four planted faults are a PFD ramp capacitor drawn too small (aimed at `pfd_window_low`), the filter's zero resistor drawn at half its length (aimed at `peaking_n32`), a wrong Gray decode of the tap count (aimed at `logic_bench`) and, in `ring.toml`, a trunk of the ring core's layout that ends short of a band switch's gates (aimed at its LVS). All four were caught in that run.

The loop rows come from the whole transistor loop, with every analog block and the synthesised feedback divider on transistors and the ring core extracted. The bench first fits the blocks at the corner, presets the band that the band search's rule picks on that fit, and puts the ring on target at the control voltage found by secant steps. The pump row's bound goes in as a width offset of CP_l's net up device, +20% of net mismatch in the sense that a short PFD and CP_l transient at the lock point shows to make the static error larger. The reference then leads the first feedback edge by 0.5 ns and the loop runs 56 reference cycles at 50 time steps a VCO cycle. The closed loop alone took 23.6 CPU minutes at most, under 30 at every corner (the whole bench, with its fits, 25.6 to 51.3 minutes on a loaded machine), so the rows use the whole loop, and the two-run form stays as `make loop-two`. The model runs the same step with CP_l measured again on the netlist that carries the bound, and its error is the largest difference between the two phase-error tracks, cycle by cycle, as a share of the step.

Two unit tests are kept as listed misses (strict xfail) on the fits of the ring as drawn: the model's free ring at 0.45 V differs from the band table by 8e-5 where the lock point's gain step replaces a table point, and the error tail of the stand-in's lock case rises from 3.3 to 4.6 ps where the case expects it to decay. A third keeps the N = 24 pump currents, 5.3 and 5.5% over their design values, against a 5% check.

Each block's own bench was also run once at the crossings of the specification's ranges, outside CI (`signoff/crossings.toml`, figures in `doc/datasheet.rst`). CP_l's charge at zero phase error misses its ±100 ps at slow transistors and -40 °C with +301.8 ps (schematic), and every other row held.

Open items stand in `signoff/pending`, which `make test` prints: the area of the blocks that are not drawn, CP_l's charge at zero phase error at slow and cold, CP_h's charge at zero phase error, the spread of CP_l's zero-error phase over mismatch samples, the N = 24 pump currents, and CP_l with the pump bound near the top of the window.

## Using it

The project needs the tools of this kind of machine on the path: ngspice 45, xschem, Yosys with read_slang, Icarus Verilog, Magic, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. cocotb, KLayout's Python module and the other Python packages come from the package registry.

Build everything from source (xschem netlists, the synthesised logic and divider with their SPICE netlists, and the ring core's GDS and extracted netlist):

    make all

Run the tests and the sign-off, and print the open items:

    make test

`.ci/run` installs the packages it uses, builds, and runs `make test`, which runs `signoff run` on `signoff/ring.toml` (the drawn ring core) and `signoff/pll.toml` (every row of the specification). Other targets are `make layout` (the ring core's GDS under `build/layout/` and its extraction), `make loop CORNER=typical RATIO=32` (the whole transistor loop at one corner and ratio outside signoff), `make loop-two` (the two-run form), `make behavioural` (the loop with every block behavioural except the kit's filter), `make logic` (synthesis alone), `make flow` (the logic placed and routed under `build/flow/`) and `make plots`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf schematics of the analog blocks |
| `spice/` | hand-written SPICE above the leaf cells, and behavioural stand-ins |
| `rtl/`, `syn/` | the logic in SystemVerilog, its Yosys scripts and the converter to SPICE |
| `benches/` | ngspice decks and command benches |
| `measure/` | measurement code (edges, lock, spur, tuning, charge) |
| `model/` | the loop model: parameters fitted to the blocks, the edge-by-edge loop, its cocotb link to the logic, the linear loop and the noise arithmetic |
| `tests/` | pytest tests, cocotb tests of the logic in `tests/logic/`, planted faults in `tests/faults/` and inputs in `tests/cases/` |
| `layout/` | the ring core's layout script for Magic, its extraction, and the GDS marker and render steps |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, logic, design review, design failures and plots |
