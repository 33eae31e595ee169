# lethe-clock

lethe-clock is the core clock PLL of a many-core accelerator, designed in SKY130. It multiplies a 50 MHz reference by N = 10 to 20 and delivers 500 to 1000 MHz in 50 MHz steps, from a 1.8 V supply, at -40 to 125 °C. Its loop bandwidth of 2.5 MHz is held by a double-integration calibration: with the loop in lock, N is stepped by one toward mid-range, the oscillator's count is sampled every reference cycle, and the accumulated response sets a 6-bit pump current. A three-stage current-starved ring covers the range in eight bands, and an output buffer with an integrating duty-cycle corrector drives the clock-tree root.

This release is the first cut. Every analog block exists as a transistor schematic, the loop locks at the typical corner with the logic acting through ngspice's d_cosim, and the calibration, the corners and the layout are not built yet. The pending list below and in `signoff/pending` names each part that is missing.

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

Each figure names the run that made it. The loop bench takes the two-run form (see `doc/loop_bench.rst`): a settling run with a behavioural oscillator and divider fitted at the corner, and a run of twelve reference cycles with every block on transistors. Figures are from schematics with estimated wire loads; nothing is extracted yet.

RESULTS_TABLE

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
