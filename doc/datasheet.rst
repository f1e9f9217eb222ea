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
a degenerated NMOS, adds a floor from ``ibias``, and mirrors it into a diode of 16 starver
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
     - the preset current is about twice the lock current at ss and ff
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

HEADROOM

Loop filter and bias
--------------------

LOOP

Results
-------

RESULTS
