lethe_pfd pulse widths over phase offset, loaded by lethe_cp

.include build/models/tt.spice
.include build/xschem/lethe_bias.spice
.include build/xschem/lethe_pfd.spice
.include build/xschem/lethe_cp.spice

.param offset=0

vsup vdd 0 {vdd}
vsup_pfd vdd_pfd 0 {vdd}
vss vss 0 0

* reference and feedback through kit inverters
vref ref_src 0 pulse({vdd} 0 5n 30p 30p 10n 20n)
vfb fb_src 0 pulse({vdd} 0 {5n+offset} 30p 30p 10n 20n)
xref_drv ref_src vss vss vdd vdd ref sky130_fd_sc_hd__inv_1
xfb_drv fb_src vss vss vdd vdd fb sky130_fd_sc_hd__inv_1

xdut vdd_pfd vss ref fb up upb dn dnb lethe_pfd

* pump at the reset setting, code 32 range 1
xbias vdd vss vdd ib_cp ib_ring ib_cap ib_dcc lethe_bias
vib_ring ib_ring vdd 0
vib_cap ib_cap vdd 0
vib_dcc ib_dcc vdd 0
xcp vdd vss up upb dn dnb vdd vss vss vss vss vss vdd ib_cp out lethe_cp
vout out 0 0.9

.option num_threads=1 seed=1 method=trap
.control
set num_threads=1
set minimum = 1
foreach shift -1n -50p 0 50p 1n
  alterparam offset = $shift
  reset
  tran 2p 105n 0 5p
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
  meas tran up_width trig v(up) val=0.9 rise=1 td=84n targ v(up) val=0.9 fall=1 td=84n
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

  if $shift = 0
    let skew = 0
    meas tran skew trig v(up) val=0.9 rise=1 td=84n targ v(upb) val=0.9 fall=1 td=84n
    let value = skew * 1e12
    echo "up_upb_skew_ps = $&value"
    meas tran skew trig v(dn) val=0.9 rise=1 td=84n targ v(dnb) val=0.9 fall=1 td=84n
    let value = skew * 1e12
    echo "dn_dnb_skew_ps = $&value"
    meas tran skew trig v(up) val=0.9 fall=1 td=84n targ v(upb) val=0.9 rise=1 td=84n
    let value = skew * 1e12
    echo "up_upb_fall_skew_ps = $&value"
    meas tran skew trig v(dn) val=0.9 fall=1 td=84n targ v(dnb) val=0.9 rise=1 td=84n
    let value = skew * 1e12
    echo "dn_dnb_fall_skew_ps = $&value"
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

* zero offset at the ends of the control window
alterparam offset = 0
reset
foreach level 350 1450
  let vlevel = $level / 1000
  alter vout dc = vlevel
  tran 2p 105n 0 5p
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
