Ring PLL, IHP SG13G2, datasheet
================================

The PLL multiplies a 31.25 MHz reference by 24 or 32 to clock a network-on-chip at 750 MHz or 1.0 GHz. It uses the 1.2 V core devices of IHP SG13G2 and works from 1.14 to 1.26 V and from -40 to 125 °C. After reset it enables its bias, searches the oscillator band, acquires lock on CP_h, hands over to CP_l and opens its output, with no software action. Every figure below says which run made it and whether it comes from the model, the schematic or an extracted layout. The ring core, the PFD and both pumps are drawn. Every figure of a bench that holds the ring core or the PFD comes from their extracted netlists beside the other blocks' schematics; the pumps' extractions do not pump through the PFD yet, so their schematics stand in. The rows table comes from the clean-clone CI run of 42305c0, the first with the V-to-I stage's R3 and MN1 changed (its currents moved by at most 0.003% at typical). Unless stated otherwise the figures come from the run of ``.ci/run`` on a clean clone of commit 186fa47 (``signoff run`` on ``signoff/ring.toml`` and ``signoff/pll.toml`` at typical, slow and fast), the first on the quieter V-to-I stage with its supply canceller. Both ended in SIGNOFF PASS, with every row of ``pll.toml`` met at every corner it names and every planted fault caught. Sections whose figures come from earlier runs name them.

Pins
----

The analog core with its feedback divider is ``pll_core`` in ``spice/pll.spice``, and the logic that drives its control pins is ``pll_logic`` (``doc/logic.rst`` gives its modules, ports and sequence).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``ref_clk``
     - in
     - 31.25 MHz reference, CMOS, about 12 fF. Every phase figure assumes the benches' drive, a linear source edge of 100 ps through two inverters in series on the corner's supply, each of a 2 µm nMOS and a 4 µm pMOS at 0.13 µm. A weaker drive raises the static phase error, because the PFD switches at its own input thresholds rather than at the pin's 50% point. With a kit ``sg13g2_buf_1`` driving the pin through its wire, the static phase row fails at slow transistors, 1.14 V, -40 °C and N = 32 with the control near vdd/2 (the extracted PFD with the pumps' schematics and the pump row's bound, in a deck outside the project's benches, which no CI run repeats).
   * - ``clk_out``
     - out
     - 750 MHz or 1.0 GHz, drives 150 fF, low until the lock flag and from a write of N or a loss of lock
   * - ``rst_n``
     - in
     - asynchronous reset, active low, released synchronously in each clock domain
   * - APB (``pclk``, ``presetn``, ``psel``, ``penable``, ``pwrite``, ``paddr``, ``pwdata``, ``prdata``, ``pready``)
     - in, out
     - register block on ``pclk`` (see Registers)
   * - ``lock``
     - out
     - lock flag
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V ±5%

Registers
---------

The register block is an APB slave on ``pclk`` with no wait states. Unused bits and other addresses read 0.

.. list-table::
   :header-rows: 1

   * - Offset
     - Register
     - Bits
     - Field
     - Access
     - Reset
   * - 0x0
     - CTRL
     - 0
     - ``enable``
     - read/write
     - 1
   * -
     -
     - 1
     - ``nsel`` (0 for N = 24, 1 for N = 32)
     - read/write
     - 1
   * -
     -
     - 2
     - ``restart``, writing 1 restarts the sequence
     - write, reads 0
     - 0
   * -
     -
     - 3
     - ``band_force``
     - read/write
     - 0
   * -
     -
     - 6:4
     - ``band_value``
     - read/write
     - 0
   * - 0x4
     - STATUS
     - 0
     - ``lock``, the lock flag
     - read
     - 0
   * -
     -
     - 1
     - ``acquire``, a search, acquisition or handover is under way
     - read
     - 0
   * -
     -
     - 2
     - ``cal_fail``
     - read
     - 0
   * -
     -
     - 3
     - ``freq_err``, frequency-window flag of the last window
     - read
     - 0
   * -
     -
     - 4
     - ``phase_err``, a cycle outside the phase window in the last window
     - read
     - 0
   * -
     -
     - 5
     - ``lol``, sticky, cleared by writing 1
     - read/write 1 to clear
     - 0
   * -
     -
     - 10:8
     - ``state``
     - read
     - 0
   * -
     -
     - 14:12
     - ``band``
     - read
     - 0
   * - 0x8
     - MONITOR
     - 9:0
     - ``count``, tap edges in the last window
     - read
     - 0
   * -
     -
     - 25:16
     - ``expected``, 8·N
     - read
     - 256
   * - 0xC
     - TOLERANCE
     - 3:0
     - ``freq_tol``
     - read/write
     - 2

A write to CTRL or TOLERANCE reaches the reference domain three to five reference cycles later. STATUS and MONITOR are refreshed about every three reference cycles, so a read shows the reference domain as it was up to 200 ns before.

Operating modes
---------------

The reference period is 32 ns. Every mode change of the pumps and the precharge takes place on a falling reference edge, where no pump pulse is active. ``STATUS.state`` gives the sequencer's state (``doc/logic.rst`` lists the codes and the outputs of each).

.. list-table::
   :header-rows: 1

   * - Mode
     - Entered by
     - Duration
     - Left by
   * - bias wait
     - reset released with ``CTRL.enable`` at 1, or ``CTRL.enable`` set
     - 16 reference cycles (0.51 µs)
     - the end of the wait
   * - band search
     - the bias wait, a change of N, ``CTRL.restart``, a loss of lock or a first failure
     - 81 reference cycles (2.59 µs), 61 when the search ends at band 7, 20 with ``CTRL.band_force``
     - a band within N/4 of the target count of 2·N, or a failure
   * - acquisition on CP_h
     - the band search, with the precharge released
     - at least 64 reference cycles (2.05 µs), time-out at 256 (8.19 µs)
     - 64 consecutive cycles inside the phase window (lock indicator), or a failure
   * - tracking on CP_l
     - the lock indicator
     - at least one monitor window of 64 reference cycles, time-out at 256
     - a monitor window with every cycle in the phase window and the count within ``TOLERANCE.freq_tol``
   * - locked
     - the lock flag, with ``clk_out`` enabled
     - until a loss of lock or a register change
     - 32 consecutive cycles outside the phase window (1.02 µs), or a monitor window out of tolerance
   * - fail
     - a second failure in a row
     - until a restart, ``CTRL.enable`` cleared or reset
     - ``CTRL.restart``, ``CTRL.enable`` or reset
   * - off
     - ``CTRL.enable`` cleared
     - until ``CTRL.enable`` is set
     - ``CTRL.enable``

Start-up runs with no software action. In the model with the logic in cocotb, reset to the lock flag takes 8.3, 8.9 and 9.4 µs at typical, slow and fast, against the specification's 40 µs (``model`` bench). ``doc/img/lock_reset.png`` shows the sequence at typical and N = 32 on the committed typical fit.

A write that changes ``CTRL.nsel`` closes the output and restarts the band search with the bias kept on, five reference cycles after the write. From 32 to 24 the lock flag returns 9.7, 9.8 and 9.1 µs after the restart, against the specification's 20 µs (``model`` bench). A write of the same N restarts nothing.

Loss of lock is armed only while the lock flag is set, and takes 32 consecutive cycles outside the phase window, so that a supply step, which takes the phase out of the window for a few cycles while the ring keeps its frequency, leaves the lock flag set (Supply, below). It clears the lock flag and ``lock``, sets the sticky ``STATUS.lol``, closes the output and starts a new band search with the bias on. When the reference stops, the tap domain drops ``lock`` and the output enable after 16 tap edges with no reference edge (171 ns at N = 32 in the model), and a new search starts when the reference returns.

