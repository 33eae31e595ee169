lethe_prescaler johnson sequence, gray count, wrap delay and power

.include build/models/tt.spice
.include build/xschem/lethe_prescaler.spice

.param per=1n

vsup vdd 0 {vdd}
vss vss 0 0
vdut vddd 0 {vdd}

vsrc src 0 pulse(0 {vdd} {0.1*per} 40p 40p {per/2-40p} {per})
xdrv src vss vss vdd vdd clk sky130_fd_sc_hd__inv_2

* rst falls between clk edges, and en falls after eight wraps, just after a rising clk edge,
* so the clock gate has a whole low phase to take it
vrst rst 0 pwl(0 {vdd} {5.2*per} {vdd} {5.2*per+40p} 0)
ven en 0 pwl(0 {vdd} {139.65*per} {vdd} {139.65*per+40p} 0)

xdut vddd vss clk en rst p7 p6 p5 p4 p3 p2 p1 p0 g4 g3 g2 g1 g0 lethe_prescaler

* every output goes to two capture latches, a gray bit to a third
.subckt capload in vss vdd
xrise in vss vss vdd vdd outr sky130_fd_sc_hd__inv_1
xfall in vss vss vdd vdd outf sky130_fd_sc_hd__inv_1
cwire in vss 5f
.ends
xlp0 p0 vss vdd capload
xlp1 p1 vss vdd capload
xlp2 p2 vss vdd capload
xlp3 p3 vss vdd capload
xlp4 p4 vss vdd capload
xlp5 p5 vss vdd capload
xlp6 p6 vss vdd capload
xlp7 p7 vss vdd capload
xlg0 g0 vss vdd capload
xlg1 g1 vss vdd capload
xlg2 g2 vss vdd capload
xlg3 g3 vss vdd capload
xlg4 g4 vss vdd capload
xll0 g0 vss vss vdd vdd outl0 sky130_fd_sc_hd__inv_1
xll1 g1 vss vss vdd vdd outl1 sky130_fd_sc_hd__inv_1
xll2 g2 vss vss vdd vdd outl2 sky130_fd_sc_hd__inv_1
xll3 g3 vss vss vdd vdd outl3 sky130_fd_sc_hd__inv_1
xll4 g4 vss vss vdd vdd outl4 sky130_fd_sc_hd__inv_1

* an illegal johnson state before rst
.ic v(xdut.q0)=0 v(xdut.q1)={vdd} v(xdut.q2)=0 v(xdut.q3)={vdd} v(xdut.q4)={vdd} v(xdut.q5)=0 v(xdut.q6)=0 v(xdut.q7)={vdd}

.option num_threads=1 seed=1
.control
set num_threads=1
option method=trap

* clock period; every time below is in periods, so one deck serves from 1 to 2.5 GHz
let per = 1n
alterparam per = $&per
reset
let tstop = 160 * per
let tstep = per / 50
tran $&tstep $&tstop uic
if time[length(time)-1] < tstop * 0.999
  echo "transient stopped early"
  quit 1
end

* delays at the first two wraps, from the clock edge and from the fall of pstate[7]
let wrap_delay = 0
let clk_delay = 0
let gap = 0
let w = 1
while w < 3
  let tw = -1
  let tskip = 6 * per
  meas tran tw when v(p7)=0.9 fall=$&w td=$&tskip
  let tback = tw - per
  let tc = -1
  meas tran tc when v(clk)=0.9 rise=1 td=$&tback
  let tg = -1
  if w eq 1
    meas tran tg when v(g0)=0.9 rise=1 td=$&tc
  else
    meas tran tg when v(g1)=0.9 rise=1 td=$&tc
  end
  if tw < 0 or tc < 0 or tg < 0
    echo "missing wrap edges"
    quit 1
  end
  if tg - tc > wrap_delay
    let wrap_delay = tg - tc
  end
  if tw - tc > clk_delay
    let clk_delay = tw - tc
  end
  if tg - tw > gap
    let gap = tg - tw
  end
  let w = w + 1
end

