lethe_capture dither delay and power while counting

.include build/models/tt.spice
.include build/xschem/lethe_capture.spice

.param tvco=1n tref=20n tstart=0.2n code=8
.param tphase=0.5n tq_state=150p tq_gray=400p tedge=20p
.param d0={code-2*floor(code/2)} d1={floor(code/2)-2*floor(code/4)}
.param d2={floor(code/4)-2*floor(code/8)} d3={floor(code/8)}

vsup vdd 0 {vdd}
vss vss 0 0
vcell vdd_cell 0 {vdd}

* bias current pulled out of the cell
iib_cap ib_cap vss 10u

* reference and ring phases through kit drivers
vref ref_src 0 pulse({vdd} 0 {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
xref ref_src vss vss vdd vdd ref sky130_fd_sc_hd__inv_2
vph0 ph0_src 0 pulse({vdd} 0 {tphase} {tedge} {tedge} {tvco/2-tedge} {tvco})
vph2 ph2_src 0 pulse({vdd} 0 {tphase+tvco/3} {tedge} {tedge} {tvco/2-tedge} {tvco})
vph1 ph1_src 0 pulse({vdd} 0 {tphase+2*tvco/3} {tedge} {tedge} {tvco/2-tedge} {tvco})
xph0 ph0_src vss vss vdd vdd ph0 sky130_fd_sc_hd__inv_4
xph1 ph1_src vss vss vdd vdd ph1 sky130_fd_sc_hd__inv_4
xph2 ph2_src vss vss vdd vdd ph2 sky130_fd_sc_hd__inv_4

* ph0 also clocks the divider, the prescaler and the output buffer
cph0 ph0 vss 25f
cph1 ph1 vss 5f
cph2 ph2 vss 5f

* dither code through a source resistance
vd0 d0_src 0 {d0*vdd}
vd1 d1_src 0 {d1*vdd}
vd2 d2_src 0 {d2*vdd}
vd3 d3_src 0 {d3*vdd}
rd0 d0_src dither0 1k
rd1 d1_src dither1 1k
rd2 d2_src dither2 1k
rd3 d3_src dither3 1k

* johnson state, one step on every ph0 rise
vs0 s0_src 0 pulse(0 {vdd} {tphase+1*tvco+tq_state} {tedge} {tedge} {8*tvco-tedge} {16*tvco})
vs1 s1_src 0 pulse(0 {vdd} {tphase+2*tvco+tq_state} {tedge} {tedge} {8*tvco-tedge} {16*tvco})
vs2 s2_src 0 pulse(0 {vdd} {tphase+3*tvco+tq_state} {tedge} {tedge} {8*tvco-tedge} {16*tvco})
vs3 s3_src 0 pulse(0 {vdd} {tphase+4*tvco+tq_state} {tedge} {tedge} {8*tvco-tedge} {16*tvco})
vs4 s4_src 0 pulse(0 {vdd} {tphase+5*tvco+tq_state} {tedge} {tedge} {8*tvco-tedge} {16*tvco})
vs5 s5_src 0 pulse(0 {vdd} {tphase+6*tvco+tq_state} {tedge} {tedge} {8*tvco-tedge} {16*tvco})
vs6 s6_src 0 pulse(0 {vdd} {tphase+7*tvco+tq_state} {tedge} {tedge} {8*tvco-tedge} {16*tvco})
vs7 s7_src 0 pulse(0 {vdd} {tphase+8*tvco+tq_state} {tedge} {tedge} {8*tvco-tedge} {16*tvco})

* gray count, one step when the johnson state wraps
vg0 g0_src 0 pulse(0 {vdd} {tphase+16*tvco+tq_gray} {tedge} {tedge} {32*tvco-tedge} {64*tvco})
vg1 g1_src 0 pulse(0 {vdd} {tphase+32*tvco+tq_gray} {tedge} {tedge} {64*tvco-tedge} {128*tvco})
vg2 g2_src 0 pulse(0 {vdd} {tphase+64*tvco+tq_gray} {tedge} {tedge} {128*tvco-tedge} {256*tvco})
vg3 g3_src 0 pulse(0 {vdd} {tphase+128*tvco+tq_gray} {tedge} {tedge} {256*tvco-tedge} {512*tvco})
vg4 g4_src 0 pulse(0 {vdd} {tphase+256*tvco+tq_gray} {tedge} {tedge} {256*tvco-tedge} {512*tvco})

* prescaler output resistance and wire
rs0 s0_src pstate0 2k
rs1 s1_src pstate1 2k
rs2 s2_src pstate2 2k
rs3 s3_src pstate3 2k
rs4 s4_src pstate4 2k
rs5 s5_src pstate5 2k
rs6 s6_src pstate6 2k
rs7 s7_src pstate7 2k
rg0 g0_src gray0 2k
rg1 g1_src gray1 2k
rg2 g2_src gray2 2k
rg3 g3_src gray3 2k
rg4 g4_src gray4 2k
cs0 pstate0 vss 5f
cs1 pstate1 vss 5f
cs2 pstate2 vss 5f
cs3 pstate3 vss 5f
cs4 pstate4 vss 5f
cs5 pstate5 vss 5f
cs6 pstate6 vss 5f
cs7 pstate7 vss 5f
cg0 gray0 vss 5f
cg1 gray1 vss 5f
cg2 gray2 vss 5f
cg3 gray3 vss 5f
cg4 gray4 vss 5f

xdut vdd_cell vss ref dither3 dither2 dither1 dither0 ph0 ph1 ph2
+ pstate7 pstate6 pstate5 pstate4 pstate3 pstate2 pstate1 pstate0
+ gray4 gray3 gray2 gray1 gray0 ib_cap
+ sample33 sample32 sample31 sample30 sample29 sample28 sample27 sample26 sample25 sample24
+ sample23 sample22 sample21 sample20 sample19 sample18 sample17 sample16 sample15 sample14
+ sample13 sample12 sample11 sample10 sample9 sample8 sample7 sample6 sample5 sample4
+ sample3 sample2 sample1 sample0 take lethe_capture

* logic inputs: one gate and its wire on every output
xl0 sample0 vss vss vdd vdd nc0 sky130_fd_sc_hd__inv_1
xl1 sample1 vss vss vdd vdd nc1 sky130_fd_sc_hd__inv_1
xl2 sample2 vss vss vdd vdd nc2 sky130_fd_sc_hd__inv_1
xl3 sample3 vss vss vdd vdd nc3 sky130_fd_sc_hd__inv_1
xl4 sample4 vss vss vdd vdd nc4 sky130_fd_sc_hd__inv_1
xl5 sample5 vss vss vdd vdd nc5 sky130_fd_sc_hd__inv_1
xl6 sample6 vss vss vdd vdd nc6 sky130_fd_sc_hd__inv_1
xl7 sample7 vss vss vdd vdd nc7 sky130_fd_sc_hd__inv_1
xl8 sample8 vss vss vdd vdd nc8 sky130_fd_sc_hd__inv_1
xl9 sample9 vss vss vdd vdd nc9 sky130_fd_sc_hd__inv_1
xl10 sample10 vss vss vdd vdd nc10 sky130_fd_sc_hd__inv_1
xl11 sample11 vss vss vdd vdd nc11 sky130_fd_sc_hd__inv_1
xl12 sample12 vss vss vdd vdd nc12 sky130_fd_sc_hd__inv_1
xl13 sample13 vss vss vdd vdd nc13 sky130_fd_sc_hd__inv_1
xl14 sample14 vss vss vdd vdd nc14 sky130_fd_sc_hd__inv_1
xl15 sample15 vss vss vdd vdd nc15 sky130_fd_sc_hd__inv_1
xl16 sample16 vss vss vdd vdd nc16 sky130_fd_sc_hd__inv_1
xl17 sample17 vss vss vdd vdd nc17 sky130_fd_sc_hd__inv_1
xl18 sample18 vss vss vdd vdd nc18 sky130_fd_sc_hd__inv_1
xl19 sample19 vss vss vdd vdd nc19 sky130_fd_sc_hd__inv_1
xl20 sample20 vss vss vdd vdd nc20 sky130_fd_sc_hd__inv_1
xl21 sample21 vss vss vdd vdd nc21 sky130_fd_sc_hd__inv_1
xl22 sample22 vss vss vdd vdd nc22 sky130_fd_sc_hd__inv_1
xl23 sample23 vss vss vdd vdd nc23 sky130_fd_sc_hd__inv_1
xl24 sample24 vss vss vdd vdd nc24 sky130_fd_sc_hd__inv_1
xl25 sample25 vss vss vdd vdd nc25 sky130_fd_sc_hd__inv_1
xl26 sample26 vss vss vdd vdd nc26 sky130_fd_sc_hd__inv_1
xl27 sample27 vss vss vdd vdd nc27 sky130_fd_sc_hd__inv_1
xl28 sample28 vss vss vdd vdd nc28 sky130_fd_sc_hd__inv_1
xl29 sample29 vss vss vdd vdd nc29 sky130_fd_sc_hd__inv_1
xl30 sample30 vss vss vdd vdd nc30 sky130_fd_sc_hd__inv_1
xl31 sample31 vss vss vdd vdd nc31 sky130_fd_sc_hd__inv_1
xl32 sample32 vss vss vdd vdd nc32 sky130_fd_sc_hd__inv_1
xl33 sample33 vss vss vdd vdd nc33 sky130_fd_sc_hd__inv_1
xltake take vss vss vdd vdd nctake sky130_fd_sc_hd__inv_1
.param cwire=5f
c0 sample0 vss {cwire}
c1 sample1 vss {cwire}
c2 sample2 vss {cwire}
c3 sample3 vss {cwire}
c4 sample4 vss {cwire}
c5 sample5 vss {cwire}
c6 sample6 vss {cwire}
c7 sample7 vss {cwire}
c8 sample8 vss {cwire}
c9 sample9 vss {cwire}
c10 sample10 vss {cwire}
c11 sample11 vss {cwire}
c12 sample12 vss {cwire}
c13 sample13 vss {cwire}
c14 sample14 vss {cwire}
c15 sample15 vss {cwire}
c16 sample16 vss {cwire}
c17 sample17 vss {cwire}
c18 sample18 vss {cwire}
c19 sample19 vss {cwire}
c20 sample20 vss {cwire}
c21 sample21 vss {cwire}
c22 sample22 vss {cwire}
c23 sample23 vss {cwire}
c24 sample24 vss {cwire}
c25 sample25 vss {cwire}
c26 sample26 vss {cwire}
c27 sample27 vss {cwire}
c28 sample28 vss {cwire}
c29 sample29 vss {cwire}
c30 sample30 vss {cwire}
c31 sample31 vss {cwire}
c32 sample32 vss {cwire}
c33 sample33 vss {cwire}
ctake take vss {cwire}

.option num_threads=1 seed=1 method=trap
.control
set num_threads=1

* ref to strobe delay for every dither code
let delays = vector(16)
let k = 0
while k < 16
  alterparam code = $&k
  reset
  tran 2p 1.5n
  if time[length(time)-1] < 1.49e-9
    echo "transient stopped early"
    quit 1
  end
  let half = v(vdd)[0] / 2
  let delay = -1
  meas tran delay trig v(ref) val=$&half rise=1 targ v(xdut.strobe) val=$&half rise=1
  if delay <= 0
    echo "no strobe for code $&k"
    quit 1
  end
  let delays[k] = delay
  let k = k + 1
end
let steps = delays[1,15] - delays[0,14]
let value = delays[0] * 1e12
echo "dither_delay_min_ps = $&value"
let value = (delays[15] - delays[0]) * 1e12
echo "dither_span_ps = $&value"
let value = vecmin(steps) * 1e12
echo "dither_step_min_ps = $&value"
let value = vecmax(steps) * 1e12
echo "dither_step_max_ps = $&value"
let value = mean(steps) * 1e12
echo "dither_step_mean_ps = $&value"

* counting at 1 GHz, mid dither code
alterparam code = 8
reset
tran 20p 42n 0 20p
if time[length(time)-1] < 41.9e-9
  echo "transient stopped early"
  quit 1
end
let pcell = 1
meas tran pcell avg i(vcell) from=22n to=42n
if pcell >= 0
  echo "no supply current"
  quit 1
end
let value = -pcell * v(vdd_cell)[0] * 1e6
echo "power_counting_uw = $&value"
quit 0
.endc
.end
