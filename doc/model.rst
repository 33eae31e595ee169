Sampled loop model
==================

The model (``lethe/model.py``) advances the charge-pump loop event by event, one reference cycle at a time, with every block taken from simulations of that block at the same corner. lethe_ctrl runs in Icarus under cocotb and is closed around it (``lethe/harness.py``), so that the cold-start, relock and bandwidth figures are those of the logic itself. The model bench (``python3 -m lethe model``) makes the block runs, builds the model, runs the cases and prints the model rows of the specification together with the sweeps that the design review asked for.

Equations
---------

Detector and pump
   A reference edge sets up and a feedback edge sets dn. Once both are set they clear together after the reset pulse t_r. While up is set the pump sources I_up into C2, while dn is set it sinks I_dn, and at each reset the static charge Q_0 is added to C2. The currents are

   I_up = i_up code g_up(code) r_up(range) h_up(v2), and likewise for I_dn,

   where i_up is the current per code step at code 32, range 1 and the preset voltage, g the ratio of the per-step current at other codes (linear between the measured codes), r the ratio of range 0 to range 1, and h the ratio at other control voltages (linear between the measured voltages and held beyond them). Q_0(v2) is the measured charge at zero phase error less the part (I_up - I_dn) t_r that the reset pulse already gives. Range 0 has its own h and Q_0. Every calibrated setting lies in range 0, whose currents part less toward the bottom of the window than range 1's. In the tt run of the table below the down current at 0.45 V is 1.21 times the up current in range 0, where range 1's shape gives 1.30, and the charge at zero phase error is 2.3 fC against 5.4 fC.

Filter
   C1 sits behind R and C2 holds the control voltage v2. Between events the pump current is constant, and the state (v1, v2) follows the exact solution of

   C1 dv1/dt = (v2 - v1) / R and C2 dv2/dt = I - (v2 - v1) / R,

   solved once per mode through the eigenvectors of the system. With the preset on, each capacitor is tied through r_switch to a node that r_source pulls to v_preset.

Oscillator and divider
   The frequency of the selected band is a monotone cubic through the measured points of that band (five control voltages from 0.35 to 1.30 V), straight beyond them, and never below 5 % of the slowest point. The phase in VCO cycles is the integral of that frequency along v2(t), taken by five-point Gauss-Legendre quadrature on pieces of at most 20 mV. A feedback edge leaves the divider one divider delay after the phase reaches the next multiple of N, and a change of N takes effect from the next count.

Count capture
   The strobe of reference edge k falls at the edge plus the strobe delay plus the dither delay of the code that the logic held across the edge. At the strobe the phase is read with the phase wander added. The fine state comes from the band's measured fine thresholds (the fractions of a period at which ph1 falls, ph2 rises, ph0 falls, ph1 rises and ph2 falls after a rising ph0). The rising copy holds the count after the next rising ph0 edge plus one (rising_lag = 2, as the capture cell closes it and as lethe_ctrl decodes it), the falling copy the count after the next falling edge plus one, and each may read the neighbouring count within a twelfth of a period of its own edge (uniform, seeded). A copy taken in Johnson state 0 holds the Gray count of the previous block, because the Gray counter moves after the prescaler wraps, and the late copy holds the Gray count of the rising copy four periods on. The word is laid out as the sample bus, sample[33:0].

Phase wander
   The wander added to the samples is a first-order autoregressive sequence with a 2.5 MHz corner and 12 ps rms, the jitter row's limit, from a seeded generator. It enters the samples only, never the loop's own edges.

Start-up and count control
   The oscillator and the pump run from the bias start-up time after en rises. count_rst holds the count at zero, and a count gated off by count_en keeps its value for 200 ns, after which the Johnson counter's dynamic nodes have leaked and the words it gives are invalid.

The model is started from a given state by ``SampledLoop(params, setting).run(t_stop, first_ref, first_fb, v1, v2, release)``: both capacitor voltages, the feedback phase (through the time of its first edge), and the preset's release. With ``LoopParameters`` it runs one linear band and one pump current, as the loop bench uses it.

Parameters from the block runs
------------------------------

Every block run is made by the bench at its own corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, in ``lethe/blocks.py``.