let icount = 0
let tfrom = 20 * per
let tto = 132 * per
meas tran icount avg i(vdut) from=$&tfrom to=$&tto
let igated = 0
let tfrom = 145 * per
meas tran igated avg i(vdut) from=$&tfrom to=$&tstop
let supply = v(vddd)[0]
let counting_power = -icount * supply * 1e3
let gated_power = -igated * supply * 1e6
let wrap_ps = wrap_delay * 1e12
let clk_ps = clk_delay * 1e12
let gap_ps = gap * 1e12
let gap_periods = gap / per
echo "wrap_to_gray_ps = $&wrap_ps"
echo "clk_to_pstate_ps = $&clk_ps"
echo "pstate_to_gray_ps = $&gap_ps"
echo "pstate_to_gray_periods = $&gap_periods"
echo "counting_power_mw = $&counting_power"
echo "gated_power_uw = $&gated_power"

* sample just before each rising clk edge, in a new plot; the johnson state must step by one
* every period, and the count of 16 gray + johnson by one too wherever the gray count has had
* four periods since the wrap. The johnson state is read on the flops' own outputs, because at
* 2.5 GHz the pstate buffers settle up to a period after the edge.
linearize
let step = time[1] - time[0]
let johnson_errors = 0
let gray_errors = 0
let gated_toggles = 0
let steps = 0
let last = -1
let k = 4
while k < 158
  let idx = floor(((k + 1.55) * per) / step + 0.5)
  let b0 = v(xdut.q0)[idx] gt 0.9
  let b1 = v(xdut.q1)[idx] gt 0.9
  let b2 = v(xdut.q2)[idx] gt 0.9
  let b3 = v(xdut.q3)[idx] gt 0.9
  let b4 = v(xdut.q4)[idx] gt 0.9
  let b5 = v(xdut.q5)[idx] gt 0.9
  let b6 = v(xdut.q6)[idx] gt 0.9
  let b7 = v(xdut.q7)[idx] gt 0.9
  let code = b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5 + 64*b6 + 128*b7
  let highs = b0 + b1 + b2 + b3 + b4 + b5 + b6 + b7
  if b0 eq 1
    let valid = code eq (2^highs - 1)
    let j = highs
  else
    let valid = (highs eq 0) or (code eq (256 - 2^(8 - highs)))
    let j = 16 * (highs gt 0) - highs
  end
  let c4 = v(g4)[idx] gt 0.9
  let c3 = v(g3)[idx] gt 0.9
  let c2 = v(g2)[idx] gt 0.9
  let c1 = v(g1)[idx] gt 0.9
  let c0 = v(g0)[idx] gt 0.9
  let n4 = c4
  let n3 = abs(n4 - c3)
  let n2 = abs(n3 - c2)
  let n1 = abs(n2 - c1)
  let n0 = abs(n1 - c0)
  let total = 16 * (16*n4 + 8*n3 + 4*n2 + 2*n1 + n0) + j
  if valid eq 0
    let johnson_errors = johnson_errors + 1
  end
  if k eq 4
    if total ne 0
      let johnson_errors = johnson_errors + 1
    end
    let last = 0
    let klast = 4
  else
    let flips = abs(b0-a0) + abs(b1-a1) + abs(b2-a2) + abs(b3-a3) + abs(b4-a4) + abs(b5-a5) + abs(b6-a6) + abs(b7-a7)
    let gflips = abs(c0-d0) + abs(c1-d1) + abs(c2-d2) + abs(c3-d3) + abs(c4-d4)
    if k < 140
      let steps = steps + 1
      let jnext = jlast + 1 - 16 * floor((jlast + 1) / 16)
      if flips ne 1 or j ne jnext
        let johnson_errors = johnson_errors + 1
      end
      if gflips gt 1
        let gray_errors = gray_errors + 1
      end
      if j ge 4
        let tnext = last + k - klast - 512 * floor((last + k - klast) / 512)
        if total ne tnext
          let gray_errors = gray_errors + 1
        end
        let last = total
        let klast = k
      end
    else
      let gated_toggles = gated_toggles + flips + gflips
    end
  end
  let a0 = b0
  let a1 = b1
  let a2 = b2
  let a3 = b3
  let a4 = b4
  let a5 = b5
  let a6 = b6
  let a7 = b7
  let d0 = c0
  let d1 = c1
  let d2 = c2
  let d3 = c3
  let d4 = c4
  let jlast = j
  let k = k + 1
end

echo "clk_periods_counted = $&steps"
echo "final_count = $&last"
echo "johnson_errors = $&johnson_errors"
echo "gray_errors = $&gray_errors"
echo "gated_toggles = $&gated_toggles"
quit 0
.endc
.end
