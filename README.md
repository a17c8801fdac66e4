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

No block is drawn yet, so every figure is from the schematic or from the model fitted to it. The analog figures come from one run of `.ci/run` on a clean clone of commit 30f0c7a, whose `make test` ran the unit tests and `signoff run signoff/pll.toml`, which ran every bench at typical, slow and fast. That run took 61 minutes of wall time on 8 cores. It ended in SIGNOFF FAIL, for two faults of the project that were fixed after it without a change to any circuit that the rows judge. A helper of the logic bench took the name of the relock case, which made both relock cases fail (`logic_bench` 2), and the planted circuit fault, the `vcz` input wired in the wrong sense, moved the bands so far at fast that the model bench's band search failed before its peaking row could. That fault is now the filter's zero resistor drawn at half its length. The logic bench's figures below come from its own run, `python3 benches/logic.py`, on the sources of commit 31d87bf (the fixed bench and the model's typical and slow fits of the present circuits, model). Only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every item that failed stands in `signoff/pending`.

| figure | typical | slow | fast | limit | bench, source |
|---|---|---|---|---|---|
| lowest frequency of the lowest band, MHz | 489 | 424 | 574 | at most 750 | `vco`, schematic |
| highest frequency of the highest band, MHz | 1494 | 1273 | 1730 | at least 1000 | `vco`, schematic |
| least overlap of adjacent bands, % | 11.6 | 9.3 | 13.4 | at least 5 | `vco`, schematic |
| control left in the window after drift over -40 to 125 °C and ±5% supply, V | 0.056 | 0.167 | 0.147 | at least 0 (own row) | `drift`, schematic |
| net pump mismatch, 3σ about the mean of 30 samples, % | -11.8 to +14.4% | | | within ±20 | `pump`, schematic |
| net pump mismatch, nominal devices, % | 0.43 | 1.73 | 0.39 | within ±10 (own row) | `pump`, schematic |
| leakage onto the filter, nA | 0.02 | 1.73 | 0.05 | at most 3 (own row) | `pump`, schematic |
| static phase error from CP_l's charge at zero phase error, worst of 0.35, 0.6, 0.85 V and both N, ps | -48.0 | -79.3 | -38.2 | within ±100 (own row) | `charge`, schematic |
| PFD reset overlap, ps | not judged | 168 | 90 | at most 200 (own row) | `pfd`, schematic |
| runt pulses at `clk_out` over the enable sweep | 0 | 0 | 0 | 0 (own row) | `outbuf`, schematic |
| whole transistor loop after a 0.5 ns step, N = 32 | locked at every corner | | | locked | `loop`, schematic |
| whole transistor loop after a 0.5 ns step, N = 24 | locked at every corner | | | locked (own row) | `loop_n24`, schematic |
| static phase error with the pump bound, N = 32, ps | -84.4 | -114.7 | -52.5 | at most 200 | `loop`, schematic |
| static phase error with the pump bound, N = 24, ps | -110.0 | -141.7 | -102.5 | at most 200 (own row) | `loop_n24`, schematic |
| static phase error without the bound, N = 32 and 24, ps | -18.4, -18.1 | -16.0, -41.8 | -11.2, -17.5 | | `loop`, `loop_n24`, schematic (PFD and CP_l transient) |
| reference spur, N = 32 and 24, dBc | -74.6, -69.7 | -85.4, -80.1 | -69.1, -67.9 | at most -35 (stretch -45) | `loop`, `loop_n24`, schematic |
| model error on the same step, N = 32, % | 5.8 | 18.1 | 5.2 | at most 20 | `loop`, model against schematic |
| CPU minutes of the closed loop alone, N = 32 and 24 | 24.3, 16.9 | 22.0, 15.7 | 24.8, 18.1 | 30 for the whole form | `loop`, `loop_n24` |
| power of the IP at 1.0 GHz, mW | 5.90 | | | at most 20 | `loop`, schematic (logic: synthesised gates on transistors) |
| reset to the lock flag, band search included, µs | 9.7 | 8.7 | 7.6 | at most 40 | `model`, model with the logic in cocotb |
| N from 32 to 24 to the lock flag, µs | 9.2 | 10.3 | 8.2 | at most 20 | `model`, model with the logic in cocotb |
| tracking bandwidth, N = 32 and 24, MHz | 0.90, 0.89 | 0.61, 0.60 | 1.17, 1.16 | 0.5 to 1.2 | `model`, linear loop on the fit |
| tracking peaking, N = 32 and 24, dB | 1.34, 1.24 | 1.19, 1.33 | 1.23, 1.33 | at most 2 | `model`, linear loop on the fit |
| phase margin of CP_l and CP_h, N = 32, degrees | 57, 46 | 61, 49 | 57, 41 | | `model`, linear loop on the fit |
| rms jitter, 10 kHz to 15.6 MHz, N = 24 and 32, ps | 11.92, 10.16 | | | at most 15 (stretch 12) | `noise`, estimate on the schematic |

