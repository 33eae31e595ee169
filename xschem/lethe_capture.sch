v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -970 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -940 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -600 -910 0 0 {name=p4 lab=dither[3:0]}
C {devices/ipin.sym} -600 -880 0 0 {name=p5 lab=ph0}
C {devices/ipin.sym} -600 -850 0 0 {name=p6 lab=ph1}
C {devices/ipin.sym} -600 -820 0 0 {name=p7 lab=ph2}
C {devices/ipin.sym} -600 -790 0 0 {name=p8 lab=pstate[7:0]}
C {devices/ipin.sym} -600 -760 0 0 {name=p9 lab=gray[4:0]}
C {devices/ipin.sym} -600 -730 0 0 {name=p10 lab=ib_cap}
C {devices/opin.sym} -600 -700 0 0 {name=p11 lab=sample[28:0]}
C {devices/opin.sym} -600 -670 0 0 {name=p12 lab=take}
T {dither delay} 0 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=M1 W=2 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l1 sig_type=std_logic lab=ib_cap}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=ib_cap}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {diode input, long for matching} 40 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -700 0 0 {name=M2 W=2 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -730 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 230 -700 0 0 {name=l6 sig_type=std_logic lab=ib_cap}
C {devices/lab_pin.sym} 270 -670 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 270 -700 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {eight units, 80 ua ramp} 290 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -700 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -730 0 1 {name=l9 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 480 -700 0 0 {name=l10 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 520 -670 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 520 -700 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {series switch, minimum length} 540 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -700 0 0 {name=M4 W=0.65 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -730 0 1 {name=l13 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 730 -700 0 0 {name=l14 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 770 -670 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 770 -700 0 1 {name=l16 sig_type=std_logic lab=vss}
T {fast reset of the ramp} 790 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -700 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l17 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l18 sig_type=std_logic lab=dither[0]}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l19 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l20 sig_type=std_logic lab=vss}
T {switch for one unit} 1040 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -700 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -730 0 1 {name=l21 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1230 -700 0 0 {name=l22 sig_type=std_logic lab=dither[1]}
C {devices/lab_pin.sym} 1270 -670 0 1 {name=l23 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1270 -700 0 1 {name=l24 sig_type=std_logic lab=vss}
T {switch scaled with its load} 1290 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -700 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -730 0 1 {name=l25 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l26 sig_type=std_logic lab=dither[2]}
C {devices/lab_pin.sym} 1520 -670 0 1 {name=l27 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1520 -700 0 1 {name=l28 sig_type=std_logic lab=vss}
T {switch scaled with its load} 1540 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 -700 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -730 0 1 {name=l29 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 1730 -700 0 0 {name=l30 sig_type=std_logic lab=dither[3]}
C {devices/lab_pin.sym} 1770 -670 0 1 {name=l31 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1770 -700 0 1 {name=l32 sig_type=std_logic lab=vss}
T {switch scaled with its load} 1790 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -520 0 0 {name=M9 W=0.6 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -550 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -520 0 0 {name=l34 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 1020 -490 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -520 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {gate cap, about 25 ps a unit} 1040 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -520 0 0 {name=M10 W=0.6 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -550 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1230 -520 0 0 {name=l38 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1270 -490 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1270 -520 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {two units} 1290 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -520 0 0 {name=M11 W=0.6 L=0.5 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -550 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -520 0 0 {name=l42 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1520 -490 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -520 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {four units} 1540 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -520 0 0 {name=M12 W=0.6 L=0.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 -550 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1730 -520 0 0 {name=l46 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1770 -490 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1770 -520 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {eight units} 1790 -480 0 0 0.2 0.2 {}
T {strobe and resync} 0 -380 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 0 -300 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 -300 0 0 {name=l49 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 40 -300 0 1 {name=l50 sig_type=std_logic lab=ref_b}
T {light load on ref} 0 -270 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 250 -300 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 -300 0 0 {name=l51 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 290 -300 0 1 {name=l52 sig_type=std_logic lab=strobe_b}
T {small input cap on ramp} 250 -270 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 500 -300 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 -300 0 0 {name=l53 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l54 sig_type=std_logic lab=strobe}
T {drives five flop pins} 500 -270 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_1.sym} 750 -300 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 710 -300 0 0 {name=l55 sig_type=std_logic lab=ph0}
C {devices/lab_pin.sym} 790 -300 0 1 {name=l56 sig_type=std_logic lab=ph0_b}
T {three clock pins, light on ph0} 750 -270 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 1000 -300 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 940 -320 0 0 {name=l57 sig_type=std_logic lab=rise_seen}
C {devices/lab_pin.sym} 940 -280 0 0 {name=l58 sig_type=std_logic lab=rise_sync}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=l59 sig_type=std_logic lab=rise_gate}
T {one rising pulse per strobe} 1000 -250 0 0 0.2 0.2 {}
C {sky130_stdcells/and2b_1.sym} 1250 -300 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1190 -320 0 0 {name=l60 sig_type=std_logic lab=fall_seen}
C {devices/lab_pin.sym} 1190 -280 0 0 {name=l61 sig_type=std_logic lab=fall_sync}
C {devices/lab_pin.sym} 1310 -300 0 1 {name=l62 sig_type=std_logic lab=fall_gate}
T {one falling pulse per strobe} 1250 -250 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 1500 -300 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1440 -320 0 0 {name=l63 sig_type=std_logic lab=rise_seen}
C {devices/lab_pin.sym} 1440 -280 0 0 {name=l64 sig_type=std_logic lab=fall_seen}
C {devices/lab_pin.sym} 1560 -300 0 1 {name=l65 sig_type=std_logic lab=done}
T {both copies taken} 1500 -250 0 0 0.2 0.2 {}
T {fine phase and control flops} 0 -180 0 0 0.3 0.3 {}
C {sky130_stdcells/dfxtp_1.sym} 0 -100 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 -110 0 0 {name=l66 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} -90 -90 0 0 {name=l67 sig_type=std_logic lab=ph0}
C {devices/lab_pin.sym} 90 -110 0 1 {name=l68 sig_type=std_logic lab=sample[0]}
T {first-cut kit flop} 0 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 300 -100 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 -110 0 0 {name=l69 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 210 -90 0 0 {name=l70 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 390 -110 0 1 {name=l71 sig_type=std_logic lab=sample[1]}
T {first-cut kit flop} 300 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 600 -100 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 510 -110 0 0 {name=l72 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 510 -90 0 0 {name=l73 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 690 -110 0 1 {name=l74 sig_type=std_logic lab=sample[2]}
T {first-cut kit flop} 600 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 900 -100 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 810 -110 0 0 {name=l75 sig_type=std_logic lab=ph0}
C {devices/lab_pin.sym} 810 -90 0 0 {name=l76 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 990 -110 0 1 {name=l77 sig_type=std_logic lab=rise_sync}
T {resync on rising ph0} 900 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1200 -100 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1110 -110 0 0 {name=l78 sig_type=std_logic lab=ph0}
C {devices/lab_pin.sym} 1110 -90 0 0 {name=l79 sig_type=std_logic lab=rise_sync}
C {devices/lab_pin.sym} 1290 -110 0 1 {name=l80 sig_type=std_logic lab=rise_seen}
T {marks the rising edge used} 1200 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1500 -100 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1410 -110 0 0 {name=l81 sig_type=std_logic lab=ph0_b}
C {devices/lab_pin.sym} 1410 -90 0 0 {name=l82 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 1590 -110 0 1 {name=l83 sig_type=std_logic lab=fall_sync}
T {resync on falling ph0} 1500 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1800 -100 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1710 -110 0 0 {name=l84 sig_type=std_logic lab=ph0_b}
C {devices/lab_pin.sym} 1710 -90 0 0 {name=l85 sig_type=std_logic lab=fall_sync}
C {devices/lab_pin.sym} 1890 -110 0 1 {name=l86 sig_type=std_logic lab=fall_seen}
T {marks the falling edge used} 1800 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 2100 -100 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2010 -110 0 0 {name=l87 sig_type=std_logic lab=strobe_b}
C {devices/lab_pin.sym} 2010 -90 0 0 {name=l88 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 2190 -110 0 1 {name=l89 sig_type=std_logic lab=take}
T {holds across the next ref edge} 2100 -60 0 0 0.2 0.2 {}
T {gated copy clocks} 0 20 0 0 0.3 0.3 {}
C {sky130_stdcells/dlclkp_4.sym} 0 100 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 90 0 0 {name=l90 sig_type=std_logic lab=ph0}
C {devices/lab_pin.sym} -90 110 0 0 {name=l91 sig_type=std_logic lab=rise_gate}
C {devices/lab_pin.sym} 90 90 0 1 {name=l92 sig_type=std_logic lab=rise_clk}
T {thirteen clock pins, short delay} 0 140 0 0 0.2 0.2 {}
C {sky130_stdcells/dlclkp_4.sym} 300 100 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 90 0 0 {name=l93 sig_type=std_logic lab=ph0_b}
C {devices/lab_pin.sym} 210 110 0 0 {name=l94 sig_type=std_logic lab=fall_gate}
C {devices/lab_pin.sym} 390 90 0 1 {name=l95 sig_type=std_logic lab=fall_clk}
T {thirteen clock pins, short delay} 300 140 0 0 0.2 0.2 {}
T {the gated rising clock lags ph0 by about 180 ps, after the prescaler updates, so the rising copy reads its data through 400 ps delay cells} 0 200 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 0 300 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 300 0 0 {name=l96 sig_type=std_logic lab=pstate[0]}
C {devices/lab_pin.sym} 40 300 0 1 {name=l97 sig_type=std_logic lab=pstate_late[0]}
T {hold margin for rising copy} 0 330 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 250 300 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 300 0 0 {name=l98 sig_type=std_logic lab=pstate[1]}
C {devices/lab_pin.sym} 290 300 0 1 {name=l99 sig_type=std_logic lab=pstate_late[1]}
T {hold margin for rising copy} 250 330 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 500 300 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 300 0 0 {name=l100 sig_type=std_logic lab=pstate[2]}
C {devices/lab_pin.sym} 540 300 0 1 {name=l101 sig_type=std_logic lab=pstate_late[2]}
T {hold margin for rising copy} 500 330 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 750 300 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 710 300 0 0 {name=l102 sig_type=std_logic lab=pstate[3]}
C {devices/lab_pin.sym} 790 300 0 1 {name=l103 sig_type=std_logic lab=pstate_late[3]}
T {hold margin for rising copy} 750 330 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1000 300 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 960 300 0 0 {name=l104 sig_type=std_logic lab=pstate[4]}
C {devices/lab_pin.sym} 1040 300 0 1 {name=l105 sig_type=std_logic lab=pstate_late[4]}
T {hold margin for rising copy} 1000 330 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1250 300 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1210 300 0 0 {name=l106 sig_type=std_logic lab=pstate[5]}
C {devices/lab_pin.sym} 1290 300 0 1 {name=l107 sig_type=std_logic lab=pstate_late[5]}
T {hold margin for rising copy} 1250 330 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1500 300 0 0 {name=x24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1460 300 0 0 {name=l108 sig_type=std_logic lab=pstate[6]}
C {devices/lab_pin.sym} 1540 300 0 1 {name=l109 sig_type=std_logic lab=pstate_late[6]}
T {hold margin for rising copy} 1500 330 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 1750 300 0 0 {name=x25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1710 300 0 0 {name=l110 sig_type=std_logic lab=pstate[7]}
C {devices/lab_pin.sym} 1790 300 0 1 {name=l111 sig_type=std_logic lab=pstate_late[7]}
T {hold margin for rising copy} 1750 330 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 2000 300 0 0 {name=x26 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1960 300 0 0 {name=l112 sig_type=std_logic lab=gray[0]}
C {devices/lab_pin.sym} 2040 300 0 1 {name=l113 sig_type=std_logic lab=gray_late[0]}
T {hold margin for rising copy} 2000 330 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 2250 300 0 0 {name=x27 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2210 300 0 0 {name=l114 sig_type=std_logic lab=gray[1]}
C {devices/lab_pin.sym} 2290 300 0 1 {name=l115 sig_type=std_logic lab=gray_late[1]}
T {hold margin for rising copy} 2250 330 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 2500 300 0 0 {name=x28 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2460 300 0 0 {name=l116 sig_type=std_logic lab=gray[2]}
C {devices/lab_pin.sym} 2540 300 0 1 {name=l117 sig_type=std_logic lab=gray_late[2]}
T {hold margin for rising copy} 2500 330 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 2750 300 0 0 {name=x29 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2710 300 0 0 {name=l118 sig_type=std_logic lab=gray[3]}
C {devices/lab_pin.sym} 2790 300 0 1 {name=l119 sig_type=std_logic lab=gray_late[3]}
T {hold margin for rising copy} 2750 330 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 3000 300 0 0 {name=x30 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2960 300 0 0 {name=l120 sig_type=std_logic lab=gray[4]}
C {devices/lab_pin.sym} 3040 300 0 1 {name=l121 sig_type=std_logic lab=gray_late[4]}
T {hold margin for rising copy} 3000 330 0 0 0.2 0.2 {}
T {rising copy} 0 420 0 0 0.3 0.3 {}
C {sky130_stdcells/dfxtp_1.sym} 0 500 0 0 {name=x31 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 490 0 0 {name=l122 sig_type=std_logic lab=rise_clk}
C {devices/lab_pin.sym} -90 510 0 0 {name=l123 sig_type=std_logic lab=pstate_late[0]}
C {devices/lab_pin.sym} 90 490 0 1 {name=l124 sig_type=std_logic lab=sample[3]}
T {first-cut kit flop} 0 540 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 300 500 0 0 {name=x32 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 490 0 0 {name=l125 sig_type=std_logic lab=rise_clk}
C {devices/lab_pin.sym} 210 510 0 0 {name=l126 sig_type=std_logic lab=pstate_late[1]}
C {devices/lab_pin.sym} 390 490 0 1 {name=l127 sig_type=std_logic lab=sample[4]}
T {first-cut kit flop} 300 540 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 600 500 0 0 {name=x33 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 510 490 0 0 {name=l128 sig_type=std_logic lab=rise_clk}
C {devices/lab_pin.sym} 510 510 0 0 {name=l129 sig_type=std_logic lab=pstate_late[2]}
C {devices/lab_pin.sym} 690 490 0 1 {name=l130 sig_type=std_logic lab=sample[5]}
T {first-cut kit flop} 600 540 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 900 500 0 0 {name=x34 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 810 490 0 0 {name=l131 sig_type=std_logic lab=rise_clk}
C {devices/lab_pin.sym} 810 510 0 0 {name=l132 sig_type=std_logic lab=pstate_late[3]}
C {devices/lab_pin.sym} 990 490 0 1 {name=l133 sig_type=std_logic lab=sample[6]}
T {first-cut kit flop} 900 540 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1200 500 0 0 {name=x35 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1110 490 0 0 {name=l134 sig_type=std_logic lab=rise_clk}
C {devices/lab_pin.sym} 1110 510 0 0 {name=l135 sig_type=std_logic lab=pstate_late[4]}
C {devices/lab_pin.sym} 1290 490 0 1 {name=l136 sig_type=std_logic lab=sample[7]}
T {first-cut kit flop} 1200 540 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1500 500 0 0 {name=x36 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1410 490 0 0 {name=l137 sig_type=std_logic lab=rise_clk}
C {devices/lab_pin.sym} 1410 510 0 0 {name=l138 sig_type=std_logic lab=pstate_late[5]}
C {devices/lab_pin.sym} 1590 490 0 1 {name=l139 sig_type=std_logic lab=sample[8]}
T {first-cut kit flop} 1500 540 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1800 500 0 0 {name=x37 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1710 490 0 0 {name=l140 sig_type=std_logic lab=rise_clk}
C {devices/lab_pin.sym} 1710 510 0 0 {name=l141 sig_type=std_logic lab=pstate_late[6]}
C {devices/lab_pin.sym} 1890 490 0 1 {name=l142 sig_type=std_logic lab=sample[9]}
T {first-cut kit flop} 1800 540 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 2100 500 0 0 {name=x38 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2010 490 0 0 {name=l143 sig_type=std_logic lab=rise_clk}
C {devices/lab_pin.sym} 2010 510 0 0 {name=l144 sig_type=std_logic lab=pstate_late[7]}
C {devices/lab_pin.sym} 2190 490 0 1 {name=l145 sig_type=std_logic lab=sample[10]}
T {first-cut kit flop} 2100 540 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 2400 500 0 0 {name=x39 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2310 490 0 0 {name=l146 sig_type=std_logic lab=rise_clk}
C {devices/lab_pin.sym} 2310 510 0 0 {name=l147 sig_type=std_logic lab=gray_late[0]}
C {devices/lab_pin.sym} 2490 490 0 1 {name=l148 sig_type=std_logic lab=sample[11]}
T {first-cut kit flop} 2400 540 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 2700 500 0 0 {name=x40 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2610 490 0 0 {name=l149 sig_type=std_logic lab=rise_clk}
C {devices/lab_pin.sym} 2610 510 0 0 {name=l150 sig_type=std_logic lab=gray_late[1]}
C {devices/lab_pin.sym} 2790 490 0 1 {name=l151 sig_type=std_logic lab=sample[12]}
T {first-cut kit flop} 2700 540 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 3000 500 0 0 {name=x41 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2910 490 0 0 {name=l152 sig_type=std_logic lab=rise_clk}
C {devices/lab_pin.sym} 2910 510 0 0 {name=l153 sig_type=std_logic lab=gray_late[2]}
C {devices/lab_pin.sym} 3090 490 0 1 {name=l154 sig_type=std_logic lab=sample[13]}
T {first-cut kit flop} 3000 540 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 3300 500 0 0 {name=x42 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3210 490 0 0 {name=l155 sig_type=std_logic lab=rise_clk}
C {devices/lab_pin.sym} 3210 510 0 0 {name=l156 sig_type=std_logic lab=gray_late[3]}
C {devices/lab_pin.sym} 3390 490 0 1 {name=l157 sig_type=std_logic lab=sample[14]}
T {first-cut kit flop} 3300 540 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 3600 500 0 0 {name=x43 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3510 490 0 0 {name=l158 sig_type=std_logic lab=rise_clk}
C {devices/lab_pin.sym} 3510 510 0 0 {name=l159 sig_type=std_logic lab=gray_late[4]}
C {devices/lab_pin.sym} 3690 490 0 1 {name=l160 sig_type=std_logic lab=sample[15]}
T {first-cut kit flop} 3600 540 0 0 0.2 0.2 {}
T {falling copy} 0 620 0 0 0.3 0.3 {}
C {sky130_stdcells/dfxtp_1.sym} 0 700 0 0 {name=x44 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 690 0 0 {name=l161 sig_type=std_logic lab=fall_clk}
C {devices/lab_pin.sym} -90 710 0 0 {name=l162 sig_type=std_logic lab=pstate[0]}
C {devices/lab_pin.sym} 90 690 0 1 {name=l163 sig_type=std_logic lab=sample[16]}
T {first-cut kit flop} 0 740 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 300 700 0 0 {name=x45 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 690 0 0 {name=l164 sig_type=std_logic lab=fall_clk}
C {devices/lab_pin.sym} 210 710 0 0 {name=l165 sig_type=std_logic lab=pstate[1]}
C {devices/lab_pin.sym} 390 690 0 1 {name=l166 sig_type=std_logic lab=sample[17]}
T {first-cut kit flop} 300 740 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 600 700 0 0 {name=x46 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 510 690 0 0 {name=l167 sig_type=std_logic lab=fall_clk}
C {devices/lab_pin.sym} 510 710 0 0 {name=l168 sig_type=std_logic lab=pstate[2]}
C {devices/lab_pin.sym} 690 690 0 1 {name=l169 sig_type=std_logic lab=sample[18]}
T {first-cut kit flop} 600 740 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 900 700 0 0 {name=x47 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 810 690 0 0 {name=l170 sig_type=std_logic lab=fall_clk}
C {devices/lab_pin.sym} 810 710 0 0 {name=l171 sig_type=std_logic lab=pstate[3]}
C {devices/lab_pin.sym} 990 690 0 1 {name=l172 sig_type=std_logic lab=sample[19]}
T {first-cut kit flop} 900 740 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1200 700 0 0 {name=x48 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1110 690 0 0 {name=l173 sig_type=std_logic lab=fall_clk}
C {devices/lab_pin.sym} 1110 710 0 0 {name=l174 sig_type=std_logic lab=pstate[4]}
C {devices/lab_pin.sym} 1290 690 0 1 {name=l175 sig_type=std_logic lab=sample[20]}
T {first-cut kit flop} 1200 740 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1500 700 0 0 {name=x49 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1410 690 0 0 {name=l176 sig_type=std_logic lab=fall_clk}
C {devices/lab_pin.sym} 1410 710 0 0 {name=l177 sig_type=std_logic lab=pstate[5]}
C {devices/lab_pin.sym} 1590 690 0 1 {name=l178 sig_type=std_logic lab=sample[21]}
T {first-cut kit flop} 1500 740 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 1800 700 0 0 {name=x50 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1710 690 0 0 {name=l179 sig_type=std_logic lab=fall_clk}
C {devices/lab_pin.sym} 1710 710 0 0 {name=l180 sig_type=std_logic lab=pstate[6]}
C {devices/lab_pin.sym} 1890 690 0 1 {name=l181 sig_type=std_logic lab=sample[22]}
T {first-cut kit flop} 1800 740 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 2100 700 0 0 {name=x51 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2010 690 0 0 {name=l182 sig_type=std_logic lab=fall_clk}
C {devices/lab_pin.sym} 2010 710 0 0 {name=l183 sig_type=std_logic lab=pstate[7]}
C {devices/lab_pin.sym} 2190 690 0 1 {name=l184 sig_type=std_logic lab=sample[23]}
T {first-cut kit flop} 2100 740 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 2400 700 0 0 {name=x52 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2310 690 0 0 {name=l185 sig_type=std_logic lab=fall_clk}
C {devices/lab_pin.sym} 2310 710 0 0 {name=l186 sig_type=std_logic lab=gray[0]}
C {devices/lab_pin.sym} 2490 690 0 1 {name=l187 sig_type=std_logic lab=sample[24]}
T {first-cut kit flop} 2400 740 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 2700 700 0 0 {name=x53 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2610 690 0 0 {name=l188 sig_type=std_logic lab=fall_clk}
C {devices/lab_pin.sym} 2610 710 0 0 {name=l189 sig_type=std_logic lab=gray[1]}
C {devices/lab_pin.sym} 2790 690 0 1 {name=l190 sig_type=std_logic lab=sample[25]}
T {first-cut kit flop} 2700 740 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 3000 700 0 0 {name=x54 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2910 690 0 0 {name=l191 sig_type=std_logic lab=fall_clk}
C {devices/lab_pin.sym} 2910 710 0 0 {name=l192 sig_type=std_logic lab=gray[2]}
C {devices/lab_pin.sym} 3090 690 0 1 {name=l193 sig_type=std_logic lab=sample[26]}
T {first-cut kit flop} 3000 740 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 3300 700 0 0 {name=x55 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3210 690 0 0 {name=l194 sig_type=std_logic lab=fall_clk}
C {devices/lab_pin.sym} 3210 710 0 0 {name=l195 sig_type=std_logic lab=gray[3]}
C {devices/lab_pin.sym} 3390 690 0 1 {name=l196 sig_type=std_logic lab=sample[27]}
T {first-cut kit flop} 3300 740 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 3600 700 0 0 {name=x56 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 3510 690 0 0 {name=l197 sig_type=std_logic lab=fall_clk}
C {devices/lab_pin.sym} 3510 710 0 0 {name=l198 sig_type=std_logic lab=gray[4]}
C {devices/lab_pin.sym} 3690 690 0 1 {name=l199 sig_type=std_logic lab=sample[28]}
T {first-cut kit flop} 3600 740 0 0 0.2 0.2 {}
