Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had no part in it and worked only from the specification and the plan. Each finding below is a failing case that was shown on the plan's own equations or by working the case through the plan. The plan was changed for every finding, and no limit was eased. A second review of the plan added DR13 to DR17, which were each checked against the plan and the first blocks. Each row names the test or run that covers the finding. Where that test does not exist yet, the row says pending and the finding stands in the sign-off pending list under its identifier.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - high
     - D computed as ACC2 - ACC1 - 32896 holds for a step up only. Every cold start steps down from N = 20, so D read -65,708, the code saturated at 63 and the bandwidth reached 4.3 MHz.
     - D = s (ACC2 - ACC1) - 32896 - 256 base with s = -1 for a step down. D outside a quarter to four times its target keeps the old setting and sets cal_fail.
     - Logic bench cases cold_start_n20, cold_start_n16 and cold_start_n15. Model bench cold start at three corners (cold_start met).
   * - DR2
     - high
     - The strobe path, the dither delay and the static-phase shift between N and N + s add about 12.8 counts per ns to ACC2 - ACC1, 13 % to 37 % of D. At ff_cold, N = 10, the bandwidth ended at 1.8 to 2.1 MHz.
     - A baseline from the settled tail (samples 225 to 256) of both windows is removed from every sample.
     - Model bench cases with the strobe delays scaled 0.7 and 1.4 at N = 10 and 20, at three corners.
   * - DR3
     - high
     - Eight dither steps of 250 ps alias onto the six-state fine phase at some N, leaving errors in D of -33 % to +14 %.
     - 16 dither steps of about 25 ps spanning at least one fine step at 500 MHz, with the DR2 baseline.
     - Model bench sweep of N = 10 to 20 with the lock phase, printing the error in D (largest 10 % at ff_cold in the first runs). The dither steps are measured by the model bench's block runs.
   * - DR4
     - high
     - A first moment over all 256 samples is dominated by late-sample rounding and offset, so the RC correction fails and the bandwidth misses at ss_hot and ff_cold.
     - The moment uses the baseline-corrected samples 1 to 64 only, and the model adds in-lock phase wander at the jitter limit.
     - Model bench spread of calibrated bandwidth over six seeds with 12 ps of wander, and the bandwidth rows at N = 10 and 20 at three corners.
   * - DR5
     - high
     - Fine phase and coarse count are captured at slightly different instants. A strobe in that seam reads one VCO period high, and in integer-N lock the same dither code hits it every time.
     - The coarse count is captured on both VCO edges after the resynchronised strobe, and the fine state selects the copy whose edge lies farthest from the strobe.
     - Capture bench row capture_misses: the strobe swept over one VCO period in 5 ps steps at three corners.
   * - DR6
     - medium
     - The calibration sets the gain at N + s, so back at N it is off by (N + s) / N, +10 % at N = 10.
     - The update carries the factor N / (N + s).
     - Model bench bandwidth at N = 10, 15, 16 and 20 at three corners (``signoff sim signoff/lethe.toml model`` at commit a9b67e9, with settled tuning curves and the new pump follower): 2.51, 2.59, 2.47 and 2.46 MHz at tt, 2.70, 2.85, 2.84 and 2.70 MHz at ss_hot, and 2.39, 2.40, 2.38 and 2.41 MHz at ff_cold. Pending: the spread over seeds on this tree, with N = 15 and 16 at ss_hot within 0.04 MHz of the upper bound.
   * - DR7
     - medium
     - Scaling the code from the last rounded code on every write of N drifts and overflows (58 at N = 18 became 64, which wraps to 0).
     - The calibrated setting is stored with four fraction bits and its N, and every later current is computed once from that pair, rounded and clamped.
     - Logic bench cases walk_10_20_10 and high_code_18_to_20.
   * - DR8
     - medium
     - The current needed for 2.5 MHz spans about 12 to 80 uA, and 1.25 uA per code step gave a 10 % step at code 10 and codes above 63 at ff_cold.
     - A range bit selects 0.75 uA or 1.5 uA per code step, with the code kept between 16 and 63.
     - Pump bench currents over codes 16 to 63 in both ranges, model bench cases printing the applied code and range at three corners, and the logic bench's cold starts.
   * - DR9
     - medium
     - The lock test used as loss of lock trips on the loop's own steps of N, and cold start loops without end.
     - Loss of lock is blanked from every change of N until lock or 10 us, and is raised only above 4 periods in two successive windows.
     - Logic bench cases calibration_step_keeps_lock, relock_10_percent and wrong_band_loses_lock.
   * - DR10
     - high
     - Ramping N in single steps of 10 % or less leaves the control window, vctrl pins at the rail, and loss of lock restarts acquisition in the same band without end.
     - The logic keeps the N of the last band search. Writes within 10 % of it relock in band, others run the band search, and loss of lock restarts from the band search with vctrl preset.
     - Model bench case ramp (N 10 to 20 and back in single steps) at three corners.
   * - DR11
     - high
     - The closed transistor loop holds about 1,000 transistors, and a 3 us run was estimated at 30 to 60 minutes a corner, over the 30 minutes allowed for one bench run.
     - A two-run form of the loop bench is allowed, chosen by a measured run at tt.
     - Loop bench in its two-run form, with the CPU time of the all-transistor run at tt recorded in the loop bench page. Every run of the loop and capture benches prints its CPU time, and CI prints those lines.
   * - DR12
     - medium
     - The power row read the ngspice supply alone, while the logic in d_cosim draws nothing from it.
     - The loop bench adds the logic's power from OpenSTA on the synthesised netlist with the run's own activity, prints both parts and their sum, and gives the clock-tree load its own supply.
     - Loop bench: power_mw with power_analog_mw and power_logic_mw printed beside it.
   * - DR13
     - high
     - After a calibration at N = 20, a write of N = 10 runs the band search and applies Icp_cal x 10/20. The 500 MHz band has about half the oscillator gain of the 1 GHz band, so K halves and the bandwidth falls to about 1.5 MHz.
     - Every write that runs the band search also recalibrates. Ratio scaling is kept for writes within a band.
     - Logic bench case band_change_recalibrates, and model bench cases cross_n20_to_n10 and cross_n10_to_n20.
   * - DR14
     - high
     - The Gray count changes later than the Johnson state after a wrap (244 ps later at tt, 344 ps at ss_hot in the prescaler bench), so a capture in that gap reads a count 16 periods low. One such sample in the tail moves the baseline by more than D.
     - A second Gray copy taken about four VCO periods later, used when the Johnson state is 0 or 1.
     - Capture bench row wrap_errors: samples across prescaler wraps with the real prescaler on ph0 at three corners, against the true VCO phase.
   * - DR15
     - high
     - A write of N during calibration window 2 is accepted and relocks at once. The sums go on, D reads about -139 instead of -85, and a current 1.9 times too high is stored with cal_done.
     - An accepted write of N aborts the calibration and discards its sums, relocks at the new N and restarts the calibration.
     - Logic bench cases n_write_in_first_window, n_write_in_second_window and n_write_in_arithmetic.
   * - DR16
     - medium
     - Locked at N = 10, the ring saturates at 495 MHz, the 32-cycle count reads 317 against 320, and neither loss of lock (more than 4 periods) nor lock (within 1 period) changes, so the output stays 1 % low with lock set.
     - Loss of lock is also raised when the count stays more than one period from 32 N for eight successive unblanked windows, during acquisition too.
     - Logic tests slow_locked, fast_locked, slow_acquire, fast_acquire and lock_plus1 (RTL and gate level).
   * - DR17
     - medium
     - The corrector bench ran at 1 GHz only and started the integrator near its final value, so a corrector with half the range at 500 MHz, or a dead amplifier, passed both duty rows.
     - The corrector bench starts from power-up, runs until the duty has settled, and runs at 500 MHz and 1 GHz with raw duties of 45 % and 55 %.
     - Corrector bench (duty) on the ring and buffer from power-up at 500 MHz and 1 GHz, at three corners under signoff sim at commit 0fce49f: duty_pct 49.93, 49.81 and 50.18 % at tt, ss_hot and ff_cold, settled within 0.73 us (Output buffer and duty-cycle corrector). The design bench with raw duties of 45 % and 55 % (``make corrector-design`` at commit a9b67e9, final 16/4 um load) gave a worst duty error of 0.15, 0.27 and 0.17 % at tt, ss_hot and ff_cold, settled within 0.45 us, and at three crossings (ss at 1.71 V and -40 C, ff and ss with res and cap low at 1.71 V and 125 C) 0.10, 0.35 and 0.35 % (Output buffer and duty-cycle corrector).

