lethe_vco tuning curves of all eight bands, gain, overlap and power at 1 GHz

.include build/models/tt.spice
.include build/xschem/lethe_ring.spice
.include build/xschem/lethe_bank.spice
.include spice/lethe_vco.spice

vsup vdd 0 {vdd}
vsup_load vdd_load 0 {vdd}
vss vss 0 0

* control voltage through the filter's zero resistor and c2
vctrl_src vctrl_src 0 0.9
rctrl vctrl_src vctrl 10k
cctrl vctrl vss 3.2p

iring ib_ring vss 10u

* enable rises at 0.2 ns through a kit inverter
ven_src en_src 0 pwl(0 {vdd} 0.2n {vdd} 0.23n 0)
xen_drv en_src vss vss vdd_load vdd_load en sky130_fd_sc_hd__inv_1

* band bits from kit inverters, sources hold the complement
vband2_src band2_src 0 {vdd}
vband1_src band1_src 0 {vdd}
vband0_src band0_src 0 {vdd}
xband2_drv band2_src vss vss vdd_load vdd_load band2 sky130_fd_sc_hd__inv_1
xband1_drv band1_src vss vss vdd_load vdd_load band1 sky130_fd_sc_hd__inv_1
xband0_drv band0_src vss vss vdd_load vdd_load band0 sky130_fd_sc_hd__inv_1

xvco vdd vss vctrl ib_ring en band2 band1 band0 ph0 ph1 ph2 lethe_vco

* ph0 feeds divider, prescaler and output buffer
xload_div ph0 vss vss vdd_load vdd_load div_in sky130_fd_sc_hd__inv_2
xload_pre ph0 vss vss vdd_load vdd_load pre_in sky130_fd_sc_hd__inv_2
xload_obuf ph0 vss vss vdd_load vdd_load obuf_in sky130_fd_sc_hd__inv_2
cwire_ph0 ph0 vss 10f
xload_ph1 ph1 vss vss vdd_load vdd_load cap_in1 sky130_fd_sc_hd__inv_2
xload_ph2 ph2 vss vss vdd_load vdd_load cap_in2 sky130_fd_sc_hd__inv_2

.csparam supply_level={vdd}
.option num_threads=1 seed=1
.control
set num_threads=1
option method=trap
save v(ph0) v(vdd) i(vsup)
save @m.xvco.xring.xm28.msky130_fd_pr__pfet_01v8[id] @m.xvco.xring.xm30.msky130_fd_pr__pfet_01v8[id]
save @m.xvco.xring.xm32.msky130_fd_pr__pfet_01v8[id] @m.xvco.xring.xm34.msky130_fd_pr__pfet_01v8[id]
save @m.xvco.xring.xm36.msky130_fd_pr__pfet_01v8[id] @m.xvco.xring.xm38.msky130_fd_pr__pfet_01v8[id]

* 12 ps keeps 50 steps a cycle up to 1.6 GHz
let tstep_max = 12p
let tstop_first = 64n
let tstop = tstop_first

* edges 6 to 16 leave the start-up behind
let first_edge = 6
let last_edge = 16
compose points values 0.35 0.625 0.9 1.175 1.45
let npoints = length(points)
let freq = vector(8 * npoints)

* results kept in the constants plot, the transient plots are destroyed
let power_figures = vector(3)

* sweep
let band = 0
while band < 8
  let bit2 = floor(band / 4)
  let bit1 = floor(band / 2) - 2 * bit2
  let bit0 = band - 2 * floor(band / 2)
  let level = supply_level * (1 - bit2)
  alter @vband2_src[dc] = $&level
  let level = supply_level * (1 - bit1)
  alter @vband1_src[dc] = $&level
  let level = supply_level * (1 - bit0)
  alter @vband0_src[dc] = $&level
  let k = 0
  let tstop = tstop_first
  while k < npoints
    let vc = points[k]
    alter @vctrl_src[dc] = $&vc
    tran 5p $&tstop 0 $&tstep_max
    if time[length(time) - 1] < tstop - 1p
      echo "transient stopped early, band $&band"
      quit 1
    end
    let half = v(vdd)[0] / 2
    let t_first = -1
    let t_last = -1
    meas tran t_first when v(ph0)=$&half rise=$&first_edge
    meas tran t_last when v(ph0)=$&half rise=$&last_edge
    if t_first < 0 or t_last <= t_first
      echo "no oscillation, band $&band vctrl $&vc"
      quit 1
    end
    let index = band * npoints + k
    let freq[index] = (last_edge - first_edge) / (t_last - t_first) / 1e6
    let tstop = (last_edge + 6) / (freq[index] * 1e6)
    destroy all
    let k = k + 1
  end
  let band = band + 1
end

* curves
let k = 0
while k < npoints
  set ks = "$&k"
  let value = points[k]
  echo "vctrl_p{$ks}_v = $&value"
  let k = k + 1
end
let band = 0
while band < 8
  set bs = "$&band"
  let k = 0
  while k < npoints
    set ks = "$&k"
    let value = freq[band * npoints + k]
    echo "f_b{$bs}_p{$ks}_mhz = $&value"
    let k = k + 1
  end
  let low = freq[band * npoints]
  let high = freq[band * npoints + npoints - 1]
  let value = (high - low) / (points[npoints - 1] - points[0])
  echo "kvco_b{$bs}_mhz_per_v = $&value"
  let band = band + 1
end

