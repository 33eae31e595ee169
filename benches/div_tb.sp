lethe_div division ratio, start-up and clk-to-fb delay at 1, 1.25 and 2.5 GHz

.include build/models/tt.spice
.include build/xschem/lethe_div.spice

.param per=1n nn=20 state=0

vsup vdd 0 {vdd}
vss vss 0 0
vdut vddd 0 {vdd}

vsrc src 0 pulse(0 {vdd} 0.1n 40p 40p {per/2-40p} {per})
xdrv src vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

vn4 n4 0 {vdd*floor(nn/16)}
vn3 n3 0 {vdd*(floor(nn/8)-2*floor(nn/16))}
vn2 n2 0 {vdd*(floor(nn/4)-2*floor(nn/8))}
vn1 n1 0 {vdd*(floor(nn/2)-2*floor(nn/4))}
vn0 n0 0 {vdd*(nn-2*floor(nn/2))}

xdut vddd vss clk n4 n3 n2 n1 n0 fb lethe_div

* pfd clock pin, wire and logic buffer
xpfd fb vdd vdd vss vss vdd vdd pfdq sky130_fd_sc_hd__dfrtp_1
cwire fb 0 10f
xlogic fb vss vss vdd vdd fbbuf sky130_fd_sc_hd__buf_1

* no reset pin, so every run starts the eight flops from a different pattern
.ic v(xdut.o0)={vdd*(floor(state/1)-2*floor(state/2))}
.ic v(xdut.mo0)={vdd*(floor(state/2)-2*floor(state/4))}
.ic v(xdut.o1)={vdd*(floor(state/4)-2*floor(state/8))}
.ic v(xdut.mo1)={vdd*(floor(state/8)-2*floor(state/16))}
.ic v(xdut.o2)={vdd*(floor(state/16)-2*floor(state/32))}
.ic v(xdut.mo2)={vdd*(floor(state/32)-2*floor(state/64))}
.ic v(xdut.o3)={vdd*(floor(state/64)-2*floor(state/128))}
.ic v(xdut.mo3)={vdd*(floor(state/128)-2*floor(state/256))}

.option num_threads=1 seed=1
.control
set num_threads=1
option method=trap
compose ratios values 10 13 16 19 20
compose periods values 1n 0.8n 0.4n
compose mhz values 1000 1250 2500
compose states values 255 0 170 85 204 51 15 240 90 165 60 195 102 153 129
let count_errors = 0
let worst_delay = 0
let run = 0

let f = 0
while f < length(periods)
  let p = periods[f]
  let m = mhz[f]
  let r = 0
  while r < length(ratios)
    let nv = ratios[r]
    let sv = states[run]
    alterparam per = $&p
    alterparam nn = $&nv
    alterparam state = $&sv
    reset
    let tstep = p / 50
    let tstart = p * (2 * nv + 4)
    let tstop = p * (7 * nv + 8)
    tran $&tstep $&tstop uic
    if time[length(time)-1] < tstop * 0.999
      echo "transient stopped early"
      quit 1
    end

    * five fb edges after two division cycles of start-up
    let errs = 0
    let tfirst = -1
    meas tran tfirst when v(fb)=0.9 rise=1 td=$&tstart
    let tlast = tfirst
    let k = 2
    while k < 6
      let te = -1
      meas tran te when v(fb)=0.9 rise=$&k td=$&tstart
      if te < 0 or tfirst < 0
        echo "missing fb edge at n = $&nv"
        quit 1
      end
      if abs((te - tlast) / p - nv) > 0.01
        let errs = errs + 1
      end
      let tlast = te
      let k = k + 1
    end
    let tc = -1
    let tdel = tlast - p
    meas tran tc when v(clk)=0.9 rise=1 td=$&tdel
    if tc < 0
      echo "missing clk edge at n = $&nv"
      quit 1
    end
    let ratio = (tlast - tfirst) / (4 * p)
    let idd = 0
    meas tran idd avg i(vdut) from=$&tfirst to=$&tlast
    let delay_ps = (tlast - tc) * 1e12
    let power_mw = -idd * v(vddd)[0] * 1e3
    echo n{$&nv}_{$&m}mhz_periods = $&ratio
    echo n{$&nv}_{$&m}mhz_delay_ps = $&delay_ps
    echo n{$&nv}_{$&m}mhz_power_mw = $&power_mw
    let count_errors = count_errors + errs
    if delay_ps > worst_delay
      let worst_delay = delay_ps
    end
    let run = run + 1
    let r = r + 1
  end
  let f = f + 1
end

echo "count_errors = $&count_errors"
echo "worst_delay_ps = $&worst_delay"
quit 0
.endc
.end
