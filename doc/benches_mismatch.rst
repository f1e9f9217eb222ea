Mismatch of the lines (tdc_mismatch)
====================================

The ``tdc_mismatch`` testbench finds out how far stage mismatch bends the transfer of the
measurement line while the replica line is locked as the DLL would lock it. It is a command bench
(``benches/tdc_mismatch.py``, with its measurements in ``tdc.mismatch``) that signoff runs once
per mismatch sample. Every run writes an ngspice deck with the replica line ``xrep`` and, in
the last run, the measurement line ``xmeas``. Both lines sit on one ``vbn`` from ``bias_mirror``,
whose ``vctrl`` is a voltage source, with 10 uA into ``ibias`` and ``vdd`` from a DC source at
the corner supply. A 50 ps ramp at 0.5 ns drives one ``sg13g2_buf_2`` cell through 50 Ohm for
each chain input, and the q outputs are left open. The operating point is found with all inputs
low, so ``vbn`` is settled at t = 0. The script fails the run if ``vbn`` moves by more than 0.1 mV
before the edge. Each transient uses gear integration at reltol 1e-4 with steps of at most 5 ps,
and it stops once the start chain end (``a33``) of every line in the deck is above 0.9 vdd.

The DLL locks the replica while no conversion runs, so a secant search of ``vctrl`` runs the
replica alone until its 32(t1 - t2) = (t(a32) - t(a0)) - (t(b32) - t(b0)) is within 0.1% of
2 ns. The secant works on the reciprocal of 32(t1 - t2), which follows the starving current and
is nearly straight in ``vctrl``. It starts from 0.53 V and 0.57 V, either side of the typical
lock, and the bench fails after 8 runs without lock. A last run at the locked ``vctrl`` then
sends one edge into both lines, as in a conversion. Their edges move ``vbn`` together by a few
mV, so in this run both lines are about 0.3% off their lone timing, and the measurement line is
read against the replica of the same run. Its LSB is the replica's 32(t1 - t2) of that run over
32.

The replica is the first line in every deck, so its mismatch draw is the same with and without
the measurement line. We checked this on sample 1 at 0.58 V, where a deck with the measurement
line present but idle gave replica arrival times within 1.5 ps of the replica alone, while the
measurement line running beside it moved them by up to 5.4 ps. Each search point is a separate
ngspice run of the same sample, and the draw repeats exactly because the deck differs only in the
``vctrl`` value.

At the locked ``vctrl`` the rising vdd/2 crossings of ``a0`` to ``a32`` and ``b0`` to ``b32`` of
the measurement line give the stage resolution
tR_k = (t(a_k) - t(a_(k-1))) - (t(b_k) - t(b_(k-1))) and the code edges E_k = tR_1 + ... + tR_k.
The script prints these figures.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Definition
   * - ``vctrl_lock_v``
     - ``vctrl`` at which the replica is locked (V)
   * - ``t1_ps``, ``t2_ps``
     - Mean stage delay of the start and stop chains of the measurement line, (t(a32) - t(a0)) / 32
       and (t(b32) - t(b0)) / 32
   * - ``inl_max_lsb``
     - Largest \|(E_k - E_1) / LSB - (k - 1)\| over k = 1 to 32, with the LSB set by the replica
   * - ``stage_dnl_max_lsb``
     - Largest \|tR_k / LSB - 1\| over the 32 stages, with the same LSB
   * - ``gain_error_pct``
     - \|E_32 of the measurement line / E_32 of the replica line - 1\| in percent

Results
-------

The CI check (``.ci/run`` in a clean clone, commit fac4274) took the 20 fixed-seed samples
(seeds 1 to 20) at tt on the schematic netlists. Every sample locked, 18 of them with two
replica runs and two with three, so each sample took three or four transients and 88 to 121 s
of ngspice CPU on one core while the rest of CI ran beside it. Alone, with two samples at once,
a sample takes 86 to 89 s.

.. list-table:: 20 samples at tt, schematic
   :header-rows: 1

   * - Figure
     - Least
     - Median
     - Greatest
     - Limit
   * - ``vctrl_lock_v``
     - 0.5626
     - 0.5734
     - 0.5882
     -
   * - ``t1_ps``
     - 153.30
     - 154.78
     - 155.98
     -
   * - ``t2_ps``
     - 91.99
     - 92.48
     - 92.97
     -
   * - ``inl_max_lsb``
     - 0.115
     - 0.309
     - 0.601
     - at most 1
   * - ``stage_dnl_max_lsb``
     - 0.051
     - 0.092
     - 0.135
     -
   * - ``gain_error_pct``
     - 0.156
     - 0.704
     - 1.750
     - at most 3

Both rows are met, with the worst of each at sample 13. They do not reach the margin that we
aim for (0.5 LSB and 1.5%). Most of the INL is gain error, which the last code edge carries in
full, so the two move together. Stage mismatch of the delay path is the cause, and reducing it
further is open.

While the edges run through both lines at once, ``vbn`` moves by a few mV. On one locked sample
of an earlier version of the bench, a run at reltol 1e-5 with 2 ps steps read the replica
32(t1 - t2) 0.1% lower than the bench setting does, and moved ``inl_max_lsb`` by 0.017 LSB and
``gain_error_pct`` by 0.004%. Signoff runs this bench at tt only.
