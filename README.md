# lethe-clock

lethe-clock is the core clock PLL of a many-core accelerator, designed in SKY130. It multiplies a 50 MHz reference by N = 10 to 20 and delivers 500 to 1000 MHz in 50 MHz steps, from a 1.8 V supply, at -40 to 125 °C. Its loop bandwidth of 2.5 MHz is held by a double-integration calibration: with the loop in lock, N is stepped by one toward mid-range, the oscillator's count is sampled every reference cycle, and the accumulated response sets a 6-bit pump current. A three-stage current-starved ring covers the range in eight bands, and an output buffer with an integrating duty-cycle corrector drives the clock-tree root.

This release redesigns the ring oscillator for noise and range, redraws it with its band bank, and puts the new extraction back into every bench. The ring's floor now follows 1/R rather than the constant-gm bias, every device that carries the starving current is longer than the minimum, and the floor is filtered with a bypass while the bias starts. The drawn ring meets its range at five corners, two of them crossings, and the calibrated loop locks on it at the three sign-off corners in the transistor-level loop bench and in the model. The model reads settled tuning curves, so the calibrated bandwidth meets both rows at every corner and seed. The duty-cycle corrector has a new amplifier and its sign-off bench, and the pump's dump follower is stronger, with the pump bench running at the calibrated setting with the ring running. The other analog blocks are transistor schematics with estimated wire loads. lethe_ctrl holds the start-up sequencer, band search, lock detection and the double-integration calibration, and the sampled model runs the logic's RTL through cocotb at each corner. The noise bench estimates the jitter at 1 GHz from the ISF and `.noise`, and the redesigned ring still misses the jitter row (DR28). The logic's OpenROAD flow is not built yet. The results table below and `signoff/pending` name each part that is missing or unmet.

## Block diagram

```
 ref 50 MHz                                                          band[2:0]
    |    +-------+ up,dn  +------+  icp   +-------+  vctrl  +------------------+  ph0..ph2
    +--->|  pfd  |------->|  cp  |------->|  lpf  |-------->|  ring, 3 x bank  |---+----> obuf + dcc --> clk_out
    |    +---^---+        +--^---+        +---^---+         +---------^--------+   |
    |        | fb            | code, range    | preset                  |            |
    |    +---+-------------+ |                |               +-------+-------+    |
    |    | divider 10..20  |<-------------------------------------------------------+
    |    +-----------------+ |                |               |               |    |
    |                    +---+----------------+---------------+-----+         |    |
    +------------------->| lethe_ctrl: registers, lock detector     |  sample +----v-----------+
    |                    | (SystemVerilog, ref domain)              |<--------| prescaler /16  |
    |                    |                                          |-------->| Gray counter   |
    |                    +------------------------------------------+ strobe  | capture        |
    +-------------------------------------------------------------------------> (dithered)    |
                                                                               +----------------+
 constant-gm bias feeds cp, ring, capture delay and dcc
```

| Cell | Source | Function |
|---|---|---|
| lethe_bias | `xschem/lethe_bias.sch` | constant-gm beta multiplier with start-up, four 10 uA outputs |
| lethe_pfd | `xschem/lethe_pfd.sch` | tri-state detector of two kit flip-flops, reset through two delay gates, latched drivers so that both switches of a pair overlap at a handover |
| lethe_cp | `xschem/lethe_cp.sch` | current-steering pump with per-bit cascodes, 0.75 or 1.5 uA per code step, and a dump node held at the output by a follower |
| lethe_lpf | `xschem/lethe_lpf.sch` | 10 kOhm res_high_po, 31.7 pF and 3.3 pF cap_mim_m3_1, preset switch to 0.825 V |
| lethe_ring | `xschem/lethe_ring.sch`, drawn in `layout/lethe_ring.tcl` | three current-starved stages with long lvt pull-up and nfet pull-down starvers, a floor of one gate-source voltage over a resistor with a bypassed RC filter, a degenerated lvt V-to-I, three matched phase buffers |
| lethe_bank | `xschem/lethe_bank.sch`, drawn in `layout/lethe_ring.tcl` | 3-bit MIM bank on each stage node (3.6 um unit, about 28 fF), band 0 the fastest |
| lethe_div | `xschem/lethe_div.sch` | TSPC 2/3 chain with range extension, N = 10 to 20 |
| lethe_prescaler | `xschem/lethe_prescaler.sch` | TSPC divide-by-16 Johnson counter and a 5-bit Gray counter |
| lethe_capture | `xschem/lethe_capture.sch` | 16-step dither delay, clocked fine-phase comparators, two coarse copies and a late Gray copy on compact transistor flops (492 devices) |
| lethe_obuf | `xschem/lethe_obuf.sch` | output buffer with an integrating duty-cycle corrector |
| lethe_vco, lethe_pll | `spice/` | hand-written levels above the leaves, with estimated loads of the routes that are not drawn |
| lethe_ctrl | `rtl/lethe_ctrl.sv` | start-up sequencer, band search, lock and loss of lock, calibration, registers (`doc/logic.rst`) |

