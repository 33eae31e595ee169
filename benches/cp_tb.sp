lethe_cp currents, mismatch and dump tracking over the control window, lethe_lpf values and preset

.include build/models/tt.spice
.include build/xschem/lethe_bias.spice
.include build/xschem/lethe_cp.spice
.include build/xschem/lethe_lpf.spice

vsup vdd 0 {vdd}
vsup_cp vdd_cp 0 {vdd}
vload vdd_load 0 {vdd}
vss vss 0 0

* bias, each other output into its consumer's input diode
xbias vdd vss vdd ib_cp ib_ring ib_cap ib_dcc lethe_bias
xring_in ib_ring ib_ring vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 m=4
xcap_in ib_cap ib_cap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xdcc_in ib_dcc ib_dcc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1

* steering and code levels through kit inverters
vup_src up_src 0 {vdd}
vupb_src upb_src 0 {vdd}
vdn_src dn_src 0 {vdd}
vdnb_src dnb_src 0 {vdd}
xup up_src vss vss vdd_load vdd_load up sky130_fd_sc_hd__inv_1
xupb upb_src vss vss vdd_load vdd_load upb sky130_fd_sc_hd__inv_1
xdn dn_src vss vss vdd_load vdd_load dn sky130_fd_sc_hd__inv_1
xdnb dnb_src vss vss vdd_load vdd_load dnb sky130_fd_sc_hd__inv_1
vc5_src c5_src 0 {vdd}
vc4_src c4_src 0 {vdd}
vc3_src c3_src 0 {vdd}
vc2_src c2_src 0 {vdd}
vc1_src c1_src 0 {vdd}
vc0_src c0_src 0 {vdd}
vrange_src range_src 0 {vdd}
xc5 c5_src vss vss vdd_load vdd_load c5 sky130_fd_sc_hd__inv_1
xc4 c4_src vss vss vdd_load vdd_load c4 sky130_fd_sc_hd__inv_1
xc3 c3_src vss vss vdd_load vdd_load c3 sky130_fd_sc_hd__inv_1
xc2 c2_src vss vss vdd_load vdd_load c2 sky130_fd_sc_hd__inv_1
xc1 c1_src vss vss vdd_load vdd_load c1 sky130_fd_sc_hd__inv_1
xc0 c0_src vss vss vdd_load vdd_load c0 sky130_fd_sc_hd__inv_1
xrange range_src vss vss vdd_load vdd_load range sky130_fd_sc_hd__inv_1
xcp vdd_cp vss up upb dn dnb c5 c4 c3 c2 c1 c0 range ib_cp out lethe_cp
vout out 0 0.825

* filter alone, driven at vctrl
vfilter fc 0 dc 0.825 ac 1
vpreset_off preset_off 0 0
xlpf vdd vss fc preset_off lethe_lpf

* preset from an empty filter
vpreset preset 0 pwl(0 0 0.1u 0 0.11u {vdd} 2.1u {vdd} 2.11u 0)
xlpf_preset vdd vss vc_preset preset lethe_lpf

.ic v(vc_preset)=0 v(xlpf_preset.zero)=0

.option num_threads=1 seed=1
.control
set num_threads=1
compose codes values 16 16 32 63 63
compose ranges values 0 1 1 0 1
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"
set worst = 0
set worst_dump = 0
foreach index 0 1 2 3 4
  let code = const.codes[$index]
  let range_bit = const.ranges[$index]
  let rest = code
  foreach bit 0 1 2 3 4 5
    let level = (1 - (rest - 2 * floor(rest / 2))) * $vhigh
    alter vc{$bit}_src dc = $&level
    let rest = floor(rest / 2)
  end
  let level = (1 - range_bit) * $vhigh
  alter vrange_src dc = $&level
  set label = "code{$&code}_range{$&range_bit}"

* up on, down to the dump
  alter vup_src dc = 0
  alter vupb_src dc = $vhigh
  alter vdn_src dc = $vhigh
  alter vdnb_src dc = 0
  dc vout 0.35 1.3001 0.05
  if length(v(out)) < 20
    quit 1
  end
  let iup = i(vout)
  set upplot = $curplot

* down on, up to the dump
  alter vup_src dc = $vhigh
  alter vupb_src dc = 0
  alter vdn_src dc = 0
  alter vdnb_src dc = $vhigh
  dc vout 0.35 1.3001 0.05
  if length(v(out)) < 20
    quit 1
  end
  let idn = -i(vout)
  let iup = {$upplot}.iup
  let mismatch = 200 * (iup - idn) / (iup + idn)
  let largest = vecmax(abs(mismatch))
  let value = iup[0] * 1e6
  echo "i_up_{$label}_350mv_ua = $&value"
  let value = iup[19] * 1e6
  echo "i_up_{$label}_1300mv_ua = $&value"
  let value = idn[0] * 1e6
  echo "i_dn_{$label}_350mv_ua = $&value"
  let value = idn[19] * 1e6
  echo "i_dn_{$label}_1300mv_ua = $&value"
  echo "mismatch_{$label}_pct = $&largest"
  let previous = $worst
  if largest > previous
    set worst = "$&largest"
  end

* both to the dump: the follower's error, and power
  alter vdn_src dc = $vhigh
  alter vdnb_src dc = 0
  dc vout 0.35 1.3001 0.05
  if length(v(out)) < 20
    quit 1
  end
  let error = (v(xcp.dump) - v(out)) * 1e3
  let largest = vecmax(abs(error))
  echo "dump_error_{$label}_mv = $&largest"
  let previous = $worst_dump
  if largest > previous
    set worst_dump = "$&largest"
  end
  let value = -i(vsup_cp)[9] * $vhigh * 1e6
  echo "cp_power_{$label}_uw = $&value"
end
echo "mismatch_worst_pct = $worst"
echo "dump_error_worst_mv = $worst_dump"

* filter values from its admittance
ac lin 1 1k 1k
let admittance = -i(vfilter)
let ctotal = imag(admittance) / (2 * pi * 1e3)
set ctotal = "$&ctotal"
ac lin 1 100meg 100meg
let admittance = -i(vfilter)
let c2 = imag(admittance) / (2 * pi * 100e6)
let r = 1 / real(admittance)
let value = ($ctotal - c2) * 1e12
echo "lpf_c1_pf = $&value"
let value = c2 * 1e12
echo "lpf_c2_pf = $&value"
let value = r * 1e-3
echo "lpf_r_kohm = $&value"

* preset settling
tran 2n 3u
if time[length(time)-1] < 2.99e-6
  quit 1
end
let vpre = -1
meas tran vpre find v(vc_preset) at=2.1u
let vnear = 0.95 * vpre
let tsettle = -1
meas tran tsettle when v(vc_preset)=vnear rise=1
let vhold = -1
meas tran vhold find v(vc_preset) at=3u
if vpre < 0 or tsettle < 0 or vhold < 0
  quit 1
end
echo "lpf_preset_v = $&vpre"
let value = (tsettle - 0.11e-6) * 1e6
echo "lpf_preset_95pct_us = $&value"
let value = (vhold - vpre) * 1e3
echo "lpf_hold_drift_mv = $&value"
quit 0
.endc
.end
