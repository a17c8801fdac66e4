Design review
=============

The plan was reviewed before design by reviewers who had no part in it and worked concrete cases through it by hand. The first ten faults below came from that review. Cases 11 and 12 came from a second reading of the plan and the specification, and were each checked by the shortest simulation that shows them. Cases 13 to 16 came from a review of the first transistor loop, cases 17 to 22 from a review of the project as built, and cases 23 and 24 from a review of the two-run sign-off, each in a table of its own. Every fault has a fix in the plan or the circuit; where the fix is not built yet, its row says so and the case stands in ``signoff/pending``. No limit of the specification was eased.

The last column names the test or run that covers each fault in the current build. Where a test still misses, the column says so, and the miss stands in ``signoff/pending``.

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
     - ``pump`` bench, 30 samples, both pumps at three window points (row ``pump_mismatch``), nominal at every corner (``pump_systematic``), idle leakage (``pump_leakage``). PFD bench at slow and fast (``pfd_overlap``). ``loop`` run with the pump bound added in the adverse sense (``static_phase``). The edge model's unit test gives the known answer 1.125·tr for a skew on both outputs (``tests/test_edge.py``).
   * - 2
     - Holding Icp·Rz·K1/N within ±30% does not pin the zero, which follows Rz·C. At the fast corner RC falls to 0.80, and at 0.7 of nominal gain the tracking peaking is 2.3 dB.
     - serious, ``peaking_n24``, ``peaking_n32``
     - Unit current from a voltage across the same rppd as Rz. Rz and C set for 1.8 dB at worst over the spread. The linear model includes half a reference period of delay.
     - ``bias`` bench (unit current times a 22 kΩ rppd over the resistor corners). The linear loop in ``model/linear.py`` has unit tests. The ``model`` bench gives bandwidth and peaking at both N at every corner (rows ``bandwidth_n24``, ``bandwidth_n32``, ``peaking_n24``, ``peaking_n32``), from CP_l's gain for small errors in lock.
   * - 3
     - About 330 PSP devices over 6.5 µs at 50 steps a cycle is 325,000 steps, so the ``loop`` command passes 30 minutes.
     - serious for CI
     - A 0.5 ns step, which settles sooner. The bench prints its time steps and CPU minutes. Over 30 minutes a corner, the two-run form replaces it.
     - ``loop`` bench prints the time steps and CPU minutes of each run (``steps_*``, ``cpu_*_min``) at every corner. The whole transistor loop took 29 to 34 CPU minutes a corner in the CI run of 15ace41, so the rows come from the two-run form (case 19), and the whole loop is ``make loop-all``.
   * - 4
     - CP_h at 4 times the tracking current puts fc at 1.6 MHz against a pole at 2.2 MHz, and its phase margin is 29° at slow with +30% gain.
     - moderate
     - CP_h at 2.5 times the tracking current.
     - The ``model`` bench prints the phase margin of both pump settings with the sampling delay at every corner (``pm_track_n*_deg``, ``pm_acq_n*_deg``). The logic bench's case ``gain_high_slow`` locks on the slow fit with +30% gain.
   * - 5
     - A ring that drifts 5% slower after lock leaves its band with the count only 1.2% off, so no search runs and CP_h slips cycles.
     - serious, ``lock_corners``
     - Every loss of lock starts a band search. A second failed acquisition ends in ``cal_fail``.
     - Logic bench: ``band_drift_past_reach`` drifts every band past the locked band's reach over 200 µs and expects ``lol``, a search and the lock flag within 20 µs; ``target_outside_every_band`` and ``acquisition_never_ends`` expect the time-out, a second search and ``cal_fail``. The plan's own case, ``band_drift_8pct_slower``, locks at the top of the window and loses lock 196 µs into the drift, at 1.08 V, and relocks 7.3 µs later.
   * - 6
     - The kit's corners move the ring by 1.3 to 1.5 times, which leaves 750 or 1,000 MHz outside every band at fast or slow.
     - serious, ``vco_low_end``, ``vco_high_end``
     - Ring range about 500 to 1,530 MHz at typical in eight bands.
     - ``vco`` bench at all three corners, and its shortest case at the crossings (results in ``doc/failures.rst``).
   * - 7
     - A change of N restarts the band search, and a plain inverter chain sends its trial frequencies to the network-on-chip.
     - moderate
     - ``out_buf`` has a glitch-free enable in the output clock's domain.
     - ``outbuf`` bench sweeps the enable's edges over a clock period at every corner (row ``outbuf_runt``). The logic bench counts ``clk_out`` edges from each write of N (``relock_32_to_24``, ``relock_24_to_32``) and from each loss of lock until the lock flag.
   * - 8
     - A handover after 16 cycles in the window walks the error out again, so ``lol`` sets in most start-ups.
     - serious, ``monitor_quiet``
     - Handover after 64 cycles in the window, loss of lock armed only with the lock flag, pump enables on the falling reference edge.
     - Logic bench start-up sweep over both N, gains of 0.7, 1.0 and 1.3 and three initial phases (18 cases), each asserting that ``lol`` stays clear and the lock indicator asserts once. The ``model`` bench prints the largest phase error after the handover (``handover_error_ps``).
   * - 9
     - CP_h of small devices can have 25% mismatch at 3σ, so its static offset leaves the lock window.
     - serious, ``lock_time``
     - CP_h joins the pump row's samples and its bound.
     - ``pump`` bench samples CP_h with CP_l (``pump_mismatch``).
   * - 10
     - A 2 ns preset error stays above 1 ns for 6 to 10 cycles, so the logic falls back to CP_h during the loop run.
     - serious, ``model_agreement``
     - A 0.5 ns step and a lock window of 1 to 2 ns at every corner.
     - The ``loop`` bench's settling run prints ``phase_err_flags``, the window flags raised after the step, at both N. The bench holds the pump selection itself. PFD bench rows ``pfd_window_low`` and ``pfd_window_high``.
   * - 11
     - The band search can leave the target 57 MHz off a band's centre. Locked at -40 °C and heated to 125 °C, a ring that drifts 0.05%/K needs 137 MHz of a band's 113 MHz, so lock is lost and the network clock stops during a new search. Every row chooses its band at its own temperature, so all pass.
     - serious, lock over the specified ranges
     - Fixed-band drift over -40 to 125 °C and ±5% supply is kept inside the margin that the search leaves. The oscillator's bias is shaped in temperature (a base current that falls with temperature, band steps that rise with it) and its reference rejects the supply, which leaves 1.7 to 3.0% of fixed-band drift.
     - The ``vco`` bench's drift cases at every corner: the band chosen at one extreme of temperature and supply is kept at the others (row ``drift_margin``, 0.071 V left at typical, 0.192 V at slow, 0.171 V at fast).
   * - 12
     - The transfer path's PMOS-to-NMOS skew puts Ip - In into the filter with the same sign on UP and on DN, so it adds 2α/(1 - α) times the skew to the net mismatch, 8 times for CP_l. Mirrors of one current do not cancel it.
     - serious, ``pump_mismatch``, ``static_phase``
     - The case held: without a servo, CP_l's nominal net mismatch at typical was +45% at 0.35 V and -35% at 0.85 V. In both pumps a replica branch held at the buffered node voltage now servoes the transfer path's PMOS sources to its NMOS sinks, which leaves 0.1 to 2.2% over the corners.
     - ``pump`` bench at the window ends and mid-window (``pump_systematic`` at every corner, ``pump_mismatch`` over 30 samples, -15.0 to +16.5% at 3σ).