Review of the first landing
---------------------------

The first landing was reviewed by reading its netlists, decks, bench code and waveforms, and by runs made for the review (the tests and the tt loop on a fresh clone, the ring design bench at three corners with and without its fixed stage capacitors, the pump into the filter at seven phase offsets, and the divider and prescaler at 2.0 and 2.5 GHz at ss_hot and ff_cold). The plan was then revised with these findings, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR18
     - high
     - The ring reached 1000 MHz at ss_hot only near 1.45 V, and adjacent bands overlapped by 87 to 91 %, so the range came from vctrl at up to 864 MHz/V. An extracted ring runs at 0.45 to 0.8 of its schematic, so the drawn ring would miss range_high at ss_hot.
     - The bank sets the range. On the schematic with estimated wire loads the fastest band reaches 1.3 GHz at ss_hot and the slowest 500 MHz or less at ff_cold, inside the control window.
     - Ring bench (range_low, range_high, band_overlap) at three corners on the extracted ring and bank in signoff/lethe.toml, and ring_range_high in signoff/lethe_ring.toml (Layout of the ring and its bank).
   * - DR19
     - high
     - At ss_hot the settling run pulled in from the 0.89 V preset to a 1.33 V lock voltage, slipped cycles, and its measurement refused the slipped record, so every lock row was void there.
     - Every lock point lies inside the window, the preset sits at its middle, and the settling run keeps slips during acquisition and takes its figures over the last 16 cycles.
     - Loop bench, lock_frequency and lock_phase at three corners.
   * - DR20
     - high
     - The capture's dlygate4sd3_1 stopped ngspice at ss_hot on BSIM4's check of its hvt pfet bin, and the capture held 1,046 of the loop's 1,900 devices.
     - A delay that simulates at every corner, and compact transistor flops.
     - Loop bench, lock_count and lock_correction at three corners, with the run's CPU printed.
   * - DR21
     - high
     - The loop bench page gave an asymmetric pump charge as the cause of the 38 % model error, but the pump into the real filter is symmetric within 5 %. The settling run started off the lock voltage, and the oscillator was fitted with stand-in loads.
     - The model starts from the run's own state, the oscillator is fitted with the loop's real loads, and the cause is found before anything is modelled.
     - model_agreement at three corners, and the pump bench's charge against phase offset.
   * - DR22
     - high
     - CI took 74 minutes with the loop bench and a second capture sweep, and with every bench, sample and fault it would pass the 120 minutes allowed.
     - A CPU price for every bench, no bench run twice, the capture sweep in one short transient inside sign-off, and faults aimed at short benches.
     - CI's wall time and each bench's CPU seconds, printed by .ci/run. The CI run of the calibrated loop at three corners took 2,123 s of wall time on eight cores (README, section Results). The CI run at 6ca5acb, with the redesigned ring and the corrector bench, took 3,840 s, over the 60 minutes aimed at (pending). The corrector bench runs the real ring and buffer from power-up with fine steps over the last 20 periods only, and took 294, 191 and 242 CPU s at tt, ss_hot and ff_cold under signoff sim at commit 0fce49f, within its price of 5 minutes.
   * - DR23
     - medium
     - The candidate pump fault, a removed PFD reset delay, opens a dead zone that a noiseless spur bench does not see.
     - A fault is kept only where a run shows its row failing.
     - signoff's faults check.
   * - DR24
     - high
     - A fastest band of 1.25 GHz at ss_hot gives 1.0 GHz at an extraction ratio of 0.8 and 0.56 GHz at 0.45, and no ratio had been measured for this ring.
     - A schematic target of 1.3 GHz, and the layout draws and extracts one stage with its bank first.
     - The first extraction, of the whole ring rather than one stage (ratio 0.858 in band 0 at ss_hot, Layout of the ring and its bank, section Extraction ratio), and ring_range_high on the extracted ring at three corners.
   * - DR25
     - medium
     - With +/- 15 % of tuning per band, at ss_hot a write of N = 18 after a band search at N = 20 falls below band 0's floor, and the 3 us relock fails.
     - Every band tunes at least 10 % plus half the step to its neighbour about its preset frequency.
     - Ring bench (tuning of each band about its preset frequency), and the model bench's relock at a band's edges.
   * - DR26
     - medium
     - At 1.71 V a control voltage of 1.45 V leaves 0.26 V for the up source, cascode and switch (12.9 % mismatch and 23 fC).
     - The control window is 0.35 to 1.30 V, and the band targets hold inside it.
     - Pump bench over the window at three corners, and the bandwidth rows.
   * - DR27
     - high
     - Without the first cut's fixed 20 fF stage capacitors the ring's band 1 at ff_cold fell from 2511 MHz at 0.35 V to 1829 MHz at 0.75 V, a negative gain.
     - Every band's tuning curve rises over the whole window at every corner, with its least local gain printed.
     - Ring bench, least local gain of each band at three corners and at the crossings.

