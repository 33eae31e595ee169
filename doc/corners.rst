Corners and crossings
=====================

The sign-off corners are tt (1.8 V, 25 C), ss_hot (ss devices, res and cap high, 1.71 V, 125 C) and ff_cold (ff devices, res and cap low, 1.89 V, -40 C). Each block's shortest bench was also run once, outside CI, at the crossings that the specification's ranges allow. The model headers of the crossings were made with the Makefile's model rule, and the figures below are from those runs on the schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Res and cap
     - Supply
     - Temperature
   * - slow and cold
     - ss
     - as the devices
     - 1.71 V
     - -40 C
   * - fast and hot at low supply
     - ff
     - as the devices
     - 1.71 V
     - 125 C
   * - passives slow against fast devices
     - ff
     - high
     - 1.89 V
     - -40 C
   * - passives fast against slow devices
     - ss
     - low
     - 1.71 V
     - 125 C

Bias, pump and detector
-----------------------

From the bias, pump and detector design benches (benches/bias_tb.sp, benches/cp_tb.sp and benches/pfd_tb.sp).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.71 V, -40 C
     - ff, 1.71 V, 125 C
     - ff, res and cap high
     - ss, res and cap low
   * - bias start-up from a supply ramp
     - 0.92 us
     - 0.81 us
     - 0.82 us
     - 0.86 us
   * - bias current (10 uA nominal)
     - 8.3 uA
     - 11.9 uA
     - 6.4 uA
     - 18.0 uA
   * - worst pump mismatch over the codes
     - 1.85 %
     - 0.93 %
     - 1.59 %
     - 3.8 % (code 63, range 1, 170 uA)
   * - static charge a cycle, output held
     - -1.3 to +0.5 fC
     - -0.3 to +1.6 fC
     - within 0.4 fC
     - 0.7 to 4.8 fC

The first bias start-up settled at 0.19 uA at ss, 1.71 V and -40 C with the start-up branch still on. Its pull-down now goes to ground (Design failures, section Bias, pump and detector). The bias current spreads from 0.64 to 1.8 times its nominal value over the passive crossings, against 0.83 to 1.2 times at the corners. This spread reached the landed ring's floor current, and the redesigned ring's floor follows 1/R of its own resistor instead.

Ring and output buffer
----------------------

The ring figures are for the redesigned ring (Design failures, section Ring oscillator, entry "Redesign for flicker and range, second attempt"), simulated as its schematic with the stage wiring estimate in lethe_vco. Two of the crossings are corners of the drawn ring's own sign-off, ss_cold and ss_hot_passives_low, with the same devices, passives, supply and temperature as in the table above. Their figures are taken from that entry, whose runs were ``signoff sim signoff/lethe_ring.toml ring --corner C --schematic`` at commit c51aef9. The other two crossings were run at commit 48924a4, outside CI. Each was ``python3 -m lethe ring`` with SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set as signoff sets them for a command bench, and with signoff's .spiceinit (ngbehavior=hsa) in the run folder (Design failures, section Benches). The header came from the Makefile's model rule with PROC=ff, RC and RCFILE low or high, and VDD and TEMP of the crossing, and the netlist joined the xschem netlists of lethe_bias, lethe_ring, lethe_bank, lethe_lpf, lethe_div and lethe_obuf. Commit 047949f, which lies between the two commits, only lengthens the floor filter's bypass delay, which no ring bench run reaches. A design run of band 0 at ss_cold with the older delay gave the same frequencies to 0.1 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.71 V, -40 C (ss_cold)
     - ff, 1.71 V, 125 C
     - ff, res and cap high
     - ss, res and cap low (ss_hot_passives_low)
   * - ring range over the window (fmin to fmax)
     - 165.9 to 1088.3 MHz
     - 444.7 to 2360.2 MHz
     - 182.1 to 1815.6 MHz
     - 384.3 to 1741.8 MHz
   * - least overlap of adjacent bands
     - 50.3 %
     - 20.5 %
     - 23.0 %
     - 31.2 %
   * - band search: unreached N, failed N
     - 0, 4 (N = 17 to 20)
     - 0, 3 (N = 10 to 12)
     - 0, 0
     - 0, 1 (N = 10)
   * - largest gain change (gain_change_max_pct)
     - 12.29 %
     - 8.63 %
     - 2.42 %
     - 13.36 %
   * - normalised gain at the preset, over the bands
     - 0.69 to 0.72 /V
     - 0.24 to 0.57 /V
     - 0.57 to 0.89 /V
     - 0.31 to 0.49 /V

