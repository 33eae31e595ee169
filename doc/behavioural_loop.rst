Behavioural loop
================

The deck benches/loop_behavioural.sp closes the loop at N = 20 and 1 GHz on
behavioural blocks, so that the loop numbers and the measurement code can be
checked before any transistor is placed. The filter has the design values,
built of plain R and C. The other blocks are ngspice XSPICE models with every delay set
explicitly.

.. list-table::
   :header-rows: 1

   * - Block
     - Model
   * - reference
     - 50 MHz pulse with 30 ps edges through 1 kOhm into 10 fF
   * - PFD
     - two d_dff flops and a d_and reset gate, 150 ps reset path
   * - pump
     - B-source of 48 uA up and down, driven through 20 ps bridges
   * - filter
     - R = 10 kOhm in series with C1 = 32 pF, C2 = 3.2 pF in parallel
   * - oscillator
     - d_osc, 500 MHz/V, 1000 MHz at vctrl = 0.9 V
   * - divider
     - d_fdiv, divide by 20

The run starts with vctrl and the C1 node preset to 0.9 V, so the oscillator
starts on frequency, and the first feedback edge leads the reference by 2 ns.
It lasts 4 us with method=trap and a 20 ps maximum step (50 steps a VCO cycle).
The reference is measured as the PFD sees it, after its input bridge, so the
bridge delays cancel in fb - ref.

Running
-------

``python3 -m lethe.behavioural [folder]`` runs the deck from the repository
root, writes the waveforms to the folder (``/tmp/run_measure`` when none is
given) and prints the figures below through lethe/measure.py. The deck alone
takes the folder as ``ngspice -b -D outdir=FOLDER benches/loop_behavioural.sp``
and exits non-zero when the transient does not reach its stop time.

Settled figures
---------------

The figures come from benches/loop_behavioural.sp at the tt corner (25 C, the
models are included but no kit device is simulated).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Window
   * - freq_error_ppm
     - -0.05
     - last 1 us
   * - phase_wander_ps
     - 0.0
     - last 16 reference cycles
   * - count_error
     - 0
     - last 10 feedback intervals
   * - correction_sign
     - +1
     - every cycle with \|fb - ref\| above 20 ps
   * - initial_error_ns
     - -2.02
     - first paired cycle
   * - settle_us
     - 1.19
     - \|fb - ref\| within 5 ps
   * - peak phase error after the crossing
     - 436 ps at 0.28 us
     -
   * - ngspice CPU time
     - 3.8 to 7.6 s over the runs made
     - one thread

The run is noiseless, so the phase wander of zero shows only that the
measurement adds none. It says nothing about jitter.

Linear loop
-----------

With K = Icp Kvco / (2 pi N (C1 + C2)) the design values give fn = 0.93 MHz
and zeta = 0.93, slightly above the planning estimates of 0.86 MHz and 0.9. The
closed-loop -3 dB bandwidth of the same linear loop, C2 included, is 2.78 MHz,
11 % above the 2.5 MHz target. The calibration sets the pump current, so this
offset sets the uncalibrated starting point and not the result.

The runner integrates the cycle-averaged linear loop (phase error, vctrl and the
C1 node) from the same initial error and compares it with the deck.

.. list-table::
   :header-rows: 1

   * - Figure
     - Deck
     - Linear loop
   * - peak phase error after the crossing
     - 436 ps at 0.28 us
     - 435 ps at 0.28 us
   * - settling to 5 ps
     - 1.19 us
     - 1.22 us
   * - largest difference, at the fourth cycle
     - 8.4 % of the initial error
     -

The largest difference falls in the first cycles, where the cycle average
ignores that the pump acts once a reference period.
