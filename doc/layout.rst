Layout of the ring and its bank
===============================

lethe_ring and lethe_bank are the one analog layout of lethe-clock. One Magic Tcl script, ``layout/lethe_ring.tcl``, draws both cells, and ``make layout`` runs it into ``build/layout/lethe_ring.gds`` and ``build/layout/lethe_bank.gds``. The GDS files are built, never committed. ``make extracted`` takes Magic's extraction through ``signoff extract`` and merges its parallel fingers into multiplied devices (``lethe/extraction.py``). The merged netlist is what every bench simulates, in sign-off and in design runs alike. ``layout/plot.py`` draws ``doc/layout.png`` from the built GDS.

.. image:: layout.png

What the script draws
---------------------

The script places the kit's devices and draws the wires of the two cells, and nothing else. Transistors, taps and contacts are painted on the kit's Magic layers, one procedure per transistor with its gate fingers upright. Each transistor gathers its sources on a metal 1 bar on one side of its diffusion and its drains on a bar on the other, so the devices of a stack meet bar on bar. The two MOS capacitors have their sources and drains joined over the top of the diffusion. Each resistor is the one device of the schematic, drawn by the kit's res_high_po_0p35 generator in a cell of its own. R4 (15.1 um) is straight, and R1, R2 and R3 are snakes whose heads both lie at the bottom. A MIM is a mimcap on its metal 3 bottom plate, with its top plate on metal 4. Metal 2 runs upright and metal 3 along the cell. Every port is labelled on metal in the top cell. The layout matches the schematic device for device, and lvs needs no waiver.

Magic extracts a snake shorter than its legs add up, by an amount that does not follow the number of bends, so each leg length comes from a trial extraction of the generator's cell (Design failures, section Layout of the ring and its bank).

.. list-table::
   :header-rows: 1

   * - Resistor
     - Schematic length (um)
     - Legs
     - Extracted length (um)
   * - R1
     - 55
     - 4 of 14.69
     - 54.99
   * - R2
     - 300
     - 16 of 18.91
     - 300.35
   * - R3
     - 400
     - 20 of 20.08
     - 399.91
   * - R4
     - 15.1
     - 1
     - 15.1

lethe_ring, 175 um by 72.9 um:

* The vdd rail runs along the cell and the vss rail 26.5 um above it. Pfets stand on the vdd rail in one n-well band, and nfets hang from the vss rail with their drains down.
* The bias section, 106 um long, holds the floor (M1 to M5), the filter's bypass (M7, M8, M11, M12), the floor copy M9, the control current (M13 to M17), the pb diode M18 and the enable inverter and pull-ups (M19, M20, M24, M25).
* The filter capacitor M6 (two fingers of 20 by 20 um) lies below the vdd rail in the same n-well, with a well tap of its own along its bottom edge. The delay capacitor M10 (20 by 20 um) and the four resistors stand above the vss rail on the free substrate, with a substrate tap above M10.
* Three stage slices of 23 um each are drawn by one procedure. The tail pfet (16 fingers of 5 by 1 um, lvt) runs the length of the slice along the vdd rail. Above it stand the switching pfet (4 fingers of 6 um), the switching nfet (2 of 6 um) and the tail nfet (12 fingers of 2.75 by 0.5 um). The phase buffer and the stage's enable switch stand past the tail nfet's end, above the tail pfet, so their pfets reach the vdd rail on metal 2 across it.
* The 4.2 um MIMs on ph1 and ph2 stand above the vss rail over the slices of those phases, and ph0 carries none, as in the schematic.

Apart from a few joins of neighbours on metal 1, every net runs on its own metal 3 track, and each pin reaches its track on a metal 2 drop. The bias nets' tracks end within the bias section. Each stage node's track lies 1 um from two quiet tracks (vss and en for s0, en and enb for s1, enb and vss for s2). Every drop onto a stage track reaches the top stage track, whichever track it serves, so each node carries the same wire and crosses the other two nodes' tracks the same number of times.

