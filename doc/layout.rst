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
     - 800
     - 40 of 19.98
     - 800.11
   * - R4
     - 15.1
     - 1
     - 15.1

lethe_ring, 175 um by 71.2 um:

* The vdd rail runs along the cell and the vss rail 26.5 um above it. Pfets stand on the vdd rail in one n-well band, and nfets hang from the vss rail with their drains down.
* The bias section, 106 um long, holds the floor (M1 to M5), the filter's bypass (M7, M8, M11, M12), the floor copy M9, the control current (M13 to M17), the pb diode M18 and the enable inverter and pull-ups (M19, M20, M24, M25).
* The filter capacitor M6 (two fingers of 20 by 20 um) lies below the vdd rail in the same n-well, with a well tap of its own along its bottom edge. The delay capacitor M10 lies beside it out of the well, as four fingers of 10 by 20 um with a substrate tap along their bottom edge, so that every point of its diffusion lies within the 15 um of rule LU.2 of a tap. A metal 2 jump ties its sources and drains to the vss rail. The four resistors stand above the vss rail on the free substrate.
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

Results of ``signoff run signoff/lethe_ring.toml --only drc,lvs,pex,faults`` at commit c44f26e, where the fault also passed:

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
     - 12,465.3 um²
     - 933.6 fF
   * - lethe_bank
     - no violation
     - 6 devices and 6 ports match
     - 385.80 um²
     - 25.16 fF

The stage nodes' wiring below is the sum of the capacitors on each node in ``build/extracted/lethe_ring.merged.spice`` (``make extracted`` at commit c44f26e), in fF. Any two stage nodes couple by 1.72 to 1.78 fF. The schematic's estimate, 24 fF to vss and 1.75 fF to each other stage node, comes within 1.0 fF of every node.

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

Ring bench on the extraction
----------------------------

Results of ``signoff sim signoff/lethe_ring.toml ring --corner C --out DIR`` at commit c44f26e, with ``build/venv/bin`` first on PATH as the Makefile sets it, because the bench imports scipy. At ss_hot that run stopped in its start-up run, whose record followed a fixed guess of 400 MHz and ended just before band 7's sixth edge at 0.35 V (206.5 MHz there). The bench now records the start-up for the periods of band 7's swept frequency (Design failures, section Benches), and the CI run of this landing gave the table's range, margin, gain-change and band-search figures at the five corners to the last digit, start-up times of 14.67, 20.48, 14.28, 15.41 and 13.89 ns, and CPU times of 493, 641, 620, 567 and 542 s, with every bench of both configurations sharing the machine. The ss_hot row of the table is the design run with the longer record. The extracted ring settles 20.48 ns after en at ss_hot in the CI run, against 14.15 ns on the schematic.

The least reach margin is how far the band that the search picks for some N tunes beyond that N's frequency. The largest gain change is DR38's change of local gain between the lock points of N and N +/- 1. band_search_failed counts the N for which no two bands bracket N times 50 MHz at the preset.

.. list-table::
   :header-rows: 1

   * - Corner
     - fmin_mhz
     - fmax_mhz
     - overlap_pct
     - Tuning margin (%)
     - Least reach margin (%)
     - Largest gain change (%)
     - band_search_failed
     - Start-up (ns)
     - CPU (s)
   * - tt
     - 254.1
     - 1697.8
     - 44.8
     - -3.8
     - 13.6
     - 3.97
     - 0
     - 14.66
     - 361.1
   * - ss_hot
     - 206.5
     - 1488.3
     - 27.5
     - -8.5
     - 13.5
     - 7.09
     - 0
     - 20.46
     - 478.6
   * - ff_cold
     - 333.7
     - 2140.1
     - 49.3
     - -2.5
     - 24.7
     - 1.59
     - 0
     - 14.28
     - 476.6
   * - ss_hot_passives_low
     - 371.3
     - 1713.1
     - 37.1
     - -6.3
     - 10.6
     - 12.13
     - 0
     - 15.41
     - 419.9
   * - ss_cold
     - 162.6
     - 1065.5
     - 52.0
     - -3.9
     - 6.5
     - 14.95
     - 4
     - 13.89
     - 413.8