## Results

Each figure names the run that made it and what it was simulated on. The ring and its bank are extracted from their layout in every figure below (capacitance only, Layout of the ring and its bank); the other blocks are schematics with estimated wire loads, and the model takes its parameters from block runs on the same netlists. "CI run" is the full `.ci/run` on a clean clone at commit 6ca5acb with an empty HOME (sign-off in `build/signoff/lethe_ring` and `build/signoff/lethe`), started at 20:07 UTC. It passed in 3,840 s of wall time, with `signoff/lethe_ring.toml` at SIGNOFF PASS and `signoff/lethe.toml` at SIGNOFF OPEN, every failed item on the pending list. Commit 7f903d9, after that run, only shares the transient stop check, the frequency reading of held control voltages and the fixed levels between the pump, corrector and model benches; those three benches, rerun at tt under `signoff sim`, gave the CI run's figures exactly. Commits f94f64d and 05346d6 then drop an unused fit wrapper and print every bench's figures through one helper; they were checked by `make test` only, not by a bench run. The loop bench takes the two-run form (Loop bench, section Form of the bench).

| Row of the specification | Limit | tt | ss_hot | ff_cold | Run | Status |
|---|---|---|---|---|---|---|
| lock_typical_frequency, lock_frequency | at most 100 ppm | -2.89 ppm | +13.98 ppm | -1.19 ppm | CI run, settling run | met |
| lock_typical_phase, lock_phase | at most 20 ps | 3.87 ps | 5.91 ps | 2.52 ps | CI run, settling run | met |
| lock_typical_count, lock_count | 0 | 0 | 0 | 0 | CI run, in-lock run on transistors | met |
| lock_typical_correction, lock_correction | +1 | +1 | +1 | +1 | CI run, in-lock run on transistors | met |
| model_agreement | at most 20 % | 8.8 % | 13.9 % | 4.9 % | CI run, model against the settling run | met |
| power | at most 15 mW, tt | 5.19 mW (5.01 analog, 0.18 logic) | | | CI run, in-lock run and OpenSTA | met |
| relock | at most 3 us | 1.45 us | 2.09 us | 1.42 us | CI run, model bench | met |
| cold_start | at most 50 us | 40.5 us | 42.3 us | 40.5 us | CI run, model bench | met |
| bandwidth_n10 (stretch 2.3 to 2.7 MHz) | 2.125 to 2.875 MHz | 2.51 MHz | 2.70 MHz | 2.39 MHz | CI run, model bench | met; stretch missed at ss_hot by 0.002 MHz |
| bandwidth_n20 (stretch 2.3 to 2.7 MHz) | 2.125 to 2.875 MHz | 2.46 MHz | 2.70 MHz | 2.41 MHz | CI run, model bench | met, stretch met |
| bandwidth before calibration, N = 10 and 20 (printed) | | 3.85, 3.43 MHz | 4.06, 2.93 MHz | 3.29, 3.41 MHz | CI run, model bench | printed |
| range_low | at most 500 MHz | 254 MHz | 207 MHz | 334 MHz | CI run, ring bench | met on the extraction |
| range_high | at least 1000 MHz | 1698 MHz | 1488 MHz | 2140 MHz | CI run, ring bench | met on the extraction |
| band_overlap | at least 10 % | 44.8 % | 27.5 % | 49.3 % | CI run, ring bench | met on the extraction |
| ring_range_high, ring_range_low, ring_band_overlap (`signoff/lethe_ring.toml`) | at least 1000 MHz, at most 500 MHz, at least 10 % | 1698 MHz, 254 MHz, 44.8 % | 1488 MHz, 207 MHz, 27.5 % | 2140 MHz, 334 MHz, 49.3 % | CI run, ring bench on the two drawn cells, every band | met |
| the same rows at the crossing corners ss_hot_passives_low and ss_cold | as above | 1713 MHz, 371 MHz, 37.0 % at ss_hot_passives_low | 1066 MHz, 163 MHz, 52.0 % at ss_cold | | CI run, ring bench on the two drawn cells, every band | met; `signoff/lethe_ring.toml` SIGNOFF PASS |
| drc, lvs, pex of lethe_ring and lethe_bank | no violation, match | no violation; 55 and 6 devices match | | | CI run | met; areas 12,465.3 and 385.8 um², wiring 933.6 and 25.2 fF |
| spur | at most -32 dBc | -74.4 dBc (code 50, range 0) | -69.3 dBc (code 39, range 0) | -72.7 dBc (code 43, range 0) | CI run, pump bench at the calibrated setting, ring running | met |
| spur_mismatch | at most -32 dBc, 10 samples at tt | worst -72.0 dBc (sample 3) | | | CI run, pump bench | met |
| duty | 48 to 52 % | 49.93 % | 49.81 % | 50.18 % | CI run, corrector bench, worse of 500 MHz and 1 GHz | met |
| duty_mismatch | 48 to 52 %, 10 samples at tt | 49.81 to 50.33 % | | | CI run, corrector bench | met |
| logic_bench, logic_tests | 0 failures, at least 8 tests | 0 of 17 | | | CI run, logic bench | met |
| capture_misses, wrap_errors (project rows) | 0 | 0, 0 | 0, 0 | 0, 0 | CI run, capture bench (schematic) | met |
| jitter | at most 12 ps (stretch 10 ps) | 23.1 ps | 18.8 ps | 25.0 ps | CI run, noise bench, estimate (model) | missed, pending |
| flow rows | the specification's | not built | | | | pending |

