# Ring PLL for the network-on-chip clock, IHP SG13G2

This IP is an integer-N charge-pump PLL that multiplies a 31.25 MHz reference by 24 or 32 and clocks the network-on-chip of a switch ASIC at 750 MHz or 1.0 GHz. It is built in IHP SG13G2 with the 1.2 V core devices and works from 1.14 to 1.26 V between -40 and 125 °C. The oscillator is a three-stage differential ring with two control inputs: the main input follows the loop filter's `vcp` node with gain K1, and a weaker input follows the `vcz` node with gain β·K1 (β < 0). Two gear-shifted charge pumps drive both nodes at once in a current ratio α, which raises the filter's effective capacitance. The acquisition pump CP_h acquires lock, and the matched tracking pump CP_l holds it.

```
                 +-----+  up/dn  +------+  vcp  +--------+        +-------+  clk   +---------+
 ref_clk ------->|     |-------->| CP_l |------>|        |------->|       |------->| out_buf |--> clk_out
                 | PFD |         | CP_h |------>| filter |  vcz   |  VCO  |        +---------+
           fb +->|     |-------->|      |  vcz  | Rz, Cp,|------->| ring  |
              |  +-----+         +------+       | Cz     |        | 8 bands|
              |     | phase_err     ^           +--------+        +-------+
              |     v               | bias_gen (unit currents, vmid)   |
              |  [logic]                                               |
              |                                                        v
              +-- fb_retime <-- fb_divider (/3, /4) <-- tap <-- 3 x tspc_div2 (/8)
```

## Results

Every figure here is from the schematic, because no block is drawn yet. All of them come from one run of `.ci/run` (that is, `make test`, whose `signoff run signoff/pll.toml` ran every bench at typical, slow and fast) on a clean clone of commit b65d2ed, except the last row, which is the linear loop of `model/linear.py`. That run ended in SIGNOFF OPEN, with `lock_typical` and `lock_corners` met and every failing item in `signoff/pending`.

| figure | typical | slow | fast | limit | bench |
|---|---|---|---|---|---|
| lowest frequency of the lowest band, MHz | 492 | 434 | 581 | at most 750 | `vco` |
| highest frequency of the highest band, MHz | 1464 | 1252 | 1691 | at least 1000 | `vco` |
| least overlap of adjacent bands, % | 12.3 | 8.2 | 15.2 | at least 5 | `vco` |
| net pump mismatch, 3σ about the mean of 30 samples, % | -13.2 to +14.4 | | | within ±20 | `pump` |
| net pump mismatch, nominal devices, % | 0.44 | 2.14 | 0.31 | within ±10 (own row) | `pump` |
| leakage onto the filter, CP_l idle and CP_h off, nA | 0.02 | 0.82 | 0.04 | at most 3 (own row) | `pump` |
| lock of the whole transistor loop after a 0.5 ns step, pump bound added | locked | locked | locked | locked | `loop` |
| settling to within 50 ps, µs | 0.54 | 0.83 | 0.45 | | `loop` |
| static phase error with the pump bound added, ps | 113.4 | 75.3 | 88.5 | at most 200 | `loop` |
| reference spur, dBc | -66.0 | -73.0 | -63.3 | at most -35 (stretch -45) | `loop` |
| power of the analog core and feedback divider at 1.0 GHz, mW | 4.26 | 4.10 | 4.43 | 20 for the whole IP | `loop` |
| CPU minutes of the loop bench, with the ring's fit and the pump offset | 26.9 | 24.4 | 29.0 | | `loop` |
| control left in the window after drift over -40 to 125 °C and ±5% supply, V | 0.071 | 0.192 | 0.171 | at least 0 (own row) | `drift` |
| PFD reset overlap, ps | 114 | 158 | 85 | at most 200 (own row) | `pfd` |
| lock window, ns | 1.43 | 1.78 to 1.79 | 1.13 to 1.14 | 1 to 2 (own row) | `pfd` |
| runt pulses at `clk_out` over the enable sweep | 0 | 0 | 0 | 0 (own row) | `outbuf` |
| tracking bandwidth and peaking at N = 32 | 0.86 MHz, 1.2 dB | 0.70 MHz, 1.2 dB | 0.96 MHz, 1.3 dB | 0.5 to 1.2 MHz, 2 dB | model, linear loop only |

The loop rows come from the whole transistor loop, with every analog block and the synthesised divider on transistors. The bench first fits the ring on transistors at the corner (the band and the control voltage for 1.0 GHz, K1 and β) and presets the loop there. The pump row's bound is added as a width offset of CP_l's net up device, sized at each corner to +20% in the sense of the nominal mismatch. The reference then leads the first feedback edge by 0.5 ns, and the loop runs 80 reference cycles at 50 time steps a VCO cycle. No pump selection changed across the step at any corner. At slow the window sampler flagged the first reference cycle, whose pulse began at power-up before the pump was enabled, and raised no flag across the step. The bench now counts flags from the second reference edge on, which gives 0 at slow when applied to that run's waveform; this change came after the CI run and was not rerun there.

The whole loop took 24 to 29 CPU minutes a corner, under the 30 minutes above which the two-run form would stand in. An earlier estimate from a loop with only the PFD and the feedback path on transistors, on a loaded machine, had given 36 minutes, and the two-run form was built and run on it first: its settling run (the fitted oscillator and behavioural dividers, every other block on transistors) and its ten-cycle transistor run (32 cycles in every period, a correction of the right sign) locked at all three corners, with 99.8, 62.7 and 81.6 ps of static phase error and -64.3, -70.7 and -62.6 dBc of spur at typical, slow and fast (CI run of commit 7b30057). It stays as `make loop-two`, and the whole loop outside signoff is `make loop`.

The model rows, the jitter estimate, the model agreement, the logic's rows, the flow's rows and the power of the whole IP with its logic are not built yet, and stand in `signoff/pending` with every other open item.

## Using it

The project needs the tools of this kind of machine on the path: ngspice 45, xschem, Yosys with read_slang, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Set up and build everything from source (xschem netlists, the synthesised divider and its SPICE netlist):

    make all

Run the tests and the sign-off, and print the open items:

    make test

`.ci/run` installs the Python packages, builds, and runs `make test`. Other targets are `make behavioural` (the loop with every block behavioural except the kit's filter), `make loop CORNER=typical` (the whole transistor loop, about 27 CPU minutes), `make loop-two` (the two-run form), and `make plots`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf schematics of the analog blocks |
| `spice/` | hand-written SPICE above the leaf cells, and behavioural stand-ins |
| `rtl/`, `syn/` | the feedback divider in SystemVerilog, its Yosys script and the converter to SPICE |
| `benches/` | ngspice decks and command benches |
| `measure/` | measurement code (edges, lock, spur, tuning) |
| `model/` | the loop model (linear loop) |
| `tests/` | pytest tests and their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures and plots |
