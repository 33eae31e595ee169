Design failures
===============

Each entry is a design that did not work when first simulated, with its cause and the fix now in the design. Figures are from the block's own bench at tt unless a corner is named.

Ring oscillator
---------------

Charge dump from large starvers
   The first stages used 0.5 um starvers of 90 um (pfet) and 30 um (nfet) at the rails. Their drain capacitance at the inner nodes was comparable to the stage node and was dumped into it at every switch turn-on, so the edges were not set by the starving current. At ff_cold the frequency fell from 1371 MHz at 0.35 V to 1274 MHz at 0.625 V, a negative gain. Shorter and denser starvers (0.3 um, 2.7 and 0.9 um fingers) with wider switches made every tuning curve monotonic at the three corners.

Starvers next to the stage node
   Moving the starvers next to the node loaded it with about 200 fF of gate-channel capacitance in triode, and the ring fell to about 160 MHz. The change was reverted.

Keepers on the bank plates
   Long pfet keepers (0.42/8 um) on the switched-off MIM plates tied those plates to AC ground through about 30 fF, and the fastest band slowed by almost half. They were removed and the plates of an off bank float.

V-to-I headroom
   A pfet_01v8 diode needs 1.34 V at 60 uA, which pushed the V-to-I device into triode and flattened the top of the tuning curve, and an nfet_01v8 V-to-I device gives no current below about 0.65 V. An lvt V-to-I device with an lvt diode and mirror covers the control window from 0.35 to 1.45 V.

Charge dump hidden by the fixed stage capacitors
   The first cut carried a fixed 20 fF capacitor on every stage node. Without them, band 1 at ff_cold fell from 2552 MHz at 0.35 V to 1840 MHz at 0.75 V, and the stage nodes no longer reached the rails (0.49 to 1.24 V at 0.35 V, 0.14 to 1.61 V at 0.75 V). The starvers' drain nodes, with 43 um of pfet, 14 um of nfet and the series enable device, were about as large as the stage node. They stayed near the rails between edges and dumped their charge into the node at every switch turn-on, so at low current the ring ran as a small-swing oscillator at the switches' own speed, and more current only lengthened the swing. Two runs of band 0 at ff_cold confirmed it: with the capacitors in place, another 40 fF on each drain node turned a curve rising from 817 to 1646 MHz into one falling from 2605 to 2131 MHz, and without the capacitors, starvers of half the width gave a curve rising from 1102 to 2105 MHz. These figures are from design runs of the first cut with an ideal 10 uA bias and kit-inverter loads. The ring now has switches of 24 and 12 um, whose gates make up most of the next stage node, minimum-length starvers, and no series enable device, because the enable pulls the starvers' bias lines to the rails instead. Every band rises over the whole window at the three corners, with a least local gain of 297, 247 and 346 MHz/V at tt, ss_hot and ff_cold (ring bench, ``signoff sim signoff/lethe.toml ring`` at each corner).

Range set by the control voltage
   With its fixed capacitors and a bank unit of 4.5 fF, the first cut's bands overlapped by 87 to 91 %, and the range came from the control voltage at up to 864 MHz/V. The fixed capacitors are gone and the bank unit is 2.5 um square (about 13 fF), so band 7 runs at 0.45 to 0.50 of band 0 at the preset, and the bank sets the range (same runs).

Slow corner held by the switches
   With 8 and 4 um switches and 0.3 um starvers, band 0 at ss_hot tuned only -14/+12 % about its preset frequency against -20/+25 % at ff_cold (design runs with an ideal bias). At the top of the window the switches, not the starvers, limited the current, and 0.3 um starvers need more headroom than ss_hot leaves. At 0.3 um the mirror also copies its current more exactly at ff_cold (19 to 20 times the diode current for a ratio of 20, against 15 to 16 times at 0.15 um), so band 0 ran 48 % faster at ff_cold than at ss_hot, and no bank ratio served both ends. The switches are now 24 and 12 um, and the starvers and their diodes are at minimum length. Band 0 tunes -20/+20 % at ss_hot, and ff_cold runs 1 % faster than ss_hot in band 0 and 12 % faster in band 7 at the preset (ring bench).

Floor referred to the supply
   The V-to-I resistor (res_high_po, 277 to 370 ohm/sq over the corners) sets the tuning slope, while the 40 uA floor from the constant-gm bias follows the mobility, so against the floor the slope is 1.4 to 1.6 times larger at ff_cold than at ss_hot. A floor taken from the supply through the same resistor type gave the same relative tuning at every corner, but it moved the frequency at tt by 6.4 % for 50 mV of supply against 1.9 % with the constant-gm floor, and made band 7 41 % faster at ff_cold than at ss_hot (design runs). The floor stays on ib_ring. The normalised gain at the preset is 0.45 to 0.52 per volt at ss_hot, 0.66 to 0.72 at tt and 0.88 to 0.92 at ff_cold (ring bench), so ff_cold lies above the plan's 0.7 and leaves the rest to the calibration. A 32 um V-to-I device turns on lower in the window than the first cut's 8 um one, which gives band 0 at ss_hot the down-tuning it needs.

Phase buffers matched at one corner
   A larger ph0 buffer with minimal ph1 and ph2 buffers put the six fine states within 163 to 171 ps at 1 GHz at tt, but at ss_hot they spread from 113 to 219 ps, because the small buffers' 0.42 um nfets slow down far more than their pfets there. The three buffers are now identical, and ph1 and ph2 each carry a 4.2 um MIM (about 35 fF) that matches ph0's load. The states lie within 159 to 176 ps at tt, 156 to 178 ps at ss_hot and 146 to 187 ps at ff_cold (ring bench).

Range at the crossings
   The ring bench was run once, outside CI, at four crossings of the corners. The band edges follow the 40 uA floor from the constant-gm bias, whose current depends on the mobility and on the square of the resistor. It runs from 25 uA (ff devices, -40 C, 1.89 V, res and cap high) to 72 uA (ss devices, 125 C, 1.71 V, res and cap low), against 39 to 43 uA at the three corners. With ss devices and res and cap low, band 7 starts at 833 MHz and band 0 tunes 2.1 % short of its need. With ff devices at 1.71 V and 125 C, band 7 starts at 642 MHz. Both miss range_low. With ss devices at 1.71 V and -40 C, the bias's operating point lands on a second state of 0.19 uA, the floor falls to 0.7 uA, and the ring runs far below its bands. Held in its 8.3 uA state by a nodeset, the bias lets the ring cover 286 to 1261 MHz there. With ff devices and res and cap high, the ring covers 243 to 1462 MHz. These misses are not mended. The floor needs a reference that does not scale with the square of the resistor, or the bank a wider ratio, and the second operating point belongs to the bias.

Jitter set by the starving path and the bias
   The noise bench estimates 78.8, 63.3 and 116.9 ps rms at tt, ss_hot and ff_cold against the specification's 12 ps (``signoff sim signoff/lethe.toml noise`` at each corner, commit 27ef99f, Noise bench). The ring's stages give 6.5 to 11.7 ps of it. The rest is flicker noise that moves the stage currents slowly: the minimum-length diode on nb (1.35/0.15 um) carries 33 to 49 % of the square of the jitter, the equally small nfet that mirrors nb into the pull-up bias 14 to 27 %, and the constant-gm bias, whose output the floor mirror multiplies by four into nb, 21 to 48 %. At 1 MHz the path refers 0.73 to 0.84 uV/rtHz to vctrl. This is the design review's DR28, and the miss is not mended in this landing. The fix sizes every device that carries the starving current for flicker and filters the floor branch, and the bias cell's share shows that its noise must be filtered or its devices enlarged as well.

Redesign for flicker and range, first attempt (not landed)
   A redesign of the ring for DR28, DR29, DR37 and DR38 was simulated on its schematic with an estimate of the drawn wiring (24 fF on each stage node and 1.75 fF between each pair), at the five corners of the drawn ring's configuration and at the two other crossings (``signoff sim signoff/lethe_ring.toml ring --corner C --schematic`` on commit d0e91e2 of the branch ring). Its nb diode is 21 um² (3.5/3 um, two fingers), the pull-up starvers are units of their 5/1 um lvt diode, the nfet starvers are 0.5 um long, and the floor is one gate-source voltage over a res_high_po resistor (so it follows 1/R, not 1/R²), filtered near 84 kHz by 0.28 MOhm and a 6.8 pF MOS capacitor whose resistor a transmission gate shorts until a delayed copy of en arrives. The starving path then refers 0.084 uV/rtHz at 1 MHz to vctrl at tt and 0.080 at ff_cold, against 0.93 and 0.90 before (design runs of a deck that sums the starvers' currents with each stage held at mid-edge), about -89 dBc/Hz at 1 MHz. The ring covers 194 to 1042 MHz at ss_hot, 228 to 1331 MHz at ss, 1.71 V and -40 C, and 278 to 1123 MHz at ss with res and cap low, rises over the whole window at every corner, and settles within 0.5 % by 0.50 to 1.07 us after en with the bias. It was not landed, because it misses other parts of the plan: the bands' presets do not bracket N = 18 to 20 at ss_hot or N = 10 and 11 at ff_cold, so the band search would raise band_fail there (the bank's preset ratio from band 0 to band 7 is about 3.0 and needs about 4.2); the local gain changes by up to 15.9 % (ss_hot), 19.2 % (ss, -40 C) and 23.5 % (ss, res and cap low) between the lock points of N and N + 1 against DR38's 10 %, where the edges approach the switches' own speed; band 0 tunes 6.5 % short of its need at ss and -40 C; the normalised gain reaches 0.90 per volt at ff_cold; and the supply moves the frequency by 462 MHz/V at tt. Long res_xhigh_po_0p35 resistors (90 um in one piece) gave false operating points under signoff's ngspice settings, with en at -1.27 V, so the attempt uses res_high_po. A drawn version of an earlier revision of this schematic (branch layout, commit 1cf03a7) passed DRC and LVS, and its stage nodes carry 28.2 to 28.7 fF of wiring. Its extraction ran at 0.964 to 0.984 of the schematic with the estimate, which left range_high 1.8 % above 1000 MHz at ss_hot.

