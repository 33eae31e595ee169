v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -970 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -940 0 0 {name=p3 lab=vctrl}
C {devices/iopin.sym} -400 -910 0 0 {name=p4 lab=ib_ring}
C {devices/ipin.sym} -400 -880 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -400 -850 0 0 {name=p6 lab=s0}
C {devices/iopin.sym} -400 -820 0 0 {name=p7 lab=s1}
C {devices/iopin.sym} -400 -790 0 0 {name=p8 lab=s2}
C {devices/opin.sym} -400 -760 0 0 {name=p9 lab=ph0}
C {devices/opin.sym} -400 -730 0 0 {name=p10 lab=ph1}
C {devices/opin.sym} -400 -700 0 0 {name=p11 lab=ph2}
T {control current} 100 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -900 0 0 {name=M1 W=8 L=4 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -930 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -900 0 0 {name=l2 sig_type=std_logic lab=ib_ring}
C {devices/lab_pin.sym} 120 -870 0 1 {name=l3 sig_type=std_logic lab=ib_ring}
C {devices/lab_pin.sym} 120 -900 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {4 um long for low flicker} 140 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=M2 W=8 L=4 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -930 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l6 sig_type=std_logic lab=ib_ring}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l7 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 420 -900 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {40 ua floor, sets the low end of each band} 440 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -900 0 0 {name=M3 W=8 L=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -930 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -900 0 0 {name=l10 sig_type=std_logic lab=pv}
C {devices/lab_pin.sym} 720 -870 0 1 {name=l11 sig_type=std_logic lab=pv}
C {devices/lab_pin.sym} 720 -900 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {lvt keeps v-to-i headroom} 740 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -900 0 0 {name=M4 W=8 L=1 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -930 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -900 0 0 {name=l14 sig_type=std_logic lab=pv}
C {devices/lab_pin.sym} 1020 -870 0 1 {name=l15 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1020 -900 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {matched to m3} 1040 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -900 0 0 {name=M5 W=2.7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -930 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -900 0 0 {name=l18 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1320 -870 0 1 {name=l19 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1320 -900 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {one pfet starver unit} 1340 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -650 0 0 {name=M6 W=1.35 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -680 0 1 {name=l21 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 380 -650 0 0 {name=l22 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -650 0 1 {name=l24 sig_type=std_logic lab=vss}
T {one nfet starver unit} 440 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -650 0 0 {name=M7 W=8 L=1 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -680 0 1 {name=l25 sig_type=std_logic lab=pv}
C {devices/lab_pin.sym} 680 -650 0 0 {name=l26 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 720 -620 0 1 {name=l27 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 720 -650 0 1 {name=l28 sig_type=std_logic lab=vss}
T {wide lvt, so the current rises from the window's bottom} 740 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -650 0 0 {name=R1 L=13 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -680 0 1 {name=l29 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 1000 -620 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 -650 0 0 {name=l31 sig_type=std_logic lab=vss}
T {degeneration, about 55 ua/v} 1040 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -650 0 0 {name=M8 W=1.35 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -680 0 1 {name=l32 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1280 -650 0 0 {name=l33 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1320 -620 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -650 0 1 {name=l35 sig_type=std_logic lab=vss}
T {matched to m6} 1340 -610 0 0 0.2 0.2 {}
T {enable and parking} 100 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -430 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -460 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -430 0 0 {name=l37 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l38 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {minimum inverter} 140 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -280 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -310 0 1 {name=l40 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 80 -280 0 0 {name=l41 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l43 sig_type=std_logic lab=vss}
T {minimum inverter} 140 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -430 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -460 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -430 0 0 {name=l45 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l46 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {parks s0 high, minimum load} 440 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -310 0 1 {name=l48 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l49 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l51 sig_type=std_logic lab=vss}
T {parks s1 low, minimum load} 440 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -430 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -460 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -430 0 0 {name=l53 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l54 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {parks s2 high, minimum load} 740 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -280 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -310 0 1 {name=l56 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 980 -280 0 0 {name=l57 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l59 sig_type=std_logic lab=vss}
T {sinks the bias, starvers off} 1040 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -430 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -460 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -430 0 0 {name=l61 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l62 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {pulls pb up, starvers off} 1040 -390 0 0 0.2 0.2 {}
T {the bias keeps running while disabled, so the ring restarts within nanoseconds} 100 -180 0 0 0.2 0.2 {}
T {stage 0} 1700 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -900 0 0 {name=Mtp0 W=2.7 L=0.15 nf=1 mult=14 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -930 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -900 0 0 {name=l65 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1720 -870 0 1 {name=l66 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 1720 -900 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {14 units, minimum length for the fast corner spread} 1740 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -750 0 0 {name=Msp0 W=6 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -780 0 1 {name=l68 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 1680 -750 0 0 {name=l69 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1720 -720 0 1 {name=l70 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 1720 -750 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {24 um, so the starver sets the current} 1740 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -600 0 0 {name=Msn0 W=6 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -630 0 1 {name=l72 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l73 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1720 -570 0 1 {name=l74 sig_type=std_logic lab=tail0}
C {devices/lab_pin.sym} 1720 -600 0 1 {name=l75 sig_type=std_logic lab=vss}
T {12 um, so the starver sets the current} 1740 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -450 0 0 {name=Mtn0 W=1.35 L=0.15 nf=1 mult=14 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -480 0 1 {name=l76 sig_type=std_logic lab=tail0}
C {devices/lab_pin.sym} 1680 -450 0 0 {name=l77 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1720 -420 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -450 0 1 {name=l79 sig_type=std_logic lab=vss}
T {14 units, minimum length for the fast corner spread} 1740 -410 0 0 0.2 0.2 {}
T {stage 1} 2300 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -900 0 0 {name=Mtp1 W=2.7 L=0.15 nf=1 mult=14 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -930 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 -900 0 0 {name=l81 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2320 -870 0 1 {name=l82 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 2320 -900 0 1 {name=l83 sig_type=std_logic lab=vdd}
T {as in stage 0} 2340 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -750 0 0 {name=Msp1 W=6 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -780 0 1 {name=l84 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 2280 -750 0 0 {name=l85 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 2320 -720 0 1 {name=l86 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2320 -750 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {as in stage 0} 2340 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -600 0 0 {name=Msn1 W=6 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -630 0 1 {name=l88 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2280 -600 0 0 {name=l89 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 2320 -570 0 1 {name=l90 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 2320 -600 0 1 {name=l91 sig_type=std_logic lab=vss}
T {as in stage 0} 2340 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -450 0 0 {name=Mtn1 W=1.35 L=0.15 nf=1 mult=14 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -480 0 1 {name=l92 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 2280 -450 0 0 {name=l93 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2320 -420 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -450 0 1 {name=l95 sig_type=std_logic lab=vss}
T {as in stage 0} 2340 -410 0 0 0.2 0.2 {}
T {stage 2} 2900 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -900 0 0 {name=Mtp2 W=2.7 L=0.15 nf=1 mult=14 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -930 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2880 -900 0 0 {name=l97 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2920 -870 0 1 {name=l98 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 2920 -900 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {as in stage 0} 2940 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -750 0 0 {name=Msp2 W=6 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -780 0 1 {name=l100 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 2880 -750 0 0 {name=l101 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2920 -720 0 1 {name=l102 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2920 -750 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {as in stage 0} 2940 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -600 0 0 {name=Msn2 W=6 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -630 0 1 {name=l104 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2880 -600 0 0 {name=l105 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2920 -570 0 1 {name=l106 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 2920 -600 0 1 {name=l107 sig_type=std_logic lab=vss}
T {as in stage 0} 2940 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -450 0 0 {name=Mtn2 W=1.35 L=0.15 nf=1 mult=14 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -480 0 1 {name=l108 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 2880 -450 0 0 {name=l109 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2920 -420 0 1 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 -450 0 1 {name=l111 sig_type=std_logic lab=vss}
T {as in stage 0} 2940 -410 0 0 0.2 0.2 {}
T {phase buffers} 1700 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=Mb0_p1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l113 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l114 sig_type=std_logic lab=mid0}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l115 sig_type=std_logic lab=vdd}
T {strong nfet centres the phases' duty} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 150 0 0 {name=Mb0_n1 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 120 0 1 {name=l116 sig_type=std_logic lab=mid0}
C {devices/lab_pin.sym} 1680 150 0 0 {name=l117 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 1720 180 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 150 0 1 {name=l119 sig_type=std_logic lab=vss}
T {strong nfet centres the phases' duty} 1740 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Mb0_p2 W=9 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l121 sig_type=std_logic lab=mid0}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l122 sig_type=std_logic lab=ph0}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l123 sig_type=std_logic lab=vdd}
T {drives about 60 ff} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=Mb0_n2 W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l124 sig_type=std_logic lab=ph0}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l125 sig_type=std_logic lab=mid0}
C {devices/lab_pin.sym} 2020 180 0 1 {name=l126 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l127 sig_type=std_logic lab=vss}
T {drives about 60 ff} 2040 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=Mb1_p1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l129 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l130 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l131 sig_type=std_logic lab=vdd}
T {strong nfet centres the phases' duty} 2340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 150 0 0 {name=Mb1_n1 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 120 0 1 {name=l132 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 2280 150 0 0 {name=l133 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 2320 180 0 1 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 150 0 1 {name=l135 sig_type=std_logic lab=vss}
T {strong nfet centres the phases' duty} 2340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=Mb1_p2 W=9 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l137 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l138 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l139 sig_type=std_logic lab=vdd}
T {drives about 60 ff} 2640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 150 0 0 {name=Mb1_n2 W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 120 0 1 {name=l140 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 2580 150 0 0 {name=l141 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 2620 180 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 150 0 1 {name=l143 sig_type=std_logic lab=vss}
T {drives about 60 ff} 2640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=Mb2_p1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l145 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l146 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l147 sig_type=std_logic lab=vdd}
T {strong nfet centres the phases' duty} 2940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 150 0 0 {name=Mb2_n1 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 120 0 1 {name=l148 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 2880 150 0 0 {name=l149 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2920 180 0 1 {name=l150 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 150 0 1 {name=l151 sig_type=std_logic lab=vss}
T {strong nfet centres the phases' duty} 2940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=Mb2_p2 W=9 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l153 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l154 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l155 sig_type=std_logic lab=vdd}
T {drives about 60 ff} 3240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 150 0 0 {name=Mb2_n2 W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 120 0 1 {name=l156 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 3180 150 0 0 {name=l157 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 3220 180 0 1 {name=l158 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 150 0 1 {name=l159 sig_type=std_logic lab=vss}
T {drives about 60 ff} 3240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 150 0 0 {name=C1 model=cap_mim_m3_1 W=4.2 L=4.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 120 0 1 {name=l160 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 2900 180 0 1 {name=l161 sig_type=std_logic lab=vss}
T {matches ph0's load, so the phases keep their spacing at every corner} 2940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 150 0 0 {name=C2 model=cap_mim_m3_1 W=4.2 L=4.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3500 120 0 1 {name=l162 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 3500 180 0 1 {name=l163 sig_type=std_logic lab=vss}
T {matches ph0's load, so the phases keep their spacing at every corner} 3540 190 0 0 0.2 0.2 {}
