PLL logic
=========

The logic starts the PLL, calibrates its band, hands the loop from CP_h to CP_l, watches the lock and the output frequency, and holds the register block that the fabric reads. It is synthesisable SystemVerilog in ``rtl/``, one module a file, with ``pll_logic`` at the top. It runs in three clock domains: the 31.25 MHz reference (``ref_clk``), the fout/8 tap of the ring (``tap``), and the APB clock of the fabric (``pclk``).

Modules
-------

.. list-table::
   :header-rows: 1

   * - Module
     - Clock
     - Function
   * - ``pll_logic``
     - all
     - top level: resets, crossings, and the lock and output gating for a stopped reference
   * - ``fb_divider``
     - tap
     - divides the tap by 3 or 4; its terminal count goes to the analog ``fb_retime`` flop
   * - ``tap_counter``
     - tap
     - free-running 5-bit Gray counter of the tap
   * - ``ref_watchdog``
     - tap
     - flags a reference that has stopped, from 16 tap edges without a reference edge
   * - ``tap_sampler``
     - reference
     - synchronises the Gray count, decodes it and gives the tap edges of each reference cycle
   * - ``band_search``
     - reference
     - counter-based binary search of the band, with the neighbour check and the reach test
   * - ``freq_monitor``
     - reference
     - tap count over 64 reference cycles against 8·N, frequency-window flag
   * - ``lock_detect``
     - reference
     - cycles inside and outside the phase window, lock indicator and lock flag conditions, loss of lock, phase-error flag
   * - ``sequencer``
     - reference
     - start-up, relock, retry and failure, pump enables, precharge, output enable
   * - ``pll_regs``
     - APB
     - register block and the word crossings to and from the reference domain
   * - ``sync_bits``, ``sync_bus``, ``reset_sync``
     - any
     - two-flop synchroniser, word crossing with request and acknowledge, reset synchroniser

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``ref_clk``
     - in
     - reference, 31.25 MHz
   * - ``tap``
     - in
     - fout/8 from the analog dividers
   * - ``rst_n``
     - in
     - reset of the whole logic, asynchronous, active low
   * - ``phase_err``
     - in
     - window flag of the PFD; it changes just after the falling reference edge
   * - ``pclk``, ``presetn``, ``psel``, ``penable``, ``pwrite``, ``paddr[3:0]``, ``pwdata[31:0]``
     - in
     - APB slave
   * - ``prdata[31:0]``, ``pready``
     - out
     - APB read data, zero outside a read; ``pready`` is always high
   * - ``lock``
     - out
     - lock flag
   * - ``bias_en``, ``pre``, ``acq_en``, ``trk_en``
     - out
     - bias enable, precharge of both filter nodes to ``vmid``, CP_h and CP_l enables
   * - ``nsel``, ``band[2:0]``
     - out
     - ratio select (1 for N = 32) and oscillator band
   * - ``out_en``
     - out
     - enable of ``out_buf``
   * - ``fb_tc``
     - out
     - terminal count of ``fb_divider``

Sequence
--------

The sequencer's states, as ``STATUS.state`` shows them:

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - Outputs
   * - 0
     - off
     - all low
   * - 1
     - bias
     - ``bias_en``
   * - 2
     - search
     - ``bias_en``, ``pre``
   * - 3
     - acquire
     - ``bias_en``, ``acq_en``
   * - 4
     - track (lock indicator asserted)
     - ``bias_en``, ``trk_en``
   * - 5
     - locked (lock flag)
     - ``bias_en``, ``trk_en``, ``out_en``, ``lock``
   * - 6
     - fail (``cal_fail``)
     - ``bias_en``, ``pre``

After reset, with ``CTRL.enable`` at its reset value of 1, the sequencer enables the bias and waits 16 reference cycles. It then precharges both filter nodes and runs the band search. The search sets a trial band, lets the ring settle for 2 reference cycles and counts rising tap edges over the next 16. Because the Gray count reaches the reference domain two edges late, a trial lasts 20 reference cycles. The search is binary, most significant bit first, keeping each bit whose count is at most the target of 2·N. Its result b is then checked against its neighbour: band b + 1 is counted when b is below 7, and band 0 when b is 0. The counted band nearer the target wins, the lower band on a tie. The search fails when the chosen count is more than N/4 from the target. This is the rule of ``model/search.py``, and the loop bench presets its band with it. A search takes 81 reference cycles with its result, or 61 when it ends at band 7.

The sequencer then releases the precharge and enables CP_h on the same falling reference edge. After 64 consecutive reference cycles with ``phase_err`` low the lock indicator asserts, and CP_l takes over from CP_h on the next falling edge. The frequency monitor restarts its window there. When that window ends with all 64 cycles inside the phase window and the count in tolerance, the lock flag is set and the output is enabled. Otherwise the next window is tried. The pump enables and the precharge change only on the falling reference edge, where no pump pulse is active.