Review of the first transistor loop
-----------------------------------

The first transistor loop was reviewed after it was built, by a reviewer who had no part in it, with short single-block simulations at typical. Each case was first checked here by the shortest run that shows it. The held column says whether that run reproduced the case.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 12 25 25

   * - #
     - Failing case
     - Severity
     - Held
     - Fix
     - Covered by
   * - 13
     - The band reference of ``vco_vi`` sets the ring's band legs through a mirror of about 35, so its noise dominates: 187 nV/√Hz at 1 MHz referred to ``vcp`` and about 61 ps rms through the linear loop at N = 32, against 15 ps.
     - serious, ``jitter``
     - yes: the ``noise`` bench on the first ``vco_vi`` gave 61.1 ps at N = 32, 49 ps of it from the reference device's flicker noise
     - The reference's sense branch runs at about 0.5 mA with long devices, the offset leg is a mirrored copy of the band line, the band steps use 0.5 µm devices with rhigh degeneration, and a compensation zero keeps the reference loop's phase margin at 66° or more. No gate-line filter is used, because a MOS capacitor's leakage at the megohms a 100 kHz corner needs sets millivolts of offset.
     - ``noise`` bench at typical (rows ``jitter`` and ``jitter_stretch``): impulse sensitivity of the ring from charge kicks, ``.noise`` of every source at the cycle's bias points, and the jitter by source through the linear loop with CP_l's gain in lock at both N. The V-to-I stage with its references gives 34 to 39 nV/√Hz at 1 MHz and 56 to 63 nV/√Hz at 100 kHz referred to ``vcp``, over the plan's budget of 20 nV/√Hz, and the loop still meets the jitter row.
   * - 14
     - The band search at ``vmid`` picks another band than the ``loop`` bench's preset, so the loop can lock near the bottom of the window, where CP_l's charge at zero phase error gave 180 to 240 ps before the pump bound.
     - serious, ``static_phase``
     - in form: the first CP_l's charge through the real PFD gave up to +109 ps at typical and -134 to +423 ps at slow over the window and both N; the reviewer's figures at 0.48 V were not reproduced exactly
     - CP_l's idle-node buffer has two stages and follows ``vcp`` within 0.4 mV at typical, and each steering pair has a swapped dummy that takes its channel charge back. The ``loop`` bench presets the band that the search's rule picks on its own fit of the ring at the corner, on target by secant steps.
     - ``charge`` bench through the real PFD at 0.35, 0.6 and 0.85 V, at both N and every corner (row ``pump_zero_error_phase``). ``loop`` prints the band as the search's pick at both N.
   * - 15
     - N = 24 is never run, and ``nsel`` scales only CP_l's current, so its switch charge weighs more: about 290 ps against 100 ps at N = 32 in the reviewer's transient.
     - serious, ``static_phase``, ``ref_spur``, ``lock_corners``
     - in form: the first build's whole loop at N = 24 and typical locked with 129.6 ps against 113.4 ps at N = 32, both with the pump bound
     - The swapped dummies of case 14 cancel the switch charge at both N, and the charge bench holds both ratios.
     - ``loop`` bench at N = 24, both runs, at every corner (rows ``lock_n24``, ``static_phase_n24``, ``ref_spur_n24``).
   * - 16
     - The ``loop`` bench adds the pump bound in the sense of the nominal DC mismatch, whose sign need not match the static error, so the bound can cancel and understate the figure by up to 2·tr·0.2.
     - serious, ``static_phase``
     - not in the runs made: at every corner and both N the nominal mismatch and the static error without the bound called for the same sense
     - The bound's sense was first taken from a short PFD and CP_l transient at the lock point. Since case 17 the settling run is run with the bound in each sense and the worse is kept.
     - ``loop`` prints ``static_phase_up_ps``, ``static_phase_dn_ps`` and ``bound_sense`` at both N.

