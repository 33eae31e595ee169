Output buffer and duty-cycle corrector
======================================

lethe_obuf buffers ph0 to the clock-tree root (a sky130_fd_sc_hd__clkbuf_16 and 0.2 pF of wire) and corrects its duty cycle. The high phase of the output is set by a skew stage whose rising edge has a fixed delay through a weak pull-up and whose falling edge is delayed by a starved pull-down. The output is averaged by an RC integrator (100 kOhm of res_high_po and 0.2 pF of MIM), and an amplifier compares the average with vdd/2 from a matched resistor divider. Its output, ctrl, drives the starving device, so a duty above 50 % raises ctrl and brings the falling edge forward. A floor current of about 12 uA in parallel with the starving device bounds the fall delay, so that the pulse never vanishes at 1 GHz.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - in
     - input
     - clock from ph0
   * - en
     - input
     - enable, which when low parks clk_out low, discharges ctrl and cuts the amplifier's and divider's currents
   * - ib_dcc
     - bias
     - 10 uA drawn by lethe_bias through the buffer's pfet diode
   * - clk_out
     - output
     - corrected clock to the clock-tree root
   * - vdd, vss
     - supply
     -

Amplifier
---------

The amplifier is a five-transistor transconductor with an undegenerated pair of nfet_01v8_lvt devices of 8/4 um and a pfet_01v8 mirror load of 16/4 um, biased at 10 uA. The pair has no degeneration, and the load is long so that its share of the offset stays small and wide so that its gate-source voltage leaves the pair in saturation at ss and -40 C. Its output drives 10 kOhm in series with 1.5 pF, with 0.1 pF from ctrl to ground for the clock ripple. The series resistor gives the loop a proportional path, so that it is damped by the zero and not by a low transconductance. The first amplifier lowered its transconductance with 400 kOhm of degeneration instead, which multiplied the load mirror's mismatch and gave an offset of 1.7 % of duty as one sigma (DR30).

