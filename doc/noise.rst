Noise bench
===========

The noise bench (``python3 -m lethe noise``, the sign-off bench ``noise``, or ``make noise``) estimates the rms jitter of lethe-clock in lock at 1 GHz (N = 20) from 10 kHz to 25 MHz, which the jitter row of the specification judges. It also prints each source's share of that jitter, the ring's free-running phase noise and the ring's supply sensitivity (DR35). ngspice has no periodic noise analysis, and its devices are silent in a transient, so every figure of the bench is an estimate from simulated sensitivities and device noise (model). No figure comes from the jitter of a noiseless run. The ring and its bank are simulated from their extraction and the other blocks from their schematics.

The bench finds the lock point, measures the ring's impulse sensitivity function (ISF) with charge kicks, takes the noise of every device from ``.noise`` runs at bias points of the cycle, shapes each source by the loop at its corner and integrates the result.

Lock point
----------

The oscillator runs in the ring bench's circuit (``ring.circuit`` in ``lethe/ring.py``): the ring and its banks on a supply of their own, the bias, the output buffer with its clock-tree root, kit-gate stand-ins for the prescaler and capture inputs, the wire estimates, and vctrl fed through a kit resistor onto the filter. A kit inverter (inv_4) takes the place of the divider in every run of the bench, because the divider's dynamic nodes cost four fifths of a run's CPU time. In a design run at tt it moved the frequency by 8 ppm.

Every frequency of the lock point is taken from a settled run. A run starts from the operating point with one stage node held low and lasts 40 ns. Its frequency is the mean over the rising edges of ph0 in the last 10 ns, and the run counts as settled when that mean differs from the one over the 10 ns before by at most 0.05 %. An unsettled run is repeated at twice the length, twice at most, and the bench stops with an error when the 160 ns run has not settled either. The rule names no time constant of the ring, so a ring that settles slowly costs CPU time rather than giving a wrong lock point.

