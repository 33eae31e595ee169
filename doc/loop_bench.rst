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
     - uic from the loop at rest at the fitted lock voltage, detector clear, count path in reset, one ring stage pulled low; the reference follows the divider's second edge by 0.3 ns and the run ends 11.6 cycles later
     - count_error, correction_sign, power_analog_mw, oscillator_load_ratio
   * - settling run ``loop_behavioural``
     - bias, detector, pump and filter on transistors, lethe_ctrl's gate-level netlist in d_cosim, oscillator (d_osc) and divider (d_fdiv) from the fits scaled by oscillator_load_ratio
     - the logic holds the preset for 220 reference cycles after enable; the edge that ends the preset is placed 1.5 ns ahead of its feedback edge; 150 cycles follow
     - freq_error_ppm, phase_wander_ps, settle_us, initial_error_ns, cycle_slips, model_error_pct, power_logic_mw

power_mw is power_analog_mw plus power_logic_mw. The logic's power comes from OpenSTA on the synthesised netlist with the typical Liberty and the activity of the settling run from its step on. The clock-tree root (a clkbuf_16 with 0.2 pF of wire) has its own supply and is not counted. settle_transistors prints 0 for the two-run form. Every run prints its CPU seconds, and loop_cpu_s is the bench's total.

Block fits
----------

The fits live in ``lethe/blocks.py``, which the loop, model and noise modes share, and every mode runs them itself at its corner. The band is the one that the band search picks: the bands are run at the preset voltage from the fastest down until one runs below 1 GHz, and the one nearest 1 GHz is kept. Its tuning curve is taken at both ends of the control window, at the preset and 50 mV either side of the lock voltage.

The oscillator points load the ring with kit inverters in place of the prescaler, capture and output buffer, because one point with the real cells costs about 300 s of CPU against 14 s. The in-lock run therefore comes first. It compares every VCO period with the fit at the mean control voltage over that period, and the settling run and the model use the fit scaled by the median ratio (oscillator_load_ratio).

The pump delivers a reference cycle of charge at fb - ref offsets of 0, +/-1 and +/-2 ns into the real filter, with the ring's control input on it, through a 0 V probe. The filter's R, C1 and C2 come from its impedance in place with the pump idle, and the preset voltage from an operating point with the preset on.

In-lock run
-----------

The in-lock run starts from the loop at rest. Its state is the operating point of the in-lock circuit with the count path in reset and, by .ic, the filter held at the fitted lock voltage and the detector's flops held clear. It is taken as the first point of a 2 ps transient, because ngspice keeps .ic values only in a transient's operating point. The transient then starts with uic from that state, with one ring stage pulled to 0 V to start the ring, and count_rst falls 5 ns into the run, as the logic releases it once the ring runs. The pulled stage is not held through the operating point, which is the loop at rest. Nodes inside the kit's device models are not in the state and start from 0 V. The search tries gmin stepping ahead of source stepping, and the bench refuses a state that ngspice reached by its transient fallback (see the loop-bench section of the design failures).

The reference stays low until the divider's first rising edge, which may be a glitch as the divider leaves its rest state. One reference edge follows that edge by 0.3 ns to clear the detector, and the reference then runs from 0.3 ns after the second feedback edge. The run ends 11.6 reference cycles after the first edge of the running reference. count_error and power_analog_mw are taken over the last ten feedback cycles.

Settling run
------------

The logic's reset is released after 4 reference cycles, and the bench writes BAND and then CTRL with enable, force_band and preset_hold. The logic raises en, waits 100 cycles for the bias and holds the preset. The pump, on its reset code 32, runs against the preset, so the loop locks through the preset's resistance with vctrl a few tens of millivolts from the preset voltage. After 220 cycles the bench writes CTRL again without preset_hold, and the preset ends at the next reference edge.