.. list-table::
   :header-rows: 1
   :widths: 22 42 36

   * - Parameter
     - Run
     - Measured
   * - tuning of each band, fine thresholds, divider delay
     - ring with its banks, bias and divider (N = 20), ph0 to ph2 loaded by kit gates and the wire estimates of lethe_pll; one run for each band at each of 0.35, 0.6, 0.83, 1.05 and 1.30 V, each from its own operating point with en high and one stage node held low there, one after another in one ngspice per band; 40 time steps per period of the next faster band at that voltage (band 0 at 15 ps, and again finer if its own frequency needs it)
     - frequency over five periods from 10 ns on, the phase edges at 0.83 V, ph0 to fb delay (the run at 0.83 V lasts 23 periods, so fb rises in it); the largest drift of the period within the five is printed as tuning_drift_max_pct
   * - I_up, I_dn, Q_0, t_r
     - detector, pump and filter as in lethe_pll with the ring's control input on vctrl; reference and feedback from kit clock buffers at offsets of -3 to +3 ns; the current read in a zero-volt source between pump and filter; one run for each of code 32, 16 and 63 at range 1, code 32 at range 0, all at 0.83 V, code 32 at range 1 at 0.35 and 1.30 V, and code 32 at range 0 at 0.45 and 1.05 V
     - charge per cycle into the filter against the offset: slopes on each sign, charge at zero offset, width of the later detector output
   * - R, C1, C2, v_preset, r_source, r_switch
     - the filter in place, AC at vctrl with the preset off and on, operating point with it on
     - fit of the impedance
   * - bias start-up
     - bias with the ring, pump and corrector idle on its outputs, en stepped
     - time until the ring's and the pump's bias voltages stay within 2 mV of their end values
   * - strobe and dither delays
     - the capture with the bias, the reference through a kit clock buffer and the 16 dither codes in turn, each held across its edge
     - reference edge to the rising strobe for every code

Harness
-------

The harness drives ref_clk at 50 MHz. At every rising edge it reads the logic's outputs (en, n, band, code, range, preset, count_en, count_rst, dither), advances the model one reference period with them, and 1 ns later drives the word and take of that cycle, which the logic registers at the next edge. ``run_cases`` builds the RTL, writes the model's parameters for the cases and returns their figures, and ``python3 -m lethe.harness MODULE [CASE ...]`` runs cases against the plan's loop.

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - Call
     - Use
   * - ``Harness(dut, params=None, seed=1)``
     - the model from params, or from the file in LETHE_MODEL
   * - ``await start()``, ``await reset(cycles=4)``
     - start the clock and the model with rst_n low, then hold reset with the model at power-up
   * - ``await write(address, value)``, ``await read(address)``, ``await status()``
     - register port, one access per two reference cycles
   * - ``await run(cycles)``, ``await wait_for(condition, limit)``
     - advance, or advance until condition(harness) holds
   * - ``output(name)``, ``time()``, ``frequency()``, ``cycle_frequency()``, ``phase_error()``
     - a logic output (unknown values raise), model time, oscillator frequency now and over the last cycle, last fb - ref
   * - ``modulate(offset)``
     - move reference edge k by offset(k) seconds
   * - ``monitors``, ``keep_records``, ``records``
     - callbacks per cycle and the record of each cycle (time, setting, word, vctrl, mean frequency, phase, feedback edges, count)

Model bench
-----------

The rows come from four cases: a calibrated cold start at N = 20 and at N = 10, and a cold start without calibration at each, which keeps the reset setting (code 32, range 1).

Cold start
   The time from the write of CTRL (enable, cal_enable) to the lock that follows the last calibration. A lock counts as final once it has held for 110 reference cycles with no change of N, band or pump setting and no count restart, with cal_done set and with no calibration running or pending in the logic. Every calibration runs two passes, and the last condition keeps the lock between them from being taken as final.

Relock
   After each calibrated cold start, N is written to the in-band value 10 % away (20 to 18, 10 to 11) and back. The relock time runs from the reference edge at which the logic applies the new N until the oscillator's mean frequency over each reference cycle stays within 100 ppm of N times 50 MHz. relock_us is the worst of the four.