A search whose band is out of reach, or a time-out of the acquisition or the tracking, is a failure. The first starts a new search, and the second ends in the fail state with both pumps off, the filter held at ``vmid``, the bias on, the output closed and ``STATUS.cal_fail`` set. The lock flag, a restart and a loss of lock clear the count of failures. By the counts above, two searches out of reach end in the fail state 178 reference cycles (5.7 µs) after reset, and two acquisition time-outs 690 cycles (22.1 µs) after it. The logic bench runs both cases against the model and checks the number of searches and the time-outs of 256 cycles.

Specification rows
------------------

Every row of ``signoff/pll.toml``, the specification's and the project's own, with its figure at each corner of the clean-clone CI run of 42305c0. The PFD bench is a plain deck, so its rows' Source says "transistors"; it simulates the extracted PFD. The sections after this table that name the CI run of 186fa47 were measured before the PFD was drawn and the V-to-I stage's R3 and MN1 were changed, and were not taken again. Each block's bench can be run alone with ``signoff sim signoff/pll.toml BENCH --corner CORNER``. In the Source column, "schematic, ring_core extracted" means the ring core's extraction beside the other blocks' schematics, and "model" the loop model fitted to the block benches of the same corner. A figure given as a range is the least and greatest over mismatch samples or points. A blank cell is a corner at which the row is not judged. ``doc/rows.py`` generated the table from the run's ``values.csv`` (``make rows-rst``).

.. generated by doc/rows.py from build/signoff/pll/spec/values.csv of the CI run of 42305c0

.. list-table::
   :header-rows: 1

   * - Row
     - About
     - Typical
     - Slow
     - Fast
     - Limit
     - Source
   * - ``vco_low_end``
     - transistors: lowest frequency of the lowest band inside the control window
     - 446.9
     - 405.38
     - 497.31
     - at most 750 MHz
     - schematic, ring_core extracted
   * - ``vco_high_end``
     - transistors: highest frequency of the highest band inside the control window
     - 1488
     - 1314.2
     - 1657.5
     - at least 1000 MHz
     - schematic, ring_core extracted
   * - ``vco_band_overlap``
     - transistors: least overlap of adjacent bands, as a share of the upper band's lowest frequency
     - 13.814
     - 11.254
     - 15.899
     - at least 5 %
     - schematic, ring_core extracted
   * - ``pump_mismatch``
     - transistors: net current into the filter (into vcp less out of vcz), up minus down over their mean, worse pump and worst point of the control window
     - -12.016 to 14.601
     -
     -
     - -20 to 20 %
     - schematic
   * - ``lock_time``
     - model with the logic: reset to the lock flag, band search included
     - 8.294
     - 8.678
     - 8.966
     - at most 40 µs
     - model
   * - ``relock_time``
     - model with the logic: N from 32 to 24 to the lock flag, band search included
     - 9.636
     - 9.772
     - 9.062
     - at most 20 µs
     - model
   * - ``bandwidth_n24``
     - model: tracking closed-loop -3 dB bandwidth at N = 24
     - 0.657
     - 0.5185
     - 1.0286
     - 0.5 to 1.2 MHz
     - model
   * - ``bandwidth_n32``
     - model: tracking closed-loop -3 dB bandwidth at N = 32
     - 0.8351
     - 0.5832
     - 1.0423
     - 0.5 to 1.2 MHz
     - model
   * - ``peaking_n24``
     - model: tracking closed-loop peaking at N = 24
     - 1.4666
     - 1.491
     - 1.4289
     - at most 2 dB
     - model
   * - ``peaking_n32``
     - model: tracking closed-loop peaking at N = 32
     - 1.5438
     - 1.3035
     - 1.3385
     - at most 2 dB
     - model
   * - ``jitter``
     - model estimate from simulated oscillator and pump noise: rms, 10 kHz to 15.6 MHz, worse of N = 24 and N = 32
     - 11.078
     -
     -
     - at most 15 ps
     - model
   * - ``jitter_stretch``
     - model estimate, stretch
     - 11.078
     -
     -
     - at most 12 ps (stretch)
     - model
   * - ``lock_typical``
     - transistors: the closed loop reaches and holds lock
     - 1
     -
     -
     - at least 1
     - schematic, pfd, ring_core extracted
   * - ``lock_corners``
     - transistors: the closed loop reaches and holds lock
     - 1
     - 1
     - 1
     - at least 1
     - schematic, pfd, ring_core extracted
   * - ``ref_spur``
     - transistors, locked at 1.0 GHz with the pump row's bound added in the adverse sense: reference spur
     - -85.294
     - -88.707
     - -74.381
     - at most -35 dBc
     - schematic, pfd, ring_core extracted
   * - ``ref_spur_stretch``
     - transistors: reference spur, stretch
     - -85.294
     - -88.707
     - -74.381
     - at most -45 dBc (stretch)
     - schematic, pfd, ring_core extracted
   * - ``static_phase``
     - transistors, locked, with the pump row's bound added in the adverse sense and before any trim: magnitude of the static phase error
     - 14.671
     - 24.826
     - 16.373
     - at most 200 ps
     - schematic, pfd, ring_core extracted
   * - ``model_agreement``
     - transistors against the model on the same phase step: largest phase difference over the step size
     - 9.9528 to 11.22
     - 13.62 to 13.621
     - 13.81 to 13.814
     - at most 20 %
     - schematic, pfd, ring_core extracted
   * - ``power``
     - schematic at 1.0 GHz: supply power of the whole IP, logic included
     - 8.247
     -
     -
     - at most 20 mW
     - schematic, pfd, ring_core extracted
   * - ``logic_bench``
     - cocotb with the model: failed checks of the self-checking bench
     - 0
     -
     -
     - at most 0
     - model
   * - ``reset_test``
     - Icarus: outputs unknown after reset
     - 0
     -
     -
     - at most 0
     - Icarus
   * - ``monitor_detect``
     - cocotb with the model: windows to flag a 2% frequency error, worst of both signs and both ratios
     - 2
     -
     -
     - at most 2
     - model
   * - ``monitor_quiet``
     - cocotb with the model: flags raised while locked, both ratios
     - 0
     -
     -
     - at most 0
     - model
   * - ``route_clean``
     - routed logic: detailed-route and antenna violations
     - 0
     -
     -
     - at most 0
     - routed logic
   * - ``setup_slack``
     - routed logic: worst setup slack at the slow and fast corners with a 5% derate
     - 1.011
     -
     -
     - at least 0 ns
     - routed logic
   * - ``hold_slack``
     - routed logic: worst hold slack at the slow and fast corners with a 5% derate
     - 0.0952
     -
     -
     - at least 0 ns
     - routed logic
   * - ``pump_systematic``
     - transistors, nominal devices: net pump mismatch of the worse pump at the worst window point, half the locked bound
     - 0.43136
     - 1.4387
     - 0.41395
     - -10 to 10 %
     - schematic
   * - ``pump_zero_error_phase``
     - transistors: static phase error from CP_l's charge at zero phase error through the PFD, worst of 0.35, 0.6 and 0.85 V at N = 24 and 32
     - 39.988
     - 44.666
     - 27.911
     - -100 to 100 ps
     - schematic, pfd extracted
   * - ``pump_zero_error_phase_crossed``
     - transistors: static phase error from CP_l's charge at zero phase error through the PFD at the crossed temperature, worst of 0.35, 0.6 and 0.85 V at N = 24 and 32
     -
     - 75.802
     - -72.694
     - -100 to 100 ps
     - schematic, pfd extracted
   * - ``pump_leakage``
     - transistors: net current into the filter with CP_l idle and CP_h off
     - 0.052825
     - 0.50967
     - 0.104
     - at most 3 nA
     - schematic
   * - ``pfd_overlap``
     - transistors: width of the up and dn pulses at zero phase error
     -
     - 179.85
     - 95.03
     - at most 200 ps
     - transistors
   * - ``pfd_window_low``
     - transistors: smallest phase error flagged by the window sampler, reference early or late
     - 1.4765
     - 1.867
     - 1.164
     - at least 1 ns
     - transistors
   * - ``pfd_window_high``
     - transistors: largest phase error left unflagged by the window sampler, reference early or late
     - 1.4763
     - 1.8673
     - 1.1543
     - at most 2 ns
     - transistors
   * - ``outbuf_runt``
     - transistors: runt pulses at clk_out over a sweep of the enable's edges
     - 0
     - 0
     - 0
     - at most 0
     - schematic
   * - ``drift_margin``
     - transistors: control voltage left inside the window when a band chosen at one extreme of temperature and supply is kept at the other
     - 0.062543
     - 0.11325
     - 0.10789
     - at least 0 V
     - schematic, ring_core extracted
   * - ``supply_pushing``
     - transistors: magnitude of the ring's frequency change per volt of supply at the lock point of each N, worst of 60 mV down and up
     - 39.227
     - 62.887
     - 58.513
     - at most 100 MHz/V
     - schematic, ring_core extracted
   * - ``acquire_static_phase``
     - model fit: CP_h's static phase error from its charge at zero phase error at the lock points of N = 24 and 32, the larger, as a share of the corner's lock window, which the lock indicator needs for 64 cycles
     - 12.315
     - 18.101
     - 9.418
     - at most 50 %
     - model
   * - ``supply_step_drops``
     - model with the logic: falls of the lock flag while the supply steps by 60 mV down and up in 5 ns, and back, at N = 32 and 24, the ring moved as its measured response moves it, both senses of the pump row's bound
     - 0
     - 0
     - 0
     - at most 0
     - model
   * - ``lock_n24``
     - transistors at N = 24: the settling run locks, and in the ten cycles on transistors every period holds N ring cycles and the error falls after the phase step
     - 1
     - 1
     - 1
     - at least 1
     - schematic, pfd, ring_core extracted
   * - ``static_phase_n24``
     - transistors, settling run at 750 MHz, the worse sense of the pump row's bound, before any trim: magnitude of the static phase error once settled
     - 66.874
     - 65.638
     - 14.751
     - at most 200 ps
     - schematic, pfd, ring_core extracted
   * - ``ref_spur_n24``
     - transistors, ten cycles at 750 MHz started at the settled offset of the worse sense, before their phase step: reference spur
     - -71.853
     - -86.796
     - -64.54
     - at most -35 dBc
     - schematic, pfd, ring_core extracted