The jitter figures are estimates from the ISF and `.noise` (Noise bench). The ring's bias path is referred to its frequency through the starvers' gate lines with gains measured on the running ring, and a seeded transient of the free ring with the nb diode's noise injected (`make noise-check`) agrees with the estimate for that device within 0.1 dB at tt (Noise bench, section Referral through the gate lines). The ring's bias path sets 86.7, 83.1 and 87.2 % of the square at tt, ss_hot and ff_cold, and at tt the nb diode takes 45.2 % and the floor filter's resistor 22.2 %. A third attempt at the ring's sizes gives 10.1 ps at tt on its schematic, but leaves some N unbracketed at two crossings and is not drawn yet (Design failures, section Ring oscillator). The same runs give the ring's supply sensitivity (DR35): 478, 702 and 241 MHz/V, 12.8, 18.7 and 6.4 ps rms per mV at 5 MHz and -46.4, -43.0 and -52.3 dBc per mV at 50 MHz at tt, ss_hot and ff_cold.

The faults check planted the logic's step-sign slip (logic bench) and the bank's floating MIM plate (lvs of lethe_bank), and each was caught in the CI run.

The settling runs start 1.49 to 1.50 ns from lock at the logic's preset and settle within 1.32, 1.53 and 1.08 us at tt, ss_hot and ff_cold without a cycle slip. Their phase wander is that of a noiseless simulation and says nothing about random jitter. The pump's stronger dump follower raised the analog power at tt from 4.10 to 5.01 mW.