Bandwidth
   The reference edges are moved by 21 tones of 4 ps each, from 0.2 to 10 MHz on a 0.1 MHz grid, with phases spread to keep the peak low. After 150 cycles of settling, 500 cycles of the feedback edges are fitted by least squares against the tones, and the -3 dB point of the gain from reference phase to feedback phase is interpolated in log frequency and dB, against the in-band gain of 1.

Sweeps
   Each sweep prints its figures beside the rows.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Finding
     - Case
     - Figures
   * - DR2
     - strobe and dither delays scaled by 0.7 and 1.4, calibrated at N = 10 and 20
     - bw_strobe_0.7_n10_mhz and the like
   * - DR3
     - calibration at every N from 10 to 20, with the strobe at the measured delay and a twelfth of a VCO period later; D from the logic against D from the same windows with the model's count free of rounding, dither and wander (the logic's sums are rebuilt from the record, and d_rebuild_mismatch checks them against CAL_D)
     - d_error_max_pct, d_error_rms_pct
   * - DR4
     - calibrated bandwidth at N = 10 and 20 for six seeds of wander and capture seam
     - bw_seed_min, bw_seed_max, bw_seed_sigma for each N
   * - DR6, DR8
     - calibrated bandwidth at N = 10, 15, 16 and 20, with the applied code and range of every calibration
     - bw_cal_nN_mhz, code_nN, range_nN, code_min, code_max
   * - DR10
     - N ramped from 10 to 20 and back in single steps, each write waited on until the loop settles
     - ramp_failures, ramp_worst_us, ramp_lol
   * - DR13
     - calibrated at one end of the range, then N written to the other end
     - bw_cross_n10_mhz, bw_cross_n20_mhz
   * - DR25
     - after each calibration of DR3, relock to the farthest in-band N below and above, and back
     - relock_edge_worst_us, relock_edge_unsettled

Results
-------

The tuning runs now read each control voltage settled, from its own operating point (Design failures, section Model, Tuning staircase unsettled on the redesigned ring), and the pump's dump follower was changed for DR32. The figures below are from ``signoff sim signoff/lethe.toml model pump corrector -j 7 --out DIR`` at commit a9b67e9 on the redesigned ring's extraction, made on a machine that ran seven benches at once, not in CI. Both bandwidth rows are met at the three corners with the bench's seed and with each of five more seeds. The CI run at commit 6ca5acb gave the same figures, with block runs of 641, 607 and 586 CPU s. The stretch row for N = 10 misses at ss_hot by 0.002 MHz.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - relock_us (at most 3)
     - 1.45
     - 2.09
     - 1.42
   * - coldstart_us (at most 50)
     - 40.48
     - 42.32
     - 40.48
   * - bw_n10_mhz (2.125 to 2.875)
     - 2.51
     - 2.70
     - 2.39
   * - bw_n20_mhz (2.125 to 2.875)
     - 2.46
     - 2.70
     - 2.41
   * - N = 15 and 16 calibrated (MHz)
     - 2.59, 2.47
     - 2.85, 2.84
     - 2.40, 2.38
   * - N = 10 over six seeds (MHz)
     - 2.46 to 2.57
     - 2.64 to 2.76
     - 2.26 to 2.43
   * - N = 20 over six seeds (MHz)
     - 2.37 to 2.51
     - 2.53 to 2.74
     - 2.32 to 2.50
   * - d_error_max_pct
     - 4.56
     - -4.38
     - 7.32
   * - tuning_drift_max_pct
     - -0.35
     - -0.74
     - -0.13
   * - divider_delay_ps
     - 327
     - 430
     - 258
   * - model_block_cpu_s, of it tuning_cpu_s
     - 540, 224
     - 549, 237
     - 614, 287
   * - model_case_cpu_s
     - 104
     - 118
     - 110

Before the pump's change, at commit 5346dec, the same bench gave 2.65, 3.02 and 2.48 MHz at N = 10 and 2.21, 2.60 and 2.42 MHz at N = 20, with N = 10 at ss_hot at 2.83 to 3.02 MHz over the seeds.