The logic bench (`logic`, RTL in cocotb against the model's typical and slow fits, and the reset test on the synthesised gates in Icarus, no corner) ran 47 cases with 0 failures and no listed miss, left 0 outputs unknown after reset, flagged a 2% frequency error within 2 monitor windows and raised 0 false flags in lock. Yosys maps `pll_logic` to 1199 of the kit's cells. The three planted faults are a PFD ramp capacitor drawn too small (caught by `pfd_window_low` in the CI run named above), the filter's zero resistor drawn at half its length (aimed at `peaking_n32`), and a wrong Gray decode of the tap count (aimed at `logic_bench`). The halved resistor was run at slow through the model bench and missed `peaking_n32` at 2.90 dB; the Gray fault, run by hand on a copy before the relock fix, gave 46 failures.

The loop rows come from the whole transistor loop, with every analog block and the synthesised feedback divider on transistors. The bench first fits the blocks at the corner, presets the band that the band search's rule picks on that fit, and puts the ring on target at the control voltage found by secant steps. The pump row's bound goes in as a width offset of CP_l's net up device, +20% of net mismatch in the sense that a short PFD and CP_l transient at the lock point shows to make the static error larger, which was the up sense at every corner and both N. The reference then leads the first feedback edge by 0.5 ns and the loop runs 56 reference cycles at 50 time steps a VCO cycle. No pump selection changed and no window flag was raised across the step. The closed loop alone took under 30 CPU minutes at every corner, so the rows use the whole loop, and the two-run form stays as `make loop-two`. The model runs the same step with CP_l measured again on the netlist that carries the bound, and its error is the largest difference between the two phase-error tracks, cycle by cycle, as a share of the step.

Open items stand in `signoff/pending`, which `make test` prints: the logic's OpenROAD flow, the drawn ring core and its fault, the area, CP_h's charge at zero phase error, the spread of CP_l's zero-error phase over mismatch samples, and the three flow rows of the logic.

## Using it

The project needs the tools of this kind of machine on the path: ngspice 45, xschem, Yosys with read_slang, Icarus Verilog, Magic, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. cocotb, KLayout's Python module and the other Python packages come from the package registry.

Build everything from source (xschem netlists, the synthesised logic and divider with their SPICE netlists, and the ring core's GDS and extracted netlist):

    make all

Run the tests and the sign-off, and print the open items:

    make test

`.ci/run` installs the packages it uses, builds, and runs `make test`, which runs `signoff run` on `signoff/ring.toml` (the drawn ring core) and `signoff/pll.toml` (every row of the specification). Other targets are `make layout` (the ring core's GDS under `build/layout/` and its extraction), `make loop CORNER=typical RATIO=32` (the whole transistor loop at one corner and ratio outside signoff), `make loop-two` (the two-run form), `make behavioural` (the loop with every block behavioural except the kit's filter), `make logic` (synthesis alone) and `make plots`.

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
