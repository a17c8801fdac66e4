# Ring PLL for the network-on-chip clock, IHP SG13G2

This IP is an integer-N charge-pump PLL that multiplies a 31.25 MHz reference by 24 or 32 and clocks the network-on-chip of a switch ASIC at 750 MHz or 1.0 GHz. It is built in IHP SG13G2 with the 1.2 V core devices and works from 1.14 to 1.26 V between -40 and 125 °C. The oscillator is a three-stage differential ring with two control inputs: the main input follows the loop filter's `vcp` node with gain K1, and a weaker input follows the `vcz` node with gain β·K1 (β < 0). Two gear-shifted charge pumps drive both nodes at once in a current ratio α, which raises the filter's effective capacitance. The acquisition pump CP_h acquires lock, and the matched tracking pump CP_l holds it. The logic starts the PLL, searches the band, hands the loop from CP_h to CP_l, watches the lock and the output frequency, and holds the registers. The ring core, the PFD and both pumps are drawn in Magic. Every bench that holds the ring core or the PFD simulates its extracted netlist; the drawn pumps' extractions do not pump through the PFD yet, so the benches simulate the pumps' schematics.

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

The rows tables below come from one run of `.ci/run` on a clean clone of commit 42305c0 with an empty HOME, which ran the unit tests (666 passed, 1 listed miss), ended in SIGNOFF PASS on `signoff/ring.toml`, `signoff/pfd.toml` and `signoff/pll.toml` at the typical, slow and fast corners, with all 39 items of the last one's spec check met and all three of its planted faults caught, and in SIGNOFF OPEN on `signoff/cp_track.toml` and `signoff/cp_acq.toml`, whose rows of charge at zero phase error stand in `signoff/pending`. The loop table, the other figures and the paragraphs after them were typed from the clean-clone CI run of 186fa47, before the PFD was drawn and the V-to-I stage's R3 and MN1 were changed, and were not taken again.

CI's time, clean clone of 42305c0: 64.5 minutes of wall time and 392.2 CPU minutes on 8 cores, over the 40 minutes and the 200 CPU minutes (the spec check of `signoff/pll.toml` 44.7 minutes of wall time, its faults 8.8). The clean clone of f27d977 had taken 63.4 minutes and 388.2 CPU minutes (the loop bench 161.8 CPU minutes over the three corners, the charge bench 39.3). The clean clone of 186fa47 had taken 67.3 minutes and 444.1 CPU minutes on the same kind of machine. On an earlier machine, on which every bench took about half its CPU minutes of this one (the flow, whose sources did not change, 6.3 against 13.1), the clean clone of 0321b65 took 33.5 minutes of wall time and 226.3 CPU minutes on 8 cores, and 129.1 minutes of wall time and 253.3 CPU minutes on 2 cores (`taskset -c 0,1`), also in SIGNOFF PASS on both configurations; no run on 2 cores was made on 186fa47, f27d977 or 42305c0.

Only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every item that failed stands in `signoff/pending`. CI's limits are 40 minutes on 8 cores, 200 CPU minutes and 100 minutes on 2 cores; the wall time on 8 cores, the CPU minutes and the time on 2 cores are over, the last also over the 120 minutes that CI allows in all, and stand in `signoff/pending` (`ci_time`) with the cuts made (`doc/failures.rst`, CI over its time).