Commit fbe81de runs a band's five points in one ngspice instead of five side by side, because reading the models costs about 2 CPU seconds a run. Run alone at tt one after another, the tuning runs cost 175 CPU seconds as the staircase (commit bf2d691), 258 with the points side by side (commit 5346dec) and 166 in one ngspice a band (commit fbe81de), with the same frequencies to 0.1 MHz from the last two. The model bench at commit fbe81de gave the figures of the tt and ss_hot columns again, with 533 and 523 CPU seconds of block runs, 249 and 224 of them tuning, on the shared machine. ff_cold was not run at that commit.

The figures below are from the previous landing's CI run (commit 70f9c47, ``.ci/run`` on a clean clone, the model bench at each corner within ``signoff run``), on the redesigned ring's extraction. relock and cold_start are met at the three corners. The calibrated bandwidth misses bandwidth_n10 at tt and ss_hot and bandwidth_n20 at tt, and over the seeds N = 20 at ff_cold falls to 2.03 MHz. The measured D stays within 5.5 % of its exact value, and the error comes from the block runs: the tuning staircase reads the redesigned ring before its gate lines settle (tuning_drift_max_pct of 9.5 to 22.5 %), so the model's curves bend where the ring bench's settled runs do not, and the gain that the calibration measures at N + s differs from the one at N (Design failures, section Model, Tuning staircase unsettled on the redesigned ring). The block runs cost 896 to 1,027 CPU seconds, over the 5 minutes of the bench's price, with every bench sharing the machine.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - relock_us (at most 3)
     - 1.69
     - 2.08
     - 1.84
   * - coldstart_us (at most 50)
     - 41.12
     - 42.96
     - 40.48
   * - bw_n10_mhz (2.125 to 2.875)
     - 2.92
     - 3.12
     - 2.47
   * - bw_n20_mhz (2.125 to 2.875)
     - 2.10
     - 2.71
     - 2.13
   * - bw_uncal_n10_mhz, bw_uncal_n20_mhz
     - 4.63, 3.70
     - 4.84, 3.18
     - 3.15, 3.59
   * - N = 15 and 16 calibrated (MHz)
     - 2.67, 2.27
     - 2.90, 2.71
     - 2.48, 2.01
   * - N = 10 over seeds (MHz)
     - 2.92 to 2.99
     - 3.05 to 3.20
     - 2.38 to 2.52
   * - N = 20 over seeds (MHz)
     - 2.05 to 2.26
     - 2.71 to 2.75
     - 2.03 to 2.18
   * - d_error_max_pct
     - 3.99
     - -4.35
     - 5.45
   * - tuning_drift_max_pct
     - 13.4
     - 22.5
     - 9.5
   * - relock_edge_worst_us
     - 1.77
     - 2.08
     - 2.19
   * - vctrl_lock_min_v to vctrl_lock_max_v
     - 0.746 to 1.006
     - 0.570 to 0.981
     - 0.807 to 0.974
   * - model_block_cpu_s, model_case_cpu_s
     - 936, 210
     - 896, 195
     - 1027, 189

The figures that follow are from the CI run of the layout landing, on the ring before its redesign.

