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
T {floor} 100 -1020 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -900 0 0 {name=M1 W=8 L=4 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -930 0 1 {name=l1 sig_type=std_logic lab=ib_ring}
C {devices/lab_pin.sym} 80 -900 0 0 {name=l2 sig_type=std_logic lab=ib_ring}
C {devices/lab_pin.sym} 120 -870 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -900 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {takes the bias's 10 ua, as before} 140 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=M2 W=8 L=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -930 0 1 {name=l5 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 380 -900 0 0 {name=l6 sig_type=std_logic lab=ib_ring}
C {devices/lab_pin.sym} 420 -870 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -900 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {half of it biases m3} 440 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -900 0 0 {name=M3 W=5 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -930 0 1 {name=l9 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 680 -900 0 0 {name=l10 sig_type=std_logic lab=fg}
C {devices/lab_pin.sym} 720 -870 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -900 0 1 {name=l12 sig_type=std_logic lab=vss}
T {its vgs sets the floor, 20 um2 for flicker} 740 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -900 0 0 {name=M4 W=5 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -930 0 1 {name=l13 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 980 -900 0 0 {name=l14 sig_type=std_logic lab=fa}
C {devices/lab_pin.sym} 1020 -870 0 1 {name=l15 sig_type=std_logic lab=fg}
C {devices/lab_pin.sym} 1020 -900 0 1 {name=l16 sig_type=std_logic lab=vss}
T {follower closes the vgs loop} 1040 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -900 0 0 {name=R1 L=40 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -930 0 1 {name=l17 sig_type=std_logic lab=fg}
C {devices/lab_pin.sym} 1300 -870 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 -900 0 0 {name=l19 sig_type=std_logic lab=vss}
T {vgs over r, so the floor follows 1/r, not the bias's 1/r squared} 1340 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -900 0 0 {name=M5 W=5 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -930 0 1 {name=l20 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1580 -900 0 0 {name=l21 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 1620 -870 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -900 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {floor diode, 20 um2} 1640 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -650 0 0 {name=R2 L=300 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -680 0 1 {name=l24 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 100 -620 0 1 {name=l25 sig_type=std_logic lab=ff}
C {devices/lab_pin.sym} 80 -650 0 0 {name=l26 sig_type=std_logic lab=vss}
T {filter, about 0.28 mohm} 140 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -650 0 0 {name=M6 W=20 L=20 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -680 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -650 0 0 {name=l28 sig_type=std_logic lab=ff}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -650 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {about 6.8 pf, pole near 84 khz} 440 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -650 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -680 0 1 {name=l31 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 680 -650 0 0 {name=l32 sig_type=std_logic lab=byp}
C {devices/lab_pin.sym} 720 -620 0 1 {name=l33 sig_type=std_logic lab=ff}
C {devices/lab_pin.sym} 720 -650 0 1 {name=l34 sig_type=std_logic lab=vss}
T {shorts r2 while the bias starts} 740 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -650 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -680 0 1 {name=l35 sig_type=std_logic lab=fp}
C {devices/lab_pin.sym} 980 -650 0 0 {name=l36 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 1020 -620 0 1 {name=l37 sig_type=std_logic lab=ff}
C {devices/lab_pin.sym} 1020 -650 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {pfet half of the bypass gate} 1040 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -650 0 0 {name=M9 W=5 L=4 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -680 0 1 {name=l39 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1280 -650 0 0 {name=l40 sig_type=std_logic lab=ff}
C {devices/lab_pin.sym} 1320 -620 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -650 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {floor copy into nb} 1340 -610 0 0 0.2 0.2 {}
T {the floor's vgs loop starts itself, because m2 always feeds fa} 100 -400 0 0 0.2 0.2 {}
T {bypass delay} 100 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 300 0 0 {name=R3 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 270 0 1 {name=l43 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 100 330 0 1 {name=l44 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 80 300 0 0 {name=l45 sig_type=std_logic lab=vss}
T {delays en by about 1.3 us} 140 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M10 W=20 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=l47 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 420 330 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l49 sig_type=std_logic lab=vss}
T {about 3.5 pf} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=M11 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l50 sig_type=std_logic lab=byp}
C {devices/lab_pin.sym} 680 300 0 0 {name=l51 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 720 330 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 300 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {long, the input ramps slowly} 740 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M12 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l54 sig_type=std_logic lab=byp}
C {devices/lab_pin.sym} 980 300 0 0 {name=l55 sig_type=std_logic lab=ed}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l57 sig_type=std_logic lab=vss}
T {long, the input ramps slowly} 1040 340 0 0 0.2 0.2 {}
T {control current} 100 1380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 1500 0 0 {name=M13 W=8 L=0.5 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1470 0 1 {name=l58 sig_type=std_logic lab=pv}
C {devices/lab_pin.sym} 80 1500 0 0 {name=l59 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 120 1530 0 1 {name=l60 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 120 1500 0 1 {name=l61 sig_type=std_logic lab=vss}
T {wide lvt, on from the window's bottom} 140 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1500 0 0 {name=R4 L=5.8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1470 0 1 {name=l62 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 400 1530 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l64 sig_type=std_logic lab=vss}
T {degeneration sets the gain} 440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1500 0 0 {name=M14 W=10 L=1 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 0 1 {name=l65 sig_type=std_logic lab=pv}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l66 sig_type=std_logic lab=pv}
C {devices/lab_pin.sym} 720 1530 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 1500 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {lvt keeps the headroom, 80 um2} 740 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1500 0 0 {name=M15 W=10 L=1 nf=1 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l69 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l70 sig_type=std_logic lab=pv}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {matched to m14} 1040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1500 0 0 {name=M16 W=3.5 L=3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1470 0 1 {name=l73 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l74 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1320 1530 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 1500 0 1 {name=l76 sig_type=std_logic lab=vss}
T {nb diode, 21 um2 for flicker} 1340 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=M17 W=3.5 L=3 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l77 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l78 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l80 sig_type=std_logic lab=vss}
T {copies nb into pb} 1640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1750 0 0 {name=M18 W=5 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1720 0 1 {name=l81 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 80 1750 0 0 {name=l82 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 120 1780 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 1750 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {pb diode, same unit as the starvers} 140 1790 0 0 0.2 0.2 {}
T {enable and parking} 100 2580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2700 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2670 0 1 {name=l85 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 80 2700 0 0 {name=l86 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 2730 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 2700 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {minimum inverter} 140 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2700 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2670 0 1 {name=l89 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l90 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 2730 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 2700 0 1 {name=l92 sig_type=std_logic lab=vss}
T {minimum inverter} 440 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2700 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2670 0 1 {name=l93 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 680 2700 0 0 {name=l94 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 720 2730 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 2700 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {parks s0 high} 740 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2700 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2670 0 1 {name=l97 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 980 2700 0 0 {name=l98 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1020 2730 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 2700 0 1 {name=l100 sig_type=std_logic lab=vss}
T {parks s1 low} 1040 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2700 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2670 0 1 {name=l101 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1280 2700 0 0 {name=l102 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1320 2730 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 2700 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {parks s2 high} 1340 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2700 0 0 {name=M24 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2670 0 1 {name=l105 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1580 2700 0 0 {name=l106 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1620 2730 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 2700 0 1 {name=l108 sig_type=std_logic lab=vss}
T {sinks nb, starvers off} 1640 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2950 0 0 {name=M25 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2920 0 1 {name=l109 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 80 2950 0 0 {name=l110 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 2980 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 2950 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {pulls pb up, starvers off} 140 2990 0 0 0.2 0.2 {}
T {the bias keeps running while disabled, so the ring restarts within nanoseconds} 100 3200 0 0 0.2 0.2 {}
T {stages} 100 3780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 3900 0 0 {name=Mtp0 W=5 L=1 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 3870 0 1 {name=l113 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 80 3900 0 0 {name=l114 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 120 3930 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 3900 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {1 um long for flicker, lvt for headroom} 140 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3900 0 0 {name=Msp0 W=6 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3870 0 1 {name=l117 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 380 3900 0 0 {name=l118 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 420 3930 0 1 {name=l119 sig_type=std_logic lab=top0}
C {devices/lab_pin.sym} 420 3900 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {minimum length, its gate is most of the node} 440 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3900 0 0 {name=Msn0 W=6 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 3870 0 1 {name=l121 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 680 3900 0 0 {name=l122 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 720 3930 0 1 {name=l123 sig_type=std_logic lab=tail0}
C {devices/lab_pin.sym} 720 3900 0 1 {name=l124 sig_type=std_logic lab=vss}
T {12 um, so the starver sets the current} 740 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3900 0 0 {name=Mtn0 W=2.75 L=0.5 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3870 0 1 {name=l125 sig_type=std_logic lab=tail0}
C {devices/lab_pin.sym} 980 3900 0 0 {name=l126 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1020 3930 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 3900 0 1 {name=l128 sig_type=std_logic lab=vss}
T {0.5 um long for flicker} 1040 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 3900 0 0 {name=Mtp1 W=5 L=1 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 3870 0 1 {name=l129 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 1280 3900 0 0 {name=l130 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1320 3930 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 3900 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {as in stage 0} 1340 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3900 0 0 {name=Msp1 W=6 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3870 0 1 {name=l133 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1580 3900 0 0 {name=l134 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 1620 3930 0 1 {name=l135 sig_type=std_logic lab=top1}
C {devices/lab_pin.sym} 1620 3900 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {as in stage 0} 1640 3940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 4150 0 0 {name=Msn1 W=6 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 4120 0 1 {name=l137 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 80 4150 0 0 {name=l138 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 120 4180 0 1 {name=l139 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 120 4150 0 1 {name=l140 sig_type=std_logic lab=vss}
T {as in stage 0} 140 4190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 4150 0 0 {name=Mtn1 W=2.75 L=0.5 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 4120 0 1 {name=l141 sig_type=std_logic lab=tail1}
C {devices/lab_pin.sym} 380 4150 0 0 {name=l142 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 420 4180 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 4150 0 1 {name=l144 sig_type=std_logic lab=vss}
T {as in stage 0} 440 4190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 4150 0 0 {name=Mtp2 W=5 L=1 nf=1 mult=16 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 4120 0 1 {name=l145 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 680 4150 0 0 {name=l146 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 720 4180 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 4150 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {as in stage 0} 740 4190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 4150 0 0 {name=Msp2 W=6 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 4120 0 1 {name=l149 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 980 4150 0 0 {name=l150 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1020 4180 0 1 {name=l151 sig_type=std_logic lab=top2}
C {devices/lab_pin.sym} 1020 4150 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {as in stage 0} 1040 4190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 4150 0 0 {name=Msn2 W=6 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 4120 0 1 {name=l153 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1280 4150 0 0 {name=l154 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1320 4180 0 1 {name=l155 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 1320 4150 0 1 {name=l156 sig_type=std_logic lab=vss}
T {as in stage 0} 1340 4190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 4150 0 0 {name=Mtn2 W=2.75 L=0.5 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 4120 0 1 {name=l157 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 1580 4150 0 0 {name=l158 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1620 4180 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 4150 0 1 {name=l160 sig_type=std_logic lab=vss}
T {as in stage 0} 1640 4190 0 0 0.2 0.2 {}
T {phase buffers} 100 4980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 5100 0 0 {name=Mb0_p1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 5070 0 1 {name=l161 sig_type=std_logic lab=mid0}
C {devices/lab_pin.sym} 80 5100 0 0 {name=l162 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 120 5130 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 5100 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {strong nfet centres the duty} 140 5140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 5100 0 0 {name=Mb0_n1 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 5070 0 1 {name=l165 sig_type=std_logic lab=mid0}
C {devices/lab_pin.sym} 380 5100 0 0 {name=l166 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 420 5130 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 5100 0 1 {name=l168 sig_type=std_logic lab=vss}
T {strong nfet centres the duty} 440 5140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 5100 0 0 {name=Mb0_p2 W=9 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 5070 0 1 {name=l169 sig_type=std_logic lab=ph0}
C {devices/lab_pin.sym} 680 5100 0 0 {name=l170 sig_type=std_logic lab=mid0}
C {devices/lab_pin.sym} 720 5130 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 5100 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {drives about 60 ff} 740 5140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 5100 0 0 {name=Mb0_n2 W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 5070 0 1 {name=l173 sig_type=std_logic lab=ph0}
C {devices/lab_pin.sym} 980 5100 0 0 {name=l174 sig_type=std_logic lab=mid0}
C {devices/lab_pin.sym} 1020 5130 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 5100 0 1 {name=l176 sig_type=std_logic lab=vss}
T {drives about 60 ff} 1040 5140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 5100 0 0 {name=Mb1_p1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 5070 0 1 {name=l177 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 1280 5100 0 0 {name=l178 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1320 5130 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 5100 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {strong nfet centres the duty} 1340 5140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 5100 0 0 {name=Mb1_n1 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 5070 0 1 {name=l181 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 1580 5100 0 0 {name=l182 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1620 5130 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 5100 0 1 {name=l184 sig_type=std_logic lab=vss}
T {strong nfet centres the duty} 1640 5140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 5350 0 0 {name=Mb1_p2 W=9 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 5320 0 1 {name=l185 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 80 5350 0 0 {name=l186 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 120 5380 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 5350 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {drives about 60 ff} 140 5390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 5350 0 0 {name=Mb1_n2 W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 5320 0 1 {name=l189 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 380 5350 0 0 {name=l190 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 420 5380 0 1 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 5350 0 1 {name=l192 sig_type=std_logic lab=vss}
T {drives about 60 ff} 440 5390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 5350 0 0 {name=Mb2_p1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 5320 0 1 {name=l193 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 680 5350 0 0 {name=l194 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 720 5380 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 5350 0 1 {name=l196 sig_type=std_logic lab=vdd}
T {strong nfet centres the duty} 740 5390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 5350 0 0 {name=Mb2_n1 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 5320 0 1 {name=l197 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 980 5350 0 0 {name=l198 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1020 5380 0 1 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 5350 0 1 {name=l200 sig_type=std_logic lab=vss}
T {strong nfet centres the duty} 1040 5390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 5350 0 0 {name=Mb2_p2 W=9 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 5320 0 1 {name=l201 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 1280 5350 0 0 {name=l202 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 1320 5380 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 5350 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {drives about 60 ff} 1340 5390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 5350 0 0 {name=Mb2_n2 W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 5320 0 1 {name=l205 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 1580 5350 0 0 {name=l206 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 1620 5380 0 1 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 5350 0 1 {name=l208 sig_type=std_logic lab=vss}
T {drives about 60 ff} 1640 5390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 5600 0 0 {name=C1 model=cap_mim_m3_1 W=4.2 L=4.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 5570 0 1 {name=l209 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 100 5630 0 1 {name=l210 sig_type=std_logic lab=vss}
T {matches ph0's load} 140 5640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 5600 0 0 {name=C2 model=cap_mim_m3_1 W=4.2 L=4.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 5570 0 1 {name=l211 sig_type=std_logic lab=ph2}
C {devices/lab_pin.sym} 400 5630 0 1 {name=l212 sig_type=std_logic lab=vss}
T {matches ph0's load} 440 5640 0 0 0.2 0.2 {}