Redesign for flicker and range, second attempt
   The second attempt keeps the first attempt's structure: a floor of one gate-source voltage over a res_high_po resistor, filtered near 84 kHz with a bypass from a delayed copy of en, a degenerated lvt V-to-I device, long mirrors and diodes, 1 um lvt pull-up starvers and 0.5 um nfet starvers. Its own first sizes came from the first attempt, and the failures below were met on them. Figures of the ring bench are from ``signoff sim signoff/lethe_ring.toml ring --corner C --schematic`` at commit c51aef9 of the branch ring, with the wiring estimate of 24 fF on each stage node and 1.75 fF between each pair in lethe_vco. Commit 047949f only lengthens the bypass delay, which no ring bench run reaches, because each holds en high from its operating point or runs for 40 ns after en.

   The first attempt's bands spanned only about 3.0 from band 0 to band 7 at the preset. Its pfet switches were lvt devices of 24 um at the lvt pfet's minimum length of 0.35 um, whose gates put an estimated 70 fF on every stage node, and this fixed capacitance was large against the bank. The switches are now pfet_01v8 of 24 um at 0.15 um. With the old 2.5 um bank unit the ratio fell to 2.37 at tt (design run of the ring bench), so the unit was enlarged.

   At the first sizes the frequency flattened in the top half of the window in every band, so the gain changed quickly near the lock points, and the bands tuned up by only 13 to 20 % at ss_hot. At ss_hot band 6 rose by about 59, 61, 46 and 33 MHz over the four steps of the control voltage. Operating points showed the cause. The nb diode (3.5/3 um, two fingers) ran nb from 1.04 to 1.37 V over the window at 1.71 V, so the floor mirror into nb left saturation, and the starvers ran at a large overdrive at the top of the window. The nb diode is now 10/2 um with twelve 2.75/0.5 um nfet starvers a stage, and the floor and V-to-I resistors are 55 and 15.1 um long. nb then spans 0.82 to 0.94 V at ss_hot. The floor is 43.6 uA at ss_hot and 51.6 uA at tt, and the V-to-I current at the preset is 19.8 and 20.8 uA (operating points of the ring with the bias).

   With these larger starvers and diodes the nb and pb lines carry an estimated 1.1 pF and 2.3 pF of gate. A full-strength nb sink (2/0.15 um) took nb to ground while disabled, and the ring bench's start-up check at ss_hot stopped because the period had not settled within its record. A 0.42/0.5 um sink gave 21.8 ns there, with the first edge 12.6 ns after en. The nb sink is now 0.42/1 um, so nb does not fall to ground while disabled, and the pb pull-up alone stops the ring. The pb copy and diode are 1.5 times larger at the same starver current, so pb settles sooner. The ring then settles within 1 % by 13.14, 14.08 and 12.47 ns after en at tt, ss_hot and ff_cold, and by 14.09 and 11.79 ns at ss_hot_passives_low and ss_cold, with the bias running.

   With a 3.2 um bank unit the bands' presets did not bracket N = 10 and 11 at ff_cold, because band 7 ran 1.69 times faster at the preset there than at ss_hot. The floor follows 1/R, and the MIM's corner moves the frequency the same way as the resistor's. The unit is 3.6 um (about 28 fF). Band 0 over band 7 at the preset is then 3.92 at tt, 4.47 at ss_hot, 3.68 at ff_cold, 3.11 at ss_hot_passives_low and 3.73 at ss_cold.

   The floor filter's bypass first opened 0.35 us after en at tt, before the bias had settled, and the starvers' current then reached 0.5 % of its final value only 3.42 us after en. The delay's resistor is now 800 um and its capacitor twice as large. The bypass opens 1.38, 1.87 and 1.07 us after en at tt, ss_hot and ff_cold. The starvers' current is within 0.5 % of its final value 1.07, 1.29 and 0.57 us after en, and within 0.14 % at 2 us. These are design runs at commit 047949f with the bias and the ring enabled together and the starvers' drains held at half the supply.

   The ring bench gives these figures:

   ======================  ========  ========  ========  ===================  ========
   Figure                  tt        ss_hot    ff_cold   ss_hot_passives_low  ss_cold
   ======================  ========  ========  ========  ===================  ========
   fmin (MHz)              261.5     212.0     344.6     384.3                165.9
   fmax (MHz)              1757.7    1533.4    2226.8    1741.8               1088.3
   least overlap (%)       40.5      20.4      45.2      31.2                 50.3
   N not bracketed         none      none      none      10                   17 to 20
   gain change max (%)     3.46      7.30      2.90      13.36                12.29
   tuning margin (%)       -5.3      -10.4     -4.0      -7.5                 -4.5
   gain at preset (1/V)    0.50      0.39      0.52      0.31                 0.69
                           to 0.69   to 0.63   to 0.77   to 0.49              to 0.72
   power at 1 GHz (mW)     2.529     2.400     3.029     2.554                2.241
   fine states (ps)        131       140       137       154                  113
                           to 204    to 196    to 196    to 179               to 224
   ======================  ========  ========  ========  ===================  ========

   The range rows are met on the schematic at all five corners, and so are bracketing and DR38 at the specification's three corners. At tt the ring core takes 1.663 mW and the phase buffers 0.866 mW at 1 GHz. The starving path refers 0.195 uV/rtHz at 1 MHz to vctrl at tt and 0.199 at ff_cold, and 1.05, 0.58 and 0.12 uV/rtHz at 10 kHz, 100 kHz and 10 MHz at tt. These are design runs of a deck that sums the six starvers' currents, each normalised to its own value, with each drain held at half the supply, at commit c51aef9. At a gain of about 620 MHz/V this is about -81 dBc/Hz at 1 MHz.

   This attempt still misses several figures:

   - The starving path's noise is 2.3 times the first attempt's 0.084 uV/rtHz in a deck of the same kind, so it is about 4 dB short of the -85 dBc/Hz that the design review puts at 7.6 ps. The devices' shares were not split out, and the noise bench was not run on this schematic.
   - At ss_cold band 0 reaches only 1088 MHz, and its preset of 824 MHz leaves N = 17 to 20 unbracketed. At ss_hot_passives_low band 7's preset of 500.2 MHz leaves N = 10 unbracketed. The gain changes by up to 13.4 % (band 3 near N = 19) and 12.3 % there.
   - The tuning margin is -4.0 to -10.4 %. The shortest are band 0 down and band 1 up at every corner. With a binary bank of ratio R the step from band 0 to band 1 is about 1 + (R - 1) / 7, so these two bands need 21.5 to 29.0 %, the most of any band. At ss_hot_passives_low, where the gain is lowest, bands 2 to 4 also tune up short.
   - The normalised gain reaches 0.77 per volt at ff_cold, against the plan's 0.45 to 0.7.
   - The pull-down edge is about 1.5 times slower than the pull-up edge, so the six fine states at 1 GHz span 131 to 204 ps at tt, against 159 to 176 ps for the landed ring. A design run at tt with 14 nfet starvers a stage and a pb diode of seven fingers gave 149 to 184 ps, but band 7 then ran at 388 MHz at the preset, so it would lose the bracketing of N = 10 at ff_cold unless the bank unit grew as well. It was not run at other corners and is not taken.
   - Band 1's preset frequency at tt moves from 1032.3 to 1097.3 MHz as the supply goes from 1.75 to 1.85 V, about 650 MHz/V. These are design runs of the ring bench on band 1 with the ring, the bias and the loads all on the changed supply, so they are not the noise bench's figure, which was not run. The landed ring gave 378 to 416 MHz/V in the noise bench.

Redesign for flicker and range, third attempt
   The third attempt keeps the second attempt's structure and changes only sizes in the bias path, for the jitter row of DR28. Every noise figure below is from ``signoff sim signoff/lethe.toml noise --corner tt --schematic`` at the commit given on the branch ring3, which is not landed, and every range figure from ``signoff sim signoff/lethe_ring.toml ring --corner C --schematic``. Each run had the wiring estimate of 24 fF on each stage node and 1.75 fF between each pair added to lethe_vco, which is not committed. On the second attempt's schematic (commit 1284e91) the noise bench gives 23.15 ps, with 86.1 % of the square from the ring's bias path and 10.3 % from the stages. The nb diode takes 44.4 %, the floor filter's resistor 23.1 %, the floor mirror 6.6 %, the V-to-I pair 4.5 and 4.4 %, and each stage's nfet starvers 2.5 %.

   A larger nb diode did not remove its share. At 30/6 um (nine times the area at the same W/L), with the floor diode and mirror at 4 um, a 600 um filter resistor, four capacitor fingers (about 21 kHz) and the V-to-I pair at 10/1.5 um, the diode still took 39.0 % of a smaller square. At 40/8 um with a 1200 um resistor it took 37.0 %. Its noise is mostly white, so the fix is more current through nb rather than more area. The diode is now 115/6 um and carries five times its former current, the floor mirror has 20 fingers and the V-to-I output 40 fingers of 10/1 um against 8 in its input diode. The filter resistor's share fell to 2.0 % with the slower filter and did not return.

   Lengthening the V-to-I pair to 1.5 um did not lower its share either, because the lock point moved up with the slower ring and the pair carried more current. The pair is back at 1 um, which also halves the gate area on pv against the 1.5 um version.

   The first trial slowed the ring by about 8 % at tt (band 0 at 1619.1 MHz against 1757.7 MHz), and the lock point rose from 0.812 to 0.956 V. The five-times trial, with a 137/6 um diode, locked at 0.814 V at tt but band 0 did not reach 1 GHz within the window at ss_cold, so the ring bench stopped there. The diode was narrowed to 115/6 um to raise the starvers' share of the nb current.

   ======  =======  ===========================================  ========  =======  =======  =========
   Trial   Commit   Change                                       Jitter    Stages   Bias     Lock
                                                                 (ps)      (%)      (%)      (V)
   ======  =======  ===========================================  ========  =======  =======  =========
   0       1284e91  second attempt                               23.15     10.3     86.1     0.8124
   1       0e8a72d  diode 30/6, floor at 4 um, slower filter,    16.49     20.4     74.5     0.9562
                    V-to-I at 1.5 um
   2       c52e9eb  diode 40/8, resistor 1200 um                 16.11     21.4     73.3     0.9742
   3       e976a16  from trial 1, twice the nb current           14.06     28.2     64.8     0.8283
   4       ce1e405  three times the nb current                   12.93     33.4     58.3     0.8205
   5       45b8480  five times, V-to-I back at 1 um              11.98     39.0     51.2     0.8137
   6       f013925  diode 115/6                                  10.10     32.2     55.0     0.9286
   ======  =======  ===========================================  ========  =======  =======  =========

   Trials 0 to 5 locked in band 1. In trial 5 the largest devices are the V-to-I input diode (19.0 %), the nb diode (16.4 %), each stage's nfet starvers (9.6 to 10.0 %), the V-to-I degeneration resistor (4.4 %), the V-to-I output (3.8 %) and the floor mirror (3.6 %). Trial 6 locked in band 2 at a gain of 598 MHz/V, and its largest devices are the V-to-I input diode (22.8 %), the nb diode (15.1 %), each stage's nfet starvers (6.9 to 7.0 %), the V-to-I output (4.6 %) and the V-to-I degeneration resistor (4.3 %). The pump takes 11.2 % of the square there. The ring's free-running phase noise at 1 MHz is -88.6 dBc/Hz in trial 6 against -80.6 dBc/Hz in trial 0. The schematic's notes were updated at commit 48eb00e, which changes no device.

   Trial 6 differs from the second attempt's schematic in six devices: the floor diode M5 is 10/4 um (10/2 um before), the filter resistor R2 600 um (300 um), the filter capacitor M6 four 20/20 um pfets (two), the floor mirror M9 twenty 10/4 um lvt pfets (four of 10/2 um), the V-to-I output M15 forty 10/1 um lvt pfets (eight), and the nb diode M16 115/6 um (10/2 um).

   The ring bench gives these figures. Trial 1 ran at commit 0e8a72d and trial 6 at commit f013925.

   ===================  ==============  ==============  ================  ============================
   Figure               Trial 1, tt     Trial 6, tt     Trial 6, ss_cold  Trial 6, ss_hot_passives_low
   ===================  ==============  ==============  ================  ============================
   fmin (MHz)           227.5           309.3           168.5             442.5
   fmax (MHz)           1619.1          1912.4          1148.8            1810.1
   least overlap (%)    46.7            46.8            58.7              29.4
   N not bracketed      none            none            17 to 20          10 and 11
   gain change max (%)  4.17            5.95            9.11              17.89
   tuning margin (%)    -3.4            -2.3            -0.7              -9.0
   power at 1 GHz (mW)  2.592           3.493           2.720             3.566
   fine states (ps)     132.7 to 202.0  148.0 to 185.5  115.3 to 222.0    163.0 to 169.4
   ===================  ==============  ==============  ================  ============================

   Trial 6 meets the range rows at tt, ss_cold and ss_hot_passives_low on the schematic. At ss_cold band 0 reaches 1148.8 MHz against 1088.3 MHz in the second attempt, but its preset of 850.2 MHz still leaves N = 17 to 20 unbracketed. At ss_hot_passives_low band 7's preset of 564.7 MHz leaves N = 10 and 11 unbracketed, against N = 10 in the second attempt, because the narrower nb diode made every band faster. The five-times current costs about 0.97 mW in the ring core at tt (2.629 against 1.663 mW in the second attempt).

   This attempt still misses or leaves open these points:

   - The jitter of 10.10 ps is an estimate at tt on the schematic with the wiring estimate. The noise bench was not run at ss_hot or ff_cold, and the drawn ring still holds the second attempt's sizes.
   - The ring bench was not run on trial 6 at ss_hot or ff_cold. The gain changes by up to 17.89 % at ss_hot_passives_low, and the tuning margin is -0.7 to -9.0 %.
   - The V-to-I input diode now takes the largest share, and its noise is copied five times into nb. It is back at the second attempt's size, 10/1 um with eight fingers.
   - The nb line now carries about 5.7 pF more gate (the 115/6 um diode) and pv about 2.7 pF more (32 more output fingers). The ring's settling after en, the bypass timing of DR37 with the filter's slower corner, and the loop's phase margin with the larger pv capacitance were not simulated.