ring_range_high (at least 1000 MHz), ring_range_low (at most 500 MHz) and ring_band_overlap (at least 10 %) are met at every corner. At ss_cold band 0 reaches 1065.5 MHz, 6.5 % above 1000 MHz. Its preset lies at 804.4 MHz, so no two bands bracket N = 17 to 20 and the search would raise band_fail there. The local gain changes by 14.95 % between the lock points of N = 14 and 13 in band 0 at ss_cold, and by up to 12.13 % at ss_hot_passives_low, against the plan's 10 %. The tuning margin is the least of each band's reach below and above its preset frequency less what it needs there, and it is negative at every corner. These are figures of the ring's design, which its schematic shows as well (a tuning margin of -5.3 % at tt in the --schematic run below).

Tuning per band
~~~~~~~~~~~~~~~

Each band's preset frequency at 0.83 V, how far it tunes below and above it over 0.35 to 1.30 V, what it needs there (10 % plus half the step to the neighbouring band), its least local gain, and its gain at the preset over the preset frequency. The figures come from the runs of the table above.

tt:

.. list-table::
   :header-rows: 1

   * - Band
     - Preset (MHz)
     - Tunes down / up (%)
     - Needs down / up (%)
     - Least gain (MHz/V)
     - Normalised gain (1/V)
   * - 0
     - 1378.8
     - 23.5 / 23.1
     - 27.3 / 10.0
     - 605
     - 0.526
   * - 1
     - 1025.0
     - 28.0 / 28.1
     - 25.7 / 27.3
     - 528
     - 0.637
   * - 2
     - 780.2
     - 29.2 / 31.1
     - 21.4 / 25.7
     - 411
     - 0.686
   * - 3
     - 635.4
     - 29.3 / 31.9
     - 20.1 / 21.4
     - 335
     - 0.693
   * - 4
     - 528.3
     - 29.3 / 32.0
     - 17.9 / 20.1
     - 280
     - 0.694
   * - 5
     - 456.5
     - 29.2 / 32.1
     - 17.2 / 17.9
     - 239
     - 0.694
   * - 6
     - 398.8
     - 28.9 / 32.2
     - 15.8 / 17.2
     - 207
     - 0.692
   * - 7
     - 357.0
     - 28.8 / 32.1
     - 10.0 / 15.8
     - 186
     - 0.687

ss_hot:

.. list-table::
   :header-rows: 1

   * - Band
     - Preset (MHz)
     - Tunes down / up (%)
     - Needs down / up (%)
     - Least gain (MHz/V)
     - Normalised gain (1/V)
   * - 0
     - 1262.0
     - 19.9 / 17.9
     - 28.4 / 10.0
     - 452
     - 0.420
   * - 1
     - 922.3
     - 26.0 / 23.1
     - 28.1 / 28.4
     - 424
     - 0.546
   * - 2
     - 676.9
     - 28.4 / 27.0
     - 23.2 / 28.1
     - 368
     - 0.619
   * - 3
     - 535.6
     - 28.6 / 28.3
     - 21.3 / 23.2
     - 297
     - 0.634
   * - 4
     - 436.8
     - 28.6 / 28.5
     - 18.7 / 21.3
     - 239
     - 0.636
   * - 5
     - 372.4
     - 28.4 / 28.7
     - 17.7 / 18.7
     - 204
     - 0.635
   * - 6
     - 322.7
     - 28.2 / 28.5
     - 16.2 / 17.7
     - 174
     - 0.631
   * - 7
     - 286.9
     - 28.0 / 28.4
     - 10.0 / 16.2
     - 154
     - 0.628

ff_cold:

.. list-table::
   :header-rows: 1

   * - Band
     - Preset (MHz)
     - Tunes down / up (%)
     - Needs down / up (%)
     - Least gain (MHz/V)
     - Normalised gain (1/V)
   * - 0
     - 1718.6
     - 23.5 / 24.5
     - 26.0 / 10.0
     - 710
     - 0.553
   * - 1
     - 1302.2
     - 29.4 / 30.6
     - 24.9 / 26.0
     - 663
     - 0.696
   * - 2
     - 1003.7
     - 30.6 / 34.7
     - 20.8 / 24.9
     - 516
     - 0.759
   * - 3
     - 825.7
     - 30.5 / 35.9
     - 19.7 / 20.8
     - 421
     - 0.769
   * - 4
     - 691.5
     - 30.4 / 36.1
     - 17.5 / 19.7
     - 351
     - 0.767
   * - 5
     - 601.7
     - 30.2 / 36.0
     - 16.9 / 17.5
     - 303
     - 0.765
   * - 6
     - 528.7
     - 30.0 / 35.9
     - 15.6 / 16.9
     - 264
     - 0.761
   * - 7
     - 475.2
     - 29.8 / 35.9
     - 10.0 / 15.6
     - 234
     - 0.758

ss_hot_passives_low:

