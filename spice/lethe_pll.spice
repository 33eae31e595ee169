* leaf netlists and lethe_vco come from the including deck

.subckt lethe_pll vdd vss ref en preset range code[5] code[4] code[3] code[2] code[1] code[0]
+ band[2] band[1] band[0] n[4] n[3] n[2] n[1] n[0] count_en count_rst dither[3] dither[2] dither[1] dither[0]
+ clk_out fb vctrl sample[33] sample[32] sample[31] sample[30] sample[29] sample[28] sample[27] sample[26]
+ sample[25] sample[24] sample[23] sample[22] sample[21] sample[20] sample[19] sample[18] sample[17] sample[16] sample[15] sample[14] sample[13]
+ sample[12] sample[11] sample[10] sample[9] sample[8] sample[7] sample[6] sample[5] sample[4] sample[3] sample[2] sample[1] sample[0] take

* bias
xbias vdd vss en ib_cp ib_ring ib_cap ib_dcc lethe_bias

* phase detector and pump
xpfd vdd vss ref fb up upb dn dnb lethe_pfd
xcp vdd vss up upb dn dnb code[5] code[4] code[3] code[2] code[1] code[0] range ib_cp vctrl lethe_cp
xlpf vdd vss vctrl preset lethe_lpf

* oscillator
xvco vdd vss vctrl ib_ring en band[2] band[1] band[0] ph0 ph1 ph2 lethe_vco

* feedback divider
xdiv vdd vss ph0 n[4] n[3] n[2] n[1] n[0] fb lethe_div

* count path
xpre vdd vss ph0 count_en count_rst pstate[7] pstate[6] pstate[5] pstate[4] pstate[3] pstate[2] pstate[1] pstate[0]
+ gray[4] gray[3] gray[2] gray[1] gray[0] lethe_prescaler
xcap vdd vss ref dither[3] dither[2] dither[1] dither[0] ph0 ph1 ph2
+ pstate[7] pstate[6] pstate[5] pstate[4] pstate[3] pstate[2] pstate[1] pstate[0] gray[4] gray[3] gray[2] gray[1] gray[0]
+ ib_cap sample[33] sample[32] sample[31] sample[30] sample[29] sample[28] sample[27] sample[26]
+ sample[25] sample[24] sample[23] sample[22] sample[21] sample[20] sample[19] sample[18] sample[17] sample[16] sample[15] sample[14] sample[13]
+ sample[12] sample[11] sample[10] sample[9] sample[8] sample[7] sample[6] sample[5] sample[4] sample[3] sample[2] sample[1] sample[0] take
+ lethe_capture

* output buffer
xobuf vdd vss ph0 en ib_dcc clk_out lethe_obuf

* estimated wire loads until the blocks are placed
cw_ph0 ph0 vss 30f
cw_ph1 ph1 vss 15f
cw_ph2 ph2 vss 15f
cw_fb fb vss 20f
cw_ref ref vss 25f
cw_up up vss 5f
cw_dn dn vss 5f
cw_vctrl vctrl vss 20f
cw_ibcp ib_cp vss 10f
cw_ibring ib_ring vss 10f
cw_ibcap ib_cap vss 10f
cw_ibdcc ib_dcc vss 10f
.ends lethe_pll
