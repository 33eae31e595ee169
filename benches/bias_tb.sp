lethe_bias start-up, output currents and supply sensitivity

.include build/models/tt.spice
.include build/xschem/lethe_bias.spice

vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 0
vdis dis 0 dc 0 pwl(0 0 4u 0 4.05u {vdd} 6u {vdd} 6.05u 0)
xen dis vss vss vdd vdd en sky130_fd_sc_hd__inv_1

xdut vdd vss en ib_cp ib_ring ib_cap ib_dcc lethe_bias

* consumer input diodes
vib_cp load_cp ib_cp 0
vib_ring load_ring ib_ring 0
vib_cap load_cap ib_cap 0
vib_dcc load_dcc ib_dcc 0
xlcp load_cp load_cp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2
xlring load_ring load_ring vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2
xlcap load_cap load_cap vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2
xldcc load_dcc load_dcc vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2

.option num_threads=1 seed=1
.control
set num_threads=1
tran 2n 10u uic
if time[length(time)-1] < 9.99e-6
  echo "transient stopped early"
  quit 1
end

* on, disabled, and enabled again
let iload = 0
foreach name cp ring cap dcc
  let ion = -1e30
  meas tran ion avg i(vib_{$name}) from=3.5u to=3.9u
  let ioff = 1e30
  meas tran ioff avg i(vib_{$name}) from=5.5u to=5.9u
  let iback = -1e30
  meas tran iback avg i(vib_{$name}) from=9.5u to=9.9u
  if ion < 5e-6 or ioff > 1e-7 or iback < 5e-6
    echo "ib_{$name} failed to start or to stop"
    quit 1
  end
  let iload = iload + ion
  let value = ion * 1e6
  echo "ib_{$name}_ua = $&value"
  let value = ioff * 1e9
  echo "ib_{$name}_off_na = $&value"
  let value = iback * 1e6
  echo "ib_{$name}_restart_ua = $&value"
end

let tstart = 1e30
meas tran tstart when i(vib_cp)=9e-6 rise=1
if tstart > 1e29
  echo "no start-up"
  quit 1
end
let value = tstart * 1e6
echo "startup_us = $&value"

let supply_power = -v(vdd) * i(vsup)
let ptotal = -1e30
meas tran ptotal avg supply_power from=3.5u to=3.9u
let vnom = v(vdd)[length(time)-1]
let value = (ptotal - vnom * iload) * 1e6
echo "power_core_uw = $&value"
let value = ptotal * 1e6
echo "power_with_loads_uw = $&value"

* sensitivity over the supply range
dc vsup 1.71 1.89 0.01
let icp = i(vib_cp)
if icp[0] < 5e-6
  echo "dc sweep found the off state"
  quit 1
end
let value = (icp[18] - icp[0]) / icp[9] / 0.18 * 100
echo "ib_cp_sens_pct_per_v = $&value"
quit 0
.endc
.end