A bisection over the bands at the preset of 0.83 V finds the first band, counted from the fastest, that runs below 1 GHz, from settled runs of three or four bands. Of the two bands that bracket 1 GHz, the band search's pick (the one nearer in frequency) is taken, and the other serves only when the pick cannot reach 1 GHz inside the control window. Three runs 80 mV apart about a guess give the control voltage for 1 GHz by interpolation, with one more run where 1 GHz lies outside them. Five runs then give the oscillator gain (control voltage 25 mV either side), the supply gain (the ring's supply 20 mV either side) and a check that the ring runs within 1 % of 1 GHz at the interpolated voltage. A last run at the lock voltage, corrected by the gain, must again run within 1 % of 1 GHz (lock_freq_mhz). It writes the voltages of every net inside lethe_vco at its end (the stage nodes, the starvers' bias lines, the floor filter, the bank plates), and the ISF runs start from that state. The same deck runs the ring twice more at the lock voltage with a steady current into one of the starvers' gate lines, for the gains of section Bias and starving path. settle_ns is the length of that run and settle_drift_pct the change between its last two windows. Every run takes time steps of 20 ps, 50 a period at 1 GHz.

A creep too slow to show between two windows of 10 ns is followed only as far as the runs go, and the state that the ISF runs inherit carries it no further. The cross-check's noiseless twins measure it (section Cross-check of the estimate).

Impulse sensitivity
-------------------

Three transients of the same circuit at the lock point take 200 time steps a period. They start from the state that the lock run left, so they continue the settled ring rather than starting again from the operating point. A piecewise-linear current source into s0 gives 24 kicks of 2 fC (a 10 ps trapezoid), one every 2 1/24 cycles from the fifth cycle on, so that they land at 24 phases spread over the cycle. The clean run carries the same source at zero current, so that its time steps break at the same instants, and a third run repeats the first 12 kicks at 1 fC. The clean run's frequency over its last 10 ns must agree with that over the 10 ns before within 0.05 % (isf_drift_pct), and the ISF runs must oscillate within 1 % of 1 GHz (isf_freq_mhz). The bench stops otherwise. They run about 0.15 % above 1 GHz, most of the difference coming from the finer time step.

The lasting advance of each kick is the mean shift of the last rising and falling edges of ph0 before the next kick, less that before the kick, both against the clean run. The clean run also removes what drift is left, which isf_drift_pct bounds. The kick's phase is its time after the last rising crossing of s0. The sensitivity is g(x) = 2 pi f0 dt / dq in rad/C, and Gamma(x) = g(x) q_max, where q_max is the charge that takes s0 across its whole swing, the integral of the node capacitance over voltage. The capacitance comes from an AC run at 1 GHz at each of the held instants below.

The three stages are taken as alike: s1 and s2 use the ISF of s0 delayed by their measured lag (stage_delay_s1 and stage_delay_s2, 0.668 and 0.334 of a period). The extraction gives the three stage nodes slightly different wiring, which this ignores. isf_linearity_pct is the largest difference of the 1 fC run from the 2 fC run at the 1 fC run's phases, as a share of the ISF's peak, and isf_unsettled_ps is the largest difference between the shifts of the last rising and falling edges before a kick.

Stage and bank devices
----------------------

At 16 instants spread over one cycle of the clean run, the three stage nodes are held at their voltages from sources through 1 Ohm resistors with ``noisy=0``, and ``.noise`` across each resistor gives the noise current into each stage node from every device, 10 points a decade from 1 kHz to 1 GHz. Every other net inside lethe_vco is set to its voltage at the same instant of the clean run by a source through a 1 GH inductor. The inductor fixes the operating point and is open from 1 kHz up, so the noise and the node capacitance are those of the circuit without it. Without it the operating point would put the starvers' bias lines, the floor filter and the floating bank plates where a ring at rest holds them rather than where the running ring does. The runs use ngspice's default sparse solver, because KLU breaks ``.noise``. A device's flicker noise is the sum of its 1overf generators, read at each offset. Its white noise is the rest, read at 1 GHz, where the inner nodes of the stage pass it as they do in the running ring.

The noise is combined with the ISF as a cyclostationary source (Hajimiri and Lee). For a device whose noise current into node i at instant k is W_ik (white) and F_ik(f) (flicker), with g_i the ISF of node i,

   L_white(f) = sum over i of mean over k of g_i(x_k)^2 W_ik / (2 (2 pi f)^2)

   L_flicker(f) = sum over i of (mean over k of g_i(x_k) sqrt(F_ik(f)))^2 / (2 (2 pi f)^2).

The root of the spectrum serves as the noise modulation, which holds for a device whose noise current enters a node in one direction. The contributions of one device to different nodes add in power.

Devices are sorted by rule from the netlist, so that a redrawn ring with other inner nets and device names needs no change to the bench. Nets joined through transistor channels and resistors, cut at the supply rails, form groups. A ring device whose group holds a stage node (s0, s1, s2) belongs to the stage. A group whose gates hang on a stage node, or on a group so driven, belongs to the phase buffers, and so does a group that holds a phase output. The rest of the ring is its bias and starving path. The bench stops with an error when a stage node is reached by no channel or shares a group with a phase output.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Source
     - Devices
     - Method
   * - ring_stage
     - the stage devices with their starvers and enable devices
     - ISF and ``.noise`` at held instants
   * - ring_bank
     - the bank switches, whose noise reaches the stage nodes through the MIM capacitors
     - ISF and ``.noise`` at held instants
   * - ring_bias
     - the V-to-I device, its resistor, the mirrors and diodes of the starving currents and the floor branch
     - ``.noise`` referred to vctrl
   * - bias_cell
     - lethe_bias, through ib_ring
     - ``.noise`` referred to vctrl
   * - pump
     - lethe_cp with lethe_bias, through ib_cp
     - ``.noise`` into the held output, by the reset pulse's duty
   * - filter
     - lethe_lpf: its resistor and the preset switches, off
     - ``.noise`` at vctrl
   * - reference
     - the assumed reference
     - formula

Bias and starving path
----------------------

Every source of the ring's bias and starving path, and of the bias cell, reaches the ring's frequency through the starvers' gate lines pb and nb (nets xvco.xring.pb and xvco.xring.nb), which set the pull-up and pull-down currents of every stage. The running ring's gain to each line is measured at the lock point. Two runs in the lock run's deck, at the lock voltage and of the lock run's length, carry a steady current into one line each, 2 uA into pb and 0.5 uA into nb. The pb diode carries three times the nb diode's current, so pb takes the larger current for a shift of like size. Each run gives its settled frequency shift against the lock run (gate_pb_run_khz, gate_nb_run_khz) and the shifts of the mean voltages of pb and nb over the whole cycles of its last 10 ns. The current into nb moves pb too, through the mirror that feeds the pb diode, so the two runs are solved together for df/dV(pb) and df/dV(nb) (gate_gain_pb_mhz_per_v, gate_gain_nb_mhz_per_v). The bench stops when the current into pb does not slow the ring, the one into nb does not speed it, or the two runs do not move the lines apart.

``.noise`` then runs with the vctrl source as input and the frequency noise O = k_pb V(pb) + k_nb V(nb) as output (two voltage-controlled sources in series, 1 V per MHz), with the stage nodes held at the voltage where the free ring rests, which an operating point with the holders opened finds. The gain from vctrl to O at 1 kHz (bias_held_gain_mhz_per_v) must agree with the oscillator gain measured at the lock point within 10 %, or the bench stops, because the gate-line gains then do not describe the running ring. Each device's contribution S_f(f) to O, divided by Kvco^2, is its equivalent noise at vctrl, S_v, and L(f) = Kvco^2 S_v(f) / (2 f^2) = S_f(f) / (2 f^2). The gate lines' own poles are in the ``.noise`` run. The starvers belong to the stage part and are counted there only.

Loop
----

R, C1 and C2 come from the filter's impedance in place with the pump idle and the ring's control input on it (``blocks.fit_filter``). The loop is the type-II loop with these values, the measured oscillator gain and N = 20, and the pump current is the one that puts the closed-loop -3 dB frequency at 2.5 MHz, the calibration's target. Its nearest pump setting (range 0 while the code fits) sets the pump's noise.

The pump's noise comes from ``.noise`` of lethe_cp with its bias into its output held at the lock voltage through 1 Ohm, once with both switches on and once with both off. In lock both switches are on for the reset pulse of every reference cycle. The reset pulse comes from a run of the detector, pump and filter with a reference and a feedback edge together: the two outputs start apart by the detector's input skew and end together, and in lock the loop moves the feedback edge until their charges match, so each lasts about their mean, t_r. With the duty d = t_r f_ref the pump's noise in lock is d W_on + d^2 F_on + (1 - d) S_off, because only the mean of the switching window carries flicker noise to low frequency. The filter's noise is ``.noise`` at vctrl of lethe_lpf alone with the preset off and its floating node set through a noiseless 1 TOhm resistor.

Each source reaches the output as follows, with H the closed-loop transfer (1 in band):

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Source
     - L(f) at the output
   * - ring (each part)
     - L_ring(f) abs(1 - H)^2
   * - pump
     - S_i(f) (2 pi N / Icp)^2 abs(H)^2 / 2
   * - filter
     - Kvco^2 S_v(f) / f^2 abs(1 - H)^2 / 2
   * - reference
     - L_ref(f) N^2 abs(H)^2

The reference is assumed to have -140 dBc/Hz at 10 kHz, falling 10 dB a decade to a floor of -155 dBc/Hz, which the datasheet must state.

jitter_ps = sqrt(2 integral of L(f) df) / (2 pi f0) from 10 kHz to 25 MHz, on 400 points spaced evenly in log frequency. jitter_grid_change_pct gives the change at 800 points (-0.002 % at every corner). Each source's jitter is taken alone, and its share is its part of the square of jitter_ps. The bench also prints the eight ring and bias-cell devices with the largest shares, with their terminals and sizes.

Supply sensitivity
------------------

supply_mhz_per_v is the ring's frequency change per volt of its own supply (the vdd of lethe_vco, which feeds the ring, its banks and its inner bias), from the runs 20 mV either side at the lock point, with lethe_bias and the loads on the main supply. supply_ps_per_mv is the rms jitter that a 1 mV tone at 5 MHz on that supply adds through the loop, K_s 1 mV abs(1 - H(5 MHz)) / (5 MHz sqrt(2) 2 pi f0), and supply_spur_dbc_per_mv the sideband of 1 mV of ripple at 50 MHz, 20 log10(K_s 1 mV abs(1 - H(50 MHz)) / (2 x 50 MHz)).

Left out
--------

The detector's and the divider's noise, the phase buffers' noise, and the noise of the supply and substrate are not in jitter_ps. The ring's supply sensitivity is printed on its own. The bias cell's noise reaches both the ring and the pump, and the two parts are added as if uncorrelated. The filter's noise takes the oscillator gain as flat up to 25 MHz, without the poles of the V-to-I path and the gate lines, which the bias path's own ``.noise`` run includes.

Results
-------

The figures come from the CI run at commit 70f9c47 (``signoff run signoff/lethe.toml`` within ``.ci/run`` on a clean clone), on the redesigned ring's extraction with the referral through the gate lines. The CI run at commit 6ca5acb, with the stronger dump follower in the pump, gave 23.05, 18.79 and 25.04 ps at tt, ss_hot and ff_cold, with the pump's share at 2.3, 5.5 and 1.3 % and the free-running ring's phase noise at 1 MHz at tt unchanged at -80.8 dBc/Hz. The redesigned ring misses the jitter row at every corner. Its bias and starving path still sets most of the square: the diode that drives the pull-down starvers (xvco.xring.x21, nfet 10/2 um on nb) and the floor filter's resistor (x179, res_high_po of 300 um between ff and fp), whose white noise below the filter's corner near 84 kHz lies where the loop suppresses the ring only partly. The ring's stages give about 10 % of the square. A third attempt at the ring's sizes reaches 10.1 ps at tt on its schematic (Design failures, section Ring oscillator) and is not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - band, control voltage for 1 GHz
     - 1, 0.839 V
     - 1, 1.056 V
     - 2, 0.857 V
   * - oscillator gain (MHz/V)
     - 653
     - 465
     - 756
   * - gate-line gains, pb and nb (MHz/V)
     - -742, 4511
     - -917, 2445
     - -542, 6215
   * - R, C1, C2
     - 10.18 kOhm, 31.65 pF, 3.45 pF
     - 12.09 kOhm, 35.67 pF, 3.86 pF
     - 8.56 kOhm, 27.90 pF, 3.07 pF
   * - pump current for 2.5 MHz, setting
     - 32.2 uA, code 43 range 0
     - 39.3 uA, code 52 range 0
     - 32.0 uA, code 43 range 0
   * - peaking (dB)
     - 2.1
     - 1.8
     - 2.5
   * - reset pulse (ps)
     - 567
     - 797
     - 427
   * - frequency of the ISF runs (MHz)
     - 1001.4
     - 1001.2
     - 1001.4
   * - Gamma rms, Gamma dc, q_max
     - 2.52, -0.570, 240 fC
     - 2.42, -0.293, 231 fC
     - 2.82, -0.780, 287 fC
   * - isf_linearity_pct, isf_unsettled_ps
     - 2.1 %, 0.10 ps
     - 3.1 %, 0.07 ps
     - 3.0 %, 0.15 ps
   * - free-running ring at 100 kHz, 1 MHz, 10 MHz (dBc/Hz)
     - -51.4, -80.8, -105.0
     - -54.2, -83.3, -106.1
     - -50.7, -79.4, -104.9
   * - bias path at vctrl, 1 MHz (uV/rtHz)
     - 0.188
     - 0.196
     - 0.191
   * - **jitter_ps**
     - **22.9**
     - **18.6**
     - **24.9**
   * - ring_stage: ps, share
     - 7.09, 9.6 %
     - 5.98, 10.3 %
     - 7.89, 10.1 %
   * - ring_bank: ps, share
     - 0.24, 0.0 %
     - 0.43, 0.1 %
     - 0.18, 0.0 %
   * - ring_bias: ps, share
     - 21.30, 86.8 %
     - 17.00, 83.3 %
     - 23.22, 87.3 %
   * - bias_cell: ps, share
     - 2.31, 1.0 %
     - 1.48, 0.6 %
     - 2.61, 1.1 %
   * - pump: ps, share
     - 3.40, 2.2 %
     - 4.30, 5.3 %
     - 2.82, 1.3 %
   * - filter: ps, share
     - 1.30, 0.3 %
     - 1.15, 0.4 %
     - 1.24, 0.3 %
   * - reference: ps, share
     - 0.19, 0.0 %
     - 0.19, 0.0 %
     - 0.19, 0.0 %
   * - largest devices (share of the square)
     - x21 45.3 %, x179 22.2 %, x40 6.6 %
     - x21 41.4 %, x179 14.0 %, x49 8.2 %
     - x21 44.9 %, x179 27.2 %, x40 4.9 %
   * - supply_mhz_per_v
     - 479
     - 704
     - 242
   * - supply_ps_per_mv
     - 12.8
     - 18.7
     - 6.4
   * - supply_spur_dbc_per_mv
     - -46.4
     - -43.0
     - -52.3
   * - noise_cpu_s
     - 474
     - 459
     - 451

The redesigned ring's supply sensitivity spreads further over the corners than the landed ring's 378 to 416 MHz/V, and the cause of that spread was not traced. supply_ps_per_mv lies above the open-loop figure because the loop's peaking raises abs(1 - H) above 1 at 5 MHz.

The bench's CPU price is 6 minutes a corner. In the CI run, in which every bench of both configurations shared the machine, it took 451 to 474 s, over the price, against 338 and 355 s in the design runs at tt of section Referral through the gate lines. Before the gate lines' two gain runs the design run at tt took 231 s (commit e4da5d4). The miss stays on the pending list.

The landed ring before the redesign gave 78.8, 63.3 and 116.9 ps at tt, ss_hot and ff_cold (``signoff sim signoff/lethe.toml noise`` at commit 27ef99f, with the referral through the summed supply current, which read its bias path about 5 dB low). Its diode on nb (1.35/0.15 um) carried 33 to 49 % of the square and the constant-gm bias 21 to 48 %.

.. image:: phase_noise.png

``doc/phase_noise.png`` is drawn by ``make noise`` (``python3 -m lethe noise --plot doc/phase_noise.png``) from the tt run named in its title, a design run on the same netlists as the sign-off runs. It shows each source at the output in lock and the ring's free-running phase noise.

Settled lock point
~~~~~~~~~~~~~~~~~~

The table below comes from runs at tt after the lock point and the held instants were made to follow the settled ring, at commit 2ffb69d. The landed ring's run is ``python3 -m lethe noise`` with the extraction, the model header and the other cells' netlists that ``signoff sim`` gave before the redesigned ring was merged, and with lethe_vco as at commit 3c5006d. The redesigned ring's run is ``signoff sim signoff/lethe.toml noise --corner tt --schematic`` on its schematic with the estimated stage wiring in lethe_vco (commit 159287d, merged). That ring has not been drawn, so its figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - landed ring (extracted)
     - redesigned ring (schematic)
   * - band, control voltage for 1 GHz
     - 1, 0.8948 V
     - 2, 0.7694 V
   * - oscillator gain (MHz/V)
     - 673
     - 740
   * - lock_freq_mhz, settle_ns, settle_drift_pct
     - 999.997, 40, 0.011 %
     - 999.991, 40, 0.008 %
   * - isf_freq_mhz, isf_drift_pct
     - 1001.7, 0.003 %
     - 1001.4, 0.004 %
   * - Gamma rms, q_max
     - 1.58, 234 fC
     - 1.94, 285 fC
   * - free-running ring at 1 MHz, 10 MHz (dBc/Hz)
     - -69.1, -98.7
     - -89.9, -112.7
   * - **jitter_ps**
     - **78.7**
     - **8.83**
   * - ring_stage: ps, share
     - 8.30, 1.1 %
     - 4.28, 23.4 %
   * - ring_bias: ps, share
     - 63.1, 64.3 %
     - 6.70, 57.6 %
   * - bias_cell: ps, share
     - 46.2, 34.4 %
     - 0.77, 0.8 %
   * - pump: ps, share
     - 3.44, 0.19 %
     - 3.45, 15.3 %
   * - largest device, share
     - x140 (nb diode, 1.35/0.15 um), 42.2 %
     - xm16 (nb diode, 2 x 3.5/3 um), 20.8 %
   * - supply_mhz_per_v
     - 416
     - 1103
   * - noise_cpu_s
     - 240
     - 311

Both runs settled in the first 40 ns, so no run was repeated. On the landed ring jitter_ps moved from 78.77 to 78.74 ps and the stage part from 8.36 to 8.30 ps against the design run at 27ef99f. On the redesigned ring the bench before this change (commit 3c5006d) put the lock point at 0.7617 V, and its ISF runs ran at 996.4 MHz. The settled lock point lies 7.7 mV higher, and jitter_ps moved from 8.84 to 8.83 ps. Holding the inner nodes at their running voltages moved the redesigned ring's stage part from 4.24 to 4.28 ps (a run at commit 2578d4b without the holds). The bench's CPU time on that ring was 265 s without the holds and 311 s with them. The held runs themselves take under 10 s, and the ISF and lock-point runs, which did not change between the two, took longer in the second run, while another worker's simulations shared the machine. The redesigned ring's run at ss_hot (``signoff sim signoff/lethe.toml noise --corner ss_hot --schematic`` at commit faed5d8) also settled in 40 ns, locked in band 1 at 0.7046 V (lock run 999.99 MHz, ISF runs 1001.4 MHz), gave jitter_ps = 9.53 ps with 48 % from ring_bias, and took 287 CPU s. At ff_cold (the same command at commit faed5d8) it settled in 40 ns, locked in band 4 at 0.8043 V (999.99 MHz, ISF runs 1001.2 MHz) and gave jitter_ps = 8.82 ps with 62 % from ring_bias, but took 369 CPU s, over the price, because the band search then ran every band from band 0 down to band 5. With the bands bisected (commit e4da5d4) the same run asked for three bands, gave the same figures to the last printed digit and took 304 CPU s. At tt the bisected search (commit e4da5d4) also gave the same figures, jitter_ps = 8.83 ps, in 231 CPU s. The price of 6 minutes a corner holds at tt for both rings and at ss_hot and ff_cold for the redesigned one.

The cross-check's noiseless twins, which run the free ring on from the lock run's state, moved by 0.024 to 0.032 % in frequency between the halves of their records of 1 and 3 us on the two rings, so the creep that the runs do not follow stays far inside the check of 1 %.

Cross-check of the estimate
---------------------------

The estimate for the bias path rests on two steps that no noiseless run tests: a device's noise carried to the ring's frequency through the gate lines at a held rest point, and the gains of the running ring applied to it. ``python3 -m lethe noise --cross-check`` (``make noise-check``) tests both on the free-running ring for one device, outside sign-off. It takes the bias-path or bias-cell device with the most free-running phase noise from 3 to 25 MHz, or the one named with ``--device``.

The command finds the lock point as the bench does. A ``.noise`` run of the bench's bias-path circuit gives the device's contribution at the frequency output O, and an AC run of the same circuit with a current source across the device's channel gives the transimpedance, so their ratio is the device's channel noise current S_i(f), white and flicker, from 1 kHz to 100 MHz. A Gaussian record with that spectrum is drawn with a fixed seed (20261221), with samples 0.5 ns apart, and enters a transient of the free ring at the lock voltage as a piecewise-linear current source across the same channel. A twin carries the source at zero current, and a third run carries it 10 dB louder. All three start from the lock run's state and last 1 us (``--record-us`` sets it) at 50 time steps a period. The rising edges of ph0 are paired one for one with the twin's, so the phase difference is the phase that the injected noise caused, and the twin's own numerical wander and any slow creep cancel. L(f) is half the spectrum of that phase, from Welch's method on its first difference (Hann segments of 0.5 us with half overlap, corrected for the difference), and its sum from 3 to 25 MHz is compared with the sum of the bench's estimate for the same device at the same offsets. The agreement must be within 3 dB. The louder run, scaled back by 10 dB, would lie below the nominal run where the time step's own error sets the result. The twin's frequency change between the halves of its record is printed as check_creep_pct. The twin's own jitter is a noiseless run's and is never reported as random jitter.

Only a bias-path device can be checked this way. A stage device's noise is cyclostationary and would need a source modulated over the cycle, which the command does not build.

The command also sets the running ring's steady gain to the injected current against the one that the bench's referral implies. Two runs of 60 ns from the lock run's state carry 0.5 uA across the channel either way, and their settled frequencies give df/dI (check_current_gain_hz_per_ua). The referral implies abs(Z(1 kHz)), with Z the transimpedance above from the current to O (check_referred_gain_hz_per_ua). check_gain_ratio_db is 20 log10 of their ratio. ``--record-us 0`` gives these gains without the transients.

The runs below were made before the referral through the gate lines, when the bench took the ring's summed supply and ground current as its output and divided each contribution by the gain from vctrl to that current. They were made at tt with the netlists of the bench's runs in section Settled lock point. The landed ring's runs are ``python3 -m lethe noise --cross-check`` with a record of 1 us at commit 7f190c1 and with ``--record-us 3`` at commit 3c9087c, and the redesigned ring's run has a record of 1 us at commit 3c9087c. The gains come from ``--record-us 0`` at commit ec2ba9a on both rings.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - landed ring, 1 us
     - landed ring, 3 us
     - redesigned ring, 1 us
   * - device
     - x140, nb diode, 1.35/0.15 um
     - x140
     - xm16, nb diode, 2 x 3.5/3 um
   * - injected rms, up to 100 MHz
     - 107 nA
     - 111 nA
     - 32.2 nA
   * - L at 4, 6, 10, 20 MHz, transient (dBc/Hz)
     - -86.9, -93.4, -98.8, -108.3
     - -84.5, -92.4, -94.5, -106.5
     - -102.5, -109.6, -113.3, -123.8
   * - the same, 10 dB louder and scaled back
     - -84.2, -91.0, -97.5, -110.5
     - -84.5, -91.8, -95.0, -106.0
     - -103.2, -110.5, -113.6, -125.9
   * - the same, bench estimate
     - -90.1, -95.1, -101.3, -109.8
     - -90.1, -95.1, -101.3, -109.8
     - -110.3, -114.4, -119.4, -126.2
   * - check_band_ratio_db (3 to 25 MHz)
     - +2.6
     - **+5.0**
     - **+6.4**
   * - check_louder_ratio_db
     - +5.1
     - +5.2
     - +5.9
   * - check_creep_pct over the record
     - 0.026
     - 0.024
     - 0.032
   * - check_cpu_s, wall time
     - 772 s, 9.2 min
     - 2,218 s, 25.7 min
     - 799 s, 9.9 min
   * - check_current_gain_hz_per_ua, check_referred_gain_hz_per_ua
     - 12.47 MHz, 8.14 MHz
     -
     - 6.93 MHz, 4.25 MHz
   * - check_gain_ratio_db
     - +3.7
     -
     - +4.2

The estimate for the dominant bias-path device read low, by 5.0 dB on the landed ring and 5.9 to 6.4 dB on the redesigned one, so the cross-check failed its 3 dB. The 1 us record on the landed ring gave +2.6 dB, but its louder twin gave +5.1 dB and the 3 us record +5.0 dB for both, so the first figure was a low draw of a short record. Over the band the louder runs give 5.1, 5.2 and 5.9 dB against 2.6, 5.0 and 6.4 dB. An error of the time step's own would put the louder run below the nominal one by up to 10 dB, so it adds at most about 0.5 dB here (redesigned ring). The twins' frequency moved by 0.024 to 0.032 % between the halves of their records.

Most of the difference lay in the referral. A steady current across the device's channel moved the running ring's frequency by 3.7 dB (landed) and 4.2 dB (redesigned) more than the referral implied. That referral divided the device's share of the summed supply and ground current by the share that vctrl moves, with the stages held at rest. vctrl also moves the current of the V-to-I device and its mirror into nb, and a current at the nb diode does not, so the referral took the supply current as a larger proxy for vctrl than for the device. This is the likely mechanism, but the split was not measured. The remaining 1 to 2 dB lie mostly at the lower offsets of the band, where the 1 us records scatter by about that much, and were not traced further.

The bench's ring_bias part therefore read about 5 dB low for the nb diode, and the redesigned ring's jitter_ps of 8.8 ps on its schematic read low with it. The referral through the gate lines replaced it.

Referral through the gate lines
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs below are on the drawn redesigned ring (its extraction) at tt, with the referral through the gate lines of section Bias and starving path. The bench's runs are ``signoff sim signoff/lethe.toml noise --corner tt``, at commit 75cfaf9 with 0.5 uA into each line and at commit ede1598 with 2 uA into pb. The three corners of the CI run are in the table above.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - 0.5 uA into pb (75cfaf9)
     - 2 uA into pb (ede1598)
   * - band, control voltage for 1 GHz
     - 1, 0.8392 V
     - 1, 0.8392 V
   * - oscillator gain (MHz/V)
     - 652.9
     - 652.9
   * - gate_pb_run_khz, gate_nb_run_khz
     - -392.3, +6537
     - -1553, +6537
   * - gate_gain_pb_mhz_per_v, gate_gain_nb_mhz_per_v
     - -748.0, +4503
     - -742.0, +4511
   * - bias_held_gain_mhz_per_v
     - 653.57
     - 653.57
   * - free-running ring at 1 MHz, 10 MHz (dBc/Hz)
     - -80.8, -105.0
     - -80.8, -105.0
   * - bias path at vctrl, 1 MHz (uV/rtHz)
     - 0.188
     - 0.188
   * - **jitter_ps**
     - **22.87**
     - **22.87**
   * - ring_stage: ps, share
     - 7.09, 9.6 %
     - 7.09, 9.6 %
   * - ring_bias: ps, share
     - 21.31, 86.8 %
     - 21.30, 86.8 %
   * - bias_cell: ps, share
     - 2.31, 1.0 %
     - 2.31, 1.0 %
   * - pump: ps, share
     - 3.40, 2.2 %
     - 3.40, 2.2 %
   * - largest devices, share
     - x21 (nb diode, 10/2 um) 45.3 %, x179 (floor resistor, ff to fp) 22.2 %
     - the same
   * - noise_cpu_s
     - 355
     - 338

Four times the current into pb moved the ring 3.96 times as far, and the gains changed by 0.8 % (pb) and 0.2 % (nb), so both runs lie in the linear range. The ``.noise`` gain from vctrl through the gate lines agrees with the measured oscillator gain within 0.1 %. jitter_ps is 22.9 ps against the 12 ps of the jitter row, and the ring's bias path sets 87 % of its square. The bench took 338 and 355 CPU s while other workers' simulations shared the machine, inside the price of 6 minutes a corner.

The cross-check was run on the same netlists as ``python3 -m lethe noise --cross-check`` with a 1 us record, with the code of commit 852a18f (0.5 uA into each line) and the model header and netlists of the first run above. It took the nb diode (xvco.xring.x21, nfet 10/2 um) as the dominant device.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - drawn redesigned ring, 1 us
   * - injected rms, up to 100 MHz
     - 38.6 nA
   * - L at 4, 6, 10, 20 MHz, transient (dBc/Hz)
     - -97.7, -104.8, -108.0, -118.6
   * - the same, 10 dB louder and scaled back
     - -96.3, -101.7, -107.2, -118.8
   * - the same, bench estimate
     - -98.8, -102.9, -108.0, -114.9
   * - check_band_ratio_db (3 to 25 MHz)
     - **+0.1**
   * - check_louder_ratio_db
     - +1.6
   * - check_creep_pct over the record
     - 0.035
   * - check_current_gain_hz_per_ua, check_referred_gain_hz_per_ua
     - 13.07 MHz, 13.08 MHz
   * - check_gain_ratio_db
     - -0.004
   * - check_cpu_s, wall time
     - 1,098 s, 14 min

The estimate for the nb diode agrees with the transient within 0.1 dB from 3 to 25 MHz, against +6.4 dB on the redesigned ring's schematic with the earlier referral, and the steady gain to a current across the diode agrees with the referral within 0.01 dB. The transient's single offsets scatter by up to 4 dB about the estimate, as a 1 us record does. To compare the two referrals on the same lock point, the first run's bias-path deck was rerun by hand with the summed supply and ground current as its output. From 3 to 25 MHz it put the nb diode 2.8 dB below the estimate above and the devices that feed nb (x40, x15, x49 and the floor resistor x179) 1.3 dB below, but the mirror from nb into the pb diode (x50) 10 dB above, so the earlier referral was not off by one factor. Only the nb diode was checked by a transient.