The figures below are from the CI run of the layout landing (commit 510ec18, ``.ci/run`` on a clean clone, the model bench at each corner within ``signoff run``). The ring and its bank are extracted from their layout there; the other blocks are schematics with estimated wire loads, with the redesigned pump, the capture of 34 sample bits, and lethe_ctrl with the specification's windows and two passes. The previous landing's figures, on the schematic ring, follow each in brackets where they moved.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - relock_us (at most 3)
     - 1.53
     - 2.05 (2.03)
     - 1.45 (1.77)
   * - coldstart_us (at most 50)
     - 41.0 (41.1)
     - 43.0 (41.1)
     - 41.7 (40.5)
   * - bw_n10_mhz (2.125 to 2.875, stretch 2.3 to 2.7)
     - 2.63 (2.31)
     - 2.85 (2.65)
     - 2.34 (2.14)
   * - bw_n20_mhz (2.125 to 2.875, stretch 2.3 to 2.7)
     - 2.34
     - 2.54 (2.55)
     - 2.31 (2.48)
   * - bw_uncal_n10_mhz, bw_uncal_n20_mhz
     - 4.19, 3.50 (3.54, 3.60)
     - 3.67, 3.20 (3.11, 3.21)
     - 4.54, 3.92 (3.20, 3.83)
   * - applied code, N = 10, 15, 16, 20 (range 0 in every case)
     - 36, 40, 35, 41 (39, 42, 38, 40)
     - 45, 50, 48, 48 (52, 50, 48, 48)
     - 30, 38, 35, 36 (40, 39, 36, 40)
   * - codes over N = 10 to 20
     - 34 to 44
     - 42 to 54
     - 29 to 40
   * - bandwidth at N = 15 and 16 (DR6)
     - 2.55, 2.42 (2.45, 2.28)
     - 2.95, 2.58 (2.92, 2.56)
     - 2.45, 2.31 (2.49, 2.33)
   * - error in D over N = 10 to 20 and two lock phases, largest and rms (DR3)
     - +3.7 %, 1.6 % (+4.5 %, 1.7 %)
     - -4.8 %, 2.1 % (-5.5 %, 2.2 %)
     - -4.4 %, 1.9 % (-4.5 %, 2.3 %)
   * - bandwidth over six seeds, N = 10 / N = 20, range and sigma (DR4)
     - 2.50 to 2.69, 2.3 % / 2.29 to 2.45, 2.2 %
     - 2.85 to 2.94, 1.1 % / 2.54 to 2.66, 1.6 %
     - 2.28 to 2.48, 3.0 % / 2.20 to 2.54, 4.5 %
   * - bandwidth after a write from the other end, N = 10 / N = 20 (DR13)
     - 2.63 / 2.50
     - 2.75 / 2.66
     - 2.48 / 2.54
   * - N ramped 10 to 20 and back: writes without lock, slowest settling (DR10)
     - 0, 40.9 us
     - 0, 40.3 us
     - 0, 39.6 us
   * - lock voltage over N = 10 to 20, V
     - 0.72 to 0.91
     - 0.67 to 0.89
     - 0.67 to 0.90
   * - model_block_cpu_s, model_case_cpu_s
     - 339, 109
     - 332, 107
     - 394, 121
   * - model_cpu_s
     - 448
     - 439
     - 514

The bandwidth with the strobe delays times 0.7 and 1.4 (DR2) was not rerun on the extracted ring. On the schematic ring in the previous landing's CI run it moved the bandwidth by at most 0.11 MHz.

The slowest of the 40 relocks to the farthest in-band N at the band edges (DR25) takes 1.53, 2.05 and 1.45 us at tt, ss_hot and ff_cold (1.72, 2.03 and 2.29 us on the schematic ring), and no relock case was left unsettled. No case locked outside the control window of 0.35 to 1.30 V.

Both bandwidth rows are met at the three corners with the bench's seed. The stretch row at N = 10 misses at ss_hot (2.85 MHz, 0.15 MHz above 2.7) and is met at tt and ff_cold; the stretch row at N = 20 is met at the three corners. Over six seeds N = 10 at ss_hot spreads 2.85 to 2.94 MHz, so its highest seeds lie above the row, and N = 15 at ss_hot calibrates to 2.95 MHz. On the extracted ring the bandwidth before calibration rose at every corner, and the calibration left each N = 10 figure higher than on the schematic ring, by 0.20 to 0.32 MHz. What is left comes from the blocks (Design failures, section Model). At N = 10 the calibration steps up and measures the loop on the pump's up current, while in lock the loop runs on the down side, whose slope is larger in range 0 at the bottom of the window. Band 7's gain also bends between the lock points of N = 10 and N = 11. A step of one code moves the bandwidth by 1.5 to 2.7 % near these settings, so the seeds give only a few values. The block runs cost 339, 332 and 394 CPU seconds at tt, ss_hot and ff_cold (283, 270 and 324 in the CI run at 119e4bd, whose figures were otherwise the same), against the 5 minutes of the bench's price, since every offset of the pump table is followed by a zero cycle; the extraction is simulated with its parallel fingers merged, which keeps the ring's share of that near the schematic's. The cases cost 107 to 121 seconds against 2 minutes.