Review of the project as built
------------------------------

The project as built, with the ring core drawn, the logic routed and the model and noise estimate in CI, was reviewed by a reviewer who had no part in it. The held column says what the shortest run here showed. The figures in it come from runs of ``benches/loop.py`` at the three corners on the sources of commit bc3f581 (``make loop``), schematic blocks with the ring core extracted, unless the column names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 12 25 25

   * - #
     - Failing case
     - Severity
     - Held
     - Fix
     - Covered by
   * - 17
     - The ``static_phase`` figure was the mean of cycles 40 to 56 after the 0.5 ns step, where the tail on the loop's zero still holds tens of picoseconds, and the bound's sense came from a short PFD and CP_l transient that the loop's own error can contradict.
     - serious, ``static_phase``, ``static_phase_n24``
     - yes: in the settling runs the mean of cycles 40 to 56 stood 0.5 to 145 ps from the settled figure (-148.1 against -3.3 ps at slow, N = 32, bound up), and the two senses of the bound settled 23 to 52 ps apart, the worse one dn at five of the six points and up at slow, N = 24
     - The settling run starts from the preset with the step, runs five time constants of the zero as the fit gives it, and reads the last 16 cycles. It runs once with the bound in each sense and keeps the worse.
     - ``loop`` bench at every corner and both N: ``static_phase_up_ps``, ``static_phase_dn_ps``, ``bound_sense`` and the residual step of each sense (``residual_up_ps``, ``residual_dn_ps``), from the last window and the one a time constant before it (``measure/lock.py``). The bench fails when the residual is 5 ps or more.
   * - 18
     - A 5% supply step in 5 ns moves the ring by -2.0% at worst, the phase error peaks at 1.67 ns outside the 1.42 ns window for 10 cycles, and ``lock_detect`` drops lock after 4.
     - serious, lock over the supply range, ``monitor_quiet``
     - yes: with the V-to-I stage of e09aae4 the model bench at typical, on its fit with the ring's measured step response, dropped the lock flag in 4 of its 16 steps of 60 mV; the ring ran 2.1% slow for 50 to 100 ns and settled at -0.47%
     - Loss of lock after 32 consecutive cycles outside the window. The V-to-I stage's compensation capacitor goes to ground, and its supply canceller was widened so that the ring settles within 0.33% of its frequency after the step at every corner. The ``vco`` bench measures the supply pushing at each lock point (row ``supply_pushing``, at most 100 MHz/V; 25 to 60 MHz/V over the corners in the CI run of 186fa47).
     - ``model`` bench at every corner: four steps of 60 mV in 5 ns at each N in both senses of the pump bound, the ring moved as its measured response moves it (row ``supply_step_drops``, none allowed; none in the CI run of 186fa47, largest error 712 to 1715 ps). ``vco`` bench (row ``supply_pushing``). Logic bench cases ``supply_step_n32``, ``supply_step_n24`` and ``supply_step_slow_n32``, and the unit tests of the sequencer and registers with loss of lock after 32 cycles.
   * - 19
     - The two-run form as built kept the 1 GHz oscillator's time step, computed the model's agreement and the logic's power only in the whole form, and its ten-cycle check would pass a static shift or a loop gain several times off.
     - serious, CI time, ``model_agreement``, ``power``
     - yes: the whole transistor loop took 29 to 34 CPU minutes a corner in the CI run of 15ace41, and the two-run form then had no ``model_error_pct``
     - The settling run's oscillator and dividers are one block that emits only the feedback edge. The ten cycles on transistors start from a snapshot of the warmed-up loop at the settled offset and control voltages, carry five cycles without a step, whose spur and power are the rows' figures, and then a phase step. Every ring period must hold N cycles and the error must fall after the step. The first build held the last cycle within 20 ps of the model's after a 100 ps step, which case 23 found too weak; the comparison with the model is now case 23's.
     - ``loop`` bench at every corner and both N (rows ``lock_typical``, ``lock_corners``, ``lock_n24``, ``ref_spur``, ``ref_spur_n24``, ``model_agreement``, ``power``), with ``count_ok`` and ``fall_ok``, and case 23's comparisons. ``make loop-all`` runs the whole loop at every corner and both N.
   * - 20
     - The V-to-I stage gives 64.1 and 39.6 nV/√Hz at 100 kHz and 1 MHz referred to ``vcp``, twice its budget of 20 nV/√Hz, which the plan's power cannot meet.
     - moderate, the plan's budget
     - yes: the ``noise`` bench gave 39.2 and 34.4 nV/√Hz at 1 MHz at N = 32 and 24 on the stage before the redesign (CI run of 0321b65)
     - The stage was redesigned for about 2.5 mW more at 1.0 GHz (``vco`` bench): reference and control paths at 3.3 and 3.5 times their current, and the offset copy taken from a short, dense diode into a long mirror after three other offsets were tried (``doc/failures.rst``). It gives 28.4 and 23.1 nV/√Hz at 1 MHz and 8.35 and 10.29 ps (CI run of 186fa47), so the budget of 20 nV/√Hz and the target of 8 ps at N = 24 are still missed. The ring's current legs alone give about 15 nV/√Hz at 1 MHz and 31 nV/√Hz of flicker at 100 kHz.
     - ``noise`` bench at typical, jitter by source at both N (rows ``jitter`` and ``jitter_stretch``, both met). The budget and the target stand in ``signoff/pending`` (``review_vi_noise``, ``jitter_target``).
   * - 21
     - Unequal wire load on ``up``/``dn`` and ``upb``/``dnb`` moves CP_l's zero-error phase by about 6.5 ps a femtofarad, and a drawn CP_h across the filter would load ``up`` and ``dn`` alone.
     - serious once drawn, ``pump_zero_error_phase_crossed``, ``static_phase``
     - not run here before the fix: the PFD and pumps were not drawn
     - CP_h takes its own copy of ``up`` and ``dn`` from the PFD's ``nu`` and ``nd`` through an inverter and a driver of ``up``'s size, so ``up``, ``upb``, ``dn`` and ``dnb`` carry only CP_l's gates. The PFD is drawn with its outputs at 1 µm pitch level with CP_l's inputs, and the floorplan (``layout/floorplan.py``) runs the four lines straight and side by side (2.4 µm, 0.5 fF each) and CP_h's copy 89 to 91 µm to CP_h. An inverter's gate on each of ``upb`` and ``dnb`` centres CP_l's zero-error phase on the drawn PFD (``doc/failures.rst``). The extracted PFD carries 4.3, 4.2, 4.6 and 3.9 fF on ``up``, ``upb``, ``dn`` and ``dnb``, and the drawn CP_l 12.3, 12.3, 11.9 and 11.8 fF.
     - ``charge`` bench on the extracted PFD with the floorplan's loads at every corner and the crossed temperature (rows ``pump_zero_error_phase``, 40.0, 44.7 and 27.9 ps at typical, slow and fast, and ``pump_zero_error_phase_crossed``, 75.8 ps at slow and -40 °C and -72.7 ps at fast and 125 °C, clean-clone CI run of f27d977; the drawn PFD first gave -105.9 ps at fast and 125 °C). The pumps in it are still their schematics: their drawn extractions do not pump through the PFD and stand in ``signoff/pending`` (``pumps_extracted``).
   * - 22
     - Supply and ground coupling into the filter is seen by no bench, because every supply is ideal and the extraction is capacitance only.
     - moderate, ``ref_spur`` once drawn
     - not run here: the IP is not assembled
     - The filter plates and the V-to-I stage share one local ground, ``vcp`` and ``vcz`` are shielded, and the assembled IP's loop bench feeds its supplies through a package and grid model. Not built yet.
     - Nothing yet, because the IP is not assembled. The assembly stands in ``signoff/pending`` (``datasheet_area``).

