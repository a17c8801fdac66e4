Ring PLL, IHP SG13G2, datasheet
================================

The PLL multiplies a 31.25 MHz reference by 24 or 32 to clock a network-on-chip at 750 MHz or 1.0 GHz. It uses the 1.2 V core devices of IHP SG13G2 and works from 1.14 to 1.26 V and from -40 to 125 °C. Every figure below says which run made it and whether it comes from the model, the schematic or an extracted layout. No block is drawn yet, so no figure is extracted.

Pins
----

The analog core with its feedback divider is ``pll_core`` in ``spice/pll.spice``. The logic that drives its control pins (sequencer, band search, lock indicator, monitor and registers) is not built yet.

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
     - 750 MHz or 1.0 GHz, drives 150 fF, low while ``out_en`` is low
   * - ``tap``
     - out
     - fout/8, the clock of the feedback divider and of the logic's tap domain
   * - ``phase_err``
     - out
     - high for a reference cycle after an up or down pulse wider than the lock window
   * - ``bias_en``, ``pre``, ``trk_en``, ``acq_en``
     - in
     - bias enable, precharge of both filter nodes to ``vmid``, CP_l and CP_h enables
   * - ``nsel``
     - in
     - 1 for N = 32, 0 for N = 24
   * - ``band0`` to ``band2``
     - in
     - oscillator band, ``band0`` is the LSB
   * - ``rst_n``, ``out_en``
     - in
     - reset of the feedback divider, glitch-free enable of ``clk_out``
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V ±5%

Loop
----

The loop filter is Rz between two equal capacitors Cp (node ``vcp``) and Cz (node ``vcz``). Each pump pushes Icp into ``vcp`` and pulls α·Icp out of ``vcz`` on an up pulse, so only (1 - α)·Icp integrates. With Cz = Cp = C the transimpedance from the pump to the oscillator's combined input is

    Z(s) = [(1 - α)(1 + β) + s·Rz·C·(1 - α·β)] / [s·C·(2 + s·Rz·C)]

and the open-loop gain is G(s) = Icp·K1·Z(s)·e^(-s·Tref/2) / (N·s), with K1 in Hz/V.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - K1, β at the 1.0 GHz band
     - 660 MHz/V, -0.301 (typical); 486 MHz/V, -0.294 (slow); 821 MHz/V, -0.307 (fast)
     - schematic, ``vco`` bench at each corner
   * - CP_l
     - 12 µA at N = 32 (four units), 9 µA at N = 24, α = 0.8
     - design value
   * - CP_h
     - 30 µA at N = 32, 22.5 µA at N = 24, α = 0.7
     - design value
   * - Rz, Cz = Cp
     - 22 kΩ of rppd, 9.7 pF of cap_cmim each
     - set from the measured K1 and β; schematic, ``filter`` bench: 21.9 kΩ and 9.75 pF at typical
   * - Tracking loop, N = 32
     - crossover 0.51 MHz, phase margin 59°, -3 dB at 0.86 MHz, peaking 1.2 dB (typical); -3 dB 0.70 to 0.96 MHz and peaking 1.2 to 1.3 dB over the three corners
     - model, linear loop of ``model/linear.py`` with the corner's K1, β, Rz and C
   * - Acquisition loop, N = 32
     - crossover 1.07 MHz, phase margin 41° (typical), 41 to 42° over the corners
     - model, linear loop

The measured K1 and β agree with the plan's 650 MHz/V and -0.3 within 2% at typical, so Rz and C keep the plan's values. The linear loop at the corners' K1, Rz and C stays inside the specification's bandwidth of 0.5 to 1.2 MHz and its peaking of 2 dB, but these are not yet the model rows, which wait for the edge-by-edge model.

Blocks
------

Each block has a bench of its own, which ``signoff sim signoff/pll.toml BENCH --corner CORNER`` runs alone. All figures in this table are from the schematic. The oscillator, drift, PFD and output buffer figures come from the ``signoff run`` of ``.ci/run`` on a clean clone of commit b65d2ed, and the divider, retiming flop and feedback divider figures from ``signoff sim`` of their benches, which no row runs in ``signoff run``.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Typical
     - Slow
     - Fast
   * - oscillator (``vco``)
     - lowest and highest frequency, MHz
     - 492, 1464
     - 434, 1252
     - 581, 1691
   * -
     - least band overlap, %
     - 12.4
     - 8.2
     - 15.2
   * -
     - power at 1.0 GHz with the converter, mW
     - 3.35
     - 3.33
     - 3.34
   * - drift (``drift``)
     - control voltage left in the window with the band kept over -40 to 125 °C and ±5% supply, V
     - 0.071
     - 0.192
     - 0.171
   * - PFD (``pfd``)
     - reset overlap, ps
     - 114
     - 158
     - 85
   * -
     - lock window, ns
     - 1.43
     - 1.78 to 1.79
     - 1.14 to 1.15
   * - output buffer (``outbuf``)
     - runt pulses over the enable sweep; rise and fall into 150 fF, ps
     - 0; 68, 61
     - 0; 95, 87
     - 0; 49, 46
   * - TSPC chain (``div2``)
     - highest input frequency divided by 8, MHz
     - 5000 or more
     - 4000
     - 5000 or more
   * - retiming flop (``retime``)
     - tap falling edge to ``fb``, ps
     - 225
     - 318
     - 162
   * - feedback divider (``divider``)
     - tap rising edge to terminal count, ns
     - 0.18
     - 0.26
     - 0.14

Plots
-----

``doc/img/tuning_typical.png`` shows the eight bands over the control window at typical (schematic, ``vco`` bench), and ``doc/img/lock_typical.png`` the error and both filter nodes after the 0.5 ns step at typical with the pump bound added (schematic, the whole transistor loop of the ``loop`` bench). Both were made by ``doc/plots.py`` (``make plots``) from the CI run of commit b65d2ed.

Limitations
-----------

CP_l leaves a small charge on the filter at zero phase error, and it depends on the control voltage: +0.80 fC a cycle at 0.35 V, +0.09 fC at 0.6 V and -0.16 fC at 0.85 V at typical with a 150 ps overlap (schematic, pump scratch runs). That is about +330, +36 and -64 ps of static phase error, against 30 ps budgeted for injection. The loop's lock points at 1.0 GHz lie between 0.55 and 0.70 V at the three corners, where the ``static_phase`` row is met, but a lock near the low end of the window would miss it. CP_h leaves -2.4 fC a cycle during acquisition. Both stand in ``signoff/pending``.

The pump servo needs up to 2.4 µs (CP_l) and 0.94 µs (CP_h) after the bias starts at slow, so the bias must stay enabled through relock.

The ring's top band reaches 1464 MHz at typical, short of the plan's 1530 MHz, and an extracted ring runs at 0.45 to 0.8 of its schematic, so the cells will need resizing once the ring core is drawn.
