Control logic
=============

lethe_ctrl (``rtl/lethe_ctrl.sv``) runs the PLL from the 50 MHz reference. It brings up the bias and the ring, chooses a band, closes the loop and watches its lock, calibrates the pump current for a 2.5 MHz loop bandwidth, and scales that current on later changes of N. It is synthesised on sky130_fd_sc_hd by ``flow/synth.tcl`` (Yosys with read_slang) and runs in ngspice through d_cosim in the loop bench. Everything in it is clocked by ``ref_clk``, and the register port is synchronous to it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ref_clk
     - in
     - 1
     - reference clock, 50 MHz
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - addr, wdata, we
     - in
     - 3, 8, 1
     - register address, write data and a one-cycle write strobe
   * - rdata
     - out
     - 8
     - read data of the register addressed in the cycle before
   * - sample, take
     - in
     - 34, 1
     - capture word and its valid bit: fine phase [2:0], rising copy {gray, pstate} [15:3], falling copy [28:16], late Gray copy [33:29]
   * - en
     - out
     - 1
     - bias and ring enable
   * - n, band
     - out
     - 5, 3
     - divider ratio and oscillator band
   * - code, range
     - out
     - 6, 1
     - pump current, 0.75 uA x code (range 0) or 1.5 uA x code (range 1)
   * - preset
     - out
     - 1
     - holds the filter at its preset voltage
   * - count_en, count_rst, dither
     - out
     - 1, 1, 4
     - prescaler enable and reset, strobe dither code
   * - irq
     - out
     - 1
     - any of lol, cal_fail, band_fail and n_error
   * - lock
     - out
     - 1
     - the lock detector

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Access
     - Reset
   * - 0
     - CTRL
     - 0 enable, 1 cal_enable, 2 force_band, 3 force_code, 4 relock, 5 preset_hold, 7:6 preset_time
     - rw, relock reads 0
     - 0x00
   * - 1
     - NDIV
     - 4:0 N, 10 to 20
     - rw
     - 20
   * - 2
     - BAND
     - 2:0 band, the chosen one or the forced one
     - rw
     - 4
   * - 3
     - CODE
     - 5:0 code, 6 range, the applied setting or the forced one
     - rw
     - 0x60 (code 32, range 1)
   * - 4
     - STATUS
     - 0 locked, 1 lol, 2 cal_done, 3 cal_fail, 4 band_fail, 5 n_error
     - r; bits 1 to 5 are sticky and cleared by writing 1
     - 0x00
   * - 5, 6
     - CAL_D
     - signed D of the last calibration in sixths of a VCO period x reference cycles, low byte first
     - r
     - 0
   * - 7
     - CAL_TZ
     - tz of the last calibration in reference cycles with 3 fraction bits, 255 above 32 cycles
     - r
     - 0

preset_time 0, 1 and 2 give 20, 40 and 80 settling cycles to each band-search step. preset_time 3 closes the loop at once in the present band, with no bias wait, search or preset, which the loop bench uses. A BAND or CODE write is accepted only while its force bit is set or enable is 0. A CODE write while enable is 0 also becomes the stored setting at the present N (see below).

A refused write sets n_error and changes nothing else. These writes are refused: N outside 10 to 20, BAND with any of bits 7:3 set, BAND or CODE while the sequencer owns them, CODE with bit 7 set or a code below 16, and any write to addresses 5 to 7.

Sequences
---------

Setting enable raises en and waits 100 cycles for the bias. The band search then presets the filter and runs a binary search from band 4, band 0 being the fastest. Each step settles for 20 cycles (or 40 or 80) and counts the VCO over 32 reference cycles against 32 N. A count above 32 N keeps the trial bit. After three steps the search has counted both neighbours of the result, except band 0, which is counted last when every trial was too slow. The band whose count lies nearer 32 N is chosen, and band_fail is set when no pair of bands brackets the target. The search runs on the pump's least current (code 16 of range 0), because the pump goes on running during the preset and pulls the filter away from the preset voltage by its current times the preset's source resistance.

The loop then closes and acquires. It is declared locked after four successive 32-cycle windows within one period of 32 N (6 sixths). A calibration follows when cal_enable is set, and again after every band search. The calibration waits 100 cycles, takes window 1 at N and window 2 at N + s, steps back to N, computes the new current and applies it. Once the loop has locked again on that current, a second pass of the same kind runs from it.

