Loop bench
==========

The loop bench (``python3 -m lethe loop``, or ``make loop``) closes lethe-clock at N = 20, 1 GHz, and prints the loop rows of the specification. It fits the blocks at its corner, runs the loop once on transistors in lock and once from the logic's preset with a behavioural oscillator and divider, and compares the second run with the sampled loop model.

Form of the bench
-----------------

An all-transistor settling run of 150 reference cycles would cost about 3 hours of CPU a corner, so the bench takes the specification's two-run form. Every figure names its run.

.. list-table::
   :header-rows: 1

   * - Run
     - Blocks
     - Start
     - Figures
   * - fits
     - ring with its banks, divider and bias, with kit-gate loads; bias, detector and pump into the filter and the ring's control input; filter in place
     - operating point
     - band, tuning curve, lock voltage and gain, divider delay, up and down currents, R, C1, C2 and the preset voltage
   * - in-lock run ``loop_transistors``
     - every analog block on transistors, codes held by kit gates
     - operating point at the fitted lock voltage, ring kicked; the reference stays low until the first feedback edge and its first edge follows that edge by 0.3 ns; the run ends 11.6 cycles later
     - count_error, correction_sign, power_analog_mw, oscillator_load_ratio
   * - settling run ``loop_behavioural``
     - bias, detector, pump and filter on transistors, lethe_ctrl's gate-level netlist in d_cosim, oscillator (d_osc) and divider (d_fdiv) from the fits scaled by oscillator_load_ratio
     - the logic's reset holds the preset for 120 reference cycles, then BAND and CTRL (enable, preset skipped) are written; the preset ends at the second edge after the CTRL write, and that edge is placed 1.5 ns ahead of its feedback edge
     - freq_error_ppm, phase_wander_ps, settle_us, initial_error_ns, cycle_slips, model_error_pct, power_logic_mw

power_mw is power_analog_mw plus power_logic_mw. The logic's power comes from OpenSTA on the synthesised netlist with the typical Liberty and the activity of the settling run from its step on. The clock-tree root (a clkbuf_16 with 0.2 pF of wire) has its own supply and is not counted. settle_transistors prints 0 for the two-run form.

Block fits
----------

The fits live in ``lethe/blocks.py``, which the loop, model and noise modes share, and every mode runs them itself at its corner. The band is the one that the band search picks: the bands are run at the preset voltage from the fastest down until one runs below 1 GHz, and the one nearest 1 GHz is kept. Its tuning curve is taken at both ends of the control window, at the preset and 50 mV either side of the lock voltage.

The oscillator points load the ring with kit inverters in place of the prescaler, capture and output buffer, because one point with the real cells costs about 300 s of CPU against 14 s. The in-lock run therefore comes first. It compares every VCO period with the fit at the mean control voltage over that period, and the settling run and the model use the fit scaled by the median ratio. At tt the ring in the loop runs 0.41 % faster than the fit.

The pump delivers a reference cycle of charge at fb - ref offsets of 0, +/-1 and +/-2 ns into the real filter, with the ring's control input on it, through a 0 V probe. The filter's R, C1 and C2 come from its impedance in place with the pump idle, and the preset voltage from an operating point with the preset on.

Settling run
------------

The operating point of a deck with d_cosim is found before the logic's reset reaches its outputs, so the pump starts from code 0 and the filter from 0 V. The logic's reset then holds the preset for 120 reference cycles (2.4 us), which the pump's sink mirror needs to settle on code 32 (see the loop-bench section of the design failures). During that time the pump runs against the preset and the loop locks through the preset's resistance. At tt vctrl sits between 0.925 and 0.96 V each cycle and the feedback lags by about 3.3 ns.

The run pauses half a reference cycle before the edge that ends the preset, reads the last feedback edge and moves the reference source so that this edge leads the next feedback edge by 1.5 ns. It then runs 150 more cycles. The run checks that the preset falls within 2 ns after that edge.

A cycle slip during acquisition stays in the record. The phase error is taken with the feedback edges paired in order with the reference edges from the step on, so a slip shows as an error that runs on past half a period. settle_us is the time after the step at which this error stays within 5 ps of its mean over the last 16 cycles. freq_error_ppm, phase_wander_ps and static_phase_ps are taken over the last 16 cycles, which must hold no slip.

Model comparison
----------------

The sampled model (``SampledLoop`` in ``lethe/model.py``) starts half a nanosecond before the step from the run's own state: both capacitor voltages, the phase that puts its first feedback edge where the run's lies, the preset on until the run's measured release, and the band's tuning curve that the run's oscillator uses. It takes the fitted pump currents, R, C1, C2 and divider delay. model_error_pct is the largest difference between the two phase-error responses, each taken about its mean over the last 16 cycles, as a share of the run's peak.

The first bench disagreed with the model by 38 % at tt. The cause was in the bench, not in the pump's charge transfer: the pump's down current was still settling from the operating point, and the preset ended one cycle after the step. Both are described in the design failures. With the longer preset, the step at the release edge and the model started from the run's state, the disagreement at tt is 0.82 %.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Run
     - Value
   * - freq_error_ppm
     - ``loop_behavioural``
     - -0.011 ppm
   * - phase_wander_ps
     - ``loop_behavioural``
     - 0.086 ps
   * - settle_us (to 5 ps)
     - ``loop_behavioural``
     - 1.08 us
   * - initial_error_ns
     - ``loop_behavioural``
     - 1.52 ns
   * - cycle_slips
     - ``loop_behavioural``
     - 0
   * - model_error_pct
     - ``loop_behavioural`` and the model
     - 0.82 %
   * - count_error
     - ``loop_transistors``
     - 0
   * - correction_sign
     - ``loop_transistors``
     - +1
   * - oscillator_load_ratio
     - ``loop_transistors``
     - 1.0041
   * - power_mw (3.420 mW analog, 0.209 mW logic)
     - ``loop_transistors`` and ``loop_behavioural``
     - 3.63 mW

The figures come from ``make loop`` at tt with the first-cut ring, capture and pump and the first logic, which also drew ``doc/lock_transient.png``.

CPU time
--------

.. list-table::
   :header-rows: 1

   * - Run at tt (``make loop``)
     - CPU
   * - fits (seven short runs)
     - 98 s
   * - in-lock run, including its operating point
     - 871 s
   * - settling run
     - 302 s
   * - whole bench (loop_cpu_s)
     - 1,271 s

Other corners
-------------

The one full CI run of this landing ran the bench at the three corners on the redesigned ring, pump and capture.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - band and lock voltage for 1 GHz
     - band 2, 0.828 V
     - band 2, 0.816 V
     - band 3, 0.888 V
   * - oscillator gain
     - 711 MHz/V
     - 503 MHz/V
     - 881 MHz/V
   * - freq_error_ppm, phase_wander_ps
     - +5.1, 3.03
     - -4.5, 3.85
     - -5.8, 2.53
   * - settle_us, cycle slips
     - 1.52, 0
     - 1.06, 0
     - 0.82, 0
   * - model_error_pct
     - 2.7
     - 2.9
     - 1.4
   * - count_error, correction_sign
     - 0, +1
     - in-lock run fails
     - in-lock run fails
   * - loop_cpu_s
     - 1,586
     - 815
     - 917

At ss_hot and ff_cold the all-transistor in-lock run fails. Source stepping fails to find its operating point, the 2 ns transient operating point takes over, and the transient then stops short of its end. The bench exits with 1, so sign-off takes no figure of those corners, although their settling runs meet the lock and agreement rows. The cause is not found yet, and the rows stay on the pending list.