Review of the two-run sign-off
------------------------------

The two-run sign-off, as it first passed in CI, was reviewed by a reviewer who had no part in it, with the specification, the plan, the project and a clean-clone CI run of it. The reviewer ran the project's edge model on each corner's saved parameter set with CP_l's currents and charges scaled. The held column says what the shortest run here showed.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 12 25 25

   * - #
     - Failing case
     - Severity
     - Held
     - Fix
     - Covered by
   * - 23
     - ``model_agreement`` could not fail on a wrong loop gain. After the 100 ps phase step the transistor error fell only 11 to 21 ps in the five cycles read, and the row allowed 20 ps of difference in the last of them. Lock time, relock time, bandwidth and peaking all rest on the model.
     - serious, ``model_agreement``, and through it ``lock_time``, ``relock_time``, ``bandwidth_*``, ``peaking_*``
     - yes: on the committed test parameter sets of typical and slow (``tests/cases/model_typical.json``, ``model_slow.json``), the model with 1% of CP_l's gain ended the 100 ps step 13.0 to 35.2 ps from the model as fitted, and with 30% of it 9.2 to 24.5 ps, so the old check of 20 ps passed 1% of the gain at slow at both N, and 30% of it at slow at both N and at typical at N = 24 (edge model alone, run here)
     - The model is held against the settling run's whole 0.5 ns step response, largest difference over the step. The ten transistor cycles take a 0.5 ns phase step, and the fall of the error over the five cycles after it, each run's least-squares line over the five quiet cycles taken out, must lie within 20% of the model's fall. ``model_error_pct`` is the worse of the two at both N. The count and the sign of the fall are judged as before.
     - ``tests/test_compare.py``: sequences made by the model on both parameter sets at both N with CP_l's gain at 0.7 and 1.4 fail the fall check, at 0.5 and 2 fail the settling comparison, and at 1.0 pass both; missing, short and garbled sequences fail. ``loop`` bench at every corner and both N (row ``model_agreement``: 4.64% at typical, 10.92% at slow and 4.83% at fast in the clean-clone CI run of 0321b65, the largest from the fall at slow and N = 24, 47.6 ps against the model's 53.5 ps).
   * - 24
     - The ``model``, ``loop`` and ``noise`` benches shared one block fit, filed under ``build/fit`` by the first bench to reach a part, keyed by the header's text, which names the kit's model files by path only. A changed model file or simulator gave the same key, and the fit's CPU time was booked to whichever bench came first.
     - serious, every model and loop row, the filter fault's rerun, CI's time figures
     - yes: the loop bench printed 0.0 CPU minutes for its fit at slow and fast in the CI run of 8b6548b
     - Each of the three benches measures the block fit in its own run folder, and the filing code and ``build/fit`` are gone. The ``noise`` bench stays a bench of its own, since the locked jitter rows read ``noise.jitter_ps``. Every command bench runs through ``benches/own_folder``, which leaves it only its run folder writable. Against the CPU that the fits add, the fit measures the bands that the search does not pick at mid-window alone, and one ``vco`` bench measures the tuning and the drift.
     - ``tests/test_own_folder.py``: a write anywhere in the project outside the run folder fails and leaves the file as it was, and every command bench of ``signoff/pll.toml`` runs through the wrapper. In the clean-clone CI run of 0321b65 every command bench ran confined, ``pll.toml`` ended in SIGNOFF PASS, and the loop bench's CPU minutes counted its own fit, 3.5 to 4.1 at each corner. The CPU that the fits add was not all found: CI's time, 226.3 CPU minutes on 8 cores and 129.1 minutes on 2 for 0321b65, over its CPU and 2-core limits, stands in ``signoff/pending`` (``ci_time``).