Layout of the ring and its bank
-------------------------------

Two devices drawn on one place
   The script's first run gave 36 Magic errors in the bias section: the V-to-I device, 5.45 um long with its four 1 um fingers, had been placed as if it were 3 um long, and the nb diode sat on its top end. The nb and pb diodes moved 1.5 um to the right, past its end.

A cell drawn over its last build
   After the bank's pitch was changed, its GDS still held the old MIMs and an nfet at the old place beside the new ones. Magic's ``load`` read the .mag file that the previous run had saved in the build folder and drew on top of it. The script now deletes its cells' .mag files before it starts and writes GDS only.

MIM near unrelated metal 3
   The bank's first pitch of 3.7 um left 1.06 um from one bit's MIMs to the next bit's bottom plate, against the 1.34 um of the kit's rule capm.11 (Magic's full rules). The pitch is 4.1 um. Metal 2 around a via2 and the notch that a 0.32 um via pad left on a 0.28 um bar failed Magic's full rules too. The via2 pads are longer on one side, and the bars are 0.32 um wide.

Stage tracks side by side
   The first layout put the three stage nodes' metal 3 tracks next to each other at a 1 um pitch. Adjacent nodes then coupled by 4.8 fF, s0 and s2 by 1.4 fF, and s2 alone lay beside en (4.1 fF). The fine states at 1 GHz at tt spread from 152.3 to 180.2 ps against 159 to 176 ps on the schematic (ring bench on the extraction). Each stage track now lies between two quiet tracks, and every drop reaches the top stage track. The nodes carry 23.85 to 24.26 fF of wiring, any two couple by 1.72 to 1.78 fF, and the states lie within 156.2 to 177.5 ps.

Diode joins painted on every transistor
   The first run of the redrawn script passed drc but failed lvs on both cells. In lethe_bank each band input was joined to its bit's bottom plate, and in lethe_ring the ports had merged into one net. The transistor procedure found the box where a diode's gate pad meets its drain bar through the same helper that paints its layers, so every transistor had its gate joined to its drain. The box is now computed without painting, and only the diodes draw it.

Snake resistor lengths
   Magic extracts a snake from the kit's res_high_po_0p35 generator shorter than its legs add up, and by an amount that does not follow the number of bends. Two legs of 20.08 um gave 36.13 um, fifteen legs of 20 um gave 297.66 um, and twenty legs gave 401.51 um at 20.16 um but 401.76 um at 20.085 um (trial extractions of the generator's cell alone). Drawn from the schematic's length divided by the legs, a 40 um R1 would have failed lvs by 10 %. Each leg length now comes from a trial extraction: four legs of 14.69 um, sixteen of 18.91 um and forty of 19.98 um extract as 54.99, 300.35 and 800.11 um against 55, 300 and 800 um.

Delay capacitor beyond the tap distance
   The delay capacitor M10 (two 20 by 20 um fingers) was first drawn below the vdd rail with a substrate tap along its bottom edge only. Magic's full rules found three points of its diffusion more than 15 um from a p-tap (LU.2). It is now four fingers of 10 by 20 um, whose top edge lies 10.8 um from the tap.

Extracted ring over its CPU price
   Simulated as Magic extracts it, the ring holds 158 devices, one for every finger and MIM unit, where the schematic holds 42 with multipliers. The block runs that hold the ring cost 1.6 to 1.9 times as much CPU: the pump bench at tt took 220 s against its price of 3 minutes, and the model's block runs 435 to 614 s against 5 minutes (design runs of these benches on the extraction, with other runs on the machine). The project's netlist for simulation is now Magic's with parallel fingers merged into multiplied devices and their junction areas averaged (lethe/extraction.py). It gives the same figures: the ring's fastest frequencies of 1416.9, 1381.7 and 1547.9 MHz at tt, ss_hot and ff_cold, and at tt the pump's spur of -69.78 dBc and 40.77 fC at +1 ns, each equal to the last printed digit. The pump bench at tt then took 152 s.

Bias, pump and detector
-----------------------

Bias pfets too weak
   Bias pfets of W = 4, L = 4 um needed 1.6 V of gate drive for 10 uA, so the K = 4 nfet went into triode and a DC sweep found a 0.3 uA state below 1.65 V. Pfets of W = 32, L = 4 um with nfets of L = 4 um give 9.94 uA and 12.5 %/V.

Start-up device outside its model bin at ss
   A start-up pull-up of W = 0.42, L = 20 um stopped the ss_hot run because BSIM4 reported a negative Pclm for that bin. W = 0.5 um simulates at every corner.

Start-up holding the core low at ss and -40 C
   The start-up device connected the pfet gates to the nfet gates, which put the pfet and nfet diodes in series across the supply. At ss, 1.71 V and -40 C they need 1.32 V and 0.77 V for 10 uA, so the operating point settled at 0.19 uA with the start-up still on (operating point of lethe_bias at that crossing). The device now pulls the pfet gates to ground until the nfet gate turns its sensing transistor on, and the bias gives 8.3 uA there.

Charge sharing in the pump
   Without cascodes each steering node carried about 0.27 pF of array drain and jumped between the dump level and the output on every edge, giving +136 fC at 0.35 V and -70 fC at 1.45 V for a zero phase error. One cascode on each side hides the array capacitance and leaves about +/- 20 fC.

Down current rising with the output
   Sink cells of L = 2 um let the down current climb with the output voltage (5.3 % mismatch). Sink cells of L = 8 um fixed it.

Code switch leakage when hot
   At ff, 1.71 V and 125 C the 141 cells that code 16 leaves off leaked through their 0.15 um switches into the up array, and up exceeded down by 8.1 % at range 0 (DC sweep of the pump). Switches of L = 0.5 um bring this to 1.1 %.

Cascode bias for one current at every code
   A single cascode on each side carried 12 to 95 uA over the codes and ranges, and a plain diode set its gate. At ff_cold the down cascode left 0.06 V across the sink cells at code 63, range 0, and 0.35 V (13.5 % mismatch), and at ss_hot the up side ran out of headroom near the top of the window (12.9 % at code 63 and 1.45 V). Each bit now has its own cascode units, one per three cells, so every unit carries one current density, and the input reference is cascoded at the same density. Each cascode gate comes from a replica unit standing on a res_high_po resistor, so the cells see I R across them, which tracks their saturation voltage with the constant-gm bias. Up and down now match within 1.5 % over 0.35 to 1.30 V at the three corners (pump bench), within 1.9 % at the crossings of ss at -40 C and of ff, and within 3.8 % at ss, 125 C with res and cap low, where the bias runs 1.8 times high and code 63 gives 170 uA (design bench cp_tb).

Dump levels away from the output
   The dump sides were an nfet and a pfet diode at fixed levels, so each sum node moved between its dump level and the output at every switch. That gave 23 fC a cycle at zero offset at the ends of the window (tt). A copy with both dump nodes forced to the output gave at most 1.4 fC, which located the cause. Both sides now dump into one node that a complementary follower (an nfet-input and a pfet-input stage in parallel) holds at the output, with 2 pF on it.

Both steering switches off in a handover
   With the detector's output pairs crossing at mid-rail, both pfet switches of the up side were off around each edge while the output sat low, and the sum node rose by 0.14 V, which then went to the output: 7 fC a cycle at 0.35 V and ss_hot. Each pair is now driven from a latch (NOR gates for the pfet pair, NAND gates for the nfet pair) that keeps both switches of a pair on in every handover. Both are then briefly joined to the dump, which is why it must follow the output.

Follower error with overlapping switches
   The follower's error grows with the output voltage, to 19 mV at the ends of the window at ss_hot with the first sizes, because its input pair and mirror see different drain voltages. Through the overlapping switches that error became 2.5 to 3.7 fC a cycle. Wide mirror loads (W = 32 um pfets, W = 8 um nfets) keep the error within 9 mV over the window at tt, ss_hot, ff_cold and ff at 125 C, and within 14 mV at ss and -40 C, and switches of 6 and 3 um halve the current through the overlap, which leaves at most 1.8 fC at the three corners (design runs at code 32, range 1).

Ring gain from two rings in a mismatch run
   The first pump bench measured its two gain points on two rings in one deck. In a mismatch sample each ring has its own mismatch, which moved the frequency by more than the 60 mV step did, and 4 of 10 samples at tt stopped with no positive gain. The bench now runs every point on one ring, set by alterparam in the same deck.

Ripple and the time step
   With both pulses at zero offset the ripple at the reference frequency comes mostly from the static charge, about 2 Q f times the magnitude of Z through the filter, so it inherits that charge's sensitivity to the time step. At 100 ps the spur at ff_cold read 2 to 3 dB low and varied by 1 dB from one pair of cycles to the next. The bench takes the ripple from a run at 20 ps, which repeats within 0.1 dB, though a 10 ps run at ff_cold still read 0.7 dB higher.

Charge from the detector's power-up state
   In the first mismatch run at tt (``signoff sim signoff/lethe.toml pump --corner tt --samples 10``, run sim_pump_mc_base) sample 3 gave 94 fC a cycle at zero offset, 131 to 157 fC over the window and a spur of -28.1 dBc, and its transfer curve bent to +57 fC at -3 ns. The charge was not static. Within one run it fell from 230 to 34 fC over five cycles. No switch or bias device leaked. The output took at most 5 fC in each off time and the rest during the pulses. At that sample's operating point the detector's down flip-flop was set, a state that its flops can also take at power-up, so the down pump drew about 41 uA from the output until the first reference edge 10 ns later. The up current then had no sink but the follower, which gives 8 uA a stage, so the dump node stood at 1.755 V and the up cells and cascodes left saturation. Once the detector cleared, every edge emptied the up side's sum node and array drains into the output (289, 227, 164, 107 and 62 fC) while the follower pulled the 2 pF dump node back at about 5 mV/ns. Every run of the deck started from the same operating point, so the sweep and the window runs carried the same transient. With the detector's reset node held low in the operating point, the same sample gives 1.0 fC a cycle from the first cycle on. These are design runs of the sample's own deck, under the ngspice settings of signoff, without which the same seed starts the detector cleared. The bench now starts every run with both flip-flops cleared, as they are between edges in lock, and sample 3 gives 1.03 fC at zero offset (run sim_pump_mc).

   A follower that absorbs the whole current of one side was tried as the circuit's fix. With four times the tail current (32 uA a stage) and the down pump held on for 40 ns in sample 3, the dump node rose 334 mV instead of 816 mV, and the following cycles carried -20.5 and -4.7 fC instead of +39.8, +14.8 and +3.4 fC. In lock the dump node stays within 5 mV of the output with either follower, and the bench gave -71.4 against -72.0 dBc at tt and -66.5 against -66.7 dBc in sample 3, while that sample's worst static charge over the window rose from 1.34 to 2.21 fC (design runs of the bench). The follower keeps its 8 uA a stage. After the down pump has been held on for 40 ns the pump is back to its lock behaviour within four reference cycles, and from a one-sided operating point within about eight, so a long one-sided state (power-up, a cycle slip in acquisition) is over long before the loop locks.

