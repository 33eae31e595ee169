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
   The rebuilt capture first ran the whole sweep on the real prescaler, at seven VCO periods a position so that the late copy was in. The capture bench took 696 CPU s at tt against the 480 s allowed, because the prescaler switches every VCO period and every position waited for the late copy. The sweep now takes the Johnson state from sources and holds the gray count, at three VCO periods a position, and the real prescaler runs in a separate wrap run of six samples. Under signoff sim the bench takes 423 CPU s at tt, 365 s at ss_hot and 393 s at ff_cold, on a machine shared with other runs.

Prescaler bench at 2.5 GHz
   At ss_hot and 2.5 GHz the prescaler bench reported a Johnson error, a gray error and a toggle after the gate closed, with the count itself right. The pstate buffers settle up to 430 ps after the clock edge, longer than the 400 ps period, while the flops' own outputs settle within 250 ps, and the bench read the buffered outputs just before the next edge. The enable also fell 0.4 periods before a rising edge, less than the clock gate's latch needs there. The bench now reads the Johnson state on the flops' outputs and drops the enable just after a rising edge.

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