.. list-table:: Cold start at N = 20 on the logic bench's loop (``python3 -m lethe logic``, case cold_start_n20)
   :header-rows: 1

   * - Step
     - Cycles
     - us
   * - bias wait
     - 102
     - 2.0
   * - band search, three steps
     - 180
     - 3.6
   * - acquisition and four lock windows
     - 167
     - 3.3
   * - calibration settling, each pass
     - 101
     - 2.0
   * - window 1 and window 2, each pass
     - 524
     - 10.5
   * - arithmetic, each pass
     - 74
     - 1.5
   * - relock at N and four lock windows, each pass
     - 87
     - 1.7
   * - total with two passes, against the specification's 50 us
     - 2022
     - 40.4

The plan's budget of 30 us holds one pass. The second pass adds 786 cycles (15.7 us).

Loss of lock is raised when a window is more than 4 periods (24 sixths) from 32 N twice in succession, or is not within one period for eight successive windows. Every change of N, by a write or by the calibration's step, and every closing of the loop blanks it for 500 cycles (10 us) or until lock is declared. Loss of lock sets lol and restarts from the band search with the filter preset.

A write of N within 10 % of the N of the last band search (n_search) relocks in the same band at the scaled current, and does not recalibrate. Any other write of N runs the band search and recalibrates, since another band has another oscillator gain. A write of N while a calibration runs, in either window or during the arithmetic, aborts it, drops its sums and restarts it once the loop has relocked at the new N. A calibration starts only on a lock that no change of N has reset.

Count path
----------

The capture word is decoded into a count in sixths of a VCO period. The fine state picks the copy whose edge lies farthest from the strobe (the falling copy in fine states 5 and 0), the Johnson state is the number of ones in its eight prescaler bits, and the late Gray copy replaces the copy's own Gray field when the Johnson state is 0 or 1. The decoded count is registered with the counter state that it belongs to, so the counting front end works one cycle behind the sequencer. It drops the sample taken across the release of count_rst and the one taken in the cycle after a restart of the count. Each sample adds the sixths counted since the last one, less 6 N, to the window's sum. A finished window is registered and judged in the next cycle.

count_rst is asserted for two cycles with the oscillator running before every count, because the prescaler's dynamic nodes leak while its clock is gated. The dither code is the bit-reversed cycle count since the release of count_rst, so every window sees the same codes in the same order.

Calibration
-----------

Let R(k) be the count of sample k of a window, relative to sample 0, less the ratio times k. Because each increment already has N (or N + s) taken off, the plan's constants 32896 (the sum of k to 256) and 89440 (the sum of k squared to 64) never enter. The increments enter the sums with the sign -s in window 1 and s in window 2, with s = +1 at N of 15 or less and -1 above, so that the two windows give

    -D = sum of -R(k) for k = 1 to 224, plus 7 R(k) for k = 225 to 256
    -M = sum of -k R(k) for k = 1 to 64, plus 65 R(k) for k = 225 to 256

which are D and M of the plan with the baseline of samples 225 to 256 removed (7 = 256/32 - 1, 65 = 2080/32). The -k part is A(1) + ... + A(63) - 64 A(64), A being the running sum of R, and up to sample 224 -D is itself that running sum negated. In window 2 it is offset by the total of window 1, which is taken off -M once as window 2 starts. The sums run two cycles behind the samples. A residual beyond 85 periods sets an overflow that fails the calibration.

The new setting is

    Icp_new = Icp_old x (D / D_target) x (tz_target / tz)^0.9 x N / (N + s)

computed on one 24-bit adder that multiplies and divides one bit a cycle, in this order:

#. check D against a quarter and four times D_target, the sign of M, and tz below 128 cycles;
#. tz = 64 M / D, in 64ths of a cycle (CAL_TZ keeps it in eighths);
#. the gain factor from a table at whole cycles of tz from 7 to 29, straight between them;
#. D times the applied setting, times the gain factor over 4096, times the scale factor of N over 2^21.

The setting has four fraction bits in units of 0.75 uA. A result outside codes 16 to 63 of either range (248 to 2031 units), or any failed check, sets cal_fail and keeps the old setting, and a result inside sets cal_done. The code is rounded once from the setting. Range 0 serves settings below 1016 units (code 63.5 of range 0), range 1 the rest.

Every calibration runs a second pass from the result of the first. The 64-sample moment reads tz high at low gain, because the slower response is cut off at sample 64, and low at high gain, so the first pass from the reset setting lands off the setting that a pass at the target gain gives. The second pass is measured near the target gain. CAL_D and CAL_TZ hold its figures.

