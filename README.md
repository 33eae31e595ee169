# lethe-clock

lethe-clock is the core clock PLL of a many-core accelerator, designed in SKY130. It multiplies a 50 MHz reference by N = 10 to 20 and delivers 500 to 1000 MHz in 50 MHz steps, from a 1.8 V supply, at -40 to 125 °C. Its loop bandwidth of 2.5 MHz is held by a double-integration calibration: with the loop in lock, N is stepped by one toward mid-range, the oscillator's count is sampled every reference cycle, and the accumulated response sets a 6-bit pump current. A three-stage current-starved ring covers the range in eight bands, and an output buffer with an integrating duty-cycle corrector drives the clock-tree root.

This release redesigns the ring oscillator for noise and range, redraws it with its band bank, and puts the new extraction back into every bench. The ring's floor now follows 1/R rather than the constant-gm bias, every device that carries the starving current is longer than the minimum, and the floor is filtered with a bypass while the bias starts. The drawn ring meets its range at five corners, two of them crossings, and the calibrated loop locks on it at tt and ss_hot in the transistor-level loop bench and at the three sign-off corners in the model (the loop bench at ff_cold had not finished in the CI run, see Results). The other analog blocks are transistor schematics with estimated wire loads. lethe_ctrl holds the start-up sequencer, band search, lock detection and the double-integration calibration, and the sampled model runs the logic's RTL through cocotb at each corner. The noise bench estimates the jitter at 1 GHz from the ISF and `.noise`, with the ring's bias path referred through its own measured gains and checked by a seeded transient, and the redesigned ring still misses the jitter row (DR28). The model's tuning staircase reads the redesigned ring before it settles, so the calibrated bandwidth misses its rows at two corners (Design failures, section Model). The corrector's sign-off bench and the logic's OpenROAD flow are not built yet. The results table below and `signoff/pending` name each part that is missing or unmet.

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

Each figure names the run that made it and what it was simulated on. The ring and its bank are extracted from their layout in every figure below (capacitance only, Layout of the ring and its bank); the other blocks are schematics with estimated wire loads, and the model takes its parameters from block runs on the same netlists. "CI run" is the full `.ci/run` on a clean clone at commit 70f9c47 with an empty HOME (sign-off in `build/signoff/lethe_ring` and `build/signoff/lethe`), started at 14:16 UTC. `signoff/lethe_ring.toml` ended SIGNOFF PASS. In `signoff/lethe.toml` every bench had finished by 15:30 except the loop bench at ff_cold, whose oscillator fit of band 3 took 54 minutes against about 3 for each other band (Design failures, section Loop bench), so its figures at ff_cold are not given here and the run's verdict and wall time were not known when this was written. The loop bench takes the two-run form (Loop bench, section Form of the bench).

| Row of the specification | Limit | tt | ss_hot | ff_cold | Run | Status |
|---|---|---|---|---|---|---|
| lock_typical_frequency, lock_frequency | at most 100 ppm | -3.65 ppm | +32.7 ppm | not finished | CI run, settling run | met at tt and ss_hot |
| lock_typical_phase, lock_phase | at most 20 ps | 3.05 ps | 10.41 ps | not finished | CI run, settling run | met at tt and ss_hot |
| lock_typical_count, lock_count | 0 | 0 | 0 | not finished | CI run, in-lock run on transistors | met at tt and ss_hot |
| lock_typical_correction, lock_correction | +1 | +1 | +1 | not finished | CI run, in-lock run on transistors | met at tt and ss_hot |
| model_agreement | at most 20 % | 2.6 % | 12.0 % | not finished | CI run, model against the settling run | met at tt and ss_hot |
| power | at most 15 mW, tt | 4.28 mW (4.10 analog, 0.18 logic) | | | CI run, in-lock run and OpenSTA | met |
| relock | at most 3 us | 1.69 us | 2.08 us | 1.84 us | CI run, model bench | met |
| cold_start | at most 50 us | 41.1 us | 43.0 us | 40.5 us | CI run, model bench | met |
| bandwidth_n10 | 2.125 to 2.875 MHz | 2.92 MHz | 3.12 MHz | 2.47 MHz | CI run, model bench | missed at tt and ss_hot, pending (unsettled tuning staircase) |
| bandwidth_n20 | 2.125 to 2.875 MHz | 2.10 MHz | 2.71 MHz | 2.13 MHz | CI run, model bench | missed at tt, pending (unsettled tuning staircase) |
| bandwidth before calibration, N = 10 and 20 (printed) | | 4.63, 3.70 MHz | 4.84, 3.18 MHz | 3.15, 3.59 MHz | CI run, model bench | printed |
| range_low | at most 500 MHz | 254 MHz | 207 MHz | 334 MHz | CI run, ring bench | met on the extraction |
| range_high | at least 1000 MHz | 1698 MHz | 1488 MHz | 2140 MHz | CI run, ring bench | met on the extraction |
| band_overlap | at least 10 % | 44.8 % | 27.5 % | 49.3 % | CI run, ring bench | met on the extraction |
| ring_range_high, ring_range_low, ring_band_overlap (`signoff/lethe_ring.toml`) | at least 1000 MHz, at most 500 MHz, at least 10 % | 1698 MHz, 254 MHz, 44.8 % | 1488 MHz, 207 MHz, 27.5 % | 2140 MHz, 334 MHz, 49.3 % | CI run, ring bench on the two drawn cells, every band | met |
| the same rows at the crossing corners ss_hot_passives_low and ss_cold | as above | 1713 MHz, 371 MHz, 37.1 % at ss_hot_passives_low | 1066 MHz, 163 MHz, 52.0 % at ss_cold | | CI run, ring bench on the two drawn cells, every band | met; `signoff/lethe_ring.toml` SIGNOFF PASS |
| drc, lvs, pex of lethe_ring and lethe_bank | no violation, match | no violation; 55 and 6 devices match | | | CI run | met; areas 12,465.3 and 385.8 um², wiring 933.6 and 25.2 fF |
| spur | at most -32 dBc | -75.4 dBc | -65.5 dBc | -72.7 dBc | CI run, pump bench | met |
| spur_mismatch | at most -32 dBc, 10 samples at tt | worst -71.3 dBc (sample 3) | | | CI run, pump bench | met |
| logic_bench, logic_tests | 0 failures, at least 8 tests | 0 of 17 | | | CI run, logic bench | met |
| capture_misses, wrap_errors (project rows) | 0 | 0, 0 | 0, 0 | 0, 0 | CI run, capture bench (schematic) | met |
| jitter | at most 12 ps (stretch 10 ps) | 22.9 ps | 18.6 ps | 24.9 ps | CI run, noise bench, estimate (model) | missed, pending |
| duty, duty_mismatch, flow rows | the specification's | not built | | | | pending |

