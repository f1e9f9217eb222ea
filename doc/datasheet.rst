Dead-time TDC datasheet
=======================

Design
------

The converter is a Vernier delay line of 32 stages. Each stage (``tdc_stage``) holds a
current-starved buffer on the start chain, a fixed buffer on the stop chain and a
cross-coupled NAND arbiter between their outputs. The start edge is slower by
``t_R = t1 - t2`` in every stage, so the stop edge overtakes it after ``x / t_R`` stages for an
interval ``x``. The arbiter of stage ``k`` reads high while the start edge still leads there,
and the read-out counts the ones. A strobe taken from the start chain end, four fixed buffers
later, captures the arbiters.

A replica of the same ``tdc_line`` carries ``a = clk/2`` on its start chain and ``b``, the same
square wave one period later, on its stop chain. Its last arbiter decides once every two
clock periods whether ``32 t1`` is shorter than ``T + 32 t2``. The phase detector captures the
stop-first output on the replica strobe and opens the charge pump for a self-timed pulse of
about 1.5 ns. Start first means ``32 (t1 - t2) < T``, so the pump lowers ``vctrl``, the
starving current falls and ``t1`` grows. ``bias_mirror`` turns ``vctrl`` into a current through
a degenerated NMOS, adds a floor from ``ibias``, and mirrors it at 1:2 into a diode of 16 starver
units that sets ``vbn`` for both lines.

The sequencer presets ``vctrl`` to ``vdd`` (the shortest ``t1``), releases the loop in gear 64
and steps the pump gear down at each reversal (64, 8, 1). Lock is flagged after four
reversals in gear 1.

Sizing
------

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - starver (``buf_starved``, ``buf_fixed``)
     - 1.8 um / 2.25 um
     - W L of 4 um2 holds sigma Vt near 2 mV. W/L of 0.8 puts lock near ``vbn`` = 0.65 V at tt,
       where the effective gm/I is about 6 /V. A larger area hangs too much channel
       capacitance on the inner node and the edge no longer feels the starving.
   * - switch NMOS, PMOS of the buffers
     - 1.0 um and 1.6 um / 0.13 um
     - strong against the starver, so the starving current sets the delay
   * - arbiter NAND
     - NMOS 0.8 um, PMOS 0.6 um
     - the input drives the bottom NMOS in both halves, so the two inputs load alike
   * - ``vbn`` diode
     - 16 x 1.8 um / 2.25 um
     - gm near 2 mS at lock keeps the bias lag within one decision
   * - degeneration
     - 600 Ohm rppd under a 20 um NMOS
     - a nearly linear ``vctrl`` to current
   * - PMOS mirror
     - 80 um in, 160 um out, L 0.5 um
     - the 1:2 ratio lets the preset current reach lock at ss, -40 C and 1.08 V
   * - floor
     - 120 uA from ``ibias``
     - keeps both lines running at any ``vctrl``
   * - pump units
     - 1.25, 10 and 80 uA
     - gear 1 moves ``vctrl`` by 0.37 mV, about 3 ps of ``32 (t1 - t2)`` at tt
   * - loop filter ``C_F``
     - 58 um x 58 um cap_cmim, 5 pF
     - 
   * - ``vbn`` decoupling
     - 26 um x 26 um cap_cmim, 1 pF
     - holds ``vbn`` against the replica's switching

Headroom of the starved buffer
------------------------------

The starving NMOS must stay a current source while the output it pulls down falls to the
switching threshold. At ss, -40 C and 1.08 V, with ``vbn`` from ``bias_mirror`` at the lock
point (0.69 V), the starved pull-down current stays within 10% of its saturated value down to an
output of 0.27 V, and at the threshold (0.54 V) it is 98.8% of it. That leaves 0.27 V of headroom
below the threshold. These figures come from ``make headroom`` on the schematic, a DC sweep of
the output of one ``buf_starved``. Its ``vctrl`` of 0.864 V is the lock point that ``tdc_noise``
found at ss_cold before the buffers' inner nodes got their matching load, so the figures are
estimates until the deck takes its lock point from a search.

Loop filter and bias
--------------------

The loop filter is one 5 pF ``cap_cmim`` on ``vctrl``. A pump pulse lasts about 1.5 ns at tt,
so a gear-1 step (1.25 uA) moves ``vctrl`` by 0.37 mV, a gear-8 step by 3 mV and a gear-64 step
by 24 mV. Near lock at tt, ``32 (t1 - t2)`` moved by about 4 ps per mV of ``vctrl`` in the loop run with
the measurement line left out, made before the mirror went to 1:2, which about doubles it. The
gear-1 step is then near 3 ps, well inside 2% of T (40 ps). The bias path from ``vctrl`` to
``vbn`` is a degenerated NMOS (20 um, 600 Ohm), a 1:2 PMOS mirror and a diode of 16 starver
units. The diode's gm near 2 mS against about 8 pF of starving gates and 1 pF of decoupling on
``vbn`` keeps the lag within one decision.

Results
-------

The figures below come from the schematic, in the whole CI check (``.ci/run``) in a clean clone
of the repository. signoff voided the ``tdc_tran`` runs, because the Icarus shim of d_cosim
printed time-reversal errors at the driver's edges, so those rows are still open. Their figures
were read back from the voided runs with ``python3 -m tdc.tran_post``. The jitter is an estimate
from ``.noise``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ``codes_read`` (intervals)
     - 8
     - 8
     - 8
     - 8
     - 8
   * - ``interval_error_lsb``
     - 1
     - 0.47
     - 0.85
     - 0.45
     - 0.47
   * - ``lock_error_pct``
     - 2
     - 0.99
     - 1.54
     - 1.11
     - 1.42
   * - ``lock_cycles``
     - 150
     - 126
     - 114
     - 73
     - 146
   * - ``power_mw``
     - 5
     - 2.12
     - 1.53
     - 1.98
     - 2.90
   * - ``launch_skew_ps``
     - 
     - -2.4
     - -4.2
     - -3.5
     - -1.3
   * - ``jitter_ps``
     - 6
     - 3.03
     - 5.36
     - 3.30
     - 2.07

Power is specified at tt only. The 2.3 ns interval read overflow at every corner. Lock at
ff_cold takes 146 cycles, close to the limit of 150, because the preset sits furthest from lock
there and each gear-64 step moves the delay least.

.. figure:: lock_ss_cold.png

   Lock at ss_cold: ``vctrl``, ``vbn`` and ``32 (t1 - t2) / T`` of the replica line after
   release. The plot is generated by ``scripts/plot_lock.py`` from the ``tdc_tran`` run at
   ss_cold named above (``python3 scripts/plot_lock.py RUN_FOLDER doc/lock_ss_cold.png``).
