Ring PLL, IHP SG13G2, datasheet
================================

The PLL multiplies a 31.25 MHz reference by 24 or 32 to clock a network-on-chip at 750 MHz or 1.0 GHz. It uses the 1.2 V core devices of IHP SG13G2 and works from 1.14 to 1.26 V and from -40 to 125 °C. After reset it enables its bias, searches the oscillator band, acquires lock on CP_h, hands over to CP_l and opens its output, with no software action. Every figure below says which run made it and whether it comes from the model, the schematic or an extracted layout. The ring core is the one drawn block, and every figure of a bench that holds it comes from its extracted netlist beside the other blocks' schematics. Unless stated otherwise the figures come from the run of ``.ci/run`` on a clean clone of commit 59fe36b (``signoff run`` on ``signoff/ring.toml`` and ``signoff/pll.toml`` at typical, slow and fast), which ended in SIGNOFF PASS for ``ring.toml`` and SIGNOFF OPEN for ``pll.toml``, open only in the three rows of the logic's OpenROAD flow.

Pins
----

The analog core with its feedback divider is ``pll_core`` in ``spice/pll.spice``, and the logic that drives its control pins is ``pll_logic`` (``doc/logic.rst`` gives its ports, registers and sequence).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``ref_clk``
     - in
     - 31.25 MHz reference, CMOS, about 12 fF
   * - ``clk_out``
     - out
     - 750 MHz or 1.0 GHz, drives 150 fF, low until the lock flag and from a write of N or a loss of lock
   * - ``rst_n``
     - in
     - asynchronous reset, active low, released synchronously in each clock domain
   * - APB (``pclk``, ``presetn``, ``psel``, ``penable``, ``pwrite``, ``paddr``, ``pwdata``, ``prdata``, ``pready``)
     - in, out
     - register block: ``CTRL`` (enable, N), ``STATUS`` (lock, ``cal_fail``, frequency and phase flags, sticky ``lol``, state, band), ``MONITOR`` and ``TOLERANCE``
   * - ``lock``
     - out
     - lock flag
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V ±5%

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
     - 3, 0.620 V
     - 4, 0.653 V
     - 2, 0.625 V
     - extracted ring, ``model`` bench fit, band by the search's rule
   * - band and control voltage at 750 MHz
     - 1, 0.609 V
     - 2, 0.530 V
     - 0, 0.692 V
     - extracted ring, ``model`` bench fit
   * - K1, β at 1.0 GHz
     - 659 MHz/V, -0.296
     - 519 MHz/V, -0.281
     - 787 MHz/V, -0.303
     - extracted ring, ``model`` bench fit
   * - K1, β at 750 MHz
     - 638 MHz/V, -0.296
     - 499 MHz/V, -0.286
     - 757 MHz/V, -0.301
     - extracted ring, ``model`` bench fit
   * - CP_l at N = 32, DC and in lock
     - 9.4 µA, α 0.80; 13.0 µA, α 0.792
     - 7.9 µA, α 0.80; 10.2 µA, α 0.801
     - 11.3 µA, α 0.80; 15.1 µA, α 0.794
     - schematic, ``model`` bench fit (design: four units of 2.25 µA, α = 0.8)
   * - CP_l at N = 24, DC and in lock
     - 7.1 µA; 9.9 µA, α 0.804
     - 5.9 µA; 8.0 µA, α 0.823
     - 8.7 µA; 11.7 µA, α 0.782
     - schematic, ``model`` bench fit (design: three units)
   * - CP_h at N = 32, DC
     - 23.4 µA, α 0.70
     - 19.6 µA, α 0.70
     - 28.5 µA, α 0.70
     - schematic, ``model`` bench fit (design: 2.5 times CP_l, α = 0.7)
   * - Rz, Cz = Cp
     - 21.9 kΩ, 9.75 pF
     - 24.6 kΩ, 10.73 pF
     - 19.5 kΩ, 8.78 pF
     - schematic, ``filter`` bench in the fit (rppd and cap_cmim)
   * - tracking loop at N = 32: crossover, phase margin, -3 dB, peaking
     - 0.55 MHz, 58°, 0.92 MHz, 1.24 dB
     - 0.38 MHz, 60°, 0.63 MHz, 1.30 dB
     - 0.68 MHz, 57°, 1.17 MHz, 1.24 dB
     - model, linear loop on the fit
   * - tracking loop at N = 24: -3 dB, peaking
     - 0.90 MHz, 1.18 dB
     - 0.63 MHz, 1.14 dB
     - 1.16 MHz, 1.32 dB
     - model, linear loop on the fit
   * - acquisition loop at N = 32: crossover, phase margin
     - 0.88 MHz, 46°
     - 0.66 MHz, 48°
     - 1.25 MHz, 41°
     - model, linear loop on the fit
   * - reset to lock flag; N from 32 to 24 to lock flag
     - 9.4 µs; 8.9 µs
     - 10.4 µs; 8.2 µs
     - 9.0 µs; 8.1 µs
     - model with the logic in cocotb, ``model`` bench

