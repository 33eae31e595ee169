lethe_pfd pulse widths (upb low, dn high), handover and reset delay over phase offset, loaded by lethe_cp

.include build/models/tt.spice
.include build/xschem/lethe_bias.spice
.include build/xschem/lethe_pfd.spice
.include build/xschem/lethe_cp.spice

.param offset=0

vsup vdd 0 {vdd}
vsup_pfd vdd_pfd 0 {vdd}
vload vdd_load 0 {vdd}
vss vss 0 0

* reference and feedback through kit clock buffers
vref ref_src 0 pulse(0 {vdd} 5n 30p 30p 9.97n 20n)
vfb fb_src 0 pulse(0 {vdd} {5n+offset} 30p 30p 9.97n 20n)
xref_drv ref_src vss vss vdd_load vdd_load ref sky130_fd_sc_hd__clkbuf_2
xfb_drv fb_src vss vss vdd_load vdd_load fb sky130_fd_sc_hd__clkbuf_2

xdut vdd_pfd vss ref fb up upb dn dnb lethe_pfd
cw_up up vss 5f
cw_dn dn vss 5f

* pump at the reset setting, code 32 range 1, output held
xbias vdd vss vdd ib_cp ib_ring ib_cap ib_dcc lethe_bias
xring_in ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=4
xcap_in ib_cap ib_cap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xdcc_in ib_dcc ib_dcc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
vhigh_src high_src 0 0
vlow_src low_src 0 {vdd}
xhigh high_src vss vss vdd_load vdd_load high sky130_fd_sc_hd__inv_1
xlow low_src vss vss vdd_load vdd_load low sky130_fd_sc_hd__inv_1
xcp vdd vss up upb dn dnb high low low low low low high ib_cp out lethe_cp
vout out 0 0.825

.option num_threads=1 seed=1 method=trap
.control
set num_threads=1
set minimum = 1
foreach shift -1n -50p 0 50p 1n
  alterparam offset = $shift
  reset
  tran 5p 105n 0 5p
  if time[length(time)-1] < 104.9e-9
    quit 1
  end
  set name = $shift
  if $shift = -1n
    set name = minus_1000ps
  end
  if $shift = -50p
    set name = minus_50ps
  end
  if $shift = 0
    set name = zero
  end
  if $shift = 50p
    set name = plus_50ps
  end
  if $shift = 1n
    set name = plus_1000ps
  end

  let up_width = -1
  meas tran up_width trig v(upb) val=0.9 fall=1 td=84n targ v(upb) val=0.9 rise=1 td=84n
  let dn_width = -1
  meas tran dn_width trig v(dn) val=0.9 rise=1 td=84n targ v(dn) val=0.9 fall=1 td=84n
  if up_width < 0 or dn_width < 0
    echo "missing pulse at $shift"
    quit 1
  end
  let value = up_width * 1e12
  echo "up_width_{$name}_ps = $&value"
  let value = dn_width * 1e12
  echo "dn_width_{$name}_ps = $&value"
  let charge = 0
  meas tran charge integ i(vout) from=84n to=104n
  let value = charge * 1e15
  echo "charge_{$name}_fc = $&value"
  let shortest = up_width
  if dn_width < up_width
    let shortest = dn_width
  end
  let previous = $minimum
  if shortest < previous
    set minimum = "$&shortest"
  end

* each handover must keep both switches of a pair on: upb falls before up rises, dn rises before dnb falls
  if $shift = 0
    let lead = -1
    meas tran lead trig v(upb) val=0.9 fall=1 td=84n targ v(up) val=0.9 rise=1 td=84n
    let value = lead * 1e12
    echo "up_on_overlap_ps = $&value"
    let lead = -1
    meas tran lead trig v(up) val=0.9 fall=1 td=84n targ v(upb) val=0.9 rise=1 td=84n
    let value = lead * 1e12
    echo "up_off_overlap_ps = $&value"
    let lead = -1
    meas tran lead trig v(dn) val=0.9 rise=1 td=84n targ v(dnb) val=0.9 fall=1 td=84n
    let value = lead * 1e12
    echo "dn_on_overlap_ps = $&value"
    let lead = -1
    meas tran lead trig v(dnb) val=0.9 rise=1 td=84n targ v(dn) val=0.9 fall=1 td=84n
    let value = lead * 1e12
    echo "dn_off_overlap_ps = $&value"
    let delay = 0
    meas tran delay trig v(xdut.both_b) val=0.9 fall=1 td=84n targ v(xdut.reset_b) val=0.9 fall=1 td=84n
    let value = delay * 1e12
    echo "reset_delay_ps = $&value"
    let pfd_power = -v(vdd_pfd) * i(vsup_pfd)
    let power = 0
    meas tran power avg pfd_power from=84n to=104n
    let value = power * 1e6
    echo "pfd_power_uw = $&value"
  end
end
let value = $minimum * 1e12
echo "reset_pulse_min_ps = $&value"

* zero offset over the control window
alterparam offset = 0
reset
foreach level 350 825 1300
  let vlevel = $level / 1000
  alter vout dc = vlevel
  tran 5p 105n 0 5p
  if time[length(time)-1] < 104.9e-9
    quit 1
  end
  let charge = 0
  meas tran charge integ i(vout) from=84n to=104n
  let value = charge * 1e15
  echo "charge_zero_{$level}mv_fc = $&value"
end
quit 0
.endc
.end