.. list-table::
   :header-rows: 1

   * - Track
     - y (um)
     - Runs over
   * - pb
     - 5.36
     - M17 to the cell's right edge, over the tail pfets' gate pads
   * - fa, fg, fp, ff, byp, ed, pv
     - 7 to 13, 1 um apart
     - the bias section
   * - vss
     - 14
     - the stage slices
   * - s0, en, s1, enb, s2
     - 15 to 19, 1 um apart
     - the stage slices (en and enb from the bias section)
   * - vss
     - 20
     - the stage slices
   * - nb
     - 20.88
     - M24 to the cell's right edge, over the tail nfets' gate pads

lethe_bank, 35.3 um by 10.9 um: seven 3.6 um MIM units at a 5.2 um pitch under one metal 4 strip, which is the stage node. Each bit has one metal 3 bottom plate (one, two and four units), switched to vss by one, two and four 2 um nfet fingers. The pitch holds the kit's 1.34 um from a MIM to unrelated metal 3 (capm.11).

Checks
------

``signoff/lethe_ring.toml`` judges the two cells alone (kind analog, with the locked lethe_ring limits). It runs the kit's KLayout deck and Magic's full rules, matches the extraction to the schematic in netgen, extracts capacitance only, and runs the ring bench on every band of the extracted ring at five corners for ring_range_high, ring_range_low and ring_band_overlap: tt, ss_hot, ff_cold, ss_hot_passives_low (ss devices with res and cap low, 1.71 V, 125 C) and ss_cold (ss devices with res and cap high, 1.71 V, -40 C). The bias, filter, divider, output buffer and kit-cell loads around the ring stay schematic there, as in the loop. Its fault is a patch to a copy of the script that stops the bank's metal 4 strip one unit short, so one MIM's top plate floats, and lvs of lethe_bank must fail.

Both configurations name the merged netlist as the project's extraction (the key ``extracted``), and signoff checks that it matches the schematic and holds at least half of Magic's capacitance. It holds all of it, since the merge keeps every wiring capacitor. ``signoff/lethe.toml`` gives the two cells their layout keys, so every bench there simulates the extracted ring and bank. ``spice/lethe_vco.spice`` keeps 2 fF on each stage node for the route from the node's track at the ring's edge to its bank, because the two cells are drawn apart and that route is not drawn. The schematic's estimate of the stage wiring (24 fF to vss and 1.75 fF to each other stage node) is gone from it, since the extraction now carries that wiring.

Results of ``signoff run signoff/lethe_ring.toml --only drc,lvs,pex,faults`` at commit de06790, where the fault also passed:

.. list-table::
   :header-rows: 1

   * - Cell
     - drc
     - lvs
     - area
     - wiring
   * - lethe_ring
     - no violation
     - 55 devices and 11 ports match
     - 12,756.6 um²
     - 900.6 fF
   * - lethe_bank
     - no violation
     - 6 devices and 6 ports match
     - 385.80 um²
     - 25.16 fF

The stage nodes' wiring below is the sum of the capacitors on each node in ``build/extracted/lethe_ring.merged.spice`` (``make extracted`` at commit de06790), in fF. Any two stage nodes couple by 1.72 to 1.78 fF. The schematic's estimate, 24 fF to vss and 1.75 fF to each other stage node, comes within 1.0 fF of every node.

.. list-table::
   :header-rows: 1

   * - Node
     - Wiring
     - To the other two stage nodes
     - To en and enb
     - To vss
   * - s0
     - 28.13
     - 1.78 and 1.72
     - 6.34
     - 8.78
   * - s1
     - 28.50
     - 1.78 and 1.73
     - 11.58
     - 4.07
   * - s2
     - 28.13
     - 1.72 and 1.73
     - 6.13
     - 9.04

Design runs
-----------

Outside sign-off, ``python3 -m lethe ...`` and the make targets take the extracted ring from ``build/extracted`` and the other blocks' schematics from ``build/xschem``, as sign-off does.
