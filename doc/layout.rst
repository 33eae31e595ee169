Layout of the ring and its bank
===============================

lethe_ring and lethe_bank are the one analog layout of lethe-clock. One Magic Tcl script, ``layout/lethe_ring.tcl``, draws both cells, and ``make layout`` runs it into ``build/layout/lethe_ring.gds`` and ``build/layout/lethe_bank.gds``. The GDS files are built, never committed. ``make extracted`` takes Magic's extraction through ``signoff extract`` and merges its parallel fingers into multiplied devices (``lethe/extraction.py``). The merged netlist is what every bench simulates, in sign-off and in design runs alike. ``layout/plot.py`` draws ``doc/layout.png`` from the built GDS.

.. image:: layout.png

What the script draws
---------------------

The script places the kit's devices and draws the wires of the two cells, and nothing else. Transistors, taps and contacts are painted on the kit's Magic layers, one procedure per transistor with its gate fingers upright. Each transistor gathers its sources on a metal 1 bar on one side of its diffusion and its drains on a bar on the other, so the devices of a stack meet bar on bar. The V-to-I resistor R1 comes from the kit's own res_high_po_0p35 generator. A MIM is a mimcap on its metal 3 bottom plate, with its top plate on metal 4. Metal 2 runs upright and metal 3 along the cell. Every port is labelled on metal in the top cell. The layout matches the schematic device for device, and lvs needs no waiver.

lethe_ring, 155 um by 41.8 um:

* The bias section, 108 um long, holds the ib_ring mirror (4 um long devices, 20 fingers in all), the lvt diode and mirror of the V-to-I current, the pb and nb diodes, the enable inverter and switches, and the V-to-I device. R1 stands above the vss rail.
* Three stage slices of 15 um each are drawn by one procedure. From the vdd rail up, each slice holds the tail pfet (14 fingers), the switching pfet (4 fingers of 6 um), the switching nfet (2 of 6 um) and the tail nfet (14 fingers), with the phase buffer and the enable switch on the stage node beside them. The pfets share one nwell band below the nfets.
* Tracks of metal 3 run the length of the slices. These are pb, the three stage nodes, en, enb, nb, and two quiet vss tracks. Each stage node's track lies 1 um from two quiet tracks (vss and en for s0, en and enb for s1, enb and vss for s2). Every metal 2 drop onto a stage track reaches the top stage track, whichever track it serves. So each node carries the same wire and crosses the other two nodes' tracks the same number of times.
* The 4.2 um MIMs on ph1 and ph2 stand above the slices of those phases, and ph0 carries none, as in the schematic.

lethe_bank, 27.6 um by 9.8 um: seven 2.5 um MIM units at a 4.1 um pitch under one metal 4 strip, which is the stage node. Each bit has one metal 3 bottom plate (one, two and four units), switched to vss by one, two and four 2 um nfet fingers. The pitch holds the kit's 1.34 um from a MIM to unrelated metal 3 (capm.11).

Checks
------

``signoff/lethe_ring.toml`` judges the two cells alone (kind analog, with the locked lethe_ring limits). It runs the kit's KLayout deck and Magic's full rules, matches the extraction to the schematic in netgen, extracts capacitance only, and runs the ring bench on every band of the extracted ring at five corners for ring_range_high, ring_range_low and ring_band_overlap: tt, ss_hot, ff_cold, ss_hot_passives_low (ss devices with res and cap low, 1.71 V, 125 C) and ss_cold (ss devices with res and cap high, 1.71 V, -40 C). The landed ring misses its range at the two crossings (Design failures, section Ring oscillator). The bias, filter, divider, output buffer and kit-cell loads around the ring stay schematic there, as in the loop. Its fault is a patch to a copy of the script that stops the bank's metal 4 strip one unit short, so one MIM's top plate floats; lvs of lethe_bank must fail.

Both configurations name the merged netlist as the project's extraction (the key ``extracted``), and signoff checks that it matches the schematic and holds at least half of Magic's capacitance; it holds all of it, since the merge keeps every wiring capacitor. ``signoff/lethe.toml`` gives the two cells their layout keys, so every bench there simulates the extracted ring and bank. The estimated stage-node loads in ``spice/lethe_vco.spice`` fell from 8 fF to 2 fF. What stays is the route from each stage track at the ring's edge to its bank, because the two cells are drawn apart and that route is not drawn. The 3 fF loads on the phase outputs left, because those wires are now drawn to the cell's edge. The loads of the routes between blocks in ``spice/lethe_pll.spice`` and in the benches stay.