In the model with the typical fit, reset to the lock flag takes 7.94 µs, and the relock after a change of N from 32 to 24 takes 9.31 µs from the restart, which follows the register write by five reference cycles (``benches/logic.py``, cases ``cold_start_n32`` and ``relock_32_to_24``). ``doc/img/lock_reset.png`` shows the lock from reset.

Loss of lock, retries and failure
---------------------------------

Loss of lock is armed only while the lock flag is set. Thirty-two consecutive reference cycles outside the phase window, or a monitor window whose count is out of tolerance, clear the lock flag, set the sticky ``lol`` bit, close the output and start a new band search with the bias kept on. The run of 32 cycles is longer than the excursion of a 5% supply step in 5 ns, which can take the phase out of the window for up to a few tens of cycles while the ring keeps its frequency. A band that runs away still leaves the count out of tolerance within two monitor windows.

The acquisition and the tracking each have a time-out of 256 reference cycles, counted from the end of the search to the lock indicator and from the lock indicator to the lock flag. A time-out, or a search whose band is out of reach, is a failure. The first failure starts a new search, and a second ends in the fail state with both pumps off, the filter held at ``vmid`` and ``cal_fail`` set. The lock flag, a restart and a loss of lock clear the count of failures. The fail state is left by a restart, by clearing ``CTRL.enable`` or by reset.

A write that changes ``CTRL.nsel``, or a write of 1 to ``CTRL.restart``, restarts the sequence at the band search with the bias kept on, because the pump servos need up to 2.4 µs after the bias starts. A write of the same N restarts nothing, and during the bias wait the search simply starts with the new N. Clearing ``CTRL.enable`` turns everything off, bias included, and setting it again starts from the bias wait.

With ``CTRL.band_force`` set, the search is replaced by one trial of ``CTRL.band_value``, 20 reference cycles of precharge whose count is not used, and the band is taken without the reach test.

Stopped reference
-----------------

A stopped reference freezes the reference domain, which cannot then clear its own lock flag. The tap domain counts tap edges between reference edges, and after 16 tap edges with no reference edge it drops the ``lock`` pin and ``out_en`` directly (171 ns after the last reference edge at N = 32 in the model). ``STATUS.lock`` reads 0 and ``lol`` is set, because the APB domain sees the same flag. When the reference returns, the reference domain takes the event through a toggle synchroniser and starts a new search, and the tap domain holds the pins low until that has happened, so the old lock flag never shows. ``STATUS.state`` and ``band`` keep their last values while the reference is stopped.

Monitor
-------

The monitor sums the tap edges of each reference cycle over windows of 64 reference cycles and compares the sum with 8·N (192 or 256). The frequency-window flag is set when the sum is more than ``TOLERANCE.freq_tol`` away, 2 after reset. A locked loop counts 8·N ± 1, and a 2% error is 3.8 or 5.1 counts. The phase-error flag is set when any cycle of the last window was outside the phase window. Both flags and the count are updated at the end of each window, and the expected count follows N at once.

Registers
---------

The register map and the registers' timing are given in ``doc/datasheet.rst``.

Clock-domain crossings
----------------------

.. list-table::
   :header-rows: 1

   * - From
     - To
     - Signals
     - Scheme
   * - tap
     - reference
     - tap count
     - 5-bit Gray counter, each bit from a flop, through two flops; the count moves at most 7 a reference cycle at the fastest band
   * - reference
     - tap
     - ``nsel`` to ``fb_divider``
     - two flops; ``nsel`` changes only with a restart
   * - reference
     - tap
     - reference edges
     - a flop that toggles every cycle, through two flops
   * - tap
     - reference
     - stopped reference
     - toggle through two flops, acknowledged by a toggle back through two flops
   * - APB
     - reference
     - CTRL and TOLERANCE
     - the word is held and sent with a request toggle through two flops; the next word waits for the acknowledge toggle
   * - reference
     - APB
     - STATUS and MONITOR
     - the same word crossing, sent again whenever the last word has been taken
   * - reference
     - APB
     - loss of lock
     - toggle through two flops, which sets the sticky ``lol``
   * - tap
     - APB
     - stopped reference
     - level through two flops
   * - reference, tap
     - pins
     - ``lock``, ``out_en``
     - the lock flag and output enable gated by the tap domain's stopped-reference flag; ``out_buf`` retimes ``out_en`` in the output clock's domain

``phase_err`` is launched just after the falling reference edge, so the rising edge samples it with a single flop.

Resets
------

