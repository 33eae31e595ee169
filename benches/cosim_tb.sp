lethe_ctrl in d_cosim, reset values on the kit buffers

.include build/models/tt.spice

vvdd vdd 0 {vdd}
vvss vss 0 0

* reference through a kit clock buffer
vref_source ref_source 0 pulse(0 {vdd} 5n 30p 30p 9.97n 20n)
xref_buffer ref_source vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_2
cref ref 0 20f

vrst_source rst_source 0 pwl(0 0 30n 0 30.03n {vdd})
rrst rst_source rst_n 1k
crst rst_n 0 5f

* analog to digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aref_bridge [ref rst_n vss vdd] [ref_d rst_n_d low_d high_d] to_digital

* control is ref_clk rst_n we addr[2:0] wdata[7:0] take fb, msb first, with addr 1 to read NDIV
.model lethe_logic d_cosim simulation="ivlng" sim_args=["build/rtl/lethe_ctrl_cosim.vvp"] delay=10p
alogic
+ [ref_d rst_n_d low_d low_d low_d high_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d
+  low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d
+  low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d low_d]
+ [rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 irq_d lock_d
+  dither3 dither2 dither1 dither0 count_rst_d count_en_d preset_d range_d
+  code5_d code4_d code3_d code2_d code1_d code0_d band2_d band1_d band0_d
+  n4_d n3_d n2_d n1_d n0_d]
+ lethe_logic

* digital to analog, each bit through a kit buffer into its load
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=30p t_fall=30p
aout_bridge [n4_d n3_d n2_d n1_d n0_d band2_d band1_d band0_d code5_d code4_d code3_d code2_d code1_d code0_d range_d preset_d
+  rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0]
+ [n4_b n3_b n2_b n1_b n0_b band2_b band1_b band0_b code5_b code4_b code3_b code2_b code1_b code0_b range_b preset_b
+  rdata7_b rdata6_b rdata5_b rdata4_b rdata3_b rdata2_b rdata1_b rdata0_b] to_analog

.subckt logic_driver in out vdd vss
xbuffer in vss vss vdd vdd out sky130_fd_sc_hd__buf_2
xload out vss vss vdd vdd load_out sky130_fd_sc_hd__inv_1
cwire out vss 10f
.ends

xn4 n4_b n4 vdd vss logic_driver
xn3 n3_b n3 vdd vss logic_driver
xn2 n2_b n2 vdd vss logic_driver
xn1 n1_b n1 vdd vss logic_driver
xn0 n0_b n0 vdd vss logic_driver
xband2 band2_b band2 vdd vss logic_driver
xband1 band1_b band1 vdd vss logic_driver
xband0 band0_b band0 vdd vss logic_driver
xcode5 code5_b code5 vdd vss logic_driver
xcode4 code4_b code4 vdd vss logic_driver
xcode3 code3_b code3 vdd vss logic_driver
xcode2 code2_b code2 vdd vss logic_driver
xcode1 code1_b code1 vdd vss logic_driver
xcode0 code0_b code0 vdd vss logic_driver
xrange range_b range vdd vss logic_driver
xpreset preset_b preset vdd vss logic_driver
xrdata7 rdata7_b rdata7_a vdd vss logic_driver
xrdata6 rdata6_b rdata6_a vdd vss logic_driver
xrdata5 rdata5_b rdata5_a vdd vss logic_driver
xrdata4 rdata4_b rdata4_a vdd vss logic_driver
xrdata3 rdata3_b rdata3_a vdd vss logic_driver
xrdata2 rdata2_b rdata2_a vdd vss logic_driver
xrdata1 rdata1_b rdata1_a vdd vss logic_driver
xrdata0 rdata0_b rdata0_a vdd vss logic_driver

.option method=trap
.control
set num_threads=1
tran 100p 120n
if length(time) < 100
  echo "simulation failed"
  quit 1
end

* words from the buffer outputs at the last time point
let last = length(time) - 1
let supply = v(vdd)[last]
let rail_error_v = 0
let n_word = 0
let band_word = 0
let code_word = 0
let rdata_word = 0
foreach bit n4 n3 n2 n1 n0 band2 band1 band0 code5 code4 code3 code2 code1 code0 range preset rdata7_a rdata6_a rdata5_a rdata4_a rdata3_a rdata2_a rdata1_a rdata0_a
  let level = v($bit)[last]
  let high = level gt supply / 2
  let error = abs(level - high * supply)
  if error gt rail_error_v
    let rail_error_v = error
  end
  let $bit = high
end
let n_word = 16 * n4 + 8 * n3 + 4 * n2 + 2 * n1 + n0
let band_word = 4 * band2 + 2 * band1 + band0
let code_word = 32 * code5 + 16 * code4 + 8 * code3 + 4 * code2 + 2 * code1 + code0
let rdata_word = 128 * rdata7_a + 64 * rdata6_a + 32 * rdata5_a + 16 * rdata4_a + 8 * rdata3_a + 4 * rdata2_a + 2 * rdata1_a + rdata0_a

echo "n = $&n_word"
echo "band = $&band_word"
echo "code = $&code_word"
echo "range = $&range"
echo "preset = $&preset"
echo "rdata_ndiv = $&rdata_word"
echo "rail_error_v = $&rail_error_v"

if n_word ne 20 or band_word ne 4 or code_word ne 32 or range ne 1 or preset ne 1 or rdata_word ne 20 or rail_error_v gt 0.1
  echo "reset values not seen"
  quit 1
end
quit 0
.endc
.end