Review of the third landing
---------------------------

The landings of the logic, model and corners and of the ring's layout were reviewed on the landed tree. Its netlists, decks, bench code, results and pending list were read, CI was run in full on a clean clone, and three reviewers who had no part in the design each took one kind of failure. The first ran small decks at tt on the circuits (``.noise`` on the ring's starving path, the ring with its supply alone moved, the corrector's amplifier over ten mismatch seeds, and the corrector's design bench). The second ran cases of the logic against the model that the project's own cases do not hold. The third split the calibrated bandwidth's error into its causes with the model. One more reviewer then read the revised plan by hand and added DR37 and DR38. No limit was eased. The drawn ring's configuration gained two crossings as corners and the rows ring_range_low and ring_band_overlap.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR28
     - high
     - The nb diode (1.35/0.15 um), its pfet mirror and the starvers were at minimum length with no filtering, and the starving current reaches the frequency directly. ``.noise`` at tt referred 1.1 uV/rtHz at 1 MHz to vctrl, 57 % of it from that diode, which gives about -65 dBc/Hz at 1 MHz and an estimate of 87 ps rms at tt and 111 ps at ff_cold inside a 2.5 MHz loop.
     - Every device that carries the starving current is sized for flicker, the floor branch is filtered below 100 kHz, and the V-to-I path keeps its poles above 25 MHz.
     - Noise bench at three corners (Noise bench): 78.8, 63.3 and 116.9 ps on the landed ring. On the redesigned and redrawn ring 22.9, 18.6 and 24.9 ps at tt, ss_hot and ff_cold (CI run of this landing), 83 to 87 % of the square from its bias and starving path, led by the nb diode (41 to 45 %) and the floor filter's resistor (14 to 27 %). A seeded transient agrees with the estimate for the nb diode within 0.1 dB (noise cross-check). Pending, with the jitter row.
   * - DR29
     - high
     - The ring's floor follows the constant-gm bias, whose current spans 0.64 to 1.8 of nominal over the crossings. With ss devices and res and cap low at 1.71 V and 125 C the slowest band started at 833 MHz, and at ss, 1.71 V and -40 C the fastest band reached about 1.0 to 1.15 GHz after extraction.
     - A floor that does not follow the bias resistor's spread, or a wider bank, judged at five corners on the drawn ring.
     - The drawn ring's ring bench on every band at five corners (CI run of this landing): the redesigned ring's floor follows 1/R, and ring_range_low, ring_range_high and ring_band_overlap are met at the five corners. At three crossings the bands' presets leave some N unbracketed, so the band search raises band_fail although its pick reaches N (Corners and crossings). Pending for that.
   * - DR30
     - high
     - The corrector's amplifier, a degenerated pair with a DC gain of 27.7, had an input offset of -63.6 to +53.6 mV over ten mismatch seeds (sigma 30.7 mV, about 1.7 % of duty), so two seeds would leave the duty 3.5 % and 3.0 % off.
     - An amplifier whose offset is at most 0.5 % of duty as one sigma.
     - The amplifier's offset over 30 fixed seeds at tt (``make corrector-offset`` at commit 0fce49f): one sigma 0.169 % of duty (3.0 mV), mean -0.206 %, range -0.586 to +0.176 % (Output buffer and duty-cycle corrector). The ten samples of duty_mismatch (``signoff sim signoff/lethe.toml model pump corrector -j 7`` at commit a9b67e9) gave 49.81 to 50.33 %.
   * - DR31
     - high
     - On an ideal loop with the kit's R C1 the calibration landed at -3 %, +6 % and -3 % at tt, ss_hot and ff_cold, because tz is read about one cycle late and no single exponent fits a moment truncated at sample 64. The 32-sample tail gave the baseline most of the estimate's noise.
     - A gain table generated from the sampled loop's response with the divider's one-count delay, and a baseline from samples 129 to 256.
     - Pending: the model on an ideal loop at three RC corners, the bandwidth rows, and the worst bandwidth error over N and seeds.
   * - DR32
     - high
     - In range 0 the down current in lock was 1.11 to 1.16 times the up current at N = 10, and the slopes parted by up to 10.8 % at the window's ends, because the dump node's follower could not hold the node during a pulse. The bandwidth read up to 8.4 % high at ss_hot.
     - A follower that holds the dump node within 20 mV during a pulse of the largest current, so that up and down match within 2 % over every band's lock points and within 5 % over the window.
     - Partly met. The follower has four times its tail current and 10 pF on the dump node. The pump bench (``signoff sim signoff/lethe.toml pump --corner C``, commit cd82cfe) prints at the calibrated setting and the lock voltage a slope parting (slope_parting_pct) of +1.39, +1.06 and +1.90 % at tt, ss_hot and ff_cold, and up and down currents in lock with the late charge counted (pump_matching_pct) apart by +1.83, +1.48 and +2.44 %, so ff_cold misses the 2 %. Over ten mismatch samples at tt they spread -2.1 to +5.1 % and -1.7 to +5.7 %. The design runs over the window (``python3 -m lethe.pump 40:0 63:1``) give code 40 of range 0 within 1.6, 3.1 and 1.5 % at tt, ss_hot and ff_cold, and matching in lock within 2.2, 2.7 and 2.0 %, where the landed follower in the same runs gave 5.2, 1.7 and 4.9 % and 8.1, 3.1 and 7.6 %. The dump node stays up to 43, 34 and 38 mV from the output at tt, ss_hot and ff_cold and 50 mV over the samples during the +/- 3 ns sweep, against the 20 mV aimed at, because the output itself moves by I t / C2 during a pulse. Range 1 misses: code 40 (60 uA) parts by up to 4.6 % at tt and 8.1 % at ss_hot, and code 63 by up to 6.9 % at tt, where the landed follower gave 3.4 %, and 13.3 % at ss_hot and 0.35 V (Design failures, section Bias, pump and detector). With this pump and the settled tuning curves the model bench meets both bandwidth rows at three corners (commit a9b67e9, DR6), and the pump bench gives the same figures there as at cd82cfe.
   * - DR33
     - medium
     - A calibration started from about 0.3 of the current it needs read tz at 71.7 cycles against the table's 29 and set cal_fail on a healthy part, and from about 0.4 two passes ended 16 % low.
     - Passes repeat until the change is below one code step, a tz outside the table is clamped, and only D or the result out of range sets cal_fail.
     - Pending: model cases from far below and far above the result at N = 10 and 20.
   * - DR34
     - medium
     - The spur bench ran at code 32 of range 1 with the ring disabled, while every calibrated setting lies in range 0.
     - The pump bench runs at the code and range that the current equation gives from the ring's gain measured in the same bench, with the ring running.
     - The pump bench computes the current for 2.5 MHz at N = 20 from the ring's gain and the filter's values that it measures, sets the nearest code and range (pump_code, pump_range) and runs its transfer sweep and lock run there, with the ring running in the lock run. Codes 50, 39 and 43 of range 0 at tt, ss_hot and ff_cold give -74.4, -69.3 and -72.7 dBc, and ten mismatch samples at tt (codes 43 to 52 of range 0) give -83.4 to -72.0 dBc (``signoff sim signoff/lethe.toml pump --corner C``, commit cd82cfe). The ring runs at 985 to 1094 MHz in those lock runs, off the lock voltage that the gain runs found (Design failures, section Benches). The supply is still ideal.
   * - DR35
     - medium
     - The ring's frequency moves about 440 MHz/V with its own supply at tt, and nothing regulates it: 1 mV at 5 MHz adds about 10 ps rms, and 5.7 mV of ripple at 50 MHz gives -32 dBc.
     - The noise bench prints the ring's supply sensitivity at three corners, and the datasheet states it.
     - Noise bench: 378 to 416 MHz/V, 10.1 to 11.1 ps rms per mV at 5 MHz and -48.4 to -47.6 dBc per mV at 50 MHz over the three corners. The datasheet is not written yet.
   * - DR36
     - low
     - A write of N from 13 to 14 after a band search at N = 12 ran a new band search and relocked only after 4.94 us.
     - A write stays in band while N times the reference lies within 15 % of the chosen band's frequency at the preset.
     - Pending: the model's relock case of a 10 % write from an in-band lock away from n_search.
   * - DR37
     - high
     - A floor filter below 100 kHz settles in about 9 us, so after the sequencer's 2 us bias wait the band search would count a ring whose floor stands near 80 %.
     - A switch bypasses the filter's resistor while the bias starts.
     - Design runs of the redesigned ring with the bias enabled together with it: the bypass opens 1.38, 1.87 and 1.07 us after en at tt, ss_hot and ff_cold, and the starvers' current is within 0.5 % by 1.29 us and within 0.14 % at 2 us (Design failures, section Ring oscillator). cold_start is met at three corners (CI run of this landing), but the model does not simulate the filter's start-up itself. At ss_hot the model's search picks band 3 at N = 10, as the ring bench's copy of the search does, and band 0 at N = 20, where the ring bench's picks band 1: the two bands lie near a tie at the preset (1155.8 and 836.6 MHz in the model's block runs), and the benches' circuits differ by a few percent there.
   * - DR38
     - high
     - Two errors cancelled at N = 10: the pump's mismatch and a rise of 1.28 to 1.46 times in band 7's gain between the lock points of N = 10 and 11. With the pump alone mended, N = 10 would read about 2.02, 2.30 and 1.96 MHz at tt, ss_hot and ff_cold.
     - The band's local gain changes by at most 10 % between the lock points of N and N +/- 1.
     - The ring bench prints the change for the band that the search picks at every N. On the drawn redesigned ring it is at most 3.49, 6.51 and 1.94 % at tt, ss_hot and ff_cold, but 12.43 % at ss_hot_passives_low and 15.31 % at ss_cold (CI run at 6ca5acb, with the corrector's new output driver as the ring's load; 3.97 to 14.95 % at 70f9c47). Pending for the two crossings.