Every domain has its own reset synchroniser: the reset is asserted asynchronously and released on the second clock edge after it rises. The reference and tap domains take ``rst_n``, and the APB domain takes ``rst_n`` and ``presetn`` together. ``presetn`` alone returns the registers to their reset values, which are then sent to the reference domain, so N changes, and the sequence restarts, only when it differs from the one in use. Every flop has a reset, so no output is unknown after reset while the clocks run. The tap domain leaves reset only when the ring runs, which the bias enable starts.

Synthesis
---------

``make logic``, part of ``make all``, synthesises ``pll_logic`` with Yosys to the kit's standard cells at the typical Liberty, writes ``build/logic/pll_logic.v`` and prints the cell count. ``syn/yosys_to_spice.py`` writes ``build/logic/pll_logic.spice`` on the kit's cell SPICE, one port a bus bit. In the run made with this release of the RTL the logic has 1199 cells, 261 of them flip-flops, and 22,135 µm² of cell area before placement. ``fb_divider`` keeps its own flow, whose netlist the transistor loop uses.

Verification
------------

The module tests (``tests/test_logic*.py``, cocotb in Icarus) cover the synchronisers and word crossing, the Gray crossing against counted tap edges, the band search against ``model/search.py`` over 140 tables of counts, ``lock_detect``, the sequencer's timing, retries and failures, and the registers. The gate-level netlist runs the start-up test on its ports and the reset test.

``benches/logic.py`` is the self-checking bench. It runs ``pll_logic`` in Icarus with the loop model of ``model/link.py`` as its plant, on the typical fit in ``tests/cases/model_typical.json``, one simulator a case. It also runs the reset test (``tests/logic/reset_tb.sv``) on the RTL and on the gate-level netlist, which counts every output bit that is X or Z during and after reset with all clocks running, in reads of each register too.

The results below are from one run of ``benches/logic.py`` on the RTL of commit 186fa47 against the committed fits of the ring as drawn, 51 cases, each in its own Icarus simulation with the model, which took 11.9 CPU minutes. They are model figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - failed checks
     - 0, with 4 listed misses
     - 0
   * - unknown output bits in the reset test, RTL and gate level
     - 0
     - 0
   * - windows to flag a 2% error, worst of both signs and ratios
     - 2
     - at most 2
   * - monitor flags in lock, both ratios
     - 0
     - 0
   * - reset to the lock flag, over the start-up sweep (initial phase, both N, loop gain 0.7 to 1.3)
     - 7.9 to 10.3 µs
     - 40 µs
   * - relock after a change of N, from the restart
     - 9.3 µs (32 to 24), 8.5 µs (24 to 32)
     - 20 µs
   * - relock after a loss of lock: a 5% step of the band, an 8% drift, a drift past the band's reach at the 8% case's rate
     - 8.2, 8.6, 9.4 µs
     - 20 µs
   * - largest phase error over 6400 cycles in lock
     - 4 ps (N = 32), 183 ps (N = 24)
     - inside the 1.40 ns window
   * - four supply steps of 60 mV in 5 ns in lock: largest phase error, cycles outside the window
     - 618 ps (N = 32), 666 ps (N = 24), 1551 ps (slow fit, N = 32); 0
     - no fall of the lock flag, which takes 32 consecutive cycles outside

The monitor is measured two ways. In lock, a 2% step with the control held leaves the phase window within a few cycles, so a loss of lock and a new search follow, and the first window, which also holds the search's trials, is flagged. With the sequencer turned off after lock, the error alone stays in the count, and the first whole window is flagged (250 to 261 counts at N = 32, 188 to 196 at N = 24). The worse of the two is the figure.

The four listed misses do not count in the failed checks. The case ``band_drift_past_reach`` drifts every band past the locked band's reach in 200 µs, 0.145% a microsecond, faster than the loop follows inside its lock window, so lock is lost before the reach and the new band gives no lock flag within 20 µs while the drift goes on; ``band_drift_past_reach_followed`` drifts at the 8% case's rate, loses lock past the reach and relocks. The three sweep cases of N = 32 with the tap's phase at 0 lock in band 3 where the rule on ideal counts picks band 4: the two bands' counts lie 3.9 and 3.2 edges from the target, and a trial that counts one edge more at band 3 ties them (``doc/failures.rst``).

Power
-----

``benches/logic_power.py`` runs the synthesised ``pll_logic`` on the kit's cell SPICE in ngspice, with a second copy of ``fb_divider`` on a supply of its own whose power is taken off, because the transistor loop carries the divider already. The reference, the tap at fout/8 and a 100 MHz APB clock come through kit inverters, the bus is idle and every output is loaded. The run covers 300 ns, and the power is averaged over five reference cycles of the bias wait, in which the clocks, the synchronisers and the monitor run and the band search is idle, as in lock. At typical and N = 32 it gave 0.396 mW (schematic, the synthesised netlist on transistors, 21 CPU minutes).