Loop
----

The loop filter is Rz between two equal capacitors Cp (node ``vcp``) and Cz (node ``vcz``). Each pump pushes Icp into ``vcp`` and pulls α·Icp out of ``vcz`` on an up pulse, so only (1 - α)·Icp integrates. With Cz = Cp = C the transimpedance from the pump to the oscillator's combined input is

    Z(s) = [(1 - α)(1 + β) + s·Rz·C·(1 - α·β)] / [s·C·(2 + s·Rz·C)]

and the open-loop gain is G(s) = Icp·K1·Z(s)·e^(-s·Tref/2) / (N·s), with K1 in Hz/V. In lock the pulses are short, and CP_l's charge through the PFD rises with the phase error faster than its DC currents give, because the sources' drain nodes discharge into the outputs as the switches close. The model and the loop figures take Icp and α from the slopes of that charge about the static offset.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Typical
     - Slow
     - Fast
     - Source
   * - band and control voltage at 1.0 GHz
     - 4, 0.499 V
     - 5, 0.510 V
     - 3, 0.526 V
     - extracted ring, ``model`` bench fit, band by the search's rule
   * - band and control voltage at 750 MHz
     - 1, 0.709 V
     - 2, 0.626 V
     - 1, 0.545 V
     - extracted ring, ``model`` bench fit
   * - K1, β at 1.0 GHz
     - 653 MHz/V, -0.254
     - 509 MHz/V, -0.242
     - 802 MHz/V, -0.265
     - extracted ring, ``model`` bench fit
   * - K1, β at 750 MHz
     - 647 MHz/V, -0.252
     - 516 MHz/V, -0.228
     - 776 MHz/V, -0.266
     - extracted ring, ``model`` bench fit
   * - CP_l at N = 32, DC and in lock
     - 8.5 µA, α 0.80; 12.8 µA, α 0.809
     - 7.2 µA, α 0.80; 10.7 µA, α 0.812
     - 10.5 µA, α 0.80; 14.4 µA, α 0.760
     - schematic, ``model`` bench fit (design: four units, α = 0.8)
   * - CP_l at N = 24, DC and in lock
     - 6.7 µA; 8.1 µA, α 0.786
     - 5.6 µA; 7.5 µA, α 0.804
     - 8.0 µA; 11.0 µA, α 0.751
     - schematic, ``model`` bench fit (design: three units)
   * - CP_h at N = 32, DC
     - 21.3 µA, α 0.70
     - 18.0 µA, α 0.70
     - 26.4 µA, α 0.70
     - schematic, ``model`` bench fit (design: 2.5 times CP_l, α = 0.7)
   * - Rz, Cz = Cp
     - 21.9 kΩ, 9.75 pF
     - 24.6 kΩ, 10.73 pF
     - 19.5 kΩ, 8.78 pF
     - schematic, ``filter`` bench in the fit (rppd and cap_cmim)
   * - tracking loop at N = 32: phase margin, -3 dB, peaking
     - 58°, 0.88 MHz, 1.26 dB
     - 59°, 0.63 MHz, 1.32 dB
     - 55°, 1.11 MHz, 1.60 dB
     - model, linear loop on the fit
   * - tracking loop at N = 24: phase margin, -3 dB, peaking
     - 58°, 0.74 MHz, 1.55 dB
     - 59°, 0.60 MHz, 1.46 dB
     - 55°, 1.10 MHz, 1.67 dB
     - model, linear loop on the fit
   * - acquisition loop at N = 32; N = 24: phase margin
     - 47°; 45°
     - 49°; 48°
     - 41°; 40°
     - model, linear loop on the fit
   * - reset to lock flag; N from 32 to 24 to lock flag
     - 8.3 µs; 9.7 µs
     - 8.9 µs; 9.8 µs
     - 9.4 µs; 9.1 µs
     - model with the logic in cocotb, ``model`` bench

The figures of this table come from the ``model`` bench in the clean-clone CI run of 186fa47.

Lock on transistors
-------------------

The ``loop`` bench runs both N at each corner in two runs, from one block fit of that corner that it measures in its own run folder: its six parts (PFD, filter, dividers, pump currents, oscillator sweep, pulse tables), as the ``model`` and ``noise`` benches measure theirs. No bench reads another's results, and every command bench runs through ``benches/own_folder``, which leaves it only its run folder writable. The loop bench then reads each lock point's frequency again after 200 cycles of the ring under the loop's load.

The settling run has the PFD, CP_l, CP_h, the filter and the bias on transistors, and the oscillator with its dividers as one behavioural block (``vco_fb_model``, an XSPICE ``d_osc`` on the fitted band line through the preset) that emits only the feedback edge, so the time step can grow between reference edges. It starts from the band and control voltage that the band search's rule picks on the fit, with the reference 0.5 ns ahead of the first feedback edge, and runs five time constants of the loop's zero and 16 cycles more. It runs twice, with CP_l's net up device widened and narrowed so that its net mismatch is +20% and -20% (the pump row's bound), and the sense that gives the larger static error is kept. The static phase error is the mean error over the last 16 cycles, whose own step must stay under 5 ps.