The pump's sink mirror needs about 4 us after the bias starts to come within 1 mV of its settled gate voltage, which sets the length of the hold (see the loop-bench section of the design failures). The run pauses half a reference cycle before the edge that ends the preset, reads the last feedback edge and moves the reference source so that this edge leads the next feedback edge by 1.5 ns. It checks that the preset falls within 2 ns after that edge.

A cycle slip during acquisition stays in the record. The phase error is taken with the feedback edges paired in order with the reference edges from the step on, so a slip shows as an error that runs on past half a period. settle_us is the time after the step at which this error stays within 5 ps of its mean over the last 16 cycles. freq_error_ppm, phase_wander_ps and static_phase_ps are taken over the last 16 cycles, which must hold no slip.

Model comparison
----------------

The sampled model (``SampledLoop`` in ``lethe/model.py``) starts half a nanosecond before the step from the run's own state: both capacitor voltages, the phase that puts its first feedback edge where the run's lies, the preset on until the run's measured release, and the tuning curve that the run's oscillator uses. It takes the fitted pump currents, R, C1, C2 and divider delay. model_error_pct is the largest difference between the two phase-error responses, each taken about its mean over the last 16 cycles, as a share of the run's peak.

The first bench disagreed with the model by 38 % at tt. The cause was in the bench, not in the pump's charge transfer: the pump's down current was still settling from the operating point, and the preset ended one cycle after the step. Both are described in the design failures.

Figures
-------

The CI run of this landing (commit 6ca5acb, ``signoff run signoff/lethe.toml`` within ``.ci/run`` on a clean clone) gave the figures below on the redesigned ring's extraction, with the stronger dump follower of the pump, each row of the specification met at the three corners. At ss_hot the ring locks near the top of the window, where the model agrees with the settling run within 13.9 %. The pump's follower raised the analog power by about 0.9 mW against the previous landing's 4.10 mW at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - tt
     - ss_hot
     - ff_cold
   * - band and lock voltage for 1 GHz
     - fits
     - band 1, 0.839 V
     - band 1, 1.055 V
     - band 2, 0.859 V
   * - oscillator gain
     - fits
     - 655 MHz/V
     - 461 MHz/V
     - 747 MHz/V
   * - count_error
     - ``loop_transistors``
     - 0
     - 0
     - 0
   * - correction_sign
     - ``loop_transistors``
     - +1
     - +1
     - +1
   * - oscillator_load_ratio
     - ``loop_transistors``
     - 0.9965
     - 0.9962
     - 0.9992
   * - power_analog_mw
     - ``loop_transistors``
     - 5.01 mW
     - 4.88 mW
     - 5.82 mW
   * - freq_error_ppm
     - ``loop_behavioural``
     - -2.89 ppm
     - +13.98 ppm
     - -1.19 ppm
   * - phase_wander_ps
     - ``loop_behavioural``
     - 3.87 ps
     - 5.91 ps
     - 2.52 ps
   * - settle_us (to 5 ps)
     - ``loop_behavioural``
     - 1.32 us
     - 1.53 us
     - 1.08 us
   * - initial_error_ns, cycle_slips
     - ``loop_behavioural``
     - 1.49 ns, 0
     - 1.49 ns, 0
     - 1.50 ns, 0
   * - model_error_pct
     - ``loop_behavioural`` and the model
     - 8.79 %
     - 13.86 %
     - 4.85 %
   * - power_mw (power_analog_mw plus 0.177 mW of logic)
     - both runs
     - 5.19 mW
     - 5.06 mW
     - 5.99 mW

.. list-table::
   :header-rows: 1

   * - CPU seconds, CI run of this landing
     - tt
     - ss_hot
     - ff_cold
   * - fits (fit_cpu_s)
     - 245
     - 236
     - 411
   * - in-lock run with its operating point (in_lock_cpu_s)
     - 1,274
     - 1,160
     - 1,736
   * - settling run (settling_cpu_s)
     - 1,130
     - 1,111
     - 1,077
   * - whole bench (loop_cpu_s)
     - 2,650
     - 2,507
     - 3,223