Bench CPU seconds in the CI run: loop 2,650, 2,507 and 3,223 (tt, ss_hot, ff_cold); model 717, 760 and 770; capture 656, 563 and 773; ring 254, 303 and 295 in `signoff/lethe.toml` and 354, 451, 430, 375 and 379 in `signoff/lethe_ring.toml` (tt, ss_hot, ff_cold, ss_hot_passives_low, ss_cold); noise 312, 318 and 249; pump 145 to 198 a run over the corners and the ten samples; corrector 229 to 343; logic 50. Both configurations ran side by side, with every bench sharing the machine, and the benches over their prices stay listed. Every bench that holds the ring simulates the extraction with its parallel fingers merged into multiplied devices (`lethe/extraction.py`).

Block figures from the design and sign-off benches are in doc/layout.rst, doc/corners.rst (crossings), doc/model.rst, doc/logic.rst, doc/loop_bench.rst, doc/noise.rst and doc/corrector.rst.

## Sign-off

The project's sign-off is `signoff`, a tool that the project needs on the machine (`signoff help` describes it). Only a verdict of SIGNOFF PASS is signed off. `signoff run signoff/lethe.toml` judges every row of the specification at the typical, slow-hot and fast-cold corners, with the ring and its bank extracted. `signoff run signoff/lethe_ring.toml` judges the two drawn cells alone: DRC in the kit's KLayout deck and Magic's full rules, LVS in netgen, extraction for capacitance, ring_range_high, ring_range_low and ring_band_overlap on every band at five corners (the three above, ss devices with res and cap low at 1.71 V and 125 C, and ss devices with res and cap high at 1.71 V and -40 C), and the layout's fault (Layout of the ring and its bank). Rows, parts and faults that are not met or not built yet stand in `signoff/pending` with their reasons, and CI prints that list. While the list holds rows the verdict is SIGNOFF OPEN.

## Use

Two commands do all the set-up on a fresh machine of this kind (open-source EDA tools and the SKY130 PDK under `PDK_ROOT`). Each builds the netlists, the logic and a Python environment in `build/` before it runs.

```
make loop     # the closed loop at tt: prints its figures and draws doc/lock_transient.png
make noise    # the jitter estimate at tt: prints its figures and draws doc/phase_noise.png
make noise-check  # a seeded transient of the free ring against the noise estimate for one device
make corrector-design  # the output buffer alone with raw duties of 45 % and 55 % at 500 MHz and 1 GHz
make corrector-offset  # the corrector amplifier's input offset over 30 fixed mismatch seeds
make test     # the pytest tests of the measurement code, the model, the capture decode and the logic
```

`make layout` draws the ring and its bank into `build/layout/`, `make extracted` extracts them for the design runs, which simulate the same netlist as sign-off, and `make layout-plot` draws `doc/layout.png`. `make loop CORNER=ss_hot` runs another corner. `make bench BENCH=capture CORNER=tt` runs one sign-off bench at one corner through `signoff sim`, and `make signoff` runs the whole sign-off. CI runs `.ci/run`, which installs what it uses, runs `make test` and the whole sign-off on both configurations, and prints the run time of each bench and the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics |
| `spice/` | the SPICE levels above the leaves |
| `benches/` | ngspice design benches of each block, and the behavioural loop |
| `rtl/` | lethe_ctrl and its d_cosim wrapper |
| `flow/` | Yosys synthesis and the OpenSTA power script of the logic |
| `layout/` | the Magic Tcl script of the ring and its bank, and the script that draws `doc/layout.png` |
| `lethe/` | the bench commands, the sampled loop model, the measurement code and the merge of the extraction's parallel fingers |
| `tests/` | pytest tests and the logic's Icarus testbench |
| `signoff/` | the two sign-off configurations, the locked limits copies and the pending list |
| `doc/` | the design review table, design failure notes, the loop bench and noise bench pages and plots |

`doc/lock_transient.png` is drawn by `make loop` (`python3 -m lethe loop --plot`), from the tt run named in its title. `doc/phase_noise.png` is drawn by `make noise` (`python3 -m lethe noise --plot`), from the tt run named in its title. `doc/layout.png` is drawn by `make layout-plot` (`layout/plot.py`) from the GDS that `make layout` builds.
