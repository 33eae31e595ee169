lethe_obuf duty-cycle correction from power-up at 500 MHz and 1 GHz

.include build/models/tt.spice
.include build/xschem/lethe_obuf.spice

.param period=1n raw=0.45 stretch=14p
vsup vdd 0 {vdd}
vstim vdd_stim 0 {vdd}
vtree vdd_tree 0 {vdd}
ven en 0 pwl(0 0 50p {vdd})

* inv_2 inverts the source and shortens the high phase of in by about 14 ps at tt
vclock clock 0 pulse(0 {vdd} 0 30p 30p {(1 - raw) * period - stretch - 30p} {period})
xdrive clock 0 0 vdd_stim vdd_stim in sky130_fd_sc_hd__inv_2
iib ib_dcc 0 10u

xdut vdd 0 in en ib_dcc clk_out lethe_obuf

* clock-tree root on its own supply
xtree clk_out 0 0 vdd_tree vdd_tree tree sky130_fd_sc_hd__clkbuf_16
cwire clk_out 0 0.2p
ctree tree 0 0.1p

.option num_threads=1 seed=1 method=trap
.save v(vdd) v(in) v(clk_out) i(vsup)

.control
set num_threads=1
let band = 0.5
let window = 20
let worst_error = 0
let worst_settle = 0
let power_1ghz = 0
let parked = 0

foreach freq 1000 500
  * the loop gain is lower at 500 MHz, so that run is longer
  let stop_time = 0.8e-6
  if $freq eq 500
    let stop_time = 1e-6
  end

  foreach raw 45 55
    let period = 1e-6 / $freq
    let step = period / 200
    alterparam period = $&period
    let fraction = $raw / 100
    alterparam raw = $&fraction
    reset
    tran $&step $&stop_time 0 $&step
    if time[length(time) - 1] lt stop_time * 0.9999
      echo "transient stopped early at $freq MHz, raw $raw"
      quit 1
    end

    * fraction of each sample interval spent above vdd/2, edges interpolated
    linearize v(vdd) v(in) v(clk_out) vsup#branch
    let half = mean(v(vdd)) / 2
    let samples = length(time)
    let span = floor(window * period / step + 0.5)
    let last = samples - 2
    let first = last - span
    let index = vector(samples - 1)
    foreach node in clk_out
      let lo = v($node)[0, samples - 2]
      let hi = v($node)[1, samples - 1]
      let cross = ((lo - half) * (hi - half)) lt 0
      let top = (lo + hi + abs(lo - hi)) / 2
      let above = (lo gt half) * (hi gt half) + cross * (top - half) / (abs(hi - lo) + (cross eq 0))
      let total = avg(above) * (index + 1)
      let edges = mean(cross[first, last]) * (span + 1)
      if edges lt 2 * window - 1
        echo "$node did not toggle at $freq MHz, raw $raw"
        quit 1
      end
      let duty_$node = (total[last] - total[first]) / span * 100
    end

    * settled once every later 20-cycle window stays in the band
    let moving = (total[span, last] - total[0, last - span]) / span * 100
    let late = index[0, last - span] * (abs(moving - duty_clk_out) gt band)
    let settle = (vecmax(late) + span + 1) * step

    * operating point with en low
    if v(clk_out)[0] gt parked
      let parked = v(clk_out)[0]
    end

    let supply_power = -v(vdd) * vsup#branch
    let power = mean(supply_power[first, last])

    let error = abs(duty_clk_out - 50)
    if error gt worst_error
      let worst_error = error
    end
    if settle gt worst_settle
      let worst_settle = settle
    end
    if $freq eq 1000 and power gt power_1ghz
      let power_1ghz = power
    end

    let settle_us = settle * 1e6
    echo "raw_pct_{$freq}mhz_{$raw} = $&duty_in"
    echo "duty_pct_{$freq}mhz_{$raw} = $&duty_clk_out"
    echo "settle_us_{$freq}mhz_{$raw} = $&settle_us"
    destroy all
  end
end

let settle_us = worst_settle * 1e6
let power_mw = power_1ghz * 1e3
echo "duty_error_pct = $&worst_error"
echo "settle_us = $&settle_us"
echo "power_mw = $&power_mw"
echo "parked_v = $&parked"
.endc
.end