The ten transistor cycles run the whole loop with the extracted ring and the synthesised divider from a snapshot taken after 150 ns of the transistor loop with the pump off, at the settled offset and control voltages of the worse sense. The first five cycles carry no step, and the reference spur and the core's power come from them. The reference then steps 0.5 ns early, inside every corner's window of 1.13 ns or more. Every period must hold N ring cycles and the error must fall after the step. The model, with CP_l measured again on the netlist that carries the bound, is held to both runs. Against the settling run it runs the same 0.5 ns step from the same preset over the same cycles, and the figure is the largest difference over the step. Against the ten cycles it runs the same phase step after five quiet cycles, and the figure is the difference between the two falls of the error over the five cycles after the step, each with its run's least-squares line over the quiet cycles taken out, as a share of the model's fall: the transistor ring starts a few tens of ppm off the fitted one and drifts by some picoseconds a cycle. ``model_error_pct`` is the worse of the two comparisons at both N (row ``model_agreement``, at most 20%). The unit tests of the comparison (``tests/test_compare.py``) run the model with CP_l's gain at 0.7 and 1.4 of its fit, which the fall check fails, and at 0.5 and 2, which the settling comparison fails. ``locked`` is 1 only when the count holds, the error falls and the settling run locked.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Run
   * - static phase error, bound up; bound dn, N = 32
     - -18.6 ps; +7.4 ps
     - -24.5 ps; +13.9 ps
     - -16.8 ps; +2.3 ps
     - settling run
   * - static phase error, bound up; bound dn, N = 24
     - +13.1 ps; +51.7 ps
     - +0.6 ps; +50.0 ps
     - -15.8 ps; +5.2 ps
     - settling run
   * - residual step of the worse sense, N = 32; N = 24
     - -0.07 ps; -0.04 ps
     - -0.13 ps; -0.55 ps
     - -0.08 ps; -0.05 ps
     - settling run
   * - settling to within 50 ps, worse sense, N = 32; N = 24
     - 2.05 µs; 2.21 µs
     - 3.01 µs; 2.78 µs
     - 1.98 µs; 1.86 µs
     - settling run
   * - model against the settling run, largest difference over the 0.5 ns step, N = 32; N = 24
     - 3.72%; 5.96%
     - 6.42%; 7.30%
     - 3.03%; 3.87%
     - settling run against the model
   * - reference spur, N = 32; N = 24
     - -86.8 dBc; -78.2 dBc
     - -96.2 dBc; -89.4 dBc
     - -78.9 dBc; -67.8 dBc
     - ten transistor cycles
   * - fall over the five cycles after the 0.5 ns phase step, transistors; model, N = 32
     - 68.7 ps; 79.3 ps
     - 45.6 ps; 52.2 ps
     - 103.8 ps; 119.9 ps
     - ten transistor cycles and the model
   * - the same, N = 24
     - 76.1 ps; 75.1 ps
     - 48.1 ps; 48.7 ps
     - 99.5 ps; 117.9 ps
     - ten transistor cycles and the model
   * - fall difference over the model's fall, N = 32; N = 24
     - 13.34%; 1.30%
     - 12.64%; 1.18%
     - 13.44%; 15.58%
     - ten transistor cycles against the model
   * - ``model_error_pct``, worse of both comparisons and both N
     - 13.34%
     - 12.64%
     - 15.58%
     - ``loop`` bench
   * - power of the analog core and divider, N = 32; N = 24
     - 7.87 mW; 7.44 mW
     - 7.13 mW; 6.36 mW
     - 8.86 mW; 7.98 mW
     - ten transistor cycles
   * - CPU minutes: fit; steady lock points; settling, N = 32 and 24; CP_l measured again, N = 32 and 24; transistor cycles, N = 32 and 24
     - 9.3; 3.3; 13.1, 12.0; 1.4, 1.4; 11.4, 9.4
     - 8.0; 2.8; 14.6, 13.7; 1.3, 1.3; 9.2, 8.3
     - 9.6; 2.7; 8.7, 8.6; 1.6, 1.7; 11.8, 9.9
     - ``loop`` bench

The figures of this table come from the ``loop`` bench in the clean-clone CI run of 186fa47.

At typical and 1.0 GHz the rest of the logic, synthesised to the kit's cells, adds 0.363 mW in a run of its own (two reference cycles of the bias wait, which three reference edges 8 ns apart reach at 19 ns, ``benches/logic_power.py``, 13.3 CPU minutes in the run of 186fa47), for 8.23 mW in all, the ``power`` row. The quieter V-to-I stage adds about 2.5 mW: the analog core takes 7.87 mW at N = 32 against 5.36 mW with the stage before it in the clean-clone CI run of 0321b65.

The ring core's extraction is the same netlist in every build since ``layout/merge.py`` sorts Magic's coupling capacitors, which Magic lists in a different order in each extraction (``doc/failures.rst``). Before that sort, clean-clone CI runs of a909813 and c0d06a4, on the same circuits, gave +40.8 and +39.6 ps of static phase error with the bound dn at typical and N = 24, -69.6 and -83.2 dBc of reference spur and 8.46 and 6.37% of model error; with it, the runs of 2157c55, d11c844 and 8b6548b gave the same +40.8 ps, -71.2 dBc and 6.67%. At typical and N = 32 the settling run gave +35.5 ps in all of them. In the run of 0321b65, whose fit measures the bands that the search does not pick at mid-window alone and whose ten cycles take the 0.5 ns phase step, the settling runs gave +39.6 ps at N = 24 and +34.9 ps at N = 32 and the ten cycles -72.0 dBc at N = 24.

The bench starts the PFD reset, with up and dn low. In the run of 27b0bf6 the operating point at fast left dn high, which paired every feedback edge with the next reference edge, and the loop at fast and N = 32 did not lock (``doc/failures.rst``). In silicon the pairing at the pump's enable follows the phase of the band search's last trials; a start with the wrong pairing, a step of up to one reference period, was not run on transistors.

Whole transistor loop
~~~~~~~~~~~~~~~~~~~~~

These runs used the V-to-I stage before its redesign for noise and supply steps, and were not made again on the present stage. ``make -j6 loop-all`` runs the whole loop, every block on transistors with the extracted ring and the synthesised divider, from the preset through the settling run's step and length, at every corner and both N, with the pump bound in the worse sense of its own settling runs, and reads the static error in the same way. It ran once, outside CI, in two parts: its six jobs side by side on commit c0d06a4, of which fast N = 32, typical N = 24 and fast N = 24 finished, and the other three, three jobs side by side on commit f124068, whose decks save their probes alone (``doc/failures.rst``, Whole loop out of memory). The circuits are the same in both commits; f124068 sorts the ring core's extracted coupling capacitors, which moves the loop's figures by a few ps and dB (``doc/failures.rst``). All six locked:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical, N = 32
     - Typical, N = 24
     - Slow, N = 32
     - Slow, N = 24
     - Fast, N = 32
     - Fast, N = 24
   * - commit of the run
     - f124068
     - c0d06a4
     - f124068
     - f124068
     - c0d06a4
     - c0d06a4
   * - locked
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
   * - static phase error, whole loop; settling run of the same job, worse sense
     - +38.9 ps; +34.7 ps
     - +37.7 ps; +40.8 ps
     - +46.5 ps; +48.8 ps
     - -17.5 ps; -24.5 ps
     - +23.8 ps; +17.3 ps
     - +35.3 ps; +30.3 ps
   * - residual step in the read window, whole loop
     - -0.01 ps
     - -0.05 ps
     - -0.44 ps
     - -0.89 ps
     - -0.48 ps
     - -0.60 ps
   * - settling to within 50 ps, whole loop; settling run
     - 0.99 µs; 1.06 µs
     - 1.50 µs; 1.63 µs
     - 3.26 µs; 3.23 µs
     - 2.72 µs; 2.69 µs
     - 0.54 µs; 0.58 µs
     - 1.79 µs; 1.79 µs
   * - reference spur over the read window, whole loop
     - -77.6 dBc
     - -67.3 dBc
     - -83.6 dBc
     - -86.4 dBc
     - -79.1 dBc
     - -63.2 dBc
   * - power of the analog core and divider, whole loop
     - 5.36 mW
     - 4.41 mW
     - 5.02 mW
     - 3.96 mW
     - 5.84 mW
     - 4.96 mW
   * - simulated length; CPU minutes of the whole loop; of the job
     - 9.80 µs; 137.8; 150.7
     - 9.61 µs; 102.9; 116.1
     - 11.81 µs; 152.1; 165.3
     - 13.24 µs; 135.9; 150.3
     - 8.13 µs; 116.2; 129.0
     - 7.27 µs; 83.2; 95.5