.. list-table::
   :header-rows: 1

   * - Band
     - Preset (MHz)
     - Tunes down / up (%)
     - Needs down / up (%)
     - Least gain (MHz/V)
     - Normalised gain (1/V)
   * - 0
     - 1515.7
     - 16.5 / 13.0
     - 21.3 / 10.0
     - 379
     - 0.328
   * - 1
     - 1236.4
     - 19.1 / 15.0
     - 21.8 / 21.3
     - 356
     - 0.379
   * - 2
     - 1000.4
     - 21.4 / 17.1
     - 19.6 / 21.8
     - 329
     - 0.429
   * - 3
     - 839.2
     - 22.5 / 18.7
     - 19.4 / 19.6
     - 302
     - 0.462
   * - 4
     - 706.2
     - 23.1 / 19.7
     - 17.4 / 19.4
     - 272
     - 0.482
   * - 5
     - 615.1
     - 23.3 / 20.4
     - 17.0 / 17.4
     - 246
     - 0.491
   * - 6
     - 539.9
     - 23.4 / 20.7
     - 15.7 / 17.0
     - 220
     - 0.496
   * - 7
     - 485.0
     - 23.4 / 21.0
     - 10.0 / 15.7
     - 201
     - 0.499

ss_cold:

.. list-table::
   :header-rows: 1

   * - Band
     - Preset (MHz)
     - Tunes down / up (%)
     - Needs down / up (%)
     - Least gain (MHz/V)
     - Normalised gain (1/V)
   * - 0
     - 804.4
     - 24.6 / 32.5
     - 28.5 / 10.0
     - 277
     - 0.692
   * - 1
     - 586.9
     - 25.3 / 34.3
     - 24.6 / 28.5
     - 204
     - 0.720
   * - 2
     - 454.6
     - 25.4 / 34.5
     - 20.6 / 24.6
     - 160
     - 0.722
   * - 3
     - 375.0
     - 25.5 / 34.6
     - 19.5 / 20.6
     - 133
     - 0.724
   * - 4
     - 314.9
     - 25.3 / 34.6
     - 17.5 / 19.5
     - 110
     - 0.724
   * - 5
     - 273.9
     - 25.1 / 34.6
     - 16.8 / 17.5
     - 96
     - 0.719
   * - 6
     - 241.2
     - 25.1 / 34.4
     - 15.6 / 16.8
     - 84
     - 0.715
   * - 7
     - 216.8
     - 25.0 / 34.2
     - 10.0 / 15.6
     - 75
     - 0.715

Extraction ratio (DR24)
-----------------------

Fastest and slowest frequency of the extracted ring over those of its schematic with the estimated stage wiring, at the three corners of the specification. The schematic figures are from ``signoff sim signoff/lethe_ring.toml ring --corner C --schematic`` in a copy of the ring's commit e92dfac, with the same PATH, whose schematics are those of c44f26e and whose ``spice/lethe_vco.spice`` still holds the estimate (24 fF from each stage node to vss and 1.75 fF between each pair). The extracted figures are those of the table above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0 at 1.30 V, schematic (MHz)
     - Extracted (MHz)
     - Ratio
     - Band 7 at 0.35 V, schematic (MHz)
     - Extracted (MHz)
     - Ratio
   * - tt
     - 1757.7
     - 1697.8
     - 0.966
     - 261.5
     - 254.1
     - 0.972
   * - ss_hot
     - 1533.4
     - 1488.3
     - 0.971
     - 212.0
     - 206.5
     - 0.974
   * - ff_cold
     - 2226.8
     - 2140.1
     - 0.961
     - 344.6
     - 333.7
     - 0.968

The extraction runs at 0.961 to 0.974 of the schematic with the estimate, far above the 0.45 to 0.8 that the plan allowed for. The drawn stage wiring lies within 1 fF of the estimate, so the remaining few percent come from what the estimate leaves out, of which the bank's bottom plates are one part. On the first drawing of this redesign (commit 92d0519), bands 0 to 2 at ss_hot were run with the extracted ring or bank swapped for its schematic (design runs of the bench with a 2 fF route on each node and no estimate). Against the two schematics together, band 0 at 1.30 V ran at 0.787 with the extracted ring alone, 0.896 with the extracted bank alone and 0.717 with both. The bank's share is the wiring of its floating bottom plates, which the schematic does not carry.

Design runs
-----------

Outside sign-off, ``python3 -m lethe ...`` and the make targets take the extracted ring from ``build/extracted`` and the other blocks' schematics from ``build/xschem``, as sign-off does.
