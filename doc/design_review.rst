Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working from the
specification and the plan alone. A second review of the plan added three cases later. The
table keeps each failing case, its severity, the fix taken into the design and the run or
test that covers it. Where that run does not exist yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 28 9 33 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The replica strobe came about 100 ps after the start edge, shorter than a flop setup,
       so every capture kept the reset level, the pump ran to the rail and the loop never locked.
     - serious
     - The strobe is four ``buf_fixed`` past the start chain end (inside ``tdc_line``), so it
       tracks the corner. The detector captures the stop-first output, whose reset level is
       right when start came first.
     - ``lock_time`` and ``lock_error`` in ``tdc_tran``, and the printed ``capture_margin_ps``.
       Only the typical corner has been run so far.
   * - The measurement strobe had the same short delay, so the last stages and ``q_end``
       could be read before they settled.
     - serious
     - Both lines are the same ``tdc_line`` with the same strobe delay.
     - The 2.3 ns conversion in ``tdc_tran`` must read overflow (``overflow_read``).
   * - The bias path from ``vctrl`` to ``vbn`` added 13 to 29 ns of lag, several decisions,
       which the loop budget ignored.
     - serious
     - The ``vbn`` diode is 16 starver units at about 350 uA at lock, so its gm is near 2 mS.
     - ``bias_lag_ns`` printed by ``tdc_tran``, and ``lock_time``.
   * - A fast gear of 8 slow steps could not acquire in time at the fast corner, and a 10 ps
       gear-1 step put the dither at the limit.
     - serious
     - Three pump gears of 64, 8 and 1 units (80, 10 and 1.25 uA) step down at each reversal.
     - ``lock_time`` at every corner. The corner runs are not done yet.
   * - The main bench ended at a fixed time before it had read its intervals.
     - serious
     - A driver in d_cosim starts converting when ``locked`` rises and ends the run when done.
     - ``tdc_tran`` itself.
   * - The main bench's CPU time was underestimated.
     - serious
     - The bench runs with trapezoidal integration and KLU (4 to 5 s of CPU for each
       simulated ns at tt), and no planted fault reruns it.
     - The CPU times recorded in the README.
   * - A stopped clock held the pump on and kept ``locked`` high.
     - serious
     - The pump opens for a self-timed one-shot (four ``sg13g2_dlygate4sd3_1``) after each
       strobe, and every loss of lock goes to PRESET.
     - Loss of lock and a stopped tick in the logic tests. The clock-stop run outside CI is
       not done yet.
   * - One floor current could not keep the delay inside the detector range at both ends.
     - serious
     - The floor (120 uA) keeps the lines running at any ``vctrl``. States beyond the detector
       range end in a no-reversal exit to PRESET.
     - The no-reversal cases in the logic tests. The recovery run from the floor is not done yet.
   * - The sequencer had dead ends: PRESET waited for ``rst_n`` to rise, TRACK had no exit, and
       ``dir`` reached the clock domain unsynchronised.
     - serious
     - PRESET leaves 16 cycles after it is entered, every later state has a no-reversal exit,
       and ``dir`` and ``tick`` pass two-flop synchronisers.
     - The logic tests (acquisition time-out, single false decision, loss of lock).
   * - The 1 LSB reading budget was spent by quantization, dither, launch skew and bisection.
     - moderate
     - Launch skew is held small by two identical kit flops with matched dummy loads, and the
       gear-1 step is about 3 ps of ``32 (t1 - t2)`` at tt.
     - ``interval_error_lsb`` and ``launch_skew_ps`` in ``tdc_tran``.
   * - Power was not taken at 10 MHz, and the logic draws no power in d_cosim.
     - moderate
     - Power is the locked idle power plus 10 MHz times the energy of one conversion above idle.
     - ``power_mw`` in ``tdc_tran``. The logic's power from the flow is not available yet.
   * - A pulse tick could be invisible to the clock domain at some phases, so the sequencer
       would hang in TRACK.
     - serious
     - The phase detector toggles a flop at the end of each pump pulse, about 1.5 ns after
       ``dir`` settles. The logic synchronises that level and counts either edge.
     - The logic tests drive ``tick`` at eleven phases against ``clk``.
   * - Gear changes acted a decision late, so TRACK could start too far from lock and time out
       forever.
     - serious
     - Three decisions are ignored for reversal counting after each gear change, and TRACK
       leaves after 32 decisions without a reversal.
     - The logic tests, and ``lock_time`` in ``tdc_tran``.
   * - Start could fall before the read-out had captured ``q``, and no row timed that capture.
     - moderate
     - Start and stop must stay high at least 12 ns, which covers ``31 t1`` plus the strobe delay
       at the slow corner with margin for the read-out. The driver in ``tdc_tran`` uses exactly
       that high time.
     - ``tdc_tran``. The flow constraint of ``q`` against the strobe is not built yet (the flow
       itself is pending).
