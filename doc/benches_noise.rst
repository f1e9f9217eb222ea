Jitter of the measurement line (tdc_noise)
==========================================

The ``tdc_noise`` testbench estimates the rms jitter at the end of the measurement line from
``.noise`` at frozen operating points. ngspice has no periodic noise analysis and its devices make
no noise in a transient, so ``jitter_ps`` is an estimate and not a simulated figure. The deck first
locks a short copy of the line (six measured stages of ``buf_starved``, ``buf_fixed`` and
``arbiter`` between two dummy stages, on ``vbn`` from ``bias_mirror`` with the 5 pF loop filter on
``vctrl`` and the starving gates of the rest of both lines on ``vbn``) by a secant search of
``vctrl`` for t1 - t2 = 62.5 ps, and takes the time of each inverter transition (input to output at
vdd/2) from the locked run. The second inverter of each buffer is then held at vdd/2 through a
noiseless resistor with its input at a rail, which gives the charging current I of the pull-down
stack and of the PMOS pull-up from ``.op`` and their current noise from ``.noise``. ``tdc.noise``
weights each density by the transition window dt, so that a white density S gives
sigma = sqrt(S dt / 2) / I, and adds the fall and the rise of a buffer in power. The common term is
the noise of ``vbn`` integrated from 1 MHz to 10 GHz times d(32 t1)/dvbn, which two transients with
``vbn`` 5 mV either side of lock give. The line end then sees sqrt(32 (sigma_starved^2 +
sigma_fixed^2) + sigma_vbn^2). The deck also checks that the PDK's rppd, which degenerates
``bias_mirror``, makes the thermal noise of an ideal resistor of its value, and it does. Note that
the estimate leaves out the noise of the ``ibias`` reference, supply noise and everything below
1 MHz. It counts all of the ``vbn`` noise as common to the 32 stages, which overstates it above
about 200 MHz. The rise after a starved fall is driven by a slowly falling ``mid``, so the PMOS
carries less than the held current for much of its window and that term is understated, though it
is the smaller of the two at every corner. Each row below is one run, made after the bias mirror went to 1:2, of
``signoff sim signoff/tdc.toml tdc_noise --corner NAME`` on the schematic netlists, and took 12 to
15 s of CPU.

.. list-table::
   :header-rows: 1

   * - Corner
     - vctrl at lock (V)
     - t1 / t2 (ps)
     - Starved stage (ps)
     - Fixed stage (ps)
     - vbn at line end (ps)
     - jitter_ps
   * - tt
     - 0.581
     - 204.6 / 142.1
     - 0.42
     - 0.23
     - 1.35
     - 3.03
   * - ss_hot
     - 0.522
     - 308.2 / 245.7
     - 0.76
     - 0.53
     - 1.25
     - 5.36
   * - ss_cold
     - 0.755
     - 279.1 / 216.6
     - 0.45
     - 0.33
     - 0.98
     - 3.30
   * - ff_cold
     - 0.621
     - 150.6 / 88.1
     - 0.27
     - 0.11
     - 1.24
     - 2.07

The worst corner, ss_hot, meets the specification's 6 ps with 0.64 ps to spare. There the stage
terms are above the per-stage budgets of the architecture (Budgets, jitter per stage: 0.6 ps
starved and 0.3 ps fixed), and the slow starved fall is the largest single term.
