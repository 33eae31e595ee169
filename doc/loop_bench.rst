Loop bench
==========

The loop bench (``python3 -m lethe loop``) closes lethe-clock at N = 20, 1 GHz, and prints the loop rows of the specification. It takes its parameters from short runs that it makes itself at the corner, then runs the closed loop, and compares the result with the sampled loop model.

Form of the bench
-----------------

The all-transistor loop holds about 1,900 MOS devices, 1,046 of them in the capture cell. At tt one Newton iteration costs about 20 ms and the closed loop simulates at about 3.7 CPU seconds per nanosecond, with 20 ps steps. The all-transistor in-lock run below (its short start run, then twelve reference cycles) took 1,379 s of CPU at tt in ``make loop``, including two operating points of about 110 s each. At that rate a settling run of 150 reference cycles (3 us) would take about 3 hours a corner, over the 30 minutes allowed for one bench run, so the single all-transistor settling run was not run to its end. The bench therefore takes the plan's two-run form, and ``--form single`` keeps the one-run form as an option that CI does not run.

.. list-table::
   :header-rows: 1

   * - Run
     - Blocks
     - Start
     - Figures
   * - fits
     - ring with its banks, divider and bias, loaded as in the loop; bias, detector and pump; filter alone
     - operating point
     - band, lock voltage and gain, divider delay, up and down currents, R, C1 and C2
   * - settling run ``loop_behavioural``
     - bias, detector, pump and filter on transistors, lethe_ctrl's gate-level netlist in d_cosim, oscillator (d_osc) and divider (d_fdiv) from the fits
     - the logic's reset holds the filter at its preset for 30 reference cycles, then writes BAND and CTRL (enable, no preset); the reference is placed so that feedback lags it by 1.5 ns at the release
     - freq_error_ppm, phase_wander_ps, settle_us, initial_error_ns, model_error_pct, power_logic_mw (from this run's activity)
   * - in-lock run ``loop_transistors``
     - every analog block on transistors, codes held by kit gates
     - operating point at the lock voltage, ring kicked, first reference edge 0.3 ns ahead of the first feedback edge, twelve reference cycles
     - count_error, correction_sign, power_analog_mw

power_mw is power_analog_mw plus power_logic_mw. The clock-tree root (a clkbuf_16 with 0.2 pF of wire) has its own supply and is not counted. settle_transistors prints 0 for the two-run form.

Both closed-loop runs start with a short run of the same deck that ends before the step. Until the step the loop is open, because no reference edge has arrived or the preset holds the filter, so the feedback edges of the short run give the time at which the step lands. In the settling run the detector fights the preset switch during the reset, which moves the feedback edges a little, so the initial error differs from 1.5 ns. It is printed as initial_error_ns.

Model
-----

The first sampled model (``lethe/model.py``) advances a charge-pump loop event by event: reference and feedback edges, the detector's state, the exact update of R, C1 and C2 for a constant pump current, and the oscillator's phase from a linear tuning curve. It starts from the settling run's own filter voltages and feedback phase just before the step. model_error_pct is the largest difference between the two phase-error responses, each taken about its mean over the last 16 cycles, as a share of the run's peak.

Swaps from the behavioural loop
-------------------------------

The blocks were swapped in three groups, not one at a time. All figures are at tt, from ``make loop`` for the two lower rows.

.. list-table::
   :header-rows: 1

   * - Loop
     - Run
     - Settling to 5 ps
     - Frequency error
     - Phase wander
     - Count error
     - Correction sign
   * - every block behavioural
     - ``benches/loop_behavioural.sp``
     - 1.19 us
     - -0.05 ppm
     - 0.0 ps
     - 0
     - +1
   * - detector, pump, filter, bias and logic real; oscillator and divider behavioural
     - ``loop_behavioural``
     - 1.92 us
     - +0.64 ppm
     - 0.63 ps
     - not measured
     - not measured
   * - every analog block on transistors, in lock
     - ``loop_transistors``
     - not measured
     - not measured
     - not measured
     - 0
     - +1

Findings
--------

The settling run and the model disagree by 38 % at tt. Per cycle, the charge that reaches the filter in an earlier settling run at tt followed 47 uA times the phase error for a lagging feedback, but only about 27 uA times the error for a leading one, although the pump fit measures 47 uA both ways with the control line held by a source. The first cycle after the release also loses most of its charge to the preset switch. Neither is in the model yet, and model_agreement stays on the pending list.

CPU time
--------

.. list-table::
   :header-rows: 1

   * - Run at tt (``make loop``)
     - CPU
   * - fits (eleven short runs)
     - 230 s
   * - settling run with its start run
     - 532 s
   * - in-lock run with its start run
     - 1,379 s

Other corners
-------------

At ss_hot the lock voltage in band 0 is 1.33 V, while the preset leaves the filter at 0.89 V. The settling run slips cycles while it pulls in, and the measurement refuses a record with a slip, because it pairs every feedback edge with one reference edge. The bench then exits with 1 and signoff counts the corner as not measured. A separate run of the in-lock deck at ss_hot stops before its operating point, because BSIM4's parameter check refuses the hvt pfet bin of the kit's dlygate4sd3_1 cell in the capture. Both stay open on the pending list.