The range rows (fmin at most 500 MHz, fmax at least 1 GHz, overlap at least 10 %) are met at all four crossings, so the landed ring's two misses of range_low are gone. The band search still misses at three crossings. At ff, 1.71 V and 125 C band 7 runs at 619.9 MHz at the preset, so no two bands bracket N = 10, 11 and 12 and the search would raise band_fail there. At ss_cold band 0's preset of 824 MHz leaves N = 17 to 20 unbracketed, and at ss_hot_passives_low band 7's preset of 500.2 MHz leaves N = 10. At ss_cold and ss_hot_passives_low the band's local gain changes by more than the 10 % that the fix of DR38 allows. At ff, 1.71 V and 125 C it changes by up to 8.63 % (band 7 from N = 13 to 14). The normalised gain leaves the plan's 0.45 to 0.7 per volt both ways. Band 0 falls to 0.24 per volt at ff, 1.71 V and 125 C, and bands 1 to 7 reach 0.82 to 0.89 per volt at ff with res and cap high.

The output buffer's duty comes from its own design bench (benches/obuf_tb.sp, with its own 10 uA bias), which holds no part of the ring, so it was not rerun for the redesign. These figures are for the first amplifier, with its degenerated pair, and the driver's pfet at twice the nfet's width. With the amplifier and driver of DR30 and the widened load, the design bench at commit 3d0db4e gives a worst duty error of 0.10 % at ss with res and cap high, 1.71 V and -40 C, 0.35 % at ff with res and cap low, 1.71 V and 125 C, and 0.35 % at ss with res and cap low, 1.71 V and 125 C, each settled within 0.45 us (Output buffer and duty-cycle corrector). The fourth crossing, ff with res and cap high, was not run with it.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.71 V, -40 C
     - ff, 1.71 V, 125 C
     - ff, res and cap high
     - ss, res and cap low
   * - duty after correction
     - 50.45 to 51.00 %
     - 49.60 to 50.07 %
     - 50.27 to 50.89 %
     - 49.68 to 50.21 %

Capture, prescaler and divider
------------------------------

The capture figures are from the capture sign-off bench (``python3 -m lethe capture``) with each crossing's model header. The capture, prescaler and divider hold no kit resistor or capacitor, so the res and cap crossings see the devices of ss_hot and ff_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.71 V, -40 C
     - ff, 1.71 V, 125 C
   * - capture misses and wrap errors
     - 0 and 0
     - 0 and 0
   * - fine states
     - 130 to 200 ps
     - 135 to 195 ps

The band search and acquisition can drive vctrl up to the supply, and a count path that drops edges there reads the ring as slow and drives it faster still. The redesigned ring's fastest frequency was therefore taken in band 0 with vctrl at the supply, at all seven conditions. These are design runs of the ring bench's sweep deck with its control points moved to 1.30 V, 1.50 V and the supply, at commit 48924a4, with the model headers, netlist and ngspice settings of the ring runs above (the three corners' headers from the Makefile's models rule). Their points at 1.30 V repeat the ring bench's fmax to within 0.2 MHz at every condition. The curve still rises from 1.50 V to the supply at every condition.

The highest passing frequencies are those found for the landed ring (commit ea02fb6, and c4a15f3 for ss, 1.71 V, -40 C), from the prescaler's and divider's design benches (benches/prescaler_tb.sp and benches/div_tb.sp) with the condition's model header and the clock period set in the deck. Neither block has changed since. A pass means no Johnson, Gray or gated-clock error in the prescaler bench and every period exact at N = 10, 13, 16, 19 and 20 from ten start states in the divider bench. The redesigned ring's fastest band stays below the highest pass at every condition, so neither bench was rerun. The margin is the highest passing frequency over the ring's fastest, and where no failure was run it is a lower bound.

.. list-table::
   :header-rows: 1

   * - Condition
     - Ring, band 0 at the supply
     - Highest pass
     - First failure
     - Margin
   * - tt, 1.8 V, 25 C
     - 2019.7 MHz
     - 3.00 GHz
     - not run
     - 48.5 %
   * - ss_hot
     - 1674.0 MHz
     - 2.63 GHz
     - 2.80 GHz
     - 57.1 %
   * - ff_cold
     - 2659.1 MHz
     - 3.21 GHz
     - not run
     - 20.7 %
   * - ss, 1.71 V, -40 C
     - 1254.9 MHz
     - 2.22 GHz
     - 2.50 GHz
     - 76.9 %
   * - ff, 1.71 V, 125 C
     - 2493.5 MHz
     - 3.21 GHz
     - not run
     - 28.7 %
   * - ff, res and cap high
     - 2218.6 MHz
     - 3.21 GHz (ff_cold devices)
     - not run
     - 44.7 %
   * - ss, res and cap low
     - 1850.4 MHz
     - 2.63 GHz (ss_hot devices)
     - 2.80 GHz
     - 42.1 %

The count path counts exactly above the fastest band at every corner and crossing. The failures at ss, 1.71 V and -40 C (at 2.5 GHz the prescaler lost one count and the divider gave no output) and at ss_hot (both fail at 2.80 GHz) lie above anything the ring can reach and were not traced further. The least margin is now 20.7 % at ff_cold, where band 0 reaches 2659.1 MHz at 1.89 V (2399 MHz for the landed ring). The next is 28.7 % at ff, 1.71 V and 125 C, which held the landed ring's least margin of 26 %.