Lock on transistors
-------------------

The ``loop`` and ``loop_n24`` benches run the whole loop on transistors, the ring core extracted, after a 0.5 ns phase step, from the band that the search's rule picks on the bench's own fit, with the pump bound added in the sense that a PFD and CP_l transient at the lock point shows to be adverse.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - static phase error with the bound, N = 32; N = 24
     - -27.8 ps; -62.5 ps
     - -173.0 ps; -116.9 ps
     - -56.6 ps; -100.9 ps
   * - settling to within 50 ps, N = 32; N = 24
     - 0.86 µs; 0.74 µs
     - 0.99 µs; 1.02 µs
     - 0.58 µs; 0.54 µs
   * - reference spur, N = 32; N = 24
     - -81.3 dBc; -77.8 dBc
     - -77.5 dBc; -79.5 dBc
     - -70.9 dBc; -64.0 dBc
   * - model error on the same step, N = 32; N = 24
     - 9.76%; 2.03%
     - 13.55%; 3.59%
     - 5.91%; 6.68%
   * - power of the analog core and divider at 1.0 GHz
     - 5.38 mW
     - 5.03 mW
     - 5.85 mW

At typical and 1.0 GHz the rest of the logic, synthesised to the kit's cells and run on transistors beside the loop, adds 0.396 mW, for 5.77 mW in all.

The bench starts the PFD reset, with up and dn low. In the run of 27b0bf6 before it, the operating point at fast left dn high, which paired every feedback edge with the next reference edge, and the loop at fast and N = 32 did not lock (``doc/failures.rst``). In silicon the pairing at the pump's enable follows the phase of the band search's last trials; a start with the wrong pairing, a step of up to one reference period, was not run on transistors.

Noise
-----