Results of ``signoff run signoff/lethe_ring.toml`` in the CI run of this landing (commit 510ec18, see the README's results table):

.. list-table::
   :header-rows: 1

   * - Cell
     - drc
     - lvs
     - area
     - wiring
   * - lethe_ring
     - no violation
     - 42 devices and 11 ports match
     - 6,483.6 um²
     - 522.1 fF
   * - lethe_bank
     - no violation
     - 6 devices and 6 ports match
     - 271.24 um²
     - 18.19 fF

The wiring of each stage node is 23.85, 24.26 and 23.91 fF for s0, s1 and s2, and any two stage nodes couple by 1.72 to 1.78 fF (sums of the extracted netlist's wiring capacitors, ``make extracted``).

Extraction ratio (DR24)
-----------------------

The plan asked for one stage with its bank to be drawn and extracted first, and for the ring to be resized before the rest was drawn if the ratio predicted a miss at ss_hot. The script draws a stage as one procedure, and its first version drew and extracted the three stages together, not one stage alone. The ratio below therefore comes from the whole ring, whose three stages are alike, so each stage's delay scales with the period. In that first extraction, band 0 at ss_hot and 1.30 V ran at 1397.7 MHz, against 1629.9 MHz on the schematic with estimated loads (``signoff sim signoff/lethe_ring.toml ring --corner ss_hot`` on the first version, against the CI run of the previous landing). That is a ratio of 0.858. ring_range_high needs only 0.614 (1000 / 1629.9), so the ring was not resized. The first version put the three stage tracks side by side at a 1 um pitch. Adjacent stage nodes then coupled by 4.8 fF and s0 and s2 by 1.4 fF, and the six fine states at 1 GHz spread from 152.3 to 180.2 ps at tt (the same command at tt). With the quiet tracks between them the spread is 156.2 to 177.5 ps (ring bench of ``signoff/lethe.toml`` in the CI run).

Frequency of the extracted ring over that of the schematic with estimated loads, at 0.35 V, the preset of 0.83 V and 1.30 V, per band and corner. The extracted figures are from the ring bench of ``signoff/lethe.toml`` in this landing's CI run. The schematic figures are from ``signoff sim signoff/lethe.toml ring`` at each corner on the previous landing's last commit (ac93b60), run after that CI run. That run's range figures equal those of the previous landing's CI run (441 to 1932 MHz, least overlap 65.8 %). The ratio runs from 0.789 to 0.915, above the 0.45 to 0.8 that the plan allowed for. The ring bench of ``signoff/lethe_ring.toml`` gives band 0 its 1416.9, 1381.7 and 1547.9 MHz at tt, ss_hot and ff_cold, so ring_range_high holds with 38 % to spare at ss_hot.

.. list-table::
   :header-rows: 1

   * - Band
     - tt
     - ss_hot
     - ff_cold
   * - 0
     - 0.809 / 0.815 / 0.825
     - 0.833 / 0.840 / 0.848
     - 0.789 / 0.793 / 0.801
   * - 1
     - 0.834 / 0.838 / 0.845
     - 0.856 / 0.861 / 0.867
     - 0.814 / 0.816 / 0.821
   * - 2
     - 0.843 / 0.847 / 0.852
     - 0.865 / 0.868 / 0.873
     - 0.825 / 0.825 / 0.829
   * - 3
     - 0.862 / 0.864 / 0.868
     - 0.881 / 0.884 / 0.889
     - 0.843 / 0.843 / 0.845
   * - 4
     - 0.866 / 0.868 / 0.871
     - 0.885 / 0.887 / 0.892
     - 0.848 / 0.848 / 0.850
   * - 5
     - 0.878 / 0.880 / 0.883
     - 0.896 / 0.899 / 0.903
     - 0.861 / 0.860 / 0.861
   * - 6
     - 0.882 / 0.884 / 0.887
     - 0.901 / 0.902 / 0.906
     - 0.865 / 0.864 / 0.866
   * - 7
     - 0.893 / 0.893 / 0.897
     - 0.910 / 0.912 / 0.915
     - 0.877 / 0.875 / 0.876

The fastest bands slow the most, because their node has the least bank capacitance, so the wiring weighs more there. ss_hot loses the least and ff_cold the most. The MIM and the kit's other capacitors follow the corner's cap setting (high at ss_hot, low at ff_cold), while the extracted wiring is one netlist, the same at every corner, so its share of each node grows from ss_hot to ff_cold.

Design runs
-----------

Outside sign-off, ``python3 -m lethe ...`` and the make targets take the extracted ring from ``build/extracted`` and the other blocks' schematics from ``build/xschem``, as sign-off does.