* local gain over each step of vctrl
let slope_min = 1e6
let slope_max = 0
let band = 0
while band < 8
  let k = 0
  while k < npoints - 1
    let index = band * npoints + k
    let slope = (freq[index + 1] - freq[index]) / (points[k + 1] - points[k])
    if slope < slope_min
      let slope_min = slope
    end
    if slope > slope_max
      let slope_max = slope
    end
    let k = k + 1
  end
  let band = band + 1
end
echo "kvco_local_min_mhz_per_v = $&slope_min"
echo "kvco_local_max_mhz_per_v = $&slope_max"

* range and overlap, band 0 fastest
let fmin = freq[0]
let fmax = freq[0]
let index = 0
while index < 8 * npoints
  if freq[index] < fmin
    let fmin = freq[index]
  end
  if freq[index] > fmax
    let fmax = freq[index]
  end
  let index = index + 1
end
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
let overlap_min = 1e6
let band = 0
while band < 7
  set bs = "$&band"
  let next = band + 1
  set ns = "$&next"
  let fast_low = freq[band * npoints]
  let slow_low = freq[next * npoints]
  let slow_high = freq[next * npoints + npoints - 1]
  let value = 100 * (slow_high - fast_low) / (slow_high - slow_low)
  echo "overlap_b{$bs}_b{$ns}_pct = $&value"
  if value < overlap_min
    let overlap_min = value
  end
  let band = band + 1
end
echo "overlap_pct = $&overlap_min"

* band that reaches 1 GHz nearest mid-window
let target = 1000
let middle = (points[0] + points[npoints - 1]) / 2
let best_band = -1
let best_v = 0
let best_slope = 0
let best_distance = 1e6
let band = 0
while band < 8
  let k = 0
  while k < npoints - 1
    let index = band * npoints + k
    if freq[index] <= target and freq[index + 1] > target
      let slope = (freq[index + 1] - freq[index]) / (points[k + 1] - points[k])
      let estimate = points[k] + (target - freq[index]) / slope
      if abs(estimate - middle) < best_distance
        let best_distance = abs(estimate - middle)
        let best_band = band
        let best_v = estimate
        let best_slope = slope
      end
    end
    let k = k + 1
  end
  let band = band + 1
end
if best_band < 0
  echo "no band reaches 1 GHz"
  quit 1
end
let bit2 = floor(best_band / 4)
let bit1 = floor(best_band / 2) - 2 * bit2
let bit0 = best_band - 2 * floor(best_band / 2)
let level = supply_level * (1 - bit2)
alter @vband2_src[dc] = $&level
let level = supply_level * (1 - bit1)
alter @vband1_src[dc] = $&level
let level = supply_level * (1 - bit0)
alter @vband0_src[dc] = $&level

* two secant steps on the measured frequency
let tstop = 20n
let step = 0
let f_now = 0
while step < 3
  alter @vctrl_src[dc] = $&best_v
  tran 5p $&tstop 0 $&tstep_max
  let half = v(vdd)[0] / 2
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(ph0)=$&half rise=$&first_edge
  meas tran t_last when v(ph0)=$&half rise=$&last_edge
  if t_first < 0 or t_last <= t_first
    echo "no oscillation near 1 GHz"
    quit 1
  end
  let f_now = (last_edge - first_edge) / (t_last - t_first) / 1e6
  if step < 2
    let best_v = best_v + (target - f_now) / best_slope
    destroy all
  end
  let step = step + 1
end

* power at the 1 GHz point, phase buffers apart
let current = 0
meas tran current avg i(vsup) from=$&t_first to=$&t_last
let buffer_id = abs(@m.xvco.xring.xm28.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xvco.xring.xm30.msky130_fd_pr__pfet_01v8[id])
let buffer_id = buffer_id + abs(@m.xvco.xring.xm32.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xvco.xring.xm34.msky130_fd_pr__pfet_01v8[id])
let buffer_id = buffer_id + abs(@m.xvco.xring.xm36.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xvco.xring.xm38.msky130_fd_pr__pfet_01v8[id])
let buffer_current = 0
meas tran buffer_current avg buffer_id from=$&t_first to=$&t_last
let power_figures[0] = -current
let power_figures[1] = buffer_current
let power_figures[2] = v(vdd)[0]
destroy all

* gain at the 1 GHz point from 50 mV either side
let f_side = vector(2)
let side = 0
while side < 2
  let vc = best_v - 0.05 + 0.1 * side
  alter @vctrl_src[dc] = $&vc
  tran 5p $&tstop 0 $&tstep_max
  let half = v(vdd)[0] / 2
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(ph0)=$&half rise=$&first_edge
  meas tran t_last when v(ph0)=$&half rise=$&last_edge
  if t_first < 0 or t_last <= t_first
    echo "no oscillation beside 1 GHz"
    quit 1
  end
  let f_side[side] = (last_edge - first_edge) / (t_last - t_first) / 1e6
  destroy all
  let side = side + 1
end

echo "band_1ghz = $&best_band"
echo "f_1ghz_mhz = $&f_now"
echo "vctrl_1ghz_v = $&best_v"
let value = (f_side[1] - f_side[0]) / 0.1
echo "kvco_1ghz_mhz_per_v = $&value"
let value = power_figures[0] * 1e6
echo "supply_1ghz_ua = $&value"
let value = power_figures[0] * power_figures[2] * 1e3
echo "vco_power_1ghz_mw = $&value"
let value = power_figures[1] * power_figures[2] * 1e3
echo "buffer_power_1ghz_mw = $&value"
let value = (power_figures[0] - power_figures[1]) * power_figures[2] * 1e3
echo "core_power_1ghz_mw = $&value"
quit 0
.endc
.end