ngspice's devices are silent in transient, so the jitter is an estimate. The ``noise`` bench takes the ring's impulse sensitivity from small charge kicks, ``.noise`` of every device at the cycle's bias points, and CP_l with the filter, and carries each through the linear loop with CP_l's gain in lock. It integrates from 10 kHz to 15.6 MHz (extracted ring core, the other blocks' schematics, typical).

.. list-table::
   :header-rows: 1

   * - Figure
     - N = 32
     - N = 24
   * - rms jitter
     - 10.30 ps
     - 11.94 ps
   * - of which the V-to-I stage and its references, the ring stages, CP_l, the filter
     - 9.36, 2.95, 2.10, 2.34 ps
     - 10.74, 3.38, 2.55, 3.04 ps
   * - phase noise at 100 kHz and 1 MHz
     - -86.2, -91.6 dBc/Hz
     - -87.1, -93.0 dBc/Hz
   * - V-to-I noise referred to ``vcp`` at 100 kHz and 1 MHz
     - 62.9, 39.2 nV/√Hz
     - 56.1, 34.4 nV/√Hz

The reference clock, the PFD's own noise, the dividers, the level converter and the output buffer are left out.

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

Each figure is the sum of the extracted capacitances on the net, to ground and to every other net (``build/layout/ring_core.pex.spice``). From power-up at band 0, with the control and band currents below the window's bottom, the ring gives four cycles at the level converter's output within 17.4 to 19.9 ns of the supply (extracted, ``ring`` bench of ``signoff/ring.toml``, row ``ring_start``, at most 512 ns, the sequencer's bias wait).

Blocks
------

Each block has a bench of its own, which ``signoff sim signoff/pll.toml BENCH --corner CORNER`` runs alone. The oscillator and drift figures are from the extracted ring core with the other blocks' schematics, and the rest from the schematic.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Typical
     - Slow
     - Fast
   * - oscillator (``vco``)
     - lowest and highest frequency, MHz
     - 503, 1532
     - 447, 1340
     - 573, 1726
   * -
     - least band overlap, %
     - 11.5
     - 9.3
     - 13.4
   * -
     - power at 1.0 GHz with the converter, mW
     - 4.50
     - 4.29
     - 4.81
   * - drift (``drift``)
     - control voltage left in the window with the band kept over -40 to 125 °C and ±5% supply, V
     - 0.210
     - 0.162
     - 0.145
   * - charge pumps (``pump``)
     - net mismatch of nominal devices, %; leakage onto the filter, nA
     - 0.43; 0.02
     - 1.73; 1.73
     - 0.39; 0.05
   * - CP_l through the PFD (``charge``)
     - static phase error from the charge at zero phase error, worst of three window points and both N, ps
     - -48.0
     - -79.3
     - -38.2
   * - PFD (``pfd``)
     - reset overlap, ps; lock window, ns
     - not judged; 1.42
     - 168; 1.77 to 1.77
     - 90; 1.13 to 1.13
   * - output buffer (``outbuf``)
     - runt pulses over the enable sweep
     - 0
     - 0
     - 0

The net pump mismatch over 30 mismatch samples at typical is -11.8 to +14.4% at 3σ about the mean (``pump`` bench, row ``pump_mismatch``).

Corner crossings
----------------

The three sign-off corners pair slow transistors with heat, low supply and slow passives, and fast transistors with cold, high supply and fast passives. Each block's own bench was also run once at the crossings that the specification's ranges allow, outside CI, with ``signoff sim signoff/crossings.toml BENCH --corner CORNER`` on the circuits of commit b2dfe77. ``signoff/crossings.toml`` adds these corners to ``pll.toml``:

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
     - **+301.8**
     - -57.8
     - -60.6
     - -50.8
     - -47.8
     - within ±100
   * - net pump mismatch at 3σ over 30 samples, %
     - 18.95
     - 13.86
     - 15.61
     - 16.11
     - 10.80
     - within ±20
   * - net pump mismatch of nominal devices, %; leakage, nA
     - 0.60; 0.007
     - 1.82; 2.12
     - 2.07; 1.73
     - 0.43; 0.05
     - 0.52; 2.46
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

CP_l misses its zero-error charge limit at ``slow_cold``, with +258 ps at N = 32 and +302 ps at N = 24 at the window's middle, 0.6 V. It stands in ``signoff/pending``. Probes of the bench's decks show the pump's current-source nodes held about 150 mV off ``vcp`` while the pump is idle there, with the steering transmission gates close to off at mid-rail, but the fix has not been made. At ``slow_bcs`` the band overlap and the drift margin are met with little to spare, both at bands 0 and 1 near 750 MHz. There band 0, chosen at 0.790 V at -40 °C and 1.26 V, needs 0.835 V at 125 °C and 1.14 V. CP_h's zero-error charge reaches 529 ps at ``slow_bcs``, inside that corner's 1.26 ns lock window, and no row judges it.

Logic
-----

``pll_logic`` maps to 1199 of the kit's standard cells, 261 of them flip-flops, with 22,135 µm² of cell area before placement (Yosys, ``make logic``). Its bench in cocotb against the model ran 47 cases with 0 failures and no listed miss (``logic`` bench, RTL against the model's fits of the ring as drawn, no corner, CI run of 59fe36b). ``doc/logic.rst`` describes the modules, the registers and the sequence.

The kit's OpenROAD flow scripts place and route ``pll_logic`` (``make flow``, which runs ``flow/run.sh`` with ``flow/config.mk`` and the constraints of ``flow/constraint.sdc``). The reference is constrained at 31.25 MHz, the tap at 125 MHz and the APB clock at 100 MHz, with a 5% derate, and each clock-domain crossing is bound to its synchroniser's first flop or to the word that its handshake holds. The flow times the slow and fast Liberty of the kit (1.08 V and 125 °C, 1.32 V and -40 °C), wider than the specification's supply range. The ``flow`` bench gave these figures, the same in three runs of ``signoff sim signoff/pll.toml flow`` on the flow sources as committed:

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - worst setup slack, ns
     - 0.923
     - 2.075
   * - worst hold slack, ns
     - 0.317
     - 0.101
   * - power in the flow's report, mW
     - 1.73
     - 2.66

After routing there are 1,743 standard cells (fill excluded) with 29,564 µm² of cell area, in a core of 63,348 µm² at 47% utilisation, and no detailed-route, antenna, slew, capacitance or fanout violation. The worst setup path is the APB read to ``prdata``. The flow's power uses OpenSTA's default switching activity and is not a workload; the ``power`` row takes 0.396 mW from the synthesised logic on transistors at typical instead. The tap runs up to about 216 MHz during the band search at fast, under the 446 MHz that the flow reports as the tap's highest frequency.

Plots
-----

``doc/img/tuning_typical.png`` shows the eight bands over the control window at typical (extracted ring, ``vco`` bench), ``doc/img/lock_typical.png`` the error and both filter nodes after the 0.5 ns step at typical and N = 32 with the pump bound added (extracted ring, the whole transistor loop of the ``loop`` bench), and ``doc/img/phase_noise.png`` the phase noise by source at both N (estimate on the extracted ring, ``noise`` bench). ``make plots`` drew these three from the CI run named above, and ``doc/img/ring_core_layout.png`` from the ring core's GDS. ``doc/img/lock_reset.png`` shows the lock from reset at N = 32 in the model, the logic's RTL in cocotb against the committed typical fit (``tests/cases/model_typical.json``, fitted to the block benches on the schematic netlists and the extracted ring core), with the ring's frequency, both filter nodes and the enables through the bias wait, the band search, acquisition on CP_h and tracking on CP_l up to the lock flag at 9.13 µs. ``make plots`` runs that case of the logic bench itself (case ``cold_start_n32`` with ``--trace``), so it needs no signoff run.

Limitations
-----------

CP_h leaves -0.6 to -1.6 fC a cycle at zero phase error at N = 32 (typical, ``charge`` bench), up to about 200 ps of static phase error during acquisition. That stays well inside the lock window, and CP_l holds the loop once the lock indicator asserts.

The V-to-I stage with its references gives 34 to 39 nV/√Hz at 1 MHz referred to ``vcp``, over the 20 nV/√Hz that the plan budgets for it, and is the largest source of jitter. The loop meets its jitter limit with it.

After lock the pumps and the band follow the control voltage up to about vdd - 0.1 V, where the pump's matching was not measured. An 8% drift from the top of the window took the loop to 1.08 V before it lost lock 196 µs into the drift and relocked in a new band 7.3 µs later (model, typical fit of the schematic ring before it was drawn, logic bench run on the sources of commit 31d87bf; not run again on the fit of the ring as drawn). The logic has no check on the control voltage leaving the window.

The model follows the transistor loop within 13.55%. The largest difference is at slow and N = 32, where the transistor loop settles at -173.0 ps against the model's -110.1 ps. The cause was not found. The fit measures no leakage of the filter's precharge switches.

With the earlier bias unit of 9 µA the pump servo needed up to 2.4 µs (CP_l) and 0.94 µs (CP_h) after the bias started at slow. It was not measured again at 6.8 µA, and the bias must stay enabled through relock.