The figures that follow are from the layout landing's CI run, on the ring before its redesign. The previous landing's CI run at 70f9c47 did not finish its loop bench at ff_cold (Design failures, section Loop bench).

The figures come from the loop bench in the CI run of the layout landing (commit 510ec18, ``signoff run signoff/lethe.toml`` within ``.ci/run`` on a clean clone), with the ring and its bank extracted from their layout and the other blocks on their schematics. Every loop row of the specification is met in this run. The previous landing's figures, from design runs on the schematic ring, follow in brackets.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - tt
     - ss_hot
     - ff_cold
   * - band and lock voltage for 1 GHz
     - fits
     - band 1, 0.913 V (band 2, 0.839 V)
     - band 1, 0.848 V (band 2, 0.816 V)
     - band 1, 0.869 V (band 3, 0.888 V)
   * - oscillator gain
     - fits
     - 674 MHz/V (706)
     - 498 MHz/V (503)
     - 895 MHz/V (881)
   * - count_error
     - ``loop_transistors``
     - 0
     - 0
     - 0
   * - correction_sign
     - ``loop_transistors``
     - +1
     - +1
     - +1
   * - down flop set at the start and cleared
     - ``loop_transistors``
     - yes
     - yes
     - no
   * - oscillator_load_ratio
     - ``loop_transistors``
     - 1.0102 (1.0052)
     - 1.0093 (1.0048)
     - 1.0110 (1.0050)
   * - power_analog_mw
     - ``loop_transistors``
     - 3.94 mW (3.82)
     - 4.36 mW (4.27)
     - 4.00 mW (3.94)
   * - freq_error_ppm
     - ``loop_behavioural``
     - +0.63 ppm (-2.19)
     - +16.3 ppm (+2.06)
     - +1.79 ppm (+0.27)
   * - phase_wander_ps
     - ``loop_behavioural``
     - 1.13 ps (1.36)
     - 3.99 ps (2.32)
     - 4.26 ps (2.66)
   * - settle_us (to 5 ps)
     - ``loop_behavioural``
     - 0.95 us (2.21)
     - 0.72 us (1.17)
     - 0.93 us (0.79)
   * - initial_error_ns, cycle_slips
     - ``loop_behavioural``
     - 1.56 ns, 0
     - 1.51 ns, 0
     - 1.50 ns, 0
   * - model_error_pct
     - ``loop_behavioural`` and the model
     - 3.44 % (2.59)
     - 1.92 % (2.91)
     - 1.88 % (1.71)
   * - power_mw (power_analog_mw plus 0.177 mW of logic)
     - both runs
     - 4.11 mW (3.99)
     - 4.54 mW (4.45)
     - 4.18 mW (4.11)

``doc/lock_transient.png`` shows the settling run of sim_loop_tt, the previous landing's design run on the schematic ring, against the model; it has not been redrawn on the extracted ring. It was drawn from that run's waveforms with the model rerun from the same fits, and it reproduces the run's model_error_pct.

CPU time
--------

.. list-table::
   :header-rows: 1

   * - CPU seconds, CI run of the layout landing at 510ec18
     - tt
     - ss_hot
     - ff_cold
   * - fits (fit_cpu_s)
     - 154
     - 149
     - 170
   * - in-lock run with its operating point (in_lock_cpu_s)
     - 747
     - 742
     - 1,044
   * - settling run (settling_cpu_s)
     - 645
     - 659
     - 668
   * - whole bench (loop_cpu_s)
     - 1,546
     - 1,550
     - 1,882

The plan's price of 30 minutes is held at tt and ss_hot and missed at ff_cold by 82 s. In the CI runs at 119e4bd and afc34fd, with the same bench, the whole bench took 1,406 to 1,463 s at tt and 1,643 to 1,693 s at ff_cold, so the CPU time moves by some 10 % from run to run on this machine. The previous landing's design runs, which shared the machine with other runs, took 1,768, 1,670 and 2,110 s.