The whole loop settles to within 7 ps of its own settling run at every corner and N, the largest differences at slow and N = 24 (-17.5 against -24.5 ps, the bound in the up sense) and fast and N = 32 (+23.8 against +17.3 ps), and every figure stays far inside the 200 ps of the static phase rows. The reference spur of the whole loop, read over the 16 settled cycles, lies within 6 dB of the ten transistor cycles' figure in the CI run of 8b6548b (-77.6 against -81.0 dBc at typical and N = 32, -63.2 against -69.2 dBc at fast and N = 24), and every figure is far under the -35 dBc of the spur rows. The power of the analog core and divider agrees with the ten cycles' to 0.01 mW. At typical and N = 24 the whole loop's free run found no operating point from the first ring start and converged from the second, as the bench provides. The six jobs took 96 to 165 CPU minutes each, 10 to 15 CPU minutes a microsecond of loop time.

Noise
-----

ngspice's devices are silent in transient, so the jitter is an estimate. The ``noise`` bench takes the ring's impulse sensitivity from small charge kicks, ``.noise`` of every device at the cycle's bias points, and CP_l with the filter, and carries each through the linear loop with CP_l's gain in lock. The band, the control voltage of each lock point, K1, beta, CP_l's gain and the filter come from the block fit that the bench measures in its own run folder, as the ``model`` and ``loop`` benches measure theirs. It integrates from 10 kHz to 15.6 MHz (extracted ring core, the other blocks' schematics, typical, clean-clone CI run of 186fa47). The figure of merit takes the whole IP's power at 1.0 GHz, the ``power`` row, for both N.

.. list-table::
   :header-rows: 1

   * - Figure
     - N = 32
     - N = 24
   * - rms jitter
     - 8.35 ps
     - 10.29 ps
   * - of which the V-to-I stage and its references, the ring stages, CP_l, the filter
     - 7.08, 3.05, 2.22, 2.30 ps
     - 8.47, 3.74, 3.01, 3.33 ps
   * - phase noise at 100 kHz and 1 MHz
     - -87.2, -94.1 dBc/Hz
     - -87.3, -96.0 dBc/Hz
   * - V-to-I noise referred to ``vcp`` at 100 kHz and 1 MHz
     - 49.8, 28.4 nV/√Hz
     - 42.1, 23.1 nV/√Hz
   * - figure of merit 10·log10(σ²·P / 1 mW), P = 8.23 mW
     - -212.4 dB
     - -210.6 dB

The reference clock, the PFD's own noise, the dividers, the level converter and the output buffer are left out.

The V-to-I stage was redesigned for noise: its reference runs at 3.3 times and its control paths at 3.5 times their former current, and the offset copy that set the band line's fall with temperature comes from a short, dense diode into a long mirror (``cells/vco_vi.sch``). With the stage before it the same bench gave 10.38 and 13.05 ps at N = 32 and 24, 9.44 and 11.70 ps of them from the stage, and 39.2 and 34.4 nV/√Hz at 1 MHz (clean-clone CI run of 0321b65). The stage still misses its budget of 20 nV/√Hz at 1 MHz with a flicker corner under 100 kHz, and the jitter at N = 24 misses the target of 8 ps. The ring's current legs alone give about 15 nV/√Hz at 1 MHz and 31 nV/√Hz of flicker noise at 100 kHz at N = 32, and the four stages tried are in ``doc/failures.rst``. Both stand in ``signoff/pending``. The ``jitter`` row (15 ps) and the ``jitter_stretch`` row (12 ps) are met.

Supply
------

A step of the supply moves the ring at once through its gate lines, and the V-to-I stage's supply canceller then takes most of the change back. The ``vco`` bench gives the ring's supply pushing at the lock point of each N from runs at the corner's supply ±60 mV, and the ``model`` bench's fit measures the ring's response to a 60 mV step in 5 ns either way on transistors, its largest and its settled change, which the model follows. In the model with the logic, the loop locked at each N then takes four steps of 60 mV, down and back and up and back, 256 reference cycles apart, in both senses of the pump bound (row ``supply_step_drops``, none allowed). The supply ripple at the reference rate that gives -35 dBc of spur comes from the measured step responses, transformed at 31.25 MHz, where the loop does not help, by narrow-band frequency modulation.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
     - Source
   * - supply pushing at the lock point of N = 32; N = 24
     - 26.8; 40.2 MHz/V
     - 60.4; 25.1 MHz/V
     - 47.5; 59.2 MHz/V
     - extracted ring, ``vco`` bench (row ``supply_pushing``, at most 100 MHz/V)
   * - ring after a 60 mV fall: largest, settled
     - -2.06%, +0.10%
     - -2.42%, -0.33%
     - -1.91%, +0.25%
     - extracted ring, ``model`` bench fit
   * - ring after a 60 mV rise: largest, settled
     - +1.75%, -0.18%
     - +1.95%, +0.06%
     - +1.73%, -0.30%
     - extracted ring, ``model`` bench fit
   * - largest phase error over the four steps; lock flag drops
     - 712 ps; 0
     - 1715 ps; 0
     - 847 ps; 0
     - model with the logic, ``model`` bench (row ``supply_step_drops``)
   * - supply ripple at 31.25 MHz for -35 dBc of spur
     - 2.85 mV peak
     - 2.75 mV peak
     - 2.85 mV peak
     - the extracted ring's step responses in the fit, ``model`` bench

The figures of this table come from the clean-clone CI run of 186fa47. Without the hysteresis of 32 cycles and the canceller, a step of 5% dropped lock after 4 cycles outside the window (``doc/design_review.rst``, case 18). At slow the first two steps of each run take the error to 1.39 to 1.72 ns, past that corner's lock window of 1.26 ns, for fewer than 32 consecutive cycles, since the lock flag stays set. The logic bench runs the same four steps against the committed typical and slow fits and found no cycle outside the window (``supply_step_n32``, ``supply_step_n24``, ``supply_step_slow_n32``).

Power and area by block
-----------------------

Each block's power comes from its own bench at typical, with its supply on a source of its own, and the whole IP's from the ten transistor cycles of the locked loop at 1.0 GHz with the logic's own run added (``loop`` bench, ``power`` row, limit 20 mW). The ``vco``, ``pfd``, ``outbuf`` and ``loop`` figures are from the CI run named above. No row uses the ``bias``, ``level``, ``div2`` and ``divider`` benches, so CI does not run them, and their figures come from ``signoff sim signoff/pll.toml BENCH --corner typical`` on commit 5378d24, whose circuits are those of 8b6548b. The blocks' figures add up to 8.21 mW, within 0.02 mW of the loop's 8.23 mW.

.. list-table::
   :header-rows: 1

   * - Block
     - Power
     - Conditions
     - Source
   * - oscillator: V-to-I stage, ring core and level converter
     - 7.01 mW
     - 1.0 GHz, band of the search's rule
     - extracted ring, the V-to-I stage's schematic, ``vco`` bench
   * - level converter alone
     - 145 µW
     - 1.0 GHz, one ring stage copied as its driver
     - schematic, ``level`` bench
   * - bias generator, pump servos and replicas
     - 363 µW
     - both pumps idle
     - schematic, ``bias`` bench
   * - PFD
     - 18.8 µW
     - 31.25 MHz at zero phase error
     - schematic, ``pfd`` bench
   * - TSPC divide-by-8
     - 37.8 µW
     - 1.0 GHz in
     - schematic, ``div2`` bench
   * - feedback divider
     - 19.2 µW
     - 125 MHz tap, N = 32
     - kit cells on transistors, ``divider`` bench
   * - output buffer
     - 405 µW
     - 1.0 GHz into 150 fF
     - schematic, ``outbuf`` bench
   * - rest of the logic
     - 363 µW
     - two reference cycles of the bias wait, the tap at 125 MHz
     - synthesised gates on transistors, ``loop`` bench (its logic run)
   * - whole IP
     - 8.23 mW
     - 1.0 GHz, locked
     - ``loop`` bench, ten transistor cycles on the extracted ring and the logic run