The jitter figures are estimates from the ISF and `.noise` (Noise bench). The ring's bias path is referred to its frequency through the starvers' gate lines with gains measured on the running ring, and a seeded transient of the free ring with the nb diode's noise injected (`make noise-check`) agrees with the estimate for that device within 0.1 dB at tt (Noise bench, section Referral through the gate lines). The bias path sets 83 to 87 % of the square, led by the nb diode and the floor filter's resistor, and the ring's stages give 6.0 to 7.9 ps. The landed ring before the redesign gave 78.8, 63.3 and 116.9 ps with the earlier referral, which read its bias path about 5 dB low. A third attempt at the ring's sizes gives 10.1 ps at tt on its schematic, but leaves some N unbracketed at two crossings and is not drawn yet (Design failures, section Ring oscillator). The same runs give the ring's supply sensitivity (DR35): 479, 704 and 242 MHz/V, 12.8, 18.7 and 6.4 ps rms per mV at 5 MHz and -46.4, -43.0 and -52.3 dBc per mV at 50 MHz at tt, ss_hot and ff_cold.

The faults check planted the logic's step-sign slip (logic bench) and the bank's floating MIM plate (lvs of lethe_bank), and each was caught in the CI run.

The settling runs at tt and ss_hot start 1.52 and 2.64 ns from lock at the logic's preset and settle within 1.24 and 2.71 us without a cycle slip. Their phase wander is that of a noiseless simulation and says nothing about random jitter. At ss_hot the redesigned ring locks in band 1 at 1.055 V, near the top of the window, and the model agrees with the settling run within 12.0 %, against 1.9 % on the landed ring. The model's tuning staircase reads the ring before it settles, which bends its curves (Design failures, section Model), and the calibration lands at 2.10 to 3.12 MHz on those curves, although the measured D stays within 5.5 % of its exact value.

Bench CPU seconds in the CI run: loop 2,829 and 2,842 (tt, ss_hot); model 1,145, 1,091 and 1,217 (tt, ss_hot, ff_cold), of which the block runs take 936, 896 and 1,027; capture 600, 538 and 734; ring 450, 507 and 491 in `signoff/lethe.toml` and 493, 641, 620, 567 and 542 in `signoff/lethe_ring.toml` (tt, ss_hot, ff_cold, ss_hot_passives_low, ss_cold); noise 474, 459 and 451; pump 203 to 376 a run over the corners and the ten samples; logic 53. Both configurations ran side by side, with every bench sharing the machine, and the benches over their prices stay listed. Every bench that holds the ring simulates the extraction with its parallel fingers merged into multiplied devices (`lethe/extraction.py`).

Block figures from the design and sign-off benches are in doc/layout.rst, doc/corners.rst (crossings), doc/model.rst, doc/logic.rst, doc/loop_bench.rst and doc/noise.rst.

## Sign-off

The project's sign-off is `signoff`, a tool that the project needs on the machine (`signoff help` describes it). Only a verdict of SIGNOFF PASS is signed off. `signoff run signoff/lethe.toml` judges every row of the specification at the typical, slow-hot and fast-cold corners, with the ring and its bank extracted. `signoff run signoff/lethe_ring.toml` judges the two drawn cells alone: DRC in the kit's KLayout deck and Magic's full rules, LVS in netgen, extraction for capacitance, ring_range_high, ring_range_low and ring_band_overlap on every band at five corners (the three above, ss devices with res and cap low at 1.71 V and 125 C, and ss devices with res and cap high at 1.71 V and -40 C), and the layout's fault (Layout of the ring and its bank). Rows, parts and faults that are not met or not built yet stand in `signoff/pending` with their reasons, and CI prints that list. While the list holds rows the verdict is SIGNOFF OPEN.

## Use

Two commands do all the set-up on a fresh machine of this kind (open-source EDA tools and the SKY130 PDK under `PDK_ROOT`). Each builds the netlists, the logic and a Python environment in `build/` before it runs.

```
make loop     # the closed loop at tt: prints its figures and draws doc/lock_transient.png
make noise    # the jitter estimate at tt: prints its figures and draws doc/phase_noise.png
make noise-check  # a seeded transient of the free ring against the noise estimate for one device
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