Constants
~~~~~~~~~

The targets come from the linear type-II loop (``lethe.logic.targets()``) with the plan's filter: R = 10 kOhm, C1 = 31.7 pF, C2 = 3.3 pF. The loop gain K in Icp Kvco / (2 pi N (C1 + C2)) is set for a closed-loop -3 dB bandwidth of 2.5 MHz, which gives K = 3.052e13 s^-2, a natural frequency of 0.88 MHz and a damping of 0.88. The loop's residual after a step of N by one is solved exactly between reference edges for 256 samples, and D and tz are taken from it as the logic takes them. D_target matches -fref^2 / K of the continuous loop within 0.1 %. tz_target is shorter than R C1 (15.85 cycles) because the moment stops at sample 64.

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
     - Use
   * - D_target
     - -81.84 periods x cycles, -491.0 sixths
     - the target of D
   * - tz_target
     - 14.36 cycles
     - the target of tz
   * - D accepted
     - 123 to 1964 sixths
     - a quarter to four times -D_target
   * - gain table
     - 4096 (tz_target / tz)^0.9 at tz = 7 to 29 cycles, 7819 down to 2176
     - ``lethe.logic.gain_table()``
   * - scale table
     - 2^21 N / (491.0 (N + s)) for N = 10 to 20, 3883 to 4556
     - ``lethe.logic.scale_table()``

``tests/test_logic.py`` checks the tables of the RTL against these functions.

Passes on the linear loop
~~~~~~~~~~~~~~~~~~~~~~~~~

The bandwidth after calibration, from ``lethe.logic.calibrated_bandwidth()`` on the linear loop without rounding or noise, started at a share of the nominal loop's target gain. R is scaled by the factor given, with C1 and C2 as drawn.

.. list-table::
   :header-rows: 1

   * - Start gain
     - One pass, MHz
     - Two passes, MHz
     - R x 0.8, two passes
     - R x 1.25, two passes
   * - 0.4
     - 1.883
     - 2.436
     - 2.557
     - 2.563
   * - 0.5
     - 2.178
     - 2.475
     - 2.517
     - 2.596
   * - 0.7
     - 2.421
     - 2.495
     - 2.496
     - 2.619
   * - 1.0
     - 2.500
     - 2.500
     - 2.497
     - 2.631
   * - 1.5
     - 2.555
     - 2.504
     - 2.497
     - 2.639
   * - 2.0
     - 2.585
     - 2.506
     - 2.497
     - 2.642

On the logic bench's loop with half the pump current (case low_gain_second_pass) the cold start takes 41.7 us and ends at 0.94 of the current for 2.5 MHz. The RC correction leaves +5.2 % at R x 1.25 and a start at the target gain, because tz read from 64 samples does not scale with R C1 as the exponent 0.9 assumes.

Stored setting
--------------

The calibrated setting is kept with the N at which it was measured (n_cal). Every later current is computed once from that pair, Icp_cal N / n_cal, by one multiply and one divide, then rounded and clamped to codes 16 to 63, so walks of N neither drift nor wrap. The reset setting (code 32, range 1) belongs to no N and follows every write of N until a calibration or a CODE write replaces it. A CODE write while enable is 0 stores the code as the setting at the present N and drops a rescale still running from the old setting. Releasing force_code rescales the stored setting again.

Implementation
--------------

The netlist holds 3,167 cells, 401 of them flip-flops, against the plan's estimate of about 2,000 (``make rtl``, ``build/rtl/lethe_ctrl.synth.stat.txt``). The largest parts are the calibration sums with their pipeline, the arithmetic unit with its tables, the sample decode and the sequencer.

The flip-flops sit in groups behind the kit's integrated clock gates (sky130_fd_sc_hd__dlclkp_1, seven of them): the register file, the decoded sample, the counting front end, the lock monitor, the calibration sums, the arithmetic unit, and the settings, status and search registers. Each group is clocked only in the cycles in which it can change, and in every cycle of reset. In lock 103 flip-flops are clocked every cycle: 33 on ref_clk itself, the 17 of the decoded sample and the 53 of the front end. The calibration sums (78), the arithmetic unit (113) and the settings and search registers (79) are idle there.

.. list-table:: Power at tt from OpenSTA on the synthesised netlist with the gate-level testbench's activity (``tests/test_logic.py``, test_power)
   :header-rows: 1

   * - Case
     - mW
   * - after reset, stopped
     - 0.246
   * - in lock (lock_exact at N = 20)
     - 0.344
   * - cold start with two calibration passes (cold_start at N = 20)
     - 0.752
   * - the plan's budget
     - 1.0