Four analog blocks are drawn: the ring core (6,868 µm², ``ring.toml``, row ``ring_area``, at most 10,000 µm²), the PFD (1,198 µm², ``pfd.toml``, row ``pfd_area``, at most 3,000 µm²), CP_l (18,053 µm², ``cp_track.toml``, row ``cp_track_area``, at most 20,000 µm²) and CP_h (6,764 µm², ``cp_acq.toml``, row ``cp_acq_area``, at most 8,000 µm²), each the bounding box of its own layout. The logic, placed and routed by the kit's OpenROAD flow scripts, takes a core of 66,501 µm² with 30,809 µm² of cells (``flow`` bench). The bias generator, the loop filter, the V-to-I stage, the level converter, the dividers, the retime flop and the output buffer are not drawn. The floorplan (``layout/floorplan.py``, below) places every block with estimates for those, and its box around all blocks and the routed logic measures 597 by 492 µm, 293,963 µm², of which the blocks take 124,297 µm². That figure is an estimate until the assembly is drawn, and the datasheet's area stays open in ``signoff/pending``.

Ring core layout
----------------

The ring core with its band switches is the one drawn block (``layout/ring_core.tcl``, ``make layout``). It measures 75.1 by 91.5 µm, 6,868 µm², against the 10,000 µm² that its row allows, and passes the kit's DRC deck and LVS against ``cells/ring_core.sch`` (``signoff run signoff/ring.toml``). The three stages sit side by side in their own well, which is tied to ``vr``, each pair's halves mirrored about the tile's axis with the latch beside them. Each stage output runs on a metal4 strap along all three tiles, so the six stage nodes carry equal wiring. The load capacitors sit under their tiles, the band legs and their switches fill the vdd well above, and the band inverters, the leg resistors and the ``vr`` capacitor sit between the wells. ``doc/img/ring_core_layout.png`` shows it.

Every bench that holds the ring simulates Magic's extraction of it, capacitance only, with the fingers of each device joined (``layout/merge.py``). The extraction puts about 88 fF of wiring on each stage node, so the load capacitors were cut from 10 µm (158 fF) to 4.1 µm (28 fF). That side sets where the band search's lock points fall, between 0.5 and 0.7 V at every corner (``doc/failures.rst`` gives the runs at 4.8 and 4.3 µm). It is set once in ``layout/ring_core.tcl`` (``capside``) and in CL1 to CL6 of ``cells/ring_core.sch``, which LVS holds equal. K1 and β, measured again on the extracted ring at each corner, are in the loop table above. Rz and C are set in ``cells/loop_filter.sch`` and were not changed, because the loop's bandwidth and peaking stay inside their rows.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring capacitance, fF
   * - ``ictl``; ``iband``
     - 358.7; 263.6
   * - ``band0``; ``band1``; ``band2``
     - 9.0; 9.0; 8.3
   * - ``outp``; ``outn``
     - 89.7; 79.6
   * - ``vdd``; ``vss``
     - 519.4; 167.2
   * - inner: ``n1``, ``p1``, ``n2``, ``p2``; ``vr``
     - 85.7, 89.6, 89.5, 89.5; 446.1

