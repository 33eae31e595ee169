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
   With both pulses at zero offset the ripple at the reference frequency comes mostly from the static charge, about 2 Q f |Z| through the filter, so it inherits that charge's sensitivity to the time step. At 100 ps the spur at ff_cold read 2 to 3 dB low and varied by 1 dB from one pair of cycles to the next. The bench takes the ripple from a run at 20 ps, which repeats within 0.1 dB, though a 10 ps run at ff_cold still read 0.7 dB higher.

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
