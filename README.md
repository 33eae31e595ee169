# lethe-clock

lethe-clock is the core clock PLL of a many-core accelerator, designed in SKY130. It multiplies a 50 MHz reference by N = 10 to 20 and delivers 500 to 1000 MHz in 50 MHz steps, from a 1.8 V supply, at -40 to 125 °C. Its loop bandwidth of 2.5 MHz is held by a double-integration calibration: with the loop in lock, N is stepped by one toward mid-range, the oscillator's count is sampled every reference cycle, and the accumulated response sets a 6-bit pump current. A three-stage current-starved ring covers the range in eight bands, and an output buffer with an integrating duty-cycle corrector drives the clock-tree root.

This release is the first cut. Every analog block exists as a transistor schematic, the loop locks at the typical corner with the logic acting through ngspice's d_cosim, and the calibration, the closure of the corners and the layout are not built yet. The results table below and `signoff/pending` name each part that is missing.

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
| lethe_pfd | `xschem/lethe_pfd.sch` | tri-state detector of two kit flip-flops, reset through two delay gates |
| lethe_cp | `xschem/lethe_cp.sch` | cascoded current-steering pump, 0.75 or 1.5 uA per code step |
| lethe_lpf | `xschem/lethe_lpf.sch` | 10 kOhm res_high_po, 31.7 pF and 3.3 pF cap_mim_m3_1, preset switch |
| lethe_ring | `xschem/lethe_ring.sch` | three current-starved stages with an lvt V-to-I, buffered phases |
| lethe_bank | `xschem/lethe_bank.sch` | 3-bit MIM bank on each stage node, band 0 the fastest |
| lethe_div | `xschem/lethe_div.sch` | TSPC 2/3 chain with range extension, N = 10 to 20 |
| lethe_prescaler | `xschem/lethe_prescaler.sch` | TSPC divide-by-16 Johnson counter and a 5-bit Gray counter |
| lethe_capture | `xschem/lethe_capture.sch` | 16-step dither delay, fine-phase flops, two coarse copies |
| lethe_obuf | `xschem/lethe_obuf.sch` | output buffer with an integrating duty-cycle corrector |
| lethe_vco, lethe_pll | `spice/` | hand-written levels above the leaves, with estimated wire loads |
| lethe_ctrl | `rtl/lethe_ctrl.sv` | registers, forced N, band and code, lock and loss-of-lock detection |

## Results

Each figure names the run that made it. The loop bench takes the two-run form (Loop bench, section Form of the bench): a settling run with a behavioural oscillator and divider fitted at the corner, and a run of twelve reference cycles with every block on transistors. Figures are from schematics with estimated wire loads; nothing is extracted yet.

| Row of the specification | Limit | Result | Run | Status |
|---|---|---|---|---|
| lock_typical_frequency | at most 100 ppm, tt | +0.64 ppm | settling run, tt | met |
| lock_typical_phase | at most 20 ps peak to peak, tt | 0.63 ps | settling run, tt | met |
| lock_typical_count | 0, tt | 0 | in-lock run on transistors, tt | met |
| lock_typical_correction | +1, tt | +1 | in-lock run on transistors, tt | met |
| power | at most 15 mW, tt | 3.64 mW: 3.43 mW analog, 0.21 mW logic | in-lock run on transistors, logic from OpenSTA with the settling run's activity, tt | met |
| lock_frequency, lock_phase | every corner | met at tt | settling run | pending: the ss_hot settling run slips cycles in pull-in and is refused |
| lock_count, lock_correction | every corner | met at tt | in-lock run on transistors | pending: ss_hot is void, and this run also stops there on a kit cell model |
| model_agreement | at most 20 % | 38 % at tt | first linear model against the settling run | unmet, pending |
| lock_settling_run (stretch) | 1 | 0, two-run form | loop bench | printed only |
| relock, cold_start, bandwidth_n10, bandwidth_n20 | the specification's | not built | | pending |
| jitter | at most 12 ps | not built | | pending |
| range_low, range_high, band_overlap | 500 to 1000 MHz, 10 % | not a sign-off bench yet | | pending |
| spur, spur_mismatch | at most -32 dBc | not built | | pending |
| duty, duty_mismatch | 50 +/- 2 % | not a sign-off bench yet | | pending |
| logic_bench, logic_tests, flow rows | the specification's | not built | | pending |

The loop figures come from `make loop` at tt (settling run `loop_behavioural` and in-lock run `loop_transistors`). The settling run started 4.50 ns from lock and settled to 5 ps in 1.92 us, with a static phase offset of 3.8 ps. Its phase wander is that of a noiseless simulation and says nothing about random jitter.

Design benches, run outside sign-off on the schematics at tt, give these block figures.

| Block figure | Result at tt | Bench |
|---|---|---|
| ring range over 8 bands, 0.35 to 1.45 V | 388 to 1299 MHz, bands overlap by at least 90 % | `benches/ring_tb.sp` |
| ring gain at 1000 MHz (band 0) | 691 MHz/V at 0.943 V | `benches/ring_tb.sp` |
| pump current, code 32, range 1 | 47.2 uA up, 47.0 uA down, mismatch at most 2.5 % over 0.35 to 1.45 V | `benches/cp_tb.sp` |
| detector reset pulse | 470 ps | `benches/pfd_tb.sp` |
| divider | exactly N for N = 10, 13, 16, 19, 20 at 1 and 1.25 GHz | `benches/div_tb.sp` |
| duty after correction, 45 % and 55 % in, 500 MHz and 1 GHz | 50.05 to 50.58 %, settled within 0.78 us | `benches/obuf_tb.sp` |
| capture sweep, 5 ps steps over one period at 1 GHz | 0 misses in 200 positions | `python3 -m lethe capture`, tt |

## Sign-off

The project's sign-off is `signoff`, a tool that the project needs on the machine (`signoff help` describes it). Only a verdict of SIGNOFF PASS is signed off. `signoff run signoff/lethe.toml` judges every row of the specification at the typical, slow-hot and fast-cold corners. Rows, parts and faults that are not met or not built yet stand in `signoff/pending` with their reasons, and CI prints that list. While the list holds rows the verdict is SIGNOFF OPEN.

## Use

Two commands do all the set-up on a fresh machine of this kind (open-source EDA tools and the SKY130 PDK under `PDK_ROOT`). Each builds the netlists, the logic and a Python environment in `build/` before it runs.

```
make loop     # the closed loop at tt: prints its figures and draws doc/lock_transient.png
make test     # the pytest tests of the measurement code, the model, the capture decode and the logic
```

`make loop CORNER=ss_hot` runs another corner. `make bench BENCH=capture CORNER=tt` runs one sign-off bench at one corner through `signoff sim`, and `make signoff` runs the whole sign-off. CI runs `.ci/run`, which installs what it uses, runs `make test` and the whole sign-off, and prints the run time of each bench and the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics |
| `spice/` | the SPICE levels above the leaves |
| `benches/` | ngspice design benches of each block, and the behavioural loop |
| `rtl/` | lethe_ctrl and its d_cosim wrapper |
| `flow/` | Yosys synthesis and the OpenSTA power script of the logic |
| `lethe/` | the loop and capture bench commands, the sampled loop model and the measurement code |
| `tests/` | pytest tests and the logic's Icarus testbench |
| `signoff/` | the sign-off configuration, the locked limits copy and the pending list |
| `doc/` | the design review table, design failure notes, the loop bench page and plots |

`doc/lock_transient.png` is drawn by `make loop` (`python3 -m lethe loop --plot`), from the tt run named in its title.