Each figure is the sum of the extracted capacitances on the net, to ground and to every other net (``build/layout/ring_core/ring_core.pex.spice``, from ``make layout`` on commit f27d977, whose layout scripts are those of this release). From power-up at band 0, with the control and band currents below the window's bottom, the ring gives four cycles at the level converter's output within 17.4 to 19.9 ns of the supply (extracted, ``ring`` bench of ``signoff/ring.toml``, row ``ring_start``, at most 512 ns, the sequencer's bias wait).

PFD layout
----------

The PFD is drawn by ``layout/pfd.tcl`` (``make layout``) in 55.6 by 21.6 µm, 1,198 µm², against the 3,000 µm² that its row allows, and passes the kit's DRC deck and LVS against ``cells/pfd.sch`` (``signoff run signoff/pfd.toml``). Its up and dn halves are mirror images about the vss tie, the up half above it and the dn half below, each a row of device columns with the NMOS devices next to the tie and the PMOS devices in the well beyond. The window sampler sits at the west end of both rows, the ramp resistor under the dn row and the ramp capacitor over the west end. Wires run on metal2 lanes along the rows, metal3 trunks across them and metal4 straps along the block. The PFD has no mirror or differential pair, so no device is drawn in a matched group; ``fb`` drives a dummy load under ``ref``'s clock inverter, so both inputs carry the same gates and wiring.

The drawn wiring first made the reset overlap 274.6 ps at slow, over its 200 ps, and the window 2.04 ns (``nu`` and ``nd`` carry 15 to 18 fF where the schematic had 1 fF). The reset path and the pulse generator were resized on the schematic and the ramp resistor shortened from 40.5 to 34.4 µm (``doc/failures.rst``), and CP_h's copy of ``up`` and ``dn`` takes its input from ``nu`` and ``nd``, so that it puts no gate on ``up`` or ``dn``. An inverter's gate on each of ``upb`` and ``dnb`` brings CP_l's zero-error phase at fast and 125 °C back from -105.9 ps, where the drawn PFD had first moved it. On the extraction the reset overlap is 130.0, 179.9 and 95.0 ps at typical, slow and fast and the window 1.48, 1.87 and 1.15 ns (``pfd`` bench, clean-clone CI run of f27d977, in ``signoff/pfd.toml`` and ``signoff/pll.toml`` alike).

CP_l and CP_h layout
--------------------

CP_l is drawn by ``layout/cp_track.tcl`` in 161.4 by 111.9 µm, 18,053 µm² (at most 20,000 µm²), and CP_h by ``layout/cp_acq.tcl`` in 108.4 by 62.4 µm, 6,764 µm² (at most 8,000 µm²). Both pass the kit's DRC deck and LVS against their schematics. Each pump's current mirrors are drawn as common-centroid arrays of unit fingers with dummies at the ends of every row (CP_h's tail mirror as one row centred on its reference). The steering pairs are drawn ABBA where their switches have two or more fingers and side by side between dummies where they have one, and the servo's and the buffer's input pairs are ABBA. Each script says which scheme each group uses. CP_l's inputs ``up``, ``upb``, ``dn`` and ``dnb`` enter on its west edge at 1 µm pitch, level with the PFD's outputs, and carry 12.3, 12.3, 11.9 and 11.8 fF of wiring. CP_l's script picks each trunk's column and each strap's height from the free tracks, and every wire is still a straight trunk or strap that the script states.

The drawn pumps do not pump like their schematics. Their steering switches sit with their units across the arrays, so CP_l's four steering gate nets carry 166 to 193 fF of wiring against the 3 fF that the schematic and its drive inverters assume, and in the charge bench's deck at fast the extracted CP_l's charge does not rise with the phase offset (``doc/failures.rst``, Drawn pumps that do not pump through the PFD). Each pump's own configuration runs its deck on the extraction with an ideal bias and pulses of 90 ps: the net mismatch is 0.45, 1.72 and 0.59% for CP_l and 1.77, 2.94 and 1.27% for CP_h at typical, slow and fast, within ±20%, but the charge at zero phase error gives 27.6, -2.6 and 145.2 ps for CP_l against ±100 ps, and no rising charge at typical and fast for CP_h. Both rows stand in ``signoff/pending`` with three attempts on each pump in ``doc/failures.rst``. Loads added to CP_l's schematic (scratch copies of the charge bench's deck at typical on the circuits of 83ea279) show that it tolerates about 4 fF on each switched net, so it needs a switch block with cascodes on its units, its drivers beside the switches and shielded gate lines, and CP_h its final drivers beside its switches. Until then the benches of ``signoff/pll.toml`` simulate both pumps' schematics.

.. list-table:: Wiring capacitance of each port, the sum of the extracted capacitances on the net, to ground and to every other net (fF), from ``make layout`` on commit f27d977
   :header-rows: 1

   * - Block
     - Port wiring
   * - PFD
     - ``ref`` 7.3, ``fb`` 7.2, ``up`` 4.3, ``upb`` 4.2, ``dn`` 4.6, ``dnb`` 3.9, ``up_h`` 3.7, ``dn_h`` 4.8, ``phase_err`` 1.1, ``vdd`` 61.0, ``vss`` 64.8
   * - CP_l
     - ``up`` 12.3, ``upb`` 12.3, ``dn`` 11.9, ``dnb`` 11.8, ``en`` 137.1, ``nsel`` 125.8, ``ibias`` 573.1, ``vcp`` 266.5, ``vcz`` 104.5, ``vdd`` 572.2, ``vss`` 1111.3
   * - CP_h
     - ``up`` 3.4, ``dn`` 5.0, ``en`` 12.0, ``nsel`` 4.7, ``ibias`` 277.0, ``vcp`` 79.6, ``vcz`` 45.0, ``vdd`` 206.9, ``vss`` 389.8

``doc/img/pfd_pumps_layout.png`` shows the PFD, CP_l and CP_h from west to east at one scale.

Floorplan
---------

Until the assembly is drawn, ``layout/floorplan.py`` places every block as a rectangle, the drawn ones at their size, and runs each wire between blocks from pin to pin as one horizontal leg on metal4 and one vertical leg on metal3, 0.3 µm wide between two neighbours. Its capacitance per micron comes from the kit's Magic extraction rules (area, fringe and sidewall), 0.20 fF/µm at the 0.7 µm spacing of the PFD-to-pump lines. The wire loads of ``spice/pll.spice`` are written from it (``python3 layout/floorplan.py spice``, held equal by a unit test), and the ``charge`` bench takes the same loads.

.. list-table:: Wires between blocks (``python3 layout/floorplan.py table`` on commit f27d977, an estimate)
   :header-rows: 1

   * - Net
     - From, to
     - Length, µm
     - Load, fF
   * - ``ref_clk``
     - logic, PFD
     - 131
     - 30.6
   * - ``fb``
     - retime flop, PFD
     - 21
     - 5.1
   * - ``up``, ``upb``, ``dn``, ``dnb``
     - PFD, CP_l, side by side
     - 2.4 each
     - 0.5 each
   * - ``up_h``; ``dn_h``
     - PFD, CP_h
     - 91; 89
     - 16.9; 16.5
   * - ``clk``
     - level converter, dividers and output buffer
     - 45
     - 10.6

CP_l sits east of the PFD with its inputs level with the PFD's outputs, so that the four lines run straight and equal, and CP_h north of CP_l, fed by its own copy of ``up`` and ``dn`` from the PFD's north edge. The loop filter lies east of CP_l, and the oscillator with its dividers west of the PFD.

Corner crossings
----------------

The three sign-off corners pair slow transistors with heat, low supply and slow passives, and fast transistors with cold, high supply and fast passives. Each block's own bench was also run once at the crossings that the specification's ranges allow, outside CI, with ``signoff sim signoff/crossings.toml BENCH --corner CORNER`` on the circuits of commit b2dfe77. The ``pump`` and ``charge`` benches were run again on CP_l as mended, at commit d8db1b3, before the bias unit was cut by 8% in 5378d24. CP_l's charge figures at ``slow_cold`` and at ``fast_hot`` with 1.26 V are those of the row ``pump_zero_error_phase_crossed`` in the CI run of 5378d24, and the one at ``slow_bcs`` is from ``signoff sim`` on 5378d24. ``signoff/crossings.toml`` adds these corners to ``pll.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``slow_cold``
     - ss
     - 1.14 V
     - -40 °C
     - wcs
   * - ``fast_hot``
     - ff
     - 1.14 V
     - 125 °C
     - bcs
   * - ``slow_bcs``
     - ss
     - 1.14 V
     - 125 °C
     - bcs
   * - ``fast_wcs``
     - ff
     - 1.26 V
     - -40 °C
     - wcs

The fast transistors at 125 °C were also run at 1.26 V (``--at vdd=1.26``), every bench but ``drift``, which sets its own supplies. The oscillator and drift figures are from the extracted ring core, the rest from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``slow_cold``
     - ``fast_hot``
     - ``slow_bcs``
     - ``fast_wcs``
     - ``fast_hot`` at 1.26 V
     - Limit
   * - lowest and highest frequency, MHz
     - 459, 1366
     - 589, 1685
     - 555, 1574
     - 472, 1419
     - 591, 1692
     - at most 750, at least 1000
   * - least band overlap, %
     - 11.3
     - 11.1
     - 5.06
     - 16.9
     - 10.7
     - at least 5
   * - control voltage left after drift, V
     - 0.162
     - 0.145
     - 0.015
     - 0.091
     - not run
     - at least 0
   * - CP_l's static phase error at zero phase error, ps
     - -36.0
     - -68.2
     - +70.6
     - -19.0
     - -85.0
     - within ±100
   * - net pump mismatch at 3σ over 30 samples, %
     - 18.49
     - 13.71
     - 15.41
     - 16.07
     - 10.70
     - within ±20
   * - net pump mismatch of nominal devices, %; leakage, nA
     - 0.60; 0.012
     - 1.69; 0.74
     - 1.89; 0.51
     - 0.43; 0.10
     - 0.42; 0.94
     - within ±10; at most 3
   * - PFD reset overlap, ps; lock window, ns
     - 171; 1.84
     - 113; 1.17 to 1.18
     - 168; 1.26 to 1.27
     - 90; 1.60 to 1.61
     - 95; 1.14 to 1.15
     - at most 200; 1 to 2
   * - runt pulses at ``clk_out``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

Every block without a row of its own still worked at each crossing. The bias currents came up within 1.3 µs of the enable, the feedback divider divided correctly, the TSPC stage ran to at least 4 GHz, and the level converter's duty cycle at 1 GHz stayed within 48.6 to 51.3%.

On the circuits of b2dfe77, CP_l missed its zero-error charge limit at ``slow_cold``, with +258 ps at N = 32 and +302 ps at N = 24 at the window's middle, 0.6 V, because its minimum-size steering gates were close to off at mid-rail there. Its steering gates were widened and their PMOS wells tied to their outer terminals (``doc/failures.rst``), and the case is kept as the row ``pump_zero_error_phase_crossed``, for which the ``charge`` bench runs CP_l again at the slow corner at -40 °C and at the fast corner at 125 °C. The tightest crossing is now ``fast_hot`` at 1.26 V, with -85.0 ps. At ``slow_bcs`` the band overlap and the drift margin are met with little to spare, both at bands 0 and 1 near 750 MHz. There band 0, chosen at 0.790 V at -40 °C and 1.26 V, needs 0.835 V at 125 °C and 1.14 V. CP_h's zero-error charge reaches 529 ps at ``slow_bcs``, 42% of that corner's 1.26 ns lock window (circuits of b2dfe77).

The ``vco`` and ``model`` benches were run again at every crossing on the quieter V-to-I stage with its supply canceller (``signoff sim signoff/crossings.toml BENCH --corner CORNER`` on commit 2978673, whose circuits are those of 186fa47). The oscillator figures are from the extracted ring core with the V-to-I stage's schematic, and the loop figures from the model fitted at that crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``slow_cold``
     - ``fast_hot``
     - ``slow_bcs``
     - ``fast_wcs``
     - ``fast_hot`` at 1.26 V
     - Limit
   * - lowest and highest frequency, MHz
     - 421, 1336
     - 526, 1644
     - 510, 1556
     - 405, 1353
     - 517, 1639
     - at most 750, at least 1000
   * - least band overlap, %
     - 13.2
     - 13.4
     - 7.26
     - 20.0
     - 13.2
     - at least 5
   * - control voltage left after drift, V
     - 0.112
     - 0.108
     - 0.122
     - 0.143
     - 0.108
     - at least 0
   * - supply pushing, MHz/V
     - 76.3
     - 61.7
     - 77.9 (after the change to R3 and MN1, below)
     - 44.5
     - 74.7
     - at most 100
   * - reset to lock flag; N from 32 to 24 to lock flag, µs
     - 8.1; 9.6
     - 9.0; 9.1
     - 9.0; 8.7
     - 9.1; 7.7
     - 9.4; 9.4
     - at most 40; at most 20
   * - tracking bandwidth, N = 24; N = 32, MHz
     - 0.66; 0.75
     - 0.77; 0.75
     - 0.66; 0.62
     - 1.12; 1.14
     - 0.68; 0.98
     - 0.5 to 1.2
   * - tracking peaking, N = 24; N = 32, dB
     - 1.46; 1.30
     - 1.56; 1.64
     - 1.62; 1.70
     - 1.40; 1.43
     - 1.47; 1.71
     - at most 2
   * - supply steps of 60 mV: lock flag drops; largest phase error, ps
     - 0; 2013
     - 0; 1219
     - 0; 752
     - 0; 588
     - 0; 1463
     - no drop
   * - CP_h's static phase error over the lock window, %
     - 16.2
     - 11.9
     - 25.9
     - 3.5
     - 4.9
     - at most 50
   * - supply ripple at 31.25 MHz for -35 dBc of spur, mV peak
     - 2.03
     - 3.73
     - 2.42
     - 2.77
     - 4.09
     - no row

At ``slow_bcs`` the supply pushing first read 4764 MHz/V, because the pushing point at 1.08 V started from a second DC state of the V-to-I stage's reference loop, with the ring 29 and 38% fast at the lock points of N = 32 and 24. R3 was lengthened from 10 to 20 µm and MN1 trimmed from 79.2 to 77.6 µm, which leaves the loop one operating point at every corner and supply from 0.90 to 1.26 V and moves its currents at typical by at most 0.003% (``doc/failures.rst``). The ``vco`` bench then gave 77.9 MHz/V at ``slow_bcs``, with 510 and 1556 MHz, 7.25% of overlap and 0.121 V left after drift (``signoff sim signoff/crossings.toml vco --corner slow_bcs`` on the circuits of commit 83ea279 with the change); the table's other figures at ``slow_bcs`` are from the stage before the change. Every other row held at every crossing. At ``slow_cold`` and at ``fast_hot`` with 1.26 V the supply steps took the error past the corner's lock window for fewer than 32 consecutive cycles.

Logic
-----

``pll_logic`` maps to 1208 of the kit's standard cells, 264 of them flip-flops, with 22,291 µm² of cell area before placement (Yosys, ``make logic``). Its bench in cocotb against the model ran 51 cases with 0 failures and 4 listed misses, a drift past the band's reach faster than the loop follows and three searches of N = 32 that take the lower band on a tie of counts (``logic`` bench, RTL against the model's fits of the ring as drawn, no corner, CI run of 186fa47; the misses are in ``doc/failures.rst`` and ``signoff/pending``). ``doc/logic.rst`` describes the modules, the registers and the sequence.

The kit's OpenROAD flow scripts place and route ``pll_logic`` (``make flow``, which runs ``flow/run.sh`` with ``flow/config.mk`` and the constraints of ``flow/constraint.sdc``). The reference is constrained at 31.25 MHz, the tap at 125 MHz and the APB clock at 100 MHz, with a 5% derate, and each clock-domain crossing is bound to its synchroniser's first flop or to the word that its handshake holds. The flow times the slow and fast Liberty of the kit (1.08 V and 125 °C, 1.32 V and -40 °C), wider than the specification's supply range. The ``flow`` bench gave these figures in the CI run of 186fa47, on the logic with the loss of lock after 32 cycles:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - worst setup slack, ns
     - 1.011
     - 2.107
   * - worst hold slack, ns
     - 0.305
     - 0.095
   * - power in the flow's report, mW
     - 1.72
     - 2.65

After routing there are 1,804 standard cells (fill excluded) with 30,809 µm² of cell area, in a core of 66,501 µm² at 46% utilisation, and no detailed-route, antenna, slew, capacitance or fanout violation. In the run of 8b6548b, on the logic before the loss of lock took 32 cycles, the worst setup path was the APB read to ``prdata``; it was not read again. The flow's power uses OpenSTA's default switching activity and is not a workload; the ``power`` row takes 0.363 mW from the synthesised logic on transistors at typical instead. The tap runs up to about 216 MHz during the band search at fast, under the 528 MHz that the flow reports as the tap's highest frequency after routing.

Plots
-----

``doc/img/tuning_typical.png`` shows the eight bands over the control window at typical (extracted ring, ``vco`` bench), ``doc/img/lock_typical.png`` the error and ``vcp`` after the 0.5 ns step at typical and N = 32 with the pump bound in each sense (the ``loop`` bench's settling runs: PFD, pumps, filter and bias on transistors, the oscillator behavioural on the fit of the extracted ring), and ``doc/img/phase_noise.png`` the phase noise by source at both N (estimate on the extracted ring, ``noise`` bench). ``make plots`` drew these three from the CI run named above, ``doc/img/ring_core_layout.png`` from the ring core's GDS and ``doc/img/pfd_pumps_layout.png`` from the PFD's and both pumps' GDS. ``doc/img/lock_reset.png`` shows the lock from reset at N = 32 in the model, the logic's RTL in cocotb against the committed typical fit (``tests/cases/model_typical.json``, fitted to the block benches on the schematic netlists and the extracted ring core), with the ring's frequency, both filter nodes and the enables through the bias wait, the band search, acquisition on CP_h and tracking on CP_l up to the lock flag at 7.94 µs. ``make plots`` runs that case of the logic bench itself (case ``cold_start_n32`` with ``--trace``), so it needs no signoff run.

Limitations
-----------

CP_h leaves -0.4 to -2.0 fC a cycle at zero phase error at its lock points, which gives 68 to 311 ps of static phase error during acquisition over the corners (``model`` bench fit, CI run of 186fa47). The lock indicator needs 64 cycles inside the lock window, and the row ``acquire_static_phase`` holds the larger error of the two N to at most 50% of the corner's window. In the CI run of 42305c0 its figure is 12.3, 18.1 and 9.4% at typical, slow and fast (rows table above). CP_l holds the loop once the lock indicator asserts.

The V-to-I stage with its references gives 23 to 28 nV/√Hz at 1 MHz referred to ``vcp``, over the 20 nV/√Hz that the plan budgets for it, and is the largest source of jitter. The loop meets its jitter limit and the stretch limit with it, and misses the project's target of 8 ps at N = 24 with 10.29 ps (Noise, above).

After lock the pumps and the band follow the control voltage up to about vdd - 0.1 V, where the pump's matching was not measured. An 8% drift in 200 µs from the top of the window took the loop to 1.08 V, and it lost lock 202 µs into the drift and relocked in band 5 8.63 µs later (model, committed typical fit, ``logic`` bench in the CI run of 186fa47). The logic has no check on the control voltage leaving the window.

In the clean-clone CI run of 186fa47 the model's fall after the 0.5 ns phase step differs from the ten transistor cycles' by at most 15.58% of its own (fast, N = 24, 99.5 against 117.9 ps), against 10.92% in the run of 0321b65 with the V-to-I stage before it, and the model lies within 3.0 to 7.3% of the step from the settling runs. Against the whole transistor loop of earlier runs, on the first comparison (last cycle after a 100 ps step), the largest difference was 15.41% at slow and N = 32, and its cause was not found. The fit measures no leakage of the filter's precharge switches.

With the earlier bias unit of 9 µA the pump servo needed up to 2.4 µs (CP_l) and 0.94 µs (CP_h) after the bias started at slow. It was not measured again at 6.8 µA, and the bias must stay enabled through relock.
