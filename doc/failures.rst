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

Bias, pump and detector
-----------------------

Bias pfets too weak
   Bias pfets of W = 4, L = 4 um needed 1.6 V of gate drive for 10 uA, so the K = 4 nfet went into triode and a DC sweep found a 0.3 uA state below 1.65 V. Pfets of W = 32, L = 4 um with nfets of L = 4 um give 9.94 uA and 12.5 %/V.

Start-up device outside its model bin at ss
   A start-up pull-up of W = 0.42, L = 20 um stopped the ss_hot run because BSIM4 reported a negative Pclm for that bin. W = 0.5 um simulates at every corner.

Charge sharing in the pump
   Without cascodes each steering node carried about 0.27 pF of array drain and jumped between the dump level and the output on every edge, giving +136 fC at 0.35 V and -70 fC at 1.45 V for a zero phase error. One cascode on each side hides the array capacitance and leaves about +/- 20 fC.

Down current rising with the output
   Sink cells of L = 2 um let the down current climb with the output voltage (5.3 % mismatch). Sink cells of L = 8 um fixed it.

Detector driver skew and reset delay
   Output drivers from inv_2 and buf_2 cells were 49 ps apart; a weak inv_1 with cross-coupled inv_2 pairs brings this to 20 ps. One delay cell in the reset path gave only 115 ps at ff_cold, so the path uses two.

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

Capture
-------

Lost fine state
   The first sweep at 20 ps steps gave one jump of two sixths: fine state 3 never appeared, because ph0 carries the prescaler clock, the capture's clock pins and 25 fF with the same drive as ph1 and ph2, and its edges lagged by about 100 ps. The bench now drives each phase as strongly as the ring's phase buffer, and the 5 ps sweep has no miss. State 3 is still only 25 ps wide, so the ring's ph0 buffer needs more drive.

Logic
-----

Lock test blind to the Johnson bits
   Every window of the first testbench held exactly 32 N periods, a multiple of 16, so each window began and ended at the same prescaler state and a broken Johnson decoder still passed. A case with 32 N + 7 periods a window catches it.

Loop bench
----------

Slow bias start-up from zero
   Started with uic, the bias took about 2.4 us to reach its current, and the pump delivered almost no charge until then, so the first loop run oscillated with phase errors of +/- 4 ns. The loop decks now start from an operating point with the bias enabled.

Operating point with d_cosim and an initial condition
   ngspice 45 crashes in the operating point of a deck that holds d_cosim together with an .ic or .nodeset. The behavioural settling run therefore starts with no initial condition, and the logic's reset holds the filter at its preset for 30 reference cycles before CTRL is written.

Benches
-------

Divider bench counting the start
   The first divider bench reported 9, 14 and 16 periods for N = 10, 19 and 20, because it measured from the second feedback edge after time zero, and an undefined start gives extra early edges. The bench now ignores the first 2 N + 4 periods and checks four later periods one by one.

Close time points printed as equal
   At its default precision wrdata prints time points closer than 10 fs as equal, so the reader refused the file as not increasing. Every deck that writes waveforms sets numdgt to 15.

Failed transient with exit code 0
   ngspice -b returns 0 after a failed transient. Every deck checks its last time point and quits with 1 when the run stopped short.

Kit delay cell at the slow corner
   At ss_hot the all-transistor loop stops before its operating point, because BSIM4's parameter check finds a negative Pclm and Dsub in the bin of the hvt pfet inside the kit's dlygate4sd3_1, which the capture uses to hold its rising copy. The capture needs its own delay device before the loop can run at ss_hot. It is listed as open.

Pull-in refused at the slow corner
   At ss_hot the lock voltage in band 0 is 1.33 V and the preset leaves the filter at 0.89 V, so the settling run slips cycles while it pulls in. The phase-error measurement pairs each feedback edge with one reference edge and refuses the whole record, so the corner gives no figure. The fix, not made yet, is to measure only from the last slip on, and to preset the filter nearer the lock voltage of the chosen band.

Transient operating point without source stepping
   A first attempt to bound the operating point of the all-transistor run used ngspice's optran command with source stepping switched off. At tt the 2 ns transient operating point then found a state that drew 10.6 mA, and the run stopped at 131 ns on a time step too small at a bias node. The command now keeps the initial iteration and source stepping ahead of the short transient operating point, which is reached only where source stepping fails.