The ring core (`layout/ring_core.tcl`) and the PFD (`layout/pfd.tcl`) are drawn, and every bench that holds them simulates their extraction, capacitance only, beside the other blocks' schematics. CP_l and CP_h are drawn too (`layout/cp_track.tcl`, `layout/cp_acq.tcl`) and pass DRC, LVS and their area rows, but their extractions do not pump through the PFD, so `signoff/pll.toml` simulates their schematics and their rows of charge at zero phase error stand in `signoff/pending`. `doc/rows.py` wrote both tables from the run's `values.csv` files (`make rows` for the second, and `doc/rows.py md VALUES --config signoff/CONFIG.toml` for each drawn block's configuration in the first). The PFD bench is a plain deck, so its rows' Source says "transistors"; it simulates the extracted PFD. In the Source column, "schematic, ring_core, pfd extracted" means those blocks' extractions beside the other blocks' schematics, and "model" means the loop model fitted to the block benches of the same corner. The loop rows (`lock_typical`, `lock_corners`, `ref_spur`, `static_phase`, `model_agreement`, `power` and the three N = 24 rows) come from the `loop` bench's two runs, and the table below it says which run made each figure. A figure given as a range is the least and greatest over samples or points.

<!-- generated by doc/rows.py from build/signoff/CONFIG/spec/values.csv of ring, pfd, cp_track and cp_acq, CI run of 42305c0 -->
| Row | About | Typical | Slow | Fast | Limit | Source |
|---|---|---|---|---|---|---|
| `ring_area` | extracted layout: ring core with its band switches, current legs and load capacitors | 6867.9 (bounding box, no corner) |  |  | at most 10000 um2 | extracted |
| `ring_start` | extracted ring with its level converter: four full cycles within the sequencer's bias wait, from power-up at band 0 with the control and band currents below the window's bottom | 19.284 | 19.893 | 17.423 | at most 512 ns | extracted |
| `pfd_area` | extracted layout: tristate PFD with its reset path, window sampler and output drivers, CP_h's buffered copy of up and dn included | 1198.4 (bounding box, no corner) |  |  | at most 3000 um2 | extracted |
| `pfd_drawn_overlap` | extracted PFD alone: width of the up and dn pulses at zero phase error | 129.98 | 179.85 | 95.03 | at most 200 ps | extracted |
| `cp_track_area` | extracted layout: CP_l with its transfer path, servo, idle-node buffer, unit select and dummies | 18053 (bounding box, no corner) |  |  | at most 20000 um2 | extracted |
| `cp_track_drawn_mismatch` | extracted CP_l alone, nominal devices, from an ideal bias: net current into the filter, up minus down over their mean, worst of 0.35, 0.6 and 0.85 V at N = 32 and 24 | 0.44766 | 1.7196 | 0.58612 | -20 to 20 % | extracted |
| `cp_track_drawn_zero_error` | extracted CP_l alone at N = 32 and 0.6 V, from an ideal bias and pulses of 90 ps (the PFD's shortest reset overlap) through two inverters: the offset at which a cycle's net charge would cancel, from equal pulses and up 100 ps longer | 27.615 | -2.6059 | 145.21 | -100 to 100 ps | extracted |
| `cp_acq_area` | extracted layout: CP_h with its transfer path, servo and unit select | 6764.2 (bounding box, no corner) |  |  | at most 8000 um2 | extracted |
| `cp_acq_drawn_mismatch` | extracted CP_h alone, nominal devices, from an ideal bias: net current into the filter, up minus down over their mean, worst of 0.35, 0.6 and 0.85 V at N = 32 and 24 | 1.7731 | 2.938 | 1.269 | -20 to 20 % | extracted |
| `cp_acq_drawn_zero_error` | extracted CP_h alone at N = 32 and 0.6 V, from an ideal bias and pulses of 90 ps (the PFD's shortest reset overlap) through two inverters: the offset at which a cycle's net charge would cancel, from equal pulses and up 100 ps longer, at most half of the smallest lock window (1 ns), as acquire_static_phase allows | 999 | -7.705 | 999 | -500 to 500 ps | extracted |

<!-- generated by doc/rows.py from build/signoff/pll/spec/values.csv of the CI run of 42305c0 -->
| Row | About | Typical | Slow | Fast | Limit | Source |
|---|---|---|---|---|---|---|
| `vco_low_end` | transistors: lowest frequency of the lowest band inside the control window | 446.9 | 405.38 | 497.31 | at most 750 MHz | schematic, ring_core extracted |
| `vco_high_end` | transistors: highest frequency of the highest band inside the control window | 1488 | 1314.2 | 1657.5 | at least 1000 MHz | schematic, ring_core extracted |
| `vco_band_overlap` | transistors: least overlap of adjacent bands, as a share of the upper band's lowest frequency | 13.814 | 11.254 | 15.899 | at least 5 % | schematic, ring_core extracted |
| `pump_mismatch` | transistors: net current into the filter (into vcp less out of vcz), up minus down over their mean, worse pump and worst point of the control window | -12.016 to 14.601 |  |  | -20 to 20 % | schematic |
| `lock_time` | model with the logic: reset to the lock flag, band search included | 8.294 | 8.678 | 8.966 | at most 40 µs | model |
| `relock_time` | model with the logic: N from 32 to 24 to the lock flag, band search included | 9.636 | 9.772 | 9.062 | at most 20 µs | model |
| `bandwidth_n24` | model: tracking closed-loop -3 dB bandwidth at N = 24 | 0.657 | 0.5185 | 1.0286 | 0.5 to 1.2 MHz | model |
| `bandwidth_n32` | model: tracking closed-loop -3 dB bandwidth at N = 32 | 0.8351 | 0.5832 | 1.0423 | 0.5 to 1.2 MHz | model |
| `peaking_n24` | model: tracking closed-loop peaking at N = 24 | 1.4666 | 1.491 | 1.4289 | at most 2 dB | model |
| `peaking_n32` | model: tracking closed-loop peaking at N = 32 | 1.5438 | 1.3035 | 1.3385 | at most 2 dB | model |
| `jitter` | model estimate from simulated oscillator and pump noise: rms, 10 kHz to 15.6 MHz, worse of N = 24 and N = 32 | 11.078 |  |  | at most 15 ps | model |
| `jitter_stretch` | model estimate, stretch | 11.078 |  |  | at most 12 ps (stretch) | model |
| `lock_typical` | transistors: the closed loop reaches and holds lock | 1 |  |  | at least 1 | schematic, pfd, ring_core extracted |
| `lock_corners` | transistors: the closed loop reaches and holds lock | 1 | 1 | 1 | at least 1 | schematic, pfd, ring_core extracted |
| `ref_spur` | transistors, locked at 1.0 GHz with the pump row's bound added in the adverse sense: reference spur | -85.294 | -88.707 | -74.381 | at most -35 dBc | schematic, pfd, ring_core extracted |
| `ref_spur_stretch` | transistors: reference spur, stretch | -85.294 | -88.707 | -74.381 | at most -45 dBc (stretch) | schematic, pfd, ring_core extracted |
| `static_phase` | transistors, locked, with the pump row's bound added in the adverse sense and before any trim: magnitude of the static phase error | 14.671 | 24.826 | 16.373 | at most 200 ps | schematic, pfd, ring_core extracted |
| `model_agreement` | transistors against the model on the same phase step: largest phase difference over the step size | 9.9528 to 11.22 | 13.62 to 13.621 | 13.81 to 13.814 | at most 20 % | schematic, pfd, ring_core extracted |
| `power` | schematic at 1.0 GHz: supply power of the whole IP, logic included | 8.247 |  |  | at most 20 mW | schematic, pfd, ring_core extracted |
| `logic_bench` | cocotb with the model: failed checks of the self-checking bench | 0 |  |  | at most 0 | model |
| `reset_test` | Icarus: outputs unknown after reset | 0 |  |  | at most 0 | Icarus |
| `monitor_detect` | cocotb with the model: windows to flag a 2% frequency error, worst of both signs and both ratios | 2 |  |  | at most 2 | model |
| `monitor_quiet` | cocotb with the model: flags raised while locked, both ratios | 0 |  |  | at most 0 | model |
| `route_clean` | routed logic: detailed-route and antenna violations | 0 |  |  | at most 0 | routed logic |
| `setup_slack` | routed logic: worst setup slack at the slow and fast corners with a 5% derate | 1.011 |  |  | at least 0 ns | routed logic |
| `hold_slack` | routed logic: worst hold slack at the slow and fast corners with a 5% derate | 0.0952 |  |  | at least 0 ns | routed logic |
| `pump_systematic` | transistors, nominal devices: net pump mismatch of the worse pump at the worst window point, half the locked bound | 0.43136 | 1.4387 | 0.41395 | -10 to 10 % | schematic |
| `pump_zero_error_phase` | transistors: static phase error from CP_l's charge at zero phase error through the PFD, worst of 0.35, 0.6 and 0.85 V at N = 24 and 32 | 39.988 | 44.666 | 27.911 | -100 to 100 ps | schematic, pfd extracted |
| `pump_zero_error_phase_crossed` | transistors: static phase error from CP_l's charge at zero phase error through the PFD at the crossed temperature, worst of 0.35, 0.6 and 0.85 V at N = 24 and 32 |  | 75.802 | -72.694 | -100 to 100 ps | schematic, pfd extracted |
| `pump_leakage` | transistors: net current into the filter with CP_l idle and CP_h off | 0.052825 | 0.50967 | 0.104 | at most 3 nA | schematic |
| `pfd_overlap` | transistors: width of the up and dn pulses at zero phase error |  | 179.85 | 95.03 | at most 200 ps | transistors |
| `pfd_window_low` | transistors: smallest phase error flagged by the window sampler, reference early or late | 1.4765 | 1.867 | 1.164 | at least 1 ns | transistors |
| `pfd_window_high` | transistors: largest phase error left unflagged by the window sampler, reference early or late | 1.4763 | 1.8673 | 1.1543 | at most 2 ns | transistors |
| `outbuf_runt` | transistors: runt pulses at clk_out over a sweep of the enable's edges | 0 | 0 | 0 | at most 0 | schematic |
| `drift_margin` | transistors: control voltage left inside the window when a band chosen at one extreme of temperature and supply is kept at the other | 0.062543 | 0.11325 | 0.10789 | at least 0 V | schematic, ring_core extracted |
| `supply_pushing` | transistors: magnitude of the ring's frequency change per volt of supply at the lock point of each N, worst of 60 mV down and up | 39.227 | 62.887 | 58.513 | at most 100 MHz/V | schematic, ring_core extracted |
| `acquire_static_phase` | model fit: CP_h's static phase error from its charge at zero phase error at the lock points of N = 24 and 32, the larger, as a share of the corner's lock window, which the lock indicator needs for 64 cycles | 12.315 | 18.101 | 9.418 | at most 50 % | model |
| `supply_step_drops` | model with the logic: falls of the lock flag while the supply steps by 60 mV down and up in 5 ns, and back, at N = 32 and 24, the ring moved as its measured response moves it, both senses of the pump row's bound | 0 | 0 | 0 | at most 0 | model |
| `lock_n24` | transistors at N = 24: the settling run locks, and in the ten cycles on transistors every period holds N ring cycles and the error falls after the phase step | 1 | 1 | 1 | at least 1 | schematic, pfd, ring_core extracted |
| `static_phase_n24` | transistors, settling run at 750 MHz, the worse sense of the pump row's bound, before any trim: magnitude of the static phase error once settled | 66.874 | 65.638 | 14.751 | at most 200 ps | schematic, pfd, ring_core extracted |
| `ref_spur_n24` | transistors, ten cycles at 750 MHz started at the settled offset of the worse sense, before their phase step: reference spur | -71.853 | -86.796 | -64.54 | at most -35 dBc | schematic, pfd, ring_core extracted |

Loop figures of the same run, by the run that made them (`loop` bench, both N at each corner):

| figure | typical | slow | fast | run |
|---|---|---|---|---|
| band and control voltage, N = 32; N = 24 | 4, 0.499 V; 1, 0.709 V | 5, 0.510 V; 2, 0.626 V | 3, 0.526 V; 1, 0.545 V | block fit on the extracted ring |
| static phase error, bound up and bound dn, N = 32, ps | -18.6, +7.4 | -24.5, +13.9 | -16.8, +2.3 | settling run |
| static phase error, bound up and bound dn, N = 24, ps | +13.1, +51.7 | +0.6, +50.0 | -15.8, +5.2 | settling run |
| residual step in the read window, worse sense, N = 32; N = 24, ps | -0.07; -0.04 | -0.13; -0.55 | -0.08; -0.05 | settling run |
| settling to within 50 ps after the 0.5 ns step, worse sense, N = 32; N = 24, µs | 2.05; 2.21 | 3.01; 2.78 | 1.98; 1.86 | settling run |
| control-node spur through the fitted K1, N = 32; N = 24, dBc | -81.9; -76.3 | -83.5; -81.2 | -77.9; -81.1 | settling run |
| model against the settling run over the 0.5 ns step, largest difference over the step, N = 32; N = 24, % | 3.72; 5.96 | 6.42; 7.30 | 3.03; 3.87 | settling run against the model |
| reference spur, N = 32; N = 24, dBc | -86.8; -78.2 | -96.2; -89.4 | -78.9; -67.8 | ten transistor cycles |
| fall of the error over the five cycles after the 0.5 ns phase step, quiet trend taken out, transistors and model, N = 32, ps | 68.7, 79.3 | 45.6, 52.2 | 103.8, 119.9 | ten transistor cycles and the model |
| the same, N = 24, ps | 76.1, 75.1 | 48.1, 48.7 | 99.5, 117.9 | ten transistor cycles and the model |
| fall difference over the model's fall, N = 32; N = 24, % | 13.34; 1.30 | 12.64; 1.18 | 13.44; 15.58 | ten transistor cycles against the model |
| power of the analog core and divider, N = 32; N = 24, mW | 7.87; 7.44 | 7.13; 6.36 | 8.86; 7.98 | ten transistor cycles |
| CPU minutes: fit, steady lock points, settling N = 32 and 24, CP_l measured again N = 32 and 24, transistors N = 32 and 24, logic power, whole bench | 9.3, 3.3, 13.1, 12.0, 1.4, 1.4, 11.4, 9.4, 13.1, 75.3 | 8.0, 2.8, 14.6, 13.7, 1.3, 1.3, 9.2, 8.3, -, 60.0 | 9.6, 2.7, 8.7, 8.6, 1.6, 1.7, 11.8, 9.9, -, 55.1 | `loop` bench |

Other figures that no row judges, from the CI run of 186fa47:

| figure | typical | slow | fast | bench, source |
|---|---|---|---|---|
| phase margin of CP_l and CP_h, N = 32, degrees | 58, 47 | 59, 49 | 55, 41 | `model`, linear loop on the fit |
| rms jitter, N = 32 and 24, ps | 8.35, 10.29 | | | `noise`, estimate on the extracted ring |
| of which the V-to-I stage, N = 32 and 24, ps | 7.08, 8.47 | | | `noise`, estimate on the extracted ring |
| supply step of 60 mV in 5 ns, largest phase error in lock, ps | 712 | 1715 | 847 | `model`, with the logic |
| supply ripple at 31.25 MHz for -35 dBc of spur, mV peak | 2.85 | 2.75 | 2.85 | `model`, the ring's step responses |

The row `acquire_static_phase`, CP_h's static phase error at the lock points from its charge at zero phase error as a share of the lock window (at most 50%), gave 12.3, 18.1 and 9.4% at typical, slow and fast in the run of 42305c0 (`model` bench fit).

The `noise` bench gives 8.35 ps rms at N = 32 and 10.29 ps at N = 24 (10 kHz to 15.6 MHz, estimate on the extracted ring at typical), of which the V-to-I stage gives 7.08 and 8.47 ps, the ring stages 3.05 and 3.74 ps, CP_l 2.22 and 3.01 ps and the filter 2.30 and 3.33 ps. With the whole IP's 8.23 mW, the figure of merit 10·log10(σ²·P / 1 mW) is -212.4 dB at N = 32 and -210.6 dB at N = 24. The V-to-I stage gives 28.4 and 23.1 nV/√Hz at 1 MHz referred to `vcp`, over its budget of 20 nV/√Hz, and the jitter at N = 24 misses the project's target of 8 ps. Both stand in `signoff/pending`. `doc/img/phase_noise.png` shows the phase noise by source.

A supply step of 60 mV in 5 ns moves the ring by 1.7 to 2.4% at once and by at most 0.33% once the V-to-I stage's supply canceller has taken it back (the `model` bench's fit at each corner). Loss of lock takes 32 consecutive cycles outside the phase window, and in the model with the logic the lock flag held through every step at every corner, with the phase error peaking at 712, 1715 and 847 ps at typical, slow and fast (`doc/datasheet.rst`, Supply).

The logic bench (`logic`, RTL in cocotb against the model's typical and slow fits, and the reset test on the synthesised gates in Icarus, no corner) ran 51 cases with 0 failures and 4 listed misses (a drift past the band's reach in 200 µs, faster than the loop follows inside its lock window, and three searches of N = 32 that take the lower band on a tie of counts, `doc/failures.rst`), left 0 outputs unknown after reset, flagged a 2% frequency error within 2 monitor windows and raised 0 false flags in lock. Yosys maps `pll_logic` to 1208 of the kit's cells, and after placement and routing by the kit's OpenROAD flow scripts (`make flow`) it holds 1,804 cells with 30,809 µm² of cell area. The flow times the kit's slow and fast Liberty at 1.08 and 1.32 V. The four planted faults are a PFD ramp capacitor drawn too small (aimed at `pfd_window_low`), the filter's zero resistor drawn at half its length (aimed at `peaking_n32`), a wrong Gray decode of the tap count (aimed at `logic_bench`) and, in `ring.toml`, a trunk of the ring core's layout that ends short of a band switch's gates (aimed at its LVS). All four were caught in that run.

The `loop` bench measures the block fit of its corner in its own run folder, as the `model` and `noise` benches do (no bench reads another's results), reads its two lock points again in steady oscillation under the loop's load, presets the band that the band search's rule picks on that fit for each N, and puts the ring on target at the control voltage found by secant steps. The pump row's bound goes in as a width offset of CP_l's net up device, +20% and -20% of net mismatch. Both ratios then run side by side in two runs each. The settling run has the PFD, CP_l, CP_h, the filter and the bias on transistors, and the oscillator with its dividers as one behavioural block, fitted at that corner, that emits only the feedback edge. It starts from the preset with a 0.5 ns step and runs five time constants of the loop's zero and 16 cycles more, once with the bound in each sense. The static phase error of each sense is the mean error over those last 16 cycles, which must hold less than 5 ps of the step; the sense with the larger magnitude is kept. The ten transistor cycles then run the whole loop, the extracted ring and the synthesised divider included, from the settled offset and control voltages of the worse sense: five cycles at that offset, from which the reference spur and the core's power come, then a phase step of 0.5 ns. Every period must hold N ring cycles and the error must fall after the step. The model, with CP_l measured again on the netlist that carries the bound, is held to both runs: to the settling run over its whole step response (largest difference over the 0.5 ns step), and to the ten cycles by the fall of the error over the five cycles after the step, each run's least-squares line over the quiet cycles taken out, against the model's fall on the same step. `model_error_pct` is the worse of the two at both N, at most 20%. `locked` is 1 only when the count holds, the error falls and the settling run locked. The `power` row adds the logic's own run at typical, over two reference cycles of the bias wait, to the core's power.

The whole transistor loop, every block on transistors from the preset through the settling run's step and length, is `make -j6 loop-all`, outside CI. It ran once, in two parts: on c0d06a4 for fast and N = 32, typical and N = 24 and fast and N = 24, and on f124068, whose decks save their probes alone, for the three jobs that had run out of memory or been stopped for it on c0d06a4. All six locked, with static phase errors of -17.5 to +46.5 ps, each within 7 ps of its own settling run, reference spurs of -63.2 to -86.4 dBc, and 96 to 165 CPU minutes a job (`doc/datasheet.rst`, Whole transistor loop).

Two runs of the same circuits gave loop figures that differed by up to 1.2 ps of static error and 14 dB of reference spur at N = 24, because Magic lists the ring core's coupling capacitors in a different order in each extraction. `layout/merge.py` now sorts them, so that every build simulates the same netlist (`doc/failures.rst`).

One unit test is kept as a listed miss (strict xfail) on the fits of the ring as drawn: the model's free ring at 0.45 V differs from the band table by 4e-4 where the lock point of N = 32 and its gain steps replace band 4's table points.

Each block's own bench was also run once at the crossings of the specification's ranges, outside CI (`signoff/crossings.toml`, figures in `doc/datasheet.rst`). CP_l's charge at zero phase error missed its ±100 ps at slow transistors and -40 °C with +301.8 ps (schematic) until its steering gates were widened, and that case is now the row `pump_zero_error_phase_crossed`. The wider gates raised CP_l's gain in lock, and the bias unit was cut by 8% to keep the tracking bandwidth at fast under 1.2 MHz. On the quieter V-to-I stage the `vco` and `model` benches were run again at every crossing (commit 2978673). At slow transistors with fast passives the pushing point at 1.08 V, 60 mV below the specified supply, started from a second DC state of the V-to-I stage's reference loop, so `supply_pushing` read 4764 MHz/V there; with R3 lengthened and MN1 trimmed the loop has one operating point at every corner, and the bench gives 77.9 MHz/V there (extracted ring with the V-to-I stage's schematic, `signoff sim signoff/crossings.toml vco --corner slow_bcs` on the circuits of 83ea279 with the change). Every other row held at every crossing.

Open items stand in `signoff/pending`, which `make test` prints: the drawn pumps, whose extractions do not pump through the PFD, with their rows of charge at zero phase error, the IP's area, which is the floorplan's estimate until the assembly is drawn, the spread of CP_l's zero-error phase over mismatch samples, CP_l with the pump bound near the top of the window, the V-to-I stage's noise over its budget and the jitter over its target of 8 ps at N = 24, the logic bench's listed misses, CI's time, and the locked description of `model_agreement`, which still names one comparison where the row now judges two.

## Using it

The project needs the tools of this kind of machine on the path: ngspice 45, xschem, Yosys with read_slang, Icarus Verilog, Magic, Netgen, OpenROAD with the kit's stock flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`), KLayout, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), a Python (`$PYTHON_EXE`) with KLayout's module, and `signoff`, the sign-off tool, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The Python packages that the project imports (numpy, scipy, matplotlib, pytest, cocotb 2.1.0, klayout) come from the package registry.

Build everything from source (xschem netlists, the synthesised logic and divider with their SPICE netlists, and the drawn blocks' GDS and extracted netlists):

    make all

Run the tests and the sign-off, and print the open items:

    make test

Both commands first run `make setup`, which stops with the name of the first tool or kit that the machine lacks and installs the Python packages with `pip`. `.ci/run` installs the system packages it uses, runs the same two commands and prints its wall time and CPU minutes, children included. `make test` runs the unit tests, then `signoff run` on `signoff/ring.toml`, `signoff/pfd.toml`, `signoff/cp_track.toml` and `signoff/cp_acq.toml` (the drawn blocks, each on its own) and `signoff/pll.toml` (every row of the specification), every one of them even after one has failed, and fails if any did. Other targets are `make layout` (each drawn block's GDS and extraction under `build/layout/CELL/`), `make loop CORNER=typical` (the loop bench's two runs at both ratios at one corner outside signoff), `make -j6 loop-all` (the whole transistor loop at every corner and both ratios, results gathered in `build/loop/whole.txt`), `make logic` (synthesis alone), `make flow` (the logic placed and routed under `build/flow/`), `make plots` (the datasheet's plots from the last sign-off run, and the lock from reset in the model with the logic) and `make rows` or `make rows-rst` (the table of every row from the last sign-off run).

Each command bench of `signoff/pll.toml` runs through `benches/own_folder`, which gives it the project read-only but for its own run folder, `$SIGNOFF_DIR`, in a mount namespace of its own, so that a bench that writes anywhere else in the project fails. The namespace needs root, as in CI, and the wrapper stops with a one-line message where it cannot make one or where `$SIGNOFF_DIR` is not a folder. Run by hand, the flow and logic benches take their run folder from `--out`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf schematics of the analog blocks |
| `spice/` | hand-written SPICE above the leaf cells, and the settling run's behavioural oscillator with its dividers (`vco_fb_model`) |
| `rtl/`, `syn/` | the logic in SystemVerilog, its Yosys scripts and the converter to SPICE |
| `benches/` | ngspice decks and command benches, and `own_folder`, which confines each command bench to its run folder |
| `measure/` | measurement code (edges, lock, spur, tuning, charge) |
| `model/` | the loop model: parameters fitted to the blocks, the edge-by-edge loop, its cocotb link to the logic, the linear loop and the noise arithmetic |
| `tests/` | pytest tests, cocotb tests of the logic in `tests/logic/`, planted faults in `tests/faults/` and inputs in `tests/cases/` |
| `layout/` | the ring core's layout script for Magic, its extraction, and the GDS marker and render steps |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, logic, design review, design failures and plots |