OpenSTA on the synthesised netlist with ideal clocks, no wires and 2 ns of input and output delay gives a worst setup slack of +3.2 ns at 20 ns with sky130_fd_sc_hd__ss_100C_1v60, on the path from a finished window through the loss-of-lock decision to the arithmetic's abort. The routed figures are the flow's.

``rtl/lethe_ctrl_cosim.sv`` wraps the logic for d_cosim in two input vectors and one output vector, because the Icarus shim holds at most 32 bits a port. In bit order from the most significant, the inputs are ``ref_clk rst_n we addr[2:0] wdata[7:0] take sample[33:17]`` and ``sample[16:0]``, and the outputs are ``rdata[7:0] en lock dither[3:0] count_rst count_en preset range code[5:0] band[2:0] n[4:0]``. irq is left out.

Verification
------------

The Icarus testbench ``tests/lethe_ctrl_tb.sv`` runs the RTL and the gate-level netlist (``make test``). It drives the count either at a fixed rate with phase steps or from a behavioural charge-pump loop with eight bands. Its cases cover the reset (failing on any x or z output), refused values of N, the sample decode, lock within and beyond one period, loss of lock on a bad count and on a count one period off, window limits, cold starts with calibration at N = 10, 15, 16 and 20, and cold starts with the pump at 0.45 of its current. Every cold start takes two passes.

The logic bench (``python3 -m lethe logic``, the [[bench]] named logic) runs the RTL in Icarus under cocotb against the sampled loop model, through the model's harness. Its loop is the model's plan loop with the eight bands spaced 12 % apart, so that band 7 at the preset runs below 500 MHz. A calibrated current is judged against the current that gives 2.5 MHz in the linear loop with the band's gain at its lock voltage, within +/- 15 %. It prints failures, tests and logic_cpu_s.

.. list-table:: Logic bench cases (``python3 -m lethe logic``: 17 cases, 0 failures, 27.9 s of CPU)
   :header-rows: 1

   * - Case
     - Expected outcome
     - Result
   * - reset
     - known outputs and registers at their reset values
     - pass
   * - cold_start_n20, n16, n15
     - lock with cal_done within 50 us, no other status bit, current within 15 %, under 100 ppm
     - pass: 40.4 us each, current 0.92, 0.88 and 0.98
   * - no_code_reaches_target
     - from code 63 of range 1 with the pump at 0.3 of its current: cal_fail, no cal_done, code 63 range 1 kept, irq
     - pass, 1.35 times the largest current needed
   * - low_gain_second_pass
     - pump at half its current: two passes, lock within 50 us, current within 15 %
     - pass: 41.7 us, 0.94
   * - walk_10_20_10
     - single steps of N without calibration: current within one step of the scaled one, back at 10 on the first code
     - pass, code 55 of range 0 at both ends
   * - high_code_18_to_20
     - code 58 of range 1 stored at 18, written to 20: code 63 of range 1
     - pass
   * - calibration_step_keeps_lock
     - calibrations at 20 and 15 with their steps of N: no lol
     - pass
   * - relock_10_percent
     - write of 18 at 20: within 100 ppm 3 us later, no lol, no recalibration
     - pass, 0.001 ppm
   * - wrong_band_loses_lock
     - a forced band three steps slower than the chosen one: lol after the blanking, lock off, irq
     - pass, after 540 cycles
   * - band_change_recalibrates
     - write of 15 at 20: new band, cal_done again, current within 15 %
     - pass, band 1 to 3, 0.88
   * - n_write_in_first_window, second_window, arithmetic
     - write of 19 during the first calibration: the loop closed again at once, no result from the aborted pass, a new calibration at 19 within 15 %
     - pass: 0.97, 0.94 and 0.97
   * - saturated_one_percent_slow
     - a forced band whose top lies 1 % below 500 MHz: lol after the blanking and eight windows, never lock
     - pass, after 758 cycles at -1.09 %
   * - bad_write_fuzz
     - 64 refused writes from a fixed seed, half with band and code forced: n_error, registers and outputs unchanged
     - pass

The fault ``tests/faults/logic_step_sign.patch`` makes the sums ignore the step sign, so that every step is summed as a step up. Applied by hand to a scratch copy of this revision, it fails 11 of the 17 cases of the logic bench, among them the cold starts at 20 and 16, while the cold start at 15, which steps up, still passes.