The offset is measured with ctrl held at 0.7 V, near the middle of its lock levels in the corrector bench (0.66 to 0.87 V), and integ swept across vdd/2 in steps of 0.25 mV. The balance point is the voltage of integ at which no current flows into ctrl, and its distance from vdd/2 as a share of the supply is the offset in percent of duty. It includes the divider's and the divider switch's share. The run is ``make corrector-offset`` (``python3 -m lethe corrector --offset``) at tt with 30 fixed mismatch seeds (seeds 1 to 30, the kit's mismatch switch set). The figures below are from that run at commit 0fce49f, which took 27 CPU s. The mean is the systematic part, whose causes were not separated.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - offset, mean over 30 seeds
     - -0.206 % (-3.7 mV)
   * - offset, one sigma
     - 0.169 % (3.0 mV)
   * - range over the seeds
     - -0.586 to +0.176 %

Corrector bench
---------------

The sign-off bench ``corrector`` (``python3 -m lethe corrector``) runs the drawn ring's extraction with its banks, the bias and the buffer together. The ring drives the buffer, and kit inverters stand in for the divider, prescaler and capture on its phases, with the wire estimates of lethe_pll. The buffer drives the clkbuf_16 and 0.2 pF. The control voltage is held through a kit resistor onto a 2 pF MIM capacitor.

The ring runs from its enabled operating point with one stage node held low, so its floor filter starts settled. Eight short runs at the preset of 0.83 V pick the band nearest each target, and two more runs in that band give the control voltage by a quadratic through three points. The buffer starts from its power-up state (en low, so clk_out, integ and ctrl are at ground) and en rises at 1 ns. The run lasts 0.7 us at 1 GHz and 0.8 us at 500 MHz, at 50 time steps a period, and a breakpoint source gives about 220 steps a period over the last 21 periods. The duty of clk_out is taken over the last 20 whole periods from interpolated crossings of vdd/2, and the one further from 50 % is printed as duty_pct. The bench stops with an error when the duty has not stayed within 0.5 % of its final value before the fine steps begin, or when the fine steps are fewer than 180 a period.

The figures below are from ``signoff sim signoff/lethe.toml corrector --corner C --samples 0`` at commit 0fce49f, on the extracted ring and bank and the schematics of the bias and the buffer. The CPU time was taken on a machine shared with other runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - band and control voltage for 500 MHz
     - 4, 0.763 V
     - 3, 0.739 V
     - 6, 0.766 V
   * - clock over the last 20 periods
     - 498.7 MHz
     - 496.6 MHz
     - 499.3 MHz
   * - raw duty of ph0
     - 51.63 %
     - 50.68 %
     - 51.62 %
   * - duty after correction (duty_pct_500mhz)
     - 49.93 %
     - 49.84 %
     - 50.18 %
   * - settled within 0.5 %
     - 0.32 us
     - 0.37 us
     - 0.73 us
   * - band and control voltage for 1 GHz
     - 1, 0.834 V
     - 1, 1.045 V
     - 2, 0.856 V
   * - clock over the last 20 periods
     - 999.6 MHz
     - 998.0 MHz
     - 1001.5 MHz
   * - raw duty of ph0
     - 52.97 %
     - 51.25 %
     - 52.47 %
   * - duty after correction (duty_pct_1000mhz)
     - 50.02 %
     - 49.81 %
     - 50.00 %
   * - settled within 0.5 %
     - 0.39 us
     - 0.39 us
     - 0.37 us
   * - duty_pct, the one further from 50 %
     - 49.93 %
     - 49.81 %
     - 50.18 %
   * - fine steps a period, 500 MHz and 1 GHz
     - 224, 221
     - 221, 223
     - 228, 221
   * - corrector_cpu_s
     - 294
     - 191
     - 242

At ff_cold the 500 MHz case settled at 0.73 us, 30 ns before its fine steps begin, so a slower sample would stop the bench with an error rather than give a figure.

The duty_mismatch row runs ten fixed-seed samples at tt, each a whole run of the bench with the kit's mismatch set. ``signoff sim signoff/lethe.toml model pump corrector -j 7`` at commit a9b67e9, with the final 16/4 um load, gave the three corners above again exactly (49.93, 49.81 and 50.18 %) and duty_pct of 49.81 to 50.33 % over the ten samples, the worst in sample 10, at 225 to 259 CPU s a sample on a machine running seven benches at once.

Design bench
------------

The design bench (benches/obuf_tb.sp, ``make corrector-design CORNER=C``) drives the buffer alone from a pulse source through a kit inverter with raw duties of 45 % and 55 % at 500 MHz and 1 GHz, with its own 10 uA bias. It runs from power-up at 200 steps a period, 0.8 us at 1 GHz and 1 us at 500 MHz. settle_us is the end of the last 20-period window whose duty differs from the final one by more than 0.5 %.

The columns are from ``make corrector-design CORNER=C`` at commit a9b67e9, with the final 16/4 um load, at 397, 342 and 395 CPU s a corner. The power is that of the buffer's supply at 1 GHz, the worse of the two raw duties.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_hot
     - ff_cold
   * - 1 GHz, raw 45 %
     - 49.92 %, 0.39 us
     - 49.73 %, 0.42 us
     - 50.03 %, 0.35 us
   * - 1 GHz, raw 55 %
     - 49.94 %, 0.41 us
     - 49.77 %, 0.44 us
     - 50.06 %, 0.36 us
   * - 500 MHz, raw 45 %
     - 49.85 %, 0.31 us
     - 49.75 %, 0.36 us
     - 49.91 %, 0.29 us
   * - 500 MHz, raw 55 %
     - 49.92 %, 0.42 us
     - 49.82 %, 0.42 us
     - 50.17 %, 0.16 us
   * - worst duty error
     - 0.15 %
     - 0.27 %
     - 0.17 %
   * - buffer power at 1 GHz
     - 1.29 mW
     - 1.18 mW
     - 1.41 mW

Each cell gives the duty after correction and the time by which it settled within 0.5 %.

At the crossings the same bench was run with the final 16/4 um load at commit 3d0db4e, with model headers built by the Makefile's model rule (``make build/models/C.spice PROC=... RC=... RCFILE=... VDD=1.71 TEMP=...`` and then ``make corrector-design CORNER=C``). Every case settled within 0.45 us, and the worst duty errors were 0.10 % at ss devices with res and cap high, 1.71 V and -40 C, 0.35 % at ff devices with res and cap low, 1.71 V and 125 C, and 0.35 % at ss devices with res and cap low, 1.71 V and 125 C. With the earlier 4/4 um load the first of these crossings had failed, with duties of 55.1 to 58.1 % (commit 6db4df5, Design failures, section Output buffer and duty-cycle corrector).
