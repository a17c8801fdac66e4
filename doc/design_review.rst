Design review
=============

The plan was reviewed before design by reviewers who had no part in it and worked concrete cases through it by hand. The first ten faults below came from that review. Cases 11 and 12 came from a second reading of the plan and the specification, and were each checked by the shortest simulation that shows them. Every fault was fixed in the plan or the circuit, and no limit of the specification was eased.

The last column names the test or run that covers each fault in the current build. Where nothing covers a fault yet, the column says so, and the part it waits for stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Only (1 - α)·Icp integrates, so a per-output mismatch is magnified. With 8% PMOS-to-NMOS skew on both outputs of CP_l, te = 1.125·tr, which is 225 ps at tr = 200 ps. Each nA of leakage adds 13 to 18 ps at 125 °C.
     - serious, ``static_phase``
     - Net pump of (1 - α)·Icp plus a transfer path. PFD reset overlap at most 200 ps at slow. The pump row is the net-current mismatch of both pumps, ±20% at 3σ. Leakage at most 3 nA.
     - ``pump`` bench, 30 samples, both pumps at three window points (row ``pump_mismatch``), nominal at every corner (``pump_systematic``), idle leakage (``pump_leakage``). PFD bench at slow and fast (``pfd_overlap``). ``loop`` run with the pump bound added in the adverse sense (``static_phase``). The model unit test with the known answer 1.125·tr is not written yet, because the model is not built.
   * - 2
     - Holding Icp·Rz·K1/N within ±30% does not pin the zero, which follows Rz·C. At the fast corner RC falls to 0.80, and at 0.7 of nominal gain the tracking peaking is 2.3 dB.
     - serious, ``peaking_n24``, ``peaking_n32``
     - Unit current from a voltage across the same rppd as Rz. Rz and C set for 1.8 dB at worst over the spread. The linear model includes half a reference period of delay.
     - ``bias`` bench (unit current times a 22 kΩ rppd over the resistor corners). The linear loop in ``model/linear.py`` has unit tests. The ``model`` bench at each corner is not built yet.
   * - 3
     - About 330 PSP devices over 6.5 µs at 50 steps a cycle is 325,000 steps, so the ``loop`` command passes 30 minutes.
     - serious for CI
     - A 0.5 ns step, which settles sooner. The bench prints its time steps and CPU minutes. Over 30 minutes a corner, the two-run form replaces it.
     - ``loop`` bench prints ``steps`` and ``cpu_min`` at every corner. The whole transistor loop took 24 to 29 CPU minutes a corner in the CI run, so the rows use it, and the two-run form stays a make target.
   * - 4
     - CP_h at 4 times the tracking current puts fc at 1.6 MHz against a pole at 2.2 MHz, and its phase margin is 29° at slow with +30% gain.
     - moderate
     - CP_h at 2.5 times the tracking current.
     - Linear loop in ``model/linear.py`` (41° nominal). The ``model`` bench and the cocotb lock case at slow are not built yet.
   * - 5
     - A ring that drifts 5% slower after lock leaves its band with the count only 1.2% off, so no search runs and CP_h slips cycles.
     - serious, ``lock_corners``
     - Every loss of lock starts a band search. A second failed acquisition ends in ``cal_fail``.
     - Not covered yet: the logic and its cocotb bench are not built.
   * - 6
     - The kit's corners move the ring by 1.3 to 1.5 times, which leaves 750 or 1,000 MHz outside every band at fast or slow.
     - serious, ``vco_low_end``, ``vco_high_end``
     - Ring range about 500 to 1,530 MHz at typical in eight bands.
     - ``vco`` bench at all three corners, and its shortest case at the crossings (results in ``doc/failures.rst``).
   * - 7
     - A change of N restarts the band search, and a plain inverter chain sends its trial frequencies to the network-on-chip.
     - moderate
     - ``out_buf`` has a glitch-free enable in the output clock's domain.
     - ``outbuf`` bench sweeps the enable's edges over a clock period at every corner (row ``outbuf_runt``). The cocotb edge count is not built yet.
   * - 8
     - A handover after 16 cycles in the window walks the error out again, so ``lol`` sets in most start-ups.
     - serious, ``monitor_quiet``
     - Handover after 64 cycles in the window, loss of lock armed only with the lock flag, pump enables on the falling reference edge.
     - Not covered yet: the logic is not built.
   * - 9
     - CP_h of small devices can have 25% mismatch at 3σ, so its static offset leaves the lock window.
     - serious, ``lock_time``
     - CP_h joins the pump row's samples and its bound.
     - ``pump`` bench samples CP_h with CP_l (``pump_mismatch``).
   * - 10
     - A 2 ns preset error stays above 1 ns for 6 to 10 cycles, so the logic falls back to CP_h during the loop run.
     - serious, ``model_agreement``
     - A 0.5 ns step and a lock window of 1 to 2 ns at every corner.
     - ``loop`` prints ``phase_err_flags`` (window flags raised across the step) and the pump selection. PFD bench rows ``pfd_window_low`` and ``pfd_window_high``.
   * - 11
     - The band search can leave the target 57 MHz off a band's centre. Locked at -40 °C and heated to 125 °C, a ring that drifts 0.05%/K needs 137 MHz of a band's 113 MHz, so lock is lost and the network clock stops during a new search. Every row chooses its band at its own temperature, so all pass.
     - serious, lock over the specified ranges
     - Fixed-band drift over -40 to 125 °C and ±5% supply is kept inside the margin that the search leaves. The oscillator's bias is shaped in temperature (a base current that falls with temperature, band steps that rise with it) and its reference rejects the supply, which leaves 1.7 to 3.0% of fixed-band drift.
     - ``drift`` bench at every corner: the band chosen at one extreme of temperature and supply is kept at the others (row ``drift_margin``, 0.071 V left at typical, 0.192 V at slow, 0.171 V at fast).
   * - 12
     - The transfer path's PMOS-to-NMOS skew puts Ip - In into the filter with the same sign on UP and on DN, so it adds 2α/(1 - α) times the skew to the net mismatch, 8 times for CP_l. Mirrors of one current do not cancel it.
     - serious, ``pump_mismatch``, ``static_phase``
     - The case held: without a servo, CP_l's nominal net mismatch at typical was +45% at 0.35 V and -35% at 0.85 V. In both pumps a replica branch held at the buffered node voltage now servoes the transfer path's PMOS sources to its NMOS sinks, which leaves 0.1 to 2.2% over the corners.
     - ``pump`` bench at the window ends and mid-window (``pump_systematic`` at every corner, ``pump_mismatch`` over 30 samples, -15.0 to +16.5% at 3σ).
