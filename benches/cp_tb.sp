lethe_cp currents and mismatch over the control window, lethe_lpf values

.include build/models/tt.spice
.include build/xschem/lethe_bias.spice
.include build/xschem/lethe_cp.spice
.include build/xschem/lethe_lpf.spice

vsup vdd 0 {vdd}
vsup_cp vdd_cp 0 {vdd}
vss vss 0 0
xbias vdd vss vdd ib_cp ib_ring ib_cap ib_dcc lethe_bias
vib_ring ib_ring vdd 0
vib_cap ib_cap vdd 0
vib_dcc ib_dcc vdd 0

vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vrange range 0 0
xcp vdd_cp vss up upb dn dnb c5 c4 c3 c2 c1 c0 range ib_cp out lethe_cp
vout out 0 0.9

* filter alone, driven at vctrl
vfilter fc 0 dc 0.9 ac 1
vpreset_off preset_off 0 0
xlpf vdd vss fc preset_off lethe_lpf

* preset from an empty filter
vpreset preset 0 pwl(0 0 0.1u 0 0.11u {vdd} 2.1u {vdd} 2.11u 0)
xlpf_preset vdd vss vc_preset preset lethe_lpf

.ic v(vc_preset)=0 v(xlpf_preset.zero)=0

.option num_threads=1 seed=1
.control
set num_threads=1
let vhigh = 0
compose codes values 32 16 63
compose ranges values 1 0 1
set worst = 0
let index = 0
op
let vhigh = v(vdd)
set vhigh = "$&vhigh"
while index < 3
  let code = codes[index]
  let range_bit = ranges[index]
  let rest = code
  foreach bit 0 1 2 3 4 5
    let level = (rest - 2 * floor(rest / 2)) * vhigh
    alter vc{$bit} dc = $&level
    let rest = floor(rest / 2)
  end
  let level = range_bit * vhigh
  alter vrange dc = $&level
  set label = "code{$&code}_range{$&range_bit}"

* up on, down to its dump
  alter vup dc = $vhigh
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vhigh
  dc vout 0.35 1.45 0.55
  if length(v(out)) < 3
    quit 1
  end
  let iup = i(vout)
  let a0 = iup[0]
  let a1 = iup[1]
  let a2 = iup[2]
  set up0 = "$&a0"
  set up1 = "$&a1"
  set up2 = "$&a2"

* down on, up to its dump
  alter vup dc = 0
  alter vupb dc = $vhigh
  alter vdn dc = $vhigh
  alter vdnb dc = 0
  dc vout 0.35 1.45 0.55
  if length(v(out)) < 3
    quit 1
  end
  let idn = -i(vout)
  compose iup values $up0 $up1 $up2
  foreach point 0 1 2
    let vo = 350 + 550 * $point
    let value = iup[$point] * 1e6
    echo "i_up_{$label}_{$&vo}mv_ua = $&value"
    let value = idn[$point] * 1e6
    echo "i_dn_{$label}_{$&vo}mv_ua = $&value"
    let mismatch = 200 * (iup[$point] - idn[$point]) / (iup[$point] + idn[$point])
    let previous = $worst
    if abs(mismatch) > abs(previous)
      set worst = "$&mismatch"
    end
  end

* both to the dumps, for power
  alter vdn dc = 0
  alter vdnb dc = $vhigh
  op
  let value = -i(vsup_cp) * $vhigh * 1e6
  echo "cp_power_{$label}_uw = $&value"
  let index = index + 1
end
echo "mismatch_worst_pct = $worst"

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
