lethe_bias start-up from a supply ramp, output currents into its consumers' inputs, supply sensitivity

.include build/models/tt.spice
.include build/xschem/lethe_bias.spice
.include build/xschem/lethe_cp.spice

vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vload vdd_load 0 dc {vdd} pwl(0 0 1u {vdd})
vsup_cp vdd_cp 0 dc {vdd} pwl(0 0 1u {vdd})
vss vss 0 0
vdis dis 0 dc 0 pwl(0 0 4u 0 4.05u {vdd} 6u {vdd} 6.05u 0)
xen dis vss vss vdd_load vdd_load en sky130_fd_sc_hd__inv_1

xdut vdd vss en ib_cp ib_ring ib_cap ib_dcc lethe_bias
cw_ibcp ib_cp vss 10f
cw_ibring ib_ring vss 10f
cw_ibcap ib_cap vss 10f
cw_ibdcc ib_dcc vss 10f

* consumers: the pump itself at code 32 range 1 on its own supply, and the input diodes of the ring,
* capture and output buffer
vhigh_src high_src 0 0
vlow_src low_src 0 {vdd}
xhigh high_src vss vss vdd_load vdd_load high sky130_fd_sc_hd__inv_1
xlow low_src vss vss vdd_load vdd_load low sky130_fd_sc_hd__inv_1
xcp vdd_cp vss low high low high high low low low low low high ib_cp out lethe_cp
vout out 0 0.825
xring_in ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=4
xcap_in ib_cap ib_cap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xdcc_in ib_dcc ib_dcc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1

.save v(ib_cp) v(ib_ring) v(ib_cap) v(ib_dcc) v(vdd) i(vsup)
.save @m.xdut.xm13.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm14.msky130_fd_pr__nfet_01v8[id]
.save @m.xdut.xm15.msky130_fd_pr__nfet_01v8[id] @m.xdut.xm16.msky130_fd_pr__nfet_01v8[id]

.option num_threads=1 seed=1
.control
set num_threads=1
tran 2n 10u uic
if time[length(time)-1] < 9.99e-6
  echo "transient stopped early"
  quit 1
end
let i_cp = @m.xdut.xm13.msky130_fd_pr__nfet_01v8[id]
let i_ring = @m.xdut.xm14.msky130_fd_pr__nfet_01v8[id]
let i_cap = @m.xdut.xm15.msky130_fd_pr__nfet_01v8[id]
let i_dcc = @m.xdut.xm16.msky130_fd_pr__nfet_01v8[id]

* on, disabled, and enabled again
foreach name cp ring cap dcc
  let ion = -1e30
  meas tran ion avg i_{$name} from=3.5u to=3.9u
  let ioff = 1e30
  meas tran ioff avg i_{$name} from=5.5u to=5.9u
  let iback = -1e30
  meas tran iback avg i_{$name} from=9.5u to=9.9u
  let vnode = -1
  meas tran vnode avg v(ib_{$name}) from=3.5u to=3.9u
  if ion < 5e-6 or ioff > 1e-7 or iback < 5e-6 or vnode < 0
    echo "ib_{$name} failed to start or to stop"
    quit 1
  end
  let value = ion * 1e6
  echo "ib_{$name}_ua = $&value"
  let value = ioff * 1e9
  echo "ib_{$name}_off_na = $&value"
  let value = iback * 1e6
  echo "ib_{$name}_restart_ua = $&value"
  echo "ib_{$name}_node_v = $&vnode"
end

let tstart = 1e30
meas tran tstart when i_cp=9e-6 rise=1
if tstart > 1e29
  echo "no start-up"
  quit 1
end
let value = tstart * 1e6
echo "startup_us = $&value"

* the core's own power: the ring, capture and buffer inputs draw their current from vdd too
let iload = -1e30
let load_current = i_ring + i_cap + i_dcc
meas tran iload avg load_current from=3.5u to=3.9u
let supply_power = -v(vdd) * i(vsup)
let ptotal = -1e30
meas tran ptotal avg supply_power from=3.5u to=3.9u
let vnom = v(vdd)[length(time)-1]
let value = (ptotal - vnom * iload) * 1e6
echo "power_core_uw = $&value"

* sensitivity over the supply range
dc vsup 1.71 1.89 0.01
let icp = @m.xdut.xm13.msky130_fd_pr__nfet_01v8[id]
if icp[0] < 5e-6
  echo "dc sweep found the off state"
  quit 1
end
let value = (icp[18] - icp[0]) / icp[9] / 0.18 * 100
echo "ib_cp_sens_pct_per_v = $&value"
quit 0
.endc
.end
