Corner crossings
================

The four corners of the specification pair slow devices with low supply and worst-case
passives, and fast devices with high supply and best-case passives. The ranges also allow
other pairings, so the shortest benches of the loop blocks and the drawn line's transit were
run once at four crossings outside CI with ``make crossings`` (log in ``build/crossings.log``).
``tdc_noise``, ``tdc_bias_lag`` and ``tdc_dir`` run from ``crossings/tdc_crossings.toml``,
the first two on the schematic and ``tdc_dir`` on the extracted line. ``tdc_line_transit``
runs on the extracted line from ``crossings/tdc_line_crossings.toml``, which holds the same
layout settings as the drawn line's sign-off configuration and the same 7.5 ns limit. Its
figures below come from one run a crossing,
``signoff sim crossings/tdc_line_crossings.toml tdc_line_transit --corner NAME``, which took
79 to 105 CPU seconds each. ``tdc_tran`` and ``tdc_mismatch`` were not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff, 1.08 V, 125 C, bcs
     - ss, 1.08 V, -40 C, bcs
     - ss, 1.08 V, 125 C, bcs
     - ff, 1.32 V, -40 C, wcs
   * - ``jitter_ps`` (estimate from .noise)
     - 6
     - 2.45
     - 2.12
     - 2.74
     - 1.47
   * - ``bias_lag_ns``
     - 4
     - 3.35
     - 2.61
     - 3.62
     - 2.34
   * - ``dir_wrong_points`` (of judged decisions)
     - 0
     - 0 of 25
     - 0 of 24
     - 0 of 24
     - 0 of 25
   * - ``d_low_t``, 32 (t1 - t2) / T at ``vctrl`` = ``vdd``
     -
     - 0.17
     - 0.45
     - 0.26
     - 0.29
   * - ``d_floor_t``, 32 (t1 - t2) / T at the floor
     -
     - 1.27
     - 2.33
     - 1.44
     - 2.03
   * - ``headroom_v``, starved output at 90% current
     -
     - 0.34 V
     - 0.26 V
     - 0.34 V
     - 0.29 V
   * - ``arbiter_offset_ps``
     -
     - 4.6
     - 6.1
     - 6.9
     - 4.3
   * - ``transit_ns``, start chain 32 t1 at lock (extracted line)
     - 7.5
     - 4.85
     - 5.86
     - 6.44
     - 3.68
   * - ``t2_ps`` at lock (extracted line)
     -
     - 89.1
     - 120.5
     - 138.9
     - 52.4

Every row that signoff judges holds at every crossing. At ff, 1.08 V and 125 C the lines are
fastest, so ``vctrl`` = ``vdd`` reaches only 0.17 T and the floor 1.27 T, which is a little under the
1.3 T that the plan budgets for the floor. Lock at T still lies inside the range there, and the
detector read the right way at every judged decision. At ff, 1.32 V, -40 C with worst-case
passives the end capture margin was -32 ps at its closest, on a decision near the floor where
the end latch had not reset, and the stage-21 capture read that decision.

The line's transit meets 7.5 ns at every crossing, with 1.06 ns to spare at ss, 1.08 V, 125 C.
The drawn line holds no kit resistor or capacitor, and its extracted wiring is plain
capacitance that does not follow the passive corner, so the three crossings that differ from a
specification corner only in their passives read the same as those corners (5.86 ns at
ss_cold, 6.44 ns at ss_hot and 3.68 ns at ff_cold). Only ff, 1.08 V and 125 C is a new point
for the line, and there it takes 4.85 ns, a little longer than at tt.