Spur taken at zero offset
   The bench took the spur from a run with both pulses at zero offset. A loop in lock does not sit there. It settles at the static phase offset at which the net charge per cycle is zero, so a static charge Q appears in lock as an offset pulse of Q / Icp next to the reset pulses, not as a step of the control voltage every cycle. In mismatch samples 9 and 10 at tt, static charges of -4.4 and +3.3 fC gave -51.2 and -53.6 dBc at zero offset, and at their lock offsets of +113 and -78 ps the same samples give -71.9 and -68.3 dBc (run sim_pump_mc). The bench now interpolates the offset at which the charge per cycle crosses zero from its transfer points (lock_offset_ps), runs six cycles at the lock voltage with every feedback edge at that offset, and takes spur_dbc from the last two. It prints the residual charge per cycle of that run (lock_charge_fc, within 0.32 fC in every run) and the zero-offset spur as spur_zero_offset_dbc.

Up and down slopes parted by the dump node (open)
   Design runs of the model bench's pump deck with probes on the pump's nodes (tt, code 40, range 0, 0.45 V) gave 25.8 uA up against 31.0 uA down, and code 32 of range 1 at the same voltage parted the same way, so the parting is not range 0's own. While one side pulses, the other side's current still flows into the dump node, and the follower, with about 8 MHz of bandwidth into its 2 pF, cannot hold the node for a pulse of a few nanoseconds, so the node stood 50 mV off the output after a 3 ns up pulse. The down switches are nfets in triode, so dn_sum (about 0.12 pF of cascode drains) sits at the dump level while down is idle and shares that difference with the output at every reset pulse, while the up switches run saturated over the lower part of the window and share nothing there. A 3 ns up pulse delivered 79.4 fC against 85.6 fC for a down pulse, and the next cycle carried -4.5 and +3.7 fC, because the dump node takes longer than a reference cycle to return.

   The pump's own bench, with every offset's late charge counted, finds the landed pump's range 0 slopes (code 40) parted by +2.5, -1.9 and +7.6 % at tt, +5.0, +0.7 and +10.8 % at ss_hot and +2.0, -3.2 and +4.4 % at ff_cold, at 0.35, 0.825 and 1.30 V (design runs of that bench on the landed pump). A revision with every cascode at a quarter of its width and a 16 pF dump capacitor brought this to within 3.2 % at tt and ff_cold, but left +8.2 % at ss_hot and 0.35 V, where the sink cascodes keep only about 0.11 V, gave -3.3 to +13.7 % at 0.35 V over ten mismatch samples, cost 2 to 2.6 dB of spur at tt and ss_hot, and took the pump bench to 191 CPU s at ff_cold. It is not in this landing. The fix needs more room under the output at the bottom of the window, and it moves the calibrated bandwidth, so it waits for the ring's revision for the layout, which also moves band 7's gain (see the model's entries).

   The follower now has four times the tail current (32 uA a stage in range 1 and 16 uA in range 0, since its tails are mirrored from the pump's own reference) and input pairs twice as wide, and the dump node carries 10 pF. A faster follower on the old 2 pF did worse. With the same tails, and with eight times the tails and pairs four times as wide, the dump node stood 50 to 66 mV off the output after a 3 ns pulse at code 40 of range 0 and 135 to 184 mV at code 63 of range 1, and code 40 parted by 6.1 and 4.4 % at 1.30 V at tt, because neither follower tracks within a pulse, and the idle side's current then moves 2 pF by 15 to 47 mV a nanosecond (design runs of the same command on copies of that circuit's netlist). On 10 pF the node hardly moves during a pulse, and the error left is the output's own step. The pulse lands on C2 first, so the output moves by I t / C2 (about 11 mV/ns at 37 uA and 29 mV/ns at the largest current) and relaxes into C1 over about 30 ns. The follower's design runs (``python3 -m lethe.pump 40:0 63:1`` at commit 7f40d2a) give code 40 of range 0 parted by +0.9, +1.6 and +0.4 % at tt and +3.1, +0.8 and -2.0 % at ss_hot, at 0.35, 0.825 and 1.30 V, with up and down currents in lock (late charge counted) within 0.6, 2.2 and 0.3 % at tt and 2.2, 1.0 and 2.7 % at ss_hot. At ff_cold (commit cd82cfe) code 40 parts by +1.3, +1.5 and +0.7 % and matches in lock within 1.2, 2.0 and 0.8 %. The same command at commit cd82cfe with the landed pump's netlist in its place gives -5.2, -0.4 and +4.1 % parting and -8.1, -0.8 and +2.6 % in lock at tt, and -4.8, -0.5 and +4.9 % and -7.6, -1.1 and +3.9 % at ff_cold, but only -1.6, +0.1 and +1.7 % and -3.1, -0.7 and 0.0 % at ss_hot, where the new follower is no better. These runs did not reproduce the landing's +10.8 % at ss_hot and 1.30 V, which came from an earlier form of the bench. A 20 pF node did no better at ss_hot (+3.8, +0.3 and -2.8 %). The pump's own power at tt rises from 67 to 236 uW to 113 to 330 uW over the codes, and its DC dump error with both sides dumped falls from 15.6 to 7.6 mV (design bench cp_tb). The dump node stays 33 to 43 mV from the output over the +/- 3 ns sweep at code 40, against the 20 mV aimed at, and neither the stronger followers on 2 pF nor 20 pF brought it closer, since the output itself moves that fast.

   Code 63 of range 1 parts at the window's ends: +6.9 % at 0.35 V at tt, +6.6 % at 0.35 V and +5.4 % at 0.825 V at ff_cold, and +13.3 and -6.3 % at 0.35 and 1.30 V at ss_hot, where the bias gives 103 uA. The landed follower gave +0.5, +3.2 and +3.4 % for this code at tt, so the new follower is worse here. Its DC currents match within 1.05 % there, so the parting is dynamic. A 3 ns pulse of 103 uA moves the output 94 mV beyond the window's end, but the landed follower meets the same swing, and the cause was not found. The calibrated settings lie in range 0 at every corner that the bench has run, but a ring with less gain can need about 60 uA, and code 40 of range 1 (60 uA) parts by +4.6, +2.4 and -0.5 % at tt and +8.1, +1.1 and -5.0 % at ss_hot, with currents in lock apart by up to 4.4 and 7.2 % (commit cd82cfe, ``python3 -m lethe.pump 40:1``). Range 1 misses DR32's figures at the window's ends. At ss_hot two more copies of the netlist did not mend it: the landed tails on 10 pF gave +7.1 and -6.4 % for code 40 of range 1 at 0.35 and 1.30 V, and four times the tails on 5 pF gave +7.5 and -2.5 %. The second gave code 40 of range 0 within 2.3 % and its currents in lock within 1.8 %, a little better than 10 pF at that corner, and it was not run at the other corners.

Detector driver skew and reset delay
   Output drivers from inv_2 and buf_2 cells were 49 ps apart, and a weak inv_1 with cross-coupled inv_2 pairs brought this to 20 ps; the handover latches above have since replaced them. One delay cell in the reset path gave only 115 ps at ff_cold, so the path uses two.

Output buffer and duty-cycle corrector
--------------------------------------

Current source with a switching source node
   A pfet current source for the rising edge, placed between the switch and the skew node, kicked the ib_dcc mirror gate through about 60 fF every cycle and turned it off. On the supply side, the node between source and switch dumped its charge into the skew node instead. A plain weak pull-up (pfet 2/1) now sets a fixed rising delay.

Skew stage that could only add duty
   A stage that only slows the falling edge can only lengthen the high phase, so a raw 55 % could not be corrected at 500 MHz (lowest duty 49.3 %). The slow fixed rising edge gives about 180 ps of offset, and a 12.5 uA floor current limits how far the fall can be delayed, so the pulse never vanishes at 1 GHz. The range is now about +/- 10 % of duty.

Bias diode too small
   A pfet_01v8 diode of 2/2 needs 1.55 V for 10 uA, which left ib_dcc at 0.25 V and pushed the amplifier's input pair into triode. Diodes of 8/1 and lvt input devices leave ib_dcc at about 0.6 V.

Corrector loop crossover too high
   With the skew stage's gain of 1.4 to 3.7 per volt of control and an undegenerated amplifier, the loop crossed over near 50 MHz, above the integrator's pole. A 400 kOhm source-degeneration resistor puts the crossover near 3 MHz with at least 55 degrees of margin.

Amplifier offset from degeneration
   The degenerated amplifier cut its transconductance to a few microsiemens, so the mismatch of its pfet mirror, referred to the input, gave an offset of 30.7 mV as one sigma over ten seeds (1.7 % of duty), and two seeds would have left the duty 3.5 % and 3.0 % off (DR30). The pair is now undegenerated (lvt 8/4 um) with a long pfet load (4/4 um), and the loop is damped by a resistor in series with its capacitor instead of by a low transconductance.

Loop that rang with a small zero resistor
   With 3.6 kOhm in series with the 1.5 pF control capacitor, the buffer alone at ss_hot, 1 GHz and a raw duty of 45 % rang from 38 % to 59 % after the slew from power-up and stayed more than 0.5 % from its final duty until 750 ns. With 10 kOhm it overshoots once and settles in 450 ns.

Duty error from unequal output edges
   With the driver's pfet at twice the nfet's width, clk_out rose more slowly than it fell into the clkbuf_16 and its wire, so the integrator's average sat below what the vdd/2 crossings give. The corrector then held the duty at 51.0 % at tt (corrector bench at commit 26e9e55) and 51.1 % at ss_hot (commit 3ab2a27) at 1 GHz. A pfet of four times the nfet's width gives 50.3 % (tt), 50.2 % (ss_hot) and 50.2 % (ff_cold) in short design runs of the buffer alone at 1 GHz and a raw duty of 45 %.

Amplifier pair in triode at ss and -40 C
   With a 4/4 um pfet load, the corrector's design bench at the crossing of ss devices, 1.71 V and -40 C left the duty at 55.1 to 58.1 % (commit 6db4df5). The load's diode needed so much gate-source voltage there that its node sat at 0.23 V, 14 mV above the pair's tail, so the pair ran in triode and ctrl crept up without settling. A 16/4 um load keeps the node at 0.40 V, and a short run of the buffer alone at that crossing (1 GHz, raw 45 %) settled at 50.08 % in 0.42 us. The same load gives an offset of 0.169 % as one sigma over 30 seeds, against 0.221 % with the 4/4 load. The whole design bench at that crossing with res and cap high (``make corrector-design`` at commit 3d0db4e) then gave duties of 49.97 to 50.10 % in all four cases, settled within 0.45 us.

Fine time steps that cost four times their count
   The corrector bench first set a breakpoint every two hundredth of a period over its last cycles. ngspice cuts the step to a tenth of the gap after every breakpoint, so the last 21 periods took about 900 steps each and the bench took 440 CPU s at tt (commit 7ea6378). Breakpoints a fiftieth of a period apart give about 220 steps a period, and the bench took 281 CPU s (commit 26e9e55).

Ring frequency that drifted during the corrector bench
   With the ring enabled together with the buffer, its floor filter was still settling at the end of the run, and the ring ran 4.7 % (tt) and 9.9 % (ss_hot) above 1 GHz at the control voltage that its short search runs had found (commit 26e9e55). The ring now starts from its enabled operating point, so the search and the long run see the same settled ring.

Capture
-------

Lost fine state
   The first sweep at 20 ps steps gave one jump of two sixths: fine state 3 never appeared, because ph0 carries the prescaler clock, the capture's clock pins and 25 fF with the same drive as ph1 and ph2, and its edges lagged by about 100 ps. The bench now drives each phase as strongly as the ring's phase buffer, and the 5 ps sweep has no miss. The rebuilt capture puts one equal small inverter on each phase, and the sweep prints the narrowest and widest fine state.

Hold delay cells outside their model bin
   The first capture held the data of its rising copy with the kit's dlygate4sd3_1, whose hvt pfet bin stops ngspice at ss_hot. The rebuilt capture uses no kit cell. Both copies are latches that close on a falling ph0 edge, in the middle of a prescaler state, so no copy needs a hold delay.

Fine states of unequal width
   The first compact fine-phase flops were dynamic TSPC flops, whose input stage pulls up through two pfets in series, and in a 40-position sweep at tt fine state 0 lasted more than 200 ps of strobe travel. Static pass-gate flops followed. In the capture bench at ss_hot their fine states were 45 to 295 ps wide, because the pass gate's pfet opens a stage before its nfet and the master's nfet feedback closes first, so a rising phase needed about 80 ps more setup than a falling one. The fine phases are now sliced by clocked comparators, each buffered phase against its inverse, with the first buffer stage rising as fast as it falls. In the capture bench under signoff sim the states are 130 to 200 ps wide at tt, 140 to 185 ps at ss_hot and 125 to 200 ps at ff_cold.

Fine decisions that flickered with the time step
   With the comparators, the capture bench at tt, at 20 time steps a VCO period, read a fine state back and forth over 30 ps of strobe travel and counted two misses. In a 30-position sweep at tt that wrote the strobe at full resolution, the strobe's edge, taken from a slow ramp, wandered by about 6 ps between neighbouring positions at 50 ps steps and by about 1 ps at 20 ps steps, so the order of strobe and phase came out of the solver, not the circuit. At 50 steps a period the same positions rise monotonically, and the sweep now runs at 50 steps a period.

Copies read before they settled
   At ss_hot the first capture bench at three VCO periods a sample read the rising copy at 1.3 V. Its gated clock came from a three-input nand that drove the thirteen latch pfets and the clock inverter itself, so the latches opened 300 ps after ck and their outputs settled after the next ref edge. Each gate now drives one inverter, which drives the nfets and a second inverter for the pfets.

Take missed in ss at -40 C
   In the capture bench with ss devices at 1.71 V and -40 C, take read low at one sweep position. take was set when both resyncs had seen the strobe, and where the strobe lands just before a rising edge the rising resync takes the next edge, so both were in only 240 ps before the strobe fell in the bench's 1.8 ns of ref high time. take is now set when either resync has seen the strobe. One of them is always about half a period from its edge, so take follows the strobe within about a period.

Gray latches that could not be written in ss at -40 C
   In the capture bench with ss devices at 1.71 V and -40 C, every gray latch kept the state it started in, and the wrap run decoded all six samples wrongly, while the sweep, whose gray count is held, passed. The latch's keeper was a weak inverter of long devices (nfet 0.42/2 um), whose channel loaded the storage node and fought the two series pfets that write it, so one window raised the node to 1.2 V only. In a one-latch run with 350 ps clock pulses, a keeper nfet of 0.42/8 um could not write a zero at any corner, because its channel added more load than it removed fight. The keeper is now a clocked inverter of minimum devices that is off while the latch writes, and the same run writes both levels with 200 ps pulses at the three corners and both crossings. The shift flops that open the copy windows also pulled their outputs up through 0.35 um pfets, so the late copy's clock rose to 1.0 V only there. Their pfets that face a held node are now hvt devices of 0.15 um, which leak little at 125 C and settle within half a period.

Capture sweep over its CPU price
   The rebuilt capture first ran the whole sweep on the real prescaler, at seven VCO periods a position so that the late copy was in. The capture bench took 696 CPU s at tt against the 480 s allowed, because the prescaler switches every VCO period and every position waited for the late copy. The sweep now takes the Johnson state from sources and holds the gray count, at three VCO periods a position, and the real prescaler runs in a separate wrap run of six samples. Under signoff sim the bench then took 423 CPU s at tt, 365 s at ss_hot and 393 s at ff_cold, on a machine shared with other runs.

Capture bench over its price under load (open)
   In the CI run of this landing the capture bench took 510 CPU s at ff_cold against its 480 s. The bench now prints the CPU seconds of its two runs, and under signoff sim on the shared machine the sweep and the wrap run took 304 and 86 s at tt, 305 and 65 s at ss_hot and 359 and 158 s at ff_cold, 390, 370 and 516.5 s in all. The sweep runs 609 VCO periods at 20 ps steps with about 5.5 Newton iterations a step. In a 10-position sweep at ff_cold, holding ph1 and ph2 still removed only 13 % of the iterations, and holding the Johnson state or removing the charge integrator removed none, so the number of steps, not the edges, sets the work. Longer steps did not pay. At 25 ps the iterations fell by 5 % because each step took more, and at 40 ps with a pulsed reference they rose and a fine boundary moved by one position. The wrap run carries the prescaler's 300 further devices, and ngspice's expansion of the kit's device subcircuits costs about 1 MB a device, so the wrap deck takes about 29 s and 920 MB before its first step against 12 s and 560 MB for the sweep (parse-only runs). At ff_cold the wrap run also needs 45 % more iterations than at tt (two-sample runs). The same 20-position sweep at ff_cold, once storing every vector and once only the outputs, took 26.6 and 34.6 CPU s minutes apart with the same 20,963 iterations, so figures taken on the shared machine spread by about a third. The last run at ff_cold, with a load average near 2, still took 516.5 s, so the miss there is the bench's own work and not the machine's load. Device bypass took a third off the load time but left a rising-copy output at 0.42 V at one position at ff_cold. ngspice's skywaterpdk setting cut the expansion to a third but widened a fine state by 5 ps, and the bench took 554 CPU s at ff_cold with it. gmin, abstol, vntol and the iteration limit changed nothing. Only the sampled outputs are now stored, which leaves the solution as it was. The price is not met at ff_cold yet.

Prescaler bench at 2.5 GHz
   At ss_hot and 2.5 GHz the prescaler bench reported a Johnson error, a gray error and a toggle after the gate closed, with the count itself right. The pstate buffers settle up to 430 ps after the clock edge, longer than the 400 ps period, while the flops' own outputs settle within 250 ps, and the bench read the buffered outputs just before the next edge. The enable also fell 0.4 periods before a rising edge, less than the clock gate's latch needs there. The bench now reads the Johnson state on the flops' outputs and drops the enable just after a rising edge.

Logic
-----

Lock test blind to the Johnson bits
   Every window of the first testbench held exactly 32 N periods, a multiple of 16, so each window began and ended at the same prescaler state and a broken Johnson decoder still passed. A case with 32 N + 7 periods a window catches it.

Logic power over its budget
   With all 373 flip-flops on ref_clk the logic drew 1.28 mW in lock at tt (OpenSTA on the gate-level testbench's lock_exact activity), 0.79 mW of it in the flip-flops' clock pins, against the budget's 1.0 mW. The flip-flops now sit in seven groups behind the kit's clock gates, each clocked only when it can change, and the finished window is registered, which stops the search and loss-of-lock logic from following every sample. The same case draws 0.34 mW.

Reset lost behind the clock gates
   With the first clock gates the reset test read x on en, n and the register file. The testbench holds rst_n low from time zero, so no edge of rst_n woke the flip-flops in simulation, and their gated clocks did not run. Every clock gate is now also enabled while rst_n is low.

Paths longer than the reference period at the slow corner
   The path from the sample input through the decode, the window sum, the lock decision and the arithmetic's abort took 34.9 ns at ss_100C_1v60 against the 20 ns period (OpenSTA on the synthesised netlist, ideal clock), and the calibration sums chained three adders after the decode. The decoded sample and the finished window are now registered and the sums run two cycles behind the samples, which leaves +3.2 ns.

Band search pulled off the preset by the pump
   In the logic bench at N = 10 the search raised band_fail. The pump runs on during the preset, and at the reset setting it pulled the model's filter as much as 0.19 V off the preset (48 uA through its 5 kOhm source and 1 kOhm switch can move it 0.29 V), so band 7, 6 % slow at the preset, counted 0.7 % fast. The search now runs on the least current (code 16 of range 0, 12 uA). The plan's model also puts band 7 at 550 MHz at the preset, above 500 MHz, so the bench's loop spaces the bands 12 % apart.

Rescale overwriting a stored code
   A CODE write while stopped, made during the rescale that a write of N had started, was overwritten by that rescale's result from the old setting (case high_code_18_to_20 read code 32 instead of 58). A code written while stopped now drops a running rescale.

Calibration started on a lock about to be reset
   After a write of N during window 1 the sequencer returned to the closed loop and in the next cycle still saw the lock that the write was resetting, so it started a calibration and aborted it a cycle later (case n_write_in_first_window). A calibration now starts only on a lock that no change of N has reset.

Saturated frequency read after the preset
   The saturated-oscillator case first read the frequency in the cycle in which loss of lock was raised, after the search it starts had preset the filter, and found 5.9 % instead of about 1 %. The case now reads it eight cycles earlier.

Rising copy decoded one period short
   The rebuilt capture closes its rising copy on the second falling ph0 edge after its resynchronising rise, so the copy holds the count two periods past the strobe's last rise, while lethe_ctrl's decode still subtracted one. Samples in fine states 1 to 4 then read a period high against states 5 and 0, and the model, given the capture's lag, showed an error in D of 23 % at N = 12 and a calibrated N = 20 bandwidth of 2.14 MHz against 2.48 MHz. The decode now subtracts two for the rising copy, and the model's capture and the logic's tests take the same lag.

Loop bench
----------

Slow bias start-up from zero
   Started with uic, the bias took about 2.4 us to reach its current, and the pump delivered almost no charge until then, so the first loop run oscillated with phase errors of +/- 4 ns. The loop decks now start from an operating point with the bias enabled.

Operating point with d_cosim and an initial condition
   ngspice 45 crashes in the operating point of a deck that holds d_cosim together with an .ic or .nodeset. The behavioural settling run therefore starts with no initial condition, and the logic's reset holds the filter at its preset for 30 reference cycles before CTRL is written.

Model error from an unsettled pump
   The first settling run and the sampled model disagreed by 38 % at tt: the run undershot to -2.5 ns where the model reached -1.2 ns. Per cycle the filter took 47 uA times the phase error on a lagging feedback but only 20 to 25 uA times the error on a leading one, while the pump fit, loaded by the same filter, measured 46.9 and 47.6 uA. The cause was the bench's start. Its operating point is found before the logic's reset reaches its outputs, so the pump sees code 0 there and the filter sits at 0 V. When code 32 arrives, the gate of the sink mirror (ref_n, which carries the gate area of the code-32 cell) charges from the reference diode's few microamperes and settles with a time constant of about 0.5 us. A probe of that run showed ref_n at 0.48 V at the start, 0.56 V at the step and 0.585 V 0.35 us later, against 0.613 V at the pump's own operating point on code 32. The up current is mirrored from ib_cp directly and was right. The logic's reset now holds the preset for 120 reference cycles (2.4 us) before the step, as the start-up sequence does in use, and the model error at tt is 0.82 %. The hold later became 220 reference cycles after enable, of which the logic spends the first 100 on the bias.

Preset released a cycle after the step
   The bench took the first edge after CTRL's write as the end of the preset and placed its phase step there. The logic restarts on that edge and ends the preset on the next one, so the first up pulse went into the preset switch. The step is now the second edge after the write, the run checks that the preset falls within 2 ns after it, and the model takes the preset's measured fall as its release.

Step placed by a run that did not repeat the preset
   A short start run found the feedback edges and placed the reference for the settling run. With the reference running, the pump already works against the preset during the reset, so the feedback phase depended on where the reference started, and the step came out at 4.49 ns against 1.5 ns. The settling run now pauses half a cycle before the release edge, reads its last feedback edge and moves the reference source, so the step lands at 1.52 ns and no start run is needed. The in-lock run pauses at its first feedback edge the same way.

Ring fitted with kit-gate loads
   The oscillator fit loads the ring's phases with kit inverters in place of the prescaler, capture and output buffer. In the all-transistor loop at tt the ring runs 0.41 % faster than that fit at the same control voltage, which is why the in-lock run's vctrl drifted 6 to 8 mV down from the fitted lock voltage. A run of the whole lethe_pll with the pump on code 0 gave 1003.07 MHz at 0.9434 V against 999.3 MHz from the fit. The bench now runs the in-lock run first and scales the fit by the ratio that it measures.

In-lock run at the slow and fast corners
   In the CI run of this landing the all-transistor in-lock run failed at ss_hot and ff_cold. Source stepping failed to find its operating point, ngspice fell back to its 2 ns transient operating point, and the transient stopped short of its end. The transient operating point does not keep the .ic values, so its state is not the loop at rest. An earlier revision of the bench shows the effect at ff_cold: vctrl started at 0.18 V in place of 0.95 V, the ring hardly ran, and no feedback edge came in 332 ns, so the reference never started.

   Two things held the operating point. The first is the count path. With count_rst low and the ring at rest, the prescaler's dynamic flops and the Gray counter's flops have no state of their own, and source stepping on the whole loop with the filter held at the lock voltage fails at ss_hot and ff_cold (it converges at tt). Stopping the count path's clock with count_en low does not help, but with count_rst high source stepping converges at ff_cold, and at ss_hot in ngspice without sign-off's settings. The second is source stepping itself at ss_hot. Under sign-off's settings (the kit's hsa compatibility mode) it fails there even with the count path in reset, with or without the ring's kick (an .ic that held one ring stage at 0 V through the operating point), while true gmin stepping, which the deck had switched off, converges.

   The in-lock run now takes the loop at rest with count_rst high, as the logic holds it at start-up, and the filter held at the lock voltage by .ic, and tries gmin stepping ahead of source stepping. The kick is no longer held through the operating point: the transient starts with uic from that state with one ring stage at 0 V, and count_rst falls 5 ns into the run. The bench refuses a state that ngspice reached by its transient fallback.

Detector set in the in-lock run's operating point
   With the count path in reset and gmin stepping, the in-lock run met count_error at every corner but gave correction_sign 0 at tt and ss_hot (signoff sim at each corner). At those corners fb rests high, and the operating point had the detector's down flop set, a state that the loop never holds in lock. With the down current held on, the pump steers its up current into the dump node, which the dump follower cannot hold: dump sat at 1.75 V against 0.84 V on vctrl at tt (1.65 V against 0.82 V at ss_hot), and up_sum at 1.77 V. A probe of the tt run showed each up pulse emptying up_sum into the filter, so the first three cycles delivered +220, +128 and +37 fC with the feedback leading by 0.5 to 1.9 ns, while the dump node came down only to 1.54 V in 33 ns. At ff_cold fb rests at 0.6 V, the flop was clear, dump sat at vctrl, and the sign was +1. The operating point now holds both detector flops clear by .ic. The dump node's slow return after a held down current is the pump's and is not mended by the bench.

Detector set again at the in-lock run's start
   On the extracted ring the first CI run of the layout landing gave correction_sign 0 at ss_hot, with count 0, and +1 at tt and ff_cold. One cycle with fb 33 ps ahead took +2.1 fC. The cause was the run's start, not the cycle. The operating point holds the detector clear, but with fb resting high the down flop came up set within 0.22 ns of the uic start (a 3 ns rerun of that deck with the flops probed). Its current ran until the first reference edge at 9.3 ns and drew 460 fC from the filter, at tt 410 fC. That pulled vctrl 109 mV down, and the loop rang from -0.51 to +0.36 ns. The pump's dump node was still recovering when the cycle with fb 33 ps ahead came, so that cycle's charge had the wrong sign. So at tt and ss_hot the run had not started in lock, as its description says it does (ff_cold was not looked at). The in-lock deck now reads the down flop at its first pause (0.5 ns). If the flop is set, a reference pulse 50 ps later clears it. A 20 ns rerun of the ss_hot deck with this clear drew 51 fC before the first planned edge, against 460 fC. The bench prints a line when it has cleared the flop. The measure of the correction sign is unchanged.

Oscillator fit of one band at ff_cold taking 54 minutes
   In the CI run at commit 70f9c47 the loop bench's oscillator fit of band 3 at ff_cold (fit_band_3, a 60 ns transient at 15 ps steps) ran from 14:27 to 15:21 UTC, where bands 0 to 2 took 2.5 to 3 minutes each, and the bench then ran past its 90-minute limit, which failed the CI run. Gmin and source stepping fail on every fit deck at ff_cold, and ngspice falls back to its transient operating point, by default 10 us at 100 ns steps. The time goes there, and it depends on the models. The same deck, run alone, finished in 30 s with only the kit's hsa mode set and took over 25 minutes under sign-off's start-up file. The difference is ``ng_nomodcheck``, which leaves the model parameters that ngspice's check would clamp (A2 above 1 in the kit's short pfets, for example) as the kit gives them. With those models a transient search of 1 us at 1 ns steps took 212 s, while 3 us at 10 ns steps and 100 ns at 100 ps steps each took about 10 s in all. The 100 ns search lands on the same bias and ring nodes within 5 mV as the 3 us one and as ngspice's own search with checked models; only the divider's flops, which have no state of their own at rest, come up different. Every oscillator fit now sets ``optran 1 1 1 100p 100n 0``, which changes nothing where gmin or source stepping succeeds. A design run of the loop bench at ff_cold with this change (``signoff sim signoff/lethe.toml loop --corner ff_cold`` at commit 3df624f) finished its nine oscillator fits in about 2.5 minutes of wall time, two at a time, and met every row at ff_cold (model_agreement 1.84 %, loop_cpu_s 2,838 with three design workers sharing the machine).

Bench time limits on a shared machine
   In the same run the ring bench (10 minutes) and the model bench (20 minutes) ran past their limits at some corners while design runs shared the machine, and gave no figures. Their limits are now 30 and 45 minutes, and their figures were taken with signoff sim at each corner.

Model
-----

Calibration window taken for the final lock
   The first rule for a finished cold start was a lock held for 110 reference cycles with no count restart. A calibration's first window runs 256 cycles in lock with no restart, so after a band search the rule fired inside the new calibration, and the bandwidth record that followed saw N step. A count restart within lock now marks a calibration, and a lock counts as final only when none has occurred since it was taken.

Case filter that matched by suffix
   cocotb's runner turns each case name into a pattern that also matches longer names ending with it, so calibrated_n20 also ran uncalibrated_n20. The harness passes a filter of exact names.

Tuning read before the ring had settled
   The first tuning staircase started at 0.83 V and measured each step 3 ns after it. After a step of vctrl the ring's frequency has a slow part (band 7 at tt read 398 MHz 10 ns after the step to 0.35 V and 389 MHz after 40 ns), so the bottom of each curve read up to 4 % high. The staircase now starts from the operating point at 0.35 V and waits 8 ns on every later step, and the bench prints the largest drift left within a step.

Tuning staircase unsettled on the redesigned ring
   On the redesigned ring the calibrated bandwidths moved from 2.63, 2.85 and 2.34 MHz at N = 10 (tt, ss_hot, ff_cold) to 2.92, 3.12 and 2.47 MHz, and at N = 20 from 2.34, 2.54 and 2.31 MHz to 2.10, 2.71 and 2.13 MHz (``signoff sim signoff/lethe.toml model --corner C`` at commit 96f9638, design runs), while the measured D lies within 4.0, 4.4 and 5.5 % of its exact value at tt, ss_hot and ff_cold. The model's block runs read the tuning curves from one staircase of vctrl a band, which waits 8 ns on each step, and the redesigned ring's gate lines carry about 1.1 and 2.3 pF and settle over tens of nanoseconds, with its start from en on the first step. The bench's own figure shows it: tuning_drift_max_pct is 13.4, 22.5 and 9.5 % at tt, ss_hot and ff_cold. Band 4 at tt then reads 356.5, 406.4, 513.6, 597.7 and 687.2 MHz at 0.35, 0.6, 0.83, 1.05 and 1.30 V, where the ring bench's settled runs give 373.4, 440.6, 528.3, 614.7 and 697.6 MHz at 0.35, 0.59, 0.83, 1.065 and 1.30 V (ring bench on the drawn ring, commit c44f26e). The model's curve bends at 0.6 V where the ring's does not, its gain at the lock points of N = 10 and 11 is 481 and 381 MHz/V against the ring bench's 371 and 370 MHz/V, and the calibration's N / (N + s) meets a gain change of 21 %. The loop bench's model_agreement at ss_hot rose to 12.0 % from 1.9 %. The staircase must wait for the ring to settle, within the block runs' price, and the bandwidth rows stay pending until it does.

   The cause was confirmed on band 4 at tt with design runs of the block-run decks of commit bf2d691, made by a script outside the repository. The staircase as landed read 356.5, 406.3, 513.6, 597.7 and 687.2 MHz. With en high and the ring started from the operating point (one stage node held low there, as the ring bench does), the first step read 370.7 MHz and the later ones 408.9, 514.8, 598.7 and 688.1 MHz, so the start from en explained only the first step. After the step to 0.6 V at 20 ns the frequency stayed at 370 MHz until 25 ns and reached 440 MHz only near 40 ns, because vctrl reaches the stages through the V-to-I diode, the nb line and the pb line in turn. Each point run alone for 30 ns from its own operating point read 370.5, 439.4, 522.4, 602.5 and 690.2 MHz over its last five periods. Its first periods run up to 3 % fast, since the ring's start moves the gate lines, and that part decays with about 2.5 ns. Over the second to sixth periods, the ring bench's window, the same runs read 374.2, 444.1, 528.2, 609.2 and 697.7 MHz, 1.0 to 1.1 % above the settled periods.

   Fixed by running every point of a band from its own operating point with en high and reading five periods from 10 ns on. The five points run one after another in one ngspice a band (commit fbe81de), because reading the models costs about 2 CPU seconds a run, and with the points side by side the tuning runs had cost 258 CPU seconds at tt against the staircase's 175 (both run alone, one after the other). In one ngspice they cost 166. From the operating point the first fb edge came after the 16th ph0 edge, past the end of most runs of the slower bands (none in band 4 at tt), so the run at 0.83 V lasts 23 periods and the divider's delay is read in every band. A gmin of 0.1 nS eases the operating point and moved band 4 at tt by 0.03 % at most. Each run's length comes from a guess at or below its frequency, the next faster band's at that voltage times the ratio of the two bands before (0.65 of band 0 for band 1), and a run with fewer than six edges after 10 ns runs again longer. tuning_drift_max_pct is now the drift within the five periods. Band 4 at tt reads 370.2, 439.4, 522.4, 602.7 and 690.4 MHz, whose gains between the points (277, 361, 365 and 351 MHz/V) follow the ring bench's settled runs above (280, 365, 368 and 353 MHz/V) within 1.3 %, with every frequency 0.9 to 1.1 % below them. The figures of ``signoff sim signoff/lethe.toml model --corner C --out /work/runs/model/NAME`` (design runs on a shared machine) are given below.

   .. list-table::
      :header-rows: 1

      * - Run
        - bw_n10_mhz
        - bw_n20_mhz
        - tuning_drift_max_pct
        - relock_us
        - coldstart_us
        - model_block_cpu_s (tuning)
        - model_cpu_s
      * - tt, commit 3f0300c
        - 2.65
        - 2.21
        - -0.35
        - 1.63
        - 42.32
        - 701 (359)
        - 854
      * - ss_hot, commit 3f0300c
        - 3.02
        - 2.52
        - -0.64
        - 2.09
        - 42.96
        - 726 (365)
        - 882
      * - tt, commit 5346dec
        - 2.65
        - 2.21
        - -0.35
        - 1.63
        - 42.32
        - 528 (224)
        - 647
      * - ff_cold, commit 5346dec
        - 2.48
        - 2.42
        - -0.13
        - 1.42
        - 40.48
        - 603 (289)
        - 741
      * - ss_hot, commit 5346dec
        - 3.02
        - 2.60
        - -0.74
        - 2.09
        - 42.96
        - 441 (211)
        - 542
      * - tt, commit fbe81de
        - 2.65
        - 2.21
        - -0.35
        - 1.63
        - 42.32
        - 533 (249)
        - 672
      * - ss_hot, commit dce93fe (code of fbe81de)
        - 3.02
        - 2.60
        - -0.74
        - 2.09
        - 42.96
        - 523 (224)
        - 651

   Commit 5346dec only shortens the runs of bands 2 to 7 with the better guess. The frequencies move by 0.04 % at most, and the divider delay at ss_hot, a mean over other fb edges, by 3 ps (430 against 433 ps). N = 20 at ss_hot then calibrated to code 55 against 53 (2.60 against 2.52 MHz), within the spread of its seeds. The machine's load moved the CPU times between runs by up to a third, so only runs made back to back compare (Sampled loop model, section Results). With the curves settled, both bandwidth rows are met at tt and ff_cold, and at ss_hot bandwidth_n20 is met and bandwidth_n10 misses at 3.02 MHz. Over the bench's six seeds N = 10 at ss_hot spreads 2.83 to 3.02 MHz, and the bench's own seed gives the highest, where the measured D lies 3.7 % above its exact value and the code comes out at 42 against 39 to 41 for the other seeds (commit 3f0300c). The causes of that miss were not separated in these runs.

   With these curves bandwidth_n10 still read 3.02 MHz at ss_hot, the highest of its seeds. Together with the pump's stronger dump follower (DR32, commit a9b67e9) both bandwidth rows are met at the three corners and over six seeds, with 2.51, 2.70 and 2.39 MHz at N = 10 and 2.46, 2.70 and 2.41 MHz at N = 20 in the CI run at 6ca5acb (Sampled loop model, section Results).

Tuning staircase shorter than the slow bands
   On the redesigned ring's extraction the model bench stopped at ss_hot with only two edges of ph0 in the 7 ns window of the staircase's second step (``signoff sim signoff/lethe.toml model --corner ss_hot`` at commit fedb6a5), because the larger bank puts band 7 near 200 to 300 MHz at the bottom of the window, where the landed ring ran near 400 MHz. A band with a step of fewer than three edges now runs again on a staircase two and then four times as long, and the bench stops only when the longest still holds fewer.

Calibrated bandwidth set by one pump current
   In the runs of the merged capture (``signoff sim signoff/lethe.toml model --corner C --out build/r2/base_C``) the calibrated bandwidth was 2.54 and 2.14 MHz at N = 10 and 20 at tt, 3.01 and 2.56 MHz at ss_hot and 2.38 and 2.32 MHz at ff_cold, with a seed spread at N = 20 of 1.97 to 2.48 MHz at tt and 2.11 to 2.74 MHz at ff_cold. The causes were separated on the sampled model alone with the block fits of those runs. The loop was held at the current that gives 2.5 MHz, calibrated once from there with the exact count, and blocks were replaced one at a time by ideal ones (down current equal to the up current, the band straight through its tangent at the lock point, the pump's voltage shape flat). The current that the calibration returned, as a share of the one for 2.5 MHz, was as follows.

   .. list-table::
      :header-rows: 1

      * - Model
        - tt, N = 10 / 20
        - ss_hot, N = 10 / 20
        - ff_cold, N = 10 / 20
      * - as measured
        - 0.98 / 0.84
        - 1.13 / 1.01
        - 0.94 / 0.87
      * - down current equal to up
        - 0.80 / 0.95
        - 0.90 / 1.04
        - 0.75 / 0.97
      * - and a straight band
        - 0.93 / 0.98
        - 0.99 / 1.06
        - 0.95 / 0.97
      * - and a flat voltage shape
        - 0.96 / 0.98
        - 1.03 / 1.05
        - 0.96 / 0.97

   The largest part is the pump. A step up runs on the up current and a step down on the down current, while in lock the loop's small-signal gain follows whichever side its static phase extends. In range 0 the down current is 1.11 to 1.23 times the up current between the lock points of N = 20 and N = 10 (runs at 0.83 and 0.45 V in the final runs below), and in the model of those runs the static charge extended the down side at N = 10 at every corner and at N = 20 at ss_hot, and the up side at N = 20 at tt and ff_cold (see the next entry for tt). The second part is the bend of band 7 at N = 10, whose gain rises by a factor of 1.34, 1.28 and 1.46 at tt, ss_hot and ff_cold between the lock points of N = 10 and 11, so the step measures a gain above the one at N = 10. The calibration's form (D_target, the tz factor and its exponent) leaves -4 % to +5 %, and the rounding of the code at most half a step (1.1 to 1.4 %). The random part is small by comparison: over eight seeds at tt and N = 20 the decoded words stayed within a sixth of a period of the exact count with no whole-period error, and the current from one pass spread by 3.0 % (sigma) from the target gain and 5.7 % from the reset setting, where the only pass ran, because D is smaller there and the 64-sample moment noisier.

   The logic keeps the specification's windows, 256 settled samples at N before the step and 256 after it, and now always runs a second pass from the result of the first, so that the moment is read near the target gain. The cold start grows from 24.7 to 40.4 us on the logic bench (case cold_start_n20). The mends tried against the pump's part are recorded under the bandwidth rows below, and the final runs are given in the model's manual (section Results).

Range 0 of the pump modelled with range 1's voltage shape
   The model took the change of the pump's currents with the control voltage from runs at range 1 only and applied it to range 0, where every calibrated setting lies. In the final run at tt (``signoff sim signoff/lethe.toml model --corner tt --out build/signoff/sim_model_tt``) code 32 of range 0 gives a down current 1.21 times the up current at 0.45 V, where range 1's shape read 1.30, and a charge at zero phase error of 2.3 fC against 5.4 fC. At 0.83 V range 1's shape read -0.2 fC against 0.9 fC, which put the loop at N = 20 on the wrong side of the detector. With the step and return of attempt 1 (below) and range 1's shape the model bench's cases on the merged capture's block fits (``python3 -m lethe model --params``) read 2.19 MHz there, and that form's run with range 0's own shape read 2.49 MHz. Range 0 now has its own shape and static charge from runs at 0.45, 0.83 and 1.05 V, which cost about 30 CPU seconds more of block runs.

Final lock taken in the return window
   With the step and the return of attempt 1 (below), the logic declared lock again within the second window, where neither N nor the count changes, so the rule for a finished cold start fired before the arithmetic and the bandwidth record saw the new current arrive. A lock now counts as final only when the logic has no calibration running or pending. The rule stays with the specification's windows, because a second pass follows every first one.

Bandwidth stretch at N = 10 after three attempts (open)
   The runs of attempt 3 (``signoff sim signoff/lethe.toml model --corner C --out build/signoff/sim_model_C``) met both bandwidth rows at the three corners: 2.38 and 2.33 MHz at N = 10 and 20 at tt, 2.83 and 2.60 MHz at ss_hot, and 2.22 and 2.38 MHz at ff_cold. The stretch row at N = 10 (2.3 to 2.7 MHz) misses at ss_hot by 0.13 MHz and at ff_cold by 0.08 MHz. Over six seeds N = 10 spreads 2.73 to 2.86 MHz at ss_hot and 2.17 to 2.39 MHz at ff_cold.

   Attempt 1 took window 1 on the step to N + s and window 2 on the return to N, so that D was the mean of one response on each pump current, with the N factor N / (N + s / 2) and two passes. Its runs (the same command on the sources of that form) gave 2.31 and 2.49 MHz at N = 10 and 20 at tt, 2.58 and 2.72 MHz at ss_hot, and 2.33 and 2.62 MHz at ff_cold, which met both rows and missed the stretch at N = 20 at ss_hot. It has no settled window before the step, so it departs from the specification's windows, and it was set aside.

   Attempt 2 raised the tz exponent to 1.05 on the step and return, which on the linear loop splits the error of two passes between R x 0.8 and R x 1.25 (+2.8 and +2.6 %, against -0.1 and +5.2 % with 0.9), and started the gain table at 8 cycles to keep it in 13 bits. With the model files of attempt 1's runs (``python3 -m lethe model --params``) the model bench's cases gave 2.25 and 2.49 MHz at tt and 2.47 and 2.68 MHz at ss_hot. The miss moved from ss_hot at N = 20 to tt at N = 10, where tz reads 8 % above its target and the setting fell by one code, so the change was reverted and the plan's 0.9 kept.

   Attempt 3 is the form now built: the specification's windows, a settled window at N before the step and one after it, run twice, the second pass from the first result. It gave the figures above.

   None of them reached the stretch at N = 10, because the rest of the error there is the blocks'. N = 10 locks low in band 7 (0.56, 0.48 and 0.51 V at tt, ss_hot and ff_cold). The calibration steps up there, so it measures the loop on the pump's up current, while in lock the loop runs on the down side, and in range 0 the down current is 1.19, 1.23 and 1.19 times the up current at those points (1.11 to 1.23 between the lock points of N = 20 and N = 10). That sets the bandwidth high by about the same ratio. Band 7's gain rises by a factor of 1.34, 1.28 and 1.46 between the lock points of N = 10 and N = 11, so the step measures a gain above the one at N = 10, which sets the current low. On the sampled model with the block fits of the final runs (two passes in the specification's form from the reset setting, exact count, code rounded, one seed), the bandwidth at N = 10 at tt, ss_hot and ff_cold is as follows.

   .. list-table::
      :header-rows: 1

      * - Model
        - tt
        - ss_hot
        - ff_cold
      * - as measured
        - 2.38
        - 2.78
        - 2.28
      * - pump's down current equal to its up current, alone
        - 2.02
        - 2.30
        - 1.96
      * - band 7 straight through its lock point at N = 10, alone
        - 2.80
        - 2.95
        - 2.83
      * - both
        - 2.37
        - 2.57
        - 2.44

   The two block parts offset each other, so either mended alone would break a row: the pump alone takes N = 10 below 2.125 MHz at tt and ff_cold, and the band alone takes it above 2.875 MHz at ss_hot. The fixes belong together to the ring (band 7's gain within about 10 % between 500 and 550 MHz, or 500 MHz placed higher in band 7) and to the pump (down and up currents within 5 % in range 0 from 0.45 to 0.95 V). With both, the model's figures lie within the stretch at the three corners, and ss_hot stays 2.8 % above 2.5 MHz. At N = 20 the same study gives 2.33, 2.60 and 2.44 MHz as measured and 2.47, 2.67 and 2.41 MHz with both mended. After the pump table's fit was mended (next entry) the stretch row at N = 10 misses at ff_cold only, with 2.14 MHz in the CI run.

Pump table fitted from back-to-back offsets
   The model's pump table ran its offsets one cycle after another (+3, -3, +1.5, -1.5 ns and zero). The pump's dump node takes longer than a reference cycle to return after a pulse (Design failures, section Bias, pump and detector), so part of each pulse's charge arrived in the next offset's cycle with the opposite sign, and the late part of an up pulse was fitted as down current. Every offset is now followed by a cycle at zero offset, whose excess over the static charge is given back to the offset (``blocks.owed_charges``), and both detector flops start clear. With the fit mended the calibrated bandwidth moves from 2.38 and 2.33 MHz at N = 10 and 20 to 2.31 and 2.34 MHz at tt, from 2.83 and 2.60 to 2.65 and 2.55 MHz at ss_hot, and from 2.22 and 2.38 to 2.14 and 2.48 MHz at ff_cold (``signoff sim signoff/lethe.toml model --corner C --out build/signoff/sim_model_C`` on each revision). Range 0 at 0.45 V still reads 1.21, 1.25 and 1.17 times more down current than up at tt, ss_hot and ff_cold, so the late charge was only part of that parting. The lowest of six seeds at ff_cold and N = 10 reads 2.05 MHz, below the row, and the zero cycles take the model bench's block runs to 401 to 433 CPU s with three corners running at once.

Slow relock at the bottom of the window
   At ff_cold, with the redesigned ring and the first-cut pump, the relock back from N = 11 to N = 10 took 3.49 us against the 3 us of the relock row, because the down current was about half the up current in band 7 at 0.58 V. With the redesigned pump the final runs' relock row reads 1.63, 2.03 and 1.46 us at tt, ss_hot and ff_cold, and the slowest of the 40 relocks to the farthest in-band N is 2.13 us at ff_cold.

Benches
-------

Divider bench counting the start
   The first divider bench reported 9, 14 and 16 periods for N = 10, 19 and 20, because it measured from the second feedback edge after time zero, and an undefined start gives extra early edges. The bench now ignores the first 2 N + 4 periods and checks four later periods one by one.

Close time points printed as equal
   At its default precision wrdata prints time points closer than 10 fs as equal, so the reader refused the file as not increasing. Every deck that writes waveforms sets numdgt to 15.

Failed transient with exit code 0
   ngspice -b returns 0 after a failed transient. Every deck checks its last time point and quits with 1 when the run stopped short.

Kit delay cell at the slow corner
   At ss_hot the all-transistor loop stops before its operating point, because BSIM4's parameter check finds a negative Pclm and Dsub in the bin of the hvt pfet inside the kit's dlygate4sd3_1, which the first capture used to hold its rising copy. The rebuilt capture holds no kit delay cell and simulates at every corner.

Pull-in refused at the slow corner
   At ss_hot the lock voltage in band 0 is 1.33 V and the preset leaves the filter at 0.89 V, so the settling run slips cycles while it pulls in. The phase-error measurement paired each feedback edge with one reference edge and refused the whole record, so the corner gave no figure. The settling run's error now pairs the edges in order from the step on, so a slip stays in the record as an error past half a period, the wander and static phase are taken over the last 16 cycles, which must hold no slip, and the band is chosen at the preset voltage as the band search chooses it. With the redesigned ring the lock point at ss_hot moved to 0.82 V in band 2, and the CI run's settling run there settled in 1.06 us with no slip.

Reset pulse outside the noise bench's window
   The noise bench's first run at ss_hot stopped with no reset pulse found. It looked for the detector's outputs within 1 ns of the edges and ended the run 1.5 ns after them, and at ss_hot the down output falls 1.58 ns after the source edge. The run now lasts 3 ns after the edges and the window takes the first half of that.

Lock point taken before the ring settled
   The noise bench took the control voltage for 1 GHz from runs of 10 ns averaged from their third rising edge, and checked it only in the ISF runs, which last about 60 ns, against 1 GHz within 1 %. A ring whose starving lines settle over tens of nanoseconds after the operating point therefore runs at another frequency in the ISF runs than in the runs that placed it. On the redesigned ring's schematic at tt (commit 159287d) the earlier bench put the lock point at 0.7617 V, and the ISF runs there ran at 996.4 MHz, inside the check by 0.64 %. Every lock-point frequency now comes from a run whose last two windows of 10 ns agree within 0.05 %, a last run at the lock voltage is checked against 1 GHz, and the ISF runs continue from that run's state. The same ring then locks at 0.7694 V, its lock run runs at 999.99 MHz and its ISF runs at 1001.4 MHz, the difference coming from their finer time step (Noise bench, section Results).

Settled band search over the price at the fast corner
   With every band run for 40 ns to settle, the noise bench's band search still walked down from band 0 until a band fell below 1 GHz. On the redesigned ring's schematic at ff_cold that took six bands, and the bench took 369 CPU s against its price of 6 minutes. The search now bisects the bands and asks for three or four, and the same run took 304 s with the same figures.

Bias path referred through the summed supply current
   The noise bench referred the noise of the ring's bias path to vctrl through the ring's summed supply and ground current at a held rest point. A transient of the free ring with the nb diode's own noise injected from a fixed seed (the noise cross-check) gave 5.0 dB more phase noise from 3 to 25 MHz than the estimate for that device on the landed ring, and 6.4 dB more on the redesigned ring's schematic. A steady current across the diode moved the running ring 3.7 and 4.2 dB more than the referral implied. The summed current is only a proxy for the frequency. vctrl moves the V-to-I device's and its mirrors' branch currents as well as the stages', while a current at the diode moves only the stages', so the proxy is larger for vctrl than for the diode and the gain from vctrl read high. That split was not measured on its own. The bench now takes the ring's frequency itself as the output of ``.noise``, as the sum of the voltages of the starvers' gate lines pb and nb weighted by the running ring's gain to each, which two steady runs with a small current into each line measure at the lock point. The ``.noise`` gain from vctrl to that output must agree with the measured oscillator gain within 10 %, and on the drawn redesigned ring at tt it agreed within 0.1 %. The cross-check then gave +0.1 dB for the nb diode, and the steady gain to a current across it agreed with the referral within 0.01 dB (Noise bench, section Referral through the gate lines).

Ring off its gain point in the lock run (open)
   The pump bench's lock run now has the ring running. In its first mismatch run at tt (``signoff sim signoff/lethe.toml pump --corner tt -j 2``, commit dcfeccc), which refused a ring more than 5 % from 1 GHz, samples 3 and 4 stopped with their rings at 1090.5 and 1059.2 MHz, and sample 2 ran at 1012.8 MHz. The gain runs read each ring from 5 to 16 ns after its start and place the lock voltage there, while the ring's gate lines settle over tens of nanoseconds (Model, Tuning staircase unsettled on the redesigned ring), so the ring runs faster from 40 to 100 ns into the lock run, where its frequency is read. The check now refuses only a ring more than 25 % from 1 GHz, one that has not started or runs in another band, and the bench prints the ring's frequency in lock (ring_lock_mhz). The gain and the lock voltage still come from the early runs.

Gain change from five control points
   The ring bench first judged DR38's change of local gain from its sweep of five control points. In a design run of 20 points 50 mV apart on bands 0 and 7 of the landed ring at tt, band 0 from N = 18 to 19 changed its gain by +5.2 %, which the five points read as +21.7 % by interpolation and +8.5 % through a cubic spline. The bench now also runs the lock points of N and N +/- 1 on every band that the search can pick, and takes the gain from a spline through all of a band's points. A knee-shaped test curve is then judged within 0.5 points plus 5 % of its true change.

Frequency window that followed the record's end
   Each point of the ring bench took its frequency over the last five periods of its run, so two runs of the same lock points, 7.4 and 6.8 periods long, gave gain changes 1 to 2 points apart. Every point now takes the five periods after the first, which moved the landed ring's fastest frequency at tt from 1416.9 to 1417.9 MHz.

Band search failing at N = 10 and 11
   The ring bench's copy of lethe_ctrl's band search, checked against the RTL in Icarus, found that the landed ring's band 7 ran at 552.8, 555.2 and 594.6 MHz at the preset at tt, ss_hot and ff_cold (ring bench at commit 0d38331 of the branch ringbench). Every trial at N = 10 and 11 then counts fast, and the RTL raises band_fail, although band 7 reaches both N inside the window. The model's cases never read band_fail. The redesigned ring's larger bank puts band 7's preset below 500 MHz at the three corners (Ring oscillator, Redesign for flicker and range, second attempt).

Start-up record shorter than the slowest band
   The ring bench recorded its start-up run for the periods of a fixed 400 MHz guess. On the redesigned ring's extraction at ss_hot band 7 runs at 206.5 MHz at the window's bottom and settles 20.46 ns after en, so its sixth edge fell just after the 37 ns record and the bench stopped. The record now follows the band's swept frequency at that point.

Transient operating point without source stepping
   A first attempt to bound the operating point of the all-transistor run used ngspice's optran command with source stepping switched off. At tt the 2 ns transient operating point then found a state that drew 10.6 mA, and the run stopped at 131 ns on a time step too small at a bias node. The command now keeps the initial iteration and source stepping ahead of the short transient operating point, which is reached only where source stepping fails.

Design runs without the sign-off settings
   The ring bench run outside signoff at ss_cold gave band 0 at 615.2 to 1080.3 MHz over the window, where ``signoff sim`` had given 622.7 to 1088.3 MHz from the same deck. Signoff runs ngspice with a .spiceinit that sets ngbehavior=hsa. Without it band 0 at 1.30 V moved by -0.7 % at ss_cold, +0.6 % at ff_cold, -0.2 % at ss_hot and 0.01 % at tt. Every design run of a signoff bench now has the same .spiceinit in its run folder, and rerunning the signoff deck that way gave 622.7 to 1088.3 MHz again.
