v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -900 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -870 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -840 0 0 {name=p3 lab=up}
C {devices/ipin.sym} -400 -810 0 0 {name=p4 lab=upb}
C {devices/ipin.sym} -400 -780 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} -400 -750 0 0 {name=p6 lab=dnb}
C {devices/ipin.sym} -400 -720 0 0 {name=p7 lab=code[5:0]}
C {devices/ipin.sym} -400 -690 0 0 {name=p8 lab=range}
C {devices/iopin.sym} -400 -660 0 0 {name=p9 lab=ib_cp}
C {devices/iopin.sym} -400 -630 0 0 {name=p10 lab=out}
T {code inverters} 0 -920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=code[0]}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l3 sig_type=std_logic lab=code_b0}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {static, minimum} 60 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l5 sig_type=std_logic lab=code_b0}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l6 sig_type=std_logic lab=code[0]}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l8 sig_type=std_logic lab=vss}
T {static, minimum} 60 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l10 sig_type=std_logic lab=code[1]}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l11 sig_type=std_logic lab=code_b1}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {static, minimum} 360 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l13 sig_type=std_logic lab=code_b1}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l14 sig_type=std_logic lab=code[1]}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l16 sig_type=std_logic lab=vss}
T {static, minimum} 360 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l18 sig_type=std_logic lab=code[2]}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l19 sig_type=std_logic lab=code_b2}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {static, minimum} 660 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -600 0 0 {name=M6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l21 sig_type=std_logic lab=code_b2}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l22 sig_type=std_logic lab=code[2]}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l24 sig_type=std_logic lab=vss}
T {static, minimum} 660 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -800 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -830 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -800 0 0 {name=l26 sig_type=std_logic lab=code[3]}
C {devices/lab_pin.sym} 920 -770 0 1 {name=l27 sig_type=std_logic lab=code_b3}
C {devices/lab_pin.sym} 920 -800 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {static, minimum} 960 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -600 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l29 sig_type=std_logic lab=code_b3}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l30 sig_type=std_logic lab=code[3]}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l32 sig_type=std_logic lab=vss}
T {static, minimum} 960 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -800 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -830 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=l34 sig_type=std_logic lab=code[4]}
C {devices/lab_pin.sym} 1220 -770 0 1 {name=l35 sig_type=std_logic lab=code_b4}
C {devices/lab_pin.sym} 1220 -800 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {static, minimum} 1260 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -600 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l37 sig_type=std_logic lab=code_b4}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l38 sig_type=std_logic lab=code[4]}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l40 sig_type=std_logic lab=vss}
T {static, minimum} 1260 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -800 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -830 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -800 0 0 {name=l42 sig_type=std_logic lab=code[5]}
C {devices/lab_pin.sym} 1520 -770 0 1 {name=l43 sig_type=std_logic lab=code_b5}
C {devices/lab_pin.sym} 1520 -800 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {static, minimum} 1560 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -600 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -630 0 1 {name=l45 sig_type=std_logic lab=code_b5}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l46 sig_type=std_logic lab=code[5]}
C {devices/lab_pin.sym} 1520 -570 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l48 sig_type=std_logic lab=vss}
T {static, minimum} 1560 -560 0 0 0.2 0.2 {}
T {reference, 20 cells of 0.5 ua, 40 at range 0} 2000 -920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -800 0 0 {name=M13 W=1 L=0.5 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -830 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -800 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -770 0 1 {name=l51 sig_type=std_logic lab=ref1_s}
C {devices/lab_pin.sym} 2020 -800 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {always on, copies a code switch} 2060 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -650 0 0 {name=M14 W=2 L=2 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -680 0 1 {name=l53 sig_type=std_logic lab=ref1_s}
C {devices/lab_pin.sym} 1980 -650 0 0 {name=l54 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 2020 -620 0 1 {name=l55 sig_type=std_logic lab=ref1_d}
C {devices/lab_pin.sym} 2020 -650 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {input cells} 2060 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -500 0 0 {name=M15 W=4 L=0.3 nf=1 mult=7 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -530 0 1 {name=l57 sig_type=std_logic lab=ref1_d}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=l58 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} 2020 -470 0 1 {name=l59 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 2020 -500 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {cascode at the units' density} 2060 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -800 0 0 {name=M16 W=1 L=0.5 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -830 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 -800 0 0 {name=l62 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 2320 -770 0 1 {name=l63 sig_type=std_logic lab=ref0_s}
C {devices/lab_pin.sym} 2320 -800 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {on at range 0, halves the cell current} 2360 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -650 0 0 {name=M17 W=2 L=2 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -680 0 1 {name=l65 sig_type=std_logic lab=ref0_s}
C {devices/lab_pin.sym} 2280 -650 0 0 {name=l66 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 2320 -620 0 1 {name=l67 sig_type=std_logic lab=ref0_d}
C {devices/lab_pin.sym} 2320 -650 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {input cells, range 0} 2360 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -500 0 0 {name=M18 W=4 L=0.3 nf=1 mult=7 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -530 0 1 {name=l69 sig_type=std_logic lab=ref0_d}
C {devices/lab_pin.sym} 2280 -500 0 0 {name=l70 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} 2320 -470 0 1 {name=l71 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 2320 -500 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {cascode at the units' density} 2360 -460 0 0 0.2 0.2 {}
T {cascode bias, cells see i r across them} 2700 -920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -800 0 0 {name=M19 W=1 L=0.5 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -830 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2680 -800 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 -770 0 1 {name=l75 sig_type=std_logic lab=bn_s}
C {devices/lab_pin.sym} 2720 -800 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {always on} 2760 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -650 0 0 {name=M20 W=2 L=2 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -680 0 1 {name=l77 sig_type=std_logic lab=bn_s}
C {devices/lab_pin.sym} 2680 -650 0 0 {name=l78 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 2720 -620 0 1 {name=l79 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} 2720 -650 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {1.5 ua, one unit's current} 2760 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -800 0 0 {name=M21 W=1 L=0.5 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -830 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 -800 0 0 {name=l82 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 3020 -770 0 1 {name=l83 sig_type=std_logic lab=bn_s0}
C {devices/lab_pin.sym} 3020 -800 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {keeps 1.5 ua at range 0} 3060 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -650 0 0 {name=M22 W=2 L=2 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -680 0 1 {name=l85 sig_type=std_logic lab=bn_s0}
C {devices/lab_pin.sym} 2980 -650 0 0 {name=l86 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 3020 -620 0 1 {name=l87 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} 3020 -650 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {keeps 1.5 ua at range 0} 3060 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -500 0 0 {name=M23 W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -530 0 1 {name=l89 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} 2680 -500 0 0 {name=l90 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} 2720 -470 0 1 {name=l91 sig_type=std_logic lab=bn_x}
C {devices/lab_pin.sym} 2720 -500 0 1 {name=l92 sig_type=std_logic lab=vss}
T {replica of one sink unit} 2760 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2700 -350 0 0 {name=R1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -380 0 1 {name=l93 sig_type=std_logic lab=bn_x}
C {devices/lab_pin.sym} 2700 -320 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 -350 0 0 {name=l95 sig_type=std_logic lab=vss}
T {i r tracks vdsat with the bias} 2740 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -800 0 0 {name=M24 W=1 L=0.5 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -830 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 -800 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 -770 0 1 {name=l98 sig_type=std_logic lab=bk_s}
C {devices/lab_pin.sym} 3320 -800 0 1 {name=l99 sig_type=std_logic lab=vdd}
T {always on} 3360 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -650 0 0 {name=M25 W=2 L=2 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -680 0 1 {name=l100 sig_type=std_logic lab=bk_s}
C {devices/lab_pin.sym} 3280 -650 0 0 {name=l101 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 3320 -620 0 1 {name=l102 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 3320 -650 0 1 {name=l103 sig_type=std_logic lab=vdd}
T {1.5 ua} 3360 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -800 0 0 {name=M26 W=1 L=0.5 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -830 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3580 -800 0 0 {name=l105 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 3620 -770 0 1 {name=l106 sig_type=std_logic lab=bk_s0}
C {devices/lab_pin.sym} 3620 -800 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {keeps 1.5 ua at range 0} 3660 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -650 0 0 {name=M27 W=2 L=2 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -680 0 1 {name=l108 sig_type=std_logic lab=bk_s0}
C {devices/lab_pin.sym} 3580 -650 0 0 {name=l109 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 3620 -620 0 1 {name=l110 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 3620 -650 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {keeps 1.5 ua at range 0} 3660 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -500 0 0 {name=M28 W=4 L=8 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -530 0 1 {name=l112 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 3280 -500 0 0 {name=l113 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 3320 -470 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 -500 0 1 {name=l115 sig_type=std_logic lab=vss}
T {plain diode, no zero-current state} 3360 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -500 0 0 {name=M29 W=4 L=8 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -530 0 1 {name=l116 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} 3580 -500 0 0 {name=l117 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 3620 -470 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 -500 0 1 {name=l119 sig_type=std_logic lab=vss}
T {sinks the pfet stack} 3660 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 3900 -800 0 0 {name=R2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3900 -830 0 1 {name=l120 sig_type=std_logic lab=bp_x}
C {devices/lab_pin.sym} 3900 -770 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3880 -800 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {same i r as r1} 3940 -790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -650 0 0 {name=M30 W=4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 -680 0 1 {name=l123 sig_type=std_logic lab=bp_x}
C {devices/lab_pin.sym} 3880 -650 0 0 {name=l124 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} 3920 -620 0 1 {name=l125 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} 3920 -650 0 1 {name=l126 sig_type=std_logic lab=vdd}
T {replica of one source unit} 3960 -610 0 0 0.2 0.2 {}
T {sink reference} 4300 -920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -800 0 0 {name=M31 W=1 L=0.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -830 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4280 -800 0 0 {name=l128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4320 -770 0 1 {name=l129 sig_type=std_logic lab=feed_s}
C {devices/lab_pin.sym} 4320 -800 0 1 {name=l130 sig_type=std_logic lab=vdd}
T {always on} 4360 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -650 0 0 {name=M32 W=2 L=2 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -680 0 1 {name=l131 sig_type=std_logic lab=feed_s}
C {devices/lab_pin.sym} 4280 -650 0 0 {name=l132 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 4320 -620 0 1 {name=l133 sig_type=std_logic lab=feed_d}
C {devices/lab_pin.sym} 4320 -650 0 1 {name=l134 sig_type=std_logic lab=vdd}
T {8 source cells feed 8 sink cells} 4360 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -500 0 0 {name=M33 W=4 L=0.3 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -530 0 1 {name=l135 sig_type=std_logic lab=feed_d}
C {devices/lab_pin.sym} 4280 -500 0 0 {name=l136 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} 4320 -470 0 1 {name=l137 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 4320 -500 0 1 {name=l138 sig_type=std_logic lab=vdd}
T {cascode at the units' density} 4360 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -800 0 0 {name=M34 W=2 L=0.3 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 -830 0 1 {name=l139 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 4580 -800 0 0 {name=l140 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} 4620 -770 0 1 {name=l141 sig_type=std_logic lab=nref_d}
C {devices/lab_pin.sym} 4620 -800 0 1 {name=l142 sig_type=std_logic lab=vss}
T {cascode at the units' density} 4660 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -650 0 0 {name=M35 W=4 L=8 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 -680 0 1 {name=l143 sig_type=std_logic lab=nref_d}
C {devices/lab_pin.sym} 4580 -650 0 0 {name=l144 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 4620 -620 0 1 {name=l145 sig_type=std_logic lab=nref_s}
C {devices/lab_pin.sym} 4620 -650 0 1 {name=l146 sig_type=std_logic lab=vss}
T {reference sink cells} 4660 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -500 0 0 {name=M36 W=0.5 L=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 -530 0 1 {name=l147 sig_type=std_logic lab=nref_s}
C {devices/lab_pin.sym} 4580 -500 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4620 -470 0 1 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4620 -500 0 1 {name=l150 sig_type=std_logic lab=vss}
T {always on, copies a code switch} 4660 -460 0 0 0.2 0.2 {}
T {arrays, 3 cells and one cascode unit per lsb} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M37 W=1 L=0.5 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l152 sig_type=std_logic lab=code_b0}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l153 sig_type=std_logic lab=up_s0}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l154 sig_type=std_logic lab=vdd}
T {bit 0 switches, long for leakage} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M38 W=2 L=2 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l155 sig_type=std_logic lab=up_s0}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l156 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l157 sig_type=std_logic lab=up_d0}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l158 sig_type=std_logic lab=vdd}
T {bit 0 source cells} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M39 W=4 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l159 sig_type=std_logic lab=up_d0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l160 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l161 sig_type=std_logic lab=up_sum}
C {devices/lab_pin.sym} 20 0 0 1 {name=l162 sig_type=std_logic lab=vdd}
T {bit 0 cascode units} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M40 W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l163 sig_type=std_logic lab=dn_sum}
C {devices/lab_pin.sym} -20 150 0 0 {name=l164 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} 20 180 0 1 {name=l165 sig_type=std_logic lab=dn_d0}
C {devices/lab_pin.sym} 20 150 0 1 {name=l166 sig_type=std_logic lab=vss}
T {bit 0 cascode units} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M41 W=4 L=8 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l167 sig_type=std_logic lab=dn_d0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l168 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 20 330 0 1 {name=l169 sig_type=std_logic lab=dn_s0}
C {devices/lab_pin.sym} 20 300 0 1 {name=l170 sig_type=std_logic lab=vss}
T {bit 0 sink cells} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M42 W=0.5 L=0.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l171 sig_type=std_logic lab=dn_s0}
C {devices/lab_pin.sym} -20 450 0 0 {name=l172 sig_type=std_logic lab=code[0]}
C {devices/lab_pin.sym} 20 480 0 1 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 450 0 1 {name=l174 sig_type=std_logic lab=vss}
T {bit 0 switches, long for leakage} 60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M43 W=1 L=0.5 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l176 sig_type=std_logic lab=code_b1}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l177 sig_type=std_logic lab=up_s1}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l178 sig_type=std_logic lab=vdd}
T {bit 1 switches, long for leakage} 360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=M44 W=2 L=2 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l179 sig_type=std_logic lab=up_s1}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l180 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l181 sig_type=std_logic lab=up_d1}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l182 sig_type=std_logic lab=vdd}
T {bit 1 source cells} 360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M45 W=4 L=0.3 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l183 sig_type=std_logic lab=up_d1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l184 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} 320 30 0 1 {name=l185 sig_type=std_logic lab=up_sum}
C {devices/lab_pin.sym} 320 0 0 1 {name=l186 sig_type=std_logic lab=vdd}
T {bit 1 cascode units} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M46 W=2 L=0.3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l187 sig_type=std_logic lab=dn_sum}
C {devices/lab_pin.sym} 280 150 0 0 {name=l188 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} 320 180 0 1 {name=l189 sig_type=std_logic lab=dn_d1}
C {devices/lab_pin.sym} 320 150 0 1 {name=l190 sig_type=std_logic lab=vss}
T {bit 1 cascode units} 360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M47 W=4 L=8 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l191 sig_type=std_logic lab=dn_d1}
C {devices/lab_pin.sym} 280 300 0 0 {name=l192 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 320 330 0 1 {name=l193 sig_type=std_logic lab=dn_s1}
C {devices/lab_pin.sym} 320 300 0 1 {name=l194 sig_type=std_logic lab=vss}
T {bit 1 sink cells} 360 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=M48 W=0.5 L=0.5 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 420 0 1 {name=l195 sig_type=std_logic lab=dn_s1}
C {devices/lab_pin.sym} 280 450 0 0 {name=l196 sig_type=std_logic lab=code[1]}
C {devices/lab_pin.sym} 320 480 0 1 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 450 0 1 {name=l198 sig_type=std_logic lab=vss}
T {bit 1 switches, long for leakage} 360 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M49 W=1 L=0.5 nf=1 mult=12 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l200 sig_type=std_logic lab=code_b2}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l201 sig_type=std_logic lab=up_s2}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l202 sig_type=std_logic lab=vdd}
T {bit 2 switches, long for leakage} 660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=M50 W=2 L=2 nf=1 mult=12 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l203 sig_type=std_logic lab=up_s2}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l204 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l205 sig_type=std_logic lab=up_d2}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l206 sig_type=std_logic lab=vdd}
T {bit 2 source cells} 660 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M51 W=4 L=0.3 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l207 sig_type=std_logic lab=up_d2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l208 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} 620 30 0 1 {name=l209 sig_type=std_logic lab=up_sum}
C {devices/lab_pin.sym} 620 0 0 1 {name=l210 sig_type=std_logic lab=vdd}
T {bit 2 cascode units} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M52 W=2 L=0.3 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 1 {name=l211 sig_type=std_logic lab=dn_sum}
C {devices/lab_pin.sym} 580 150 0 0 {name=l212 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} 620 180 0 1 {name=l213 sig_type=std_logic lab=dn_d2}
C {devices/lab_pin.sym} 620 150 0 1 {name=l214 sig_type=std_logic lab=vss}
T {bit 2 cascode units} 660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M53 W=4 L=8 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l215 sig_type=std_logic lab=dn_d2}
C {devices/lab_pin.sym} 580 300 0 0 {name=l216 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 620 330 0 1 {name=l217 sig_type=std_logic lab=dn_s2}
C {devices/lab_pin.sym} 620 300 0 1 {name=l218 sig_type=std_logic lab=vss}
T {bit 2 sink cells} 660 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=M54 W=0.5 L=0.5 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 1 {name=l219 sig_type=std_logic lab=dn_s2}
C {devices/lab_pin.sym} 580 450 0 0 {name=l220 sig_type=std_logic lab=code[2]}
C {devices/lab_pin.sym} 620 480 0 1 {name=l221 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 450 0 1 {name=l222 sig_type=std_logic lab=vss}
T {bit 2 switches, long for leakage} 660 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M55 W=1 L=0.5 nf=1 mult=24 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l224 sig_type=std_logic lab=code_b3}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l225 sig_type=std_logic lab=up_s3}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l226 sig_type=std_logic lab=vdd}
T {bit 3 switches, long for leakage} 960 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=M56 W=2 L=2 nf=1 mult=24 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l227 sig_type=std_logic lab=up_s3}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l228 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l229 sig_type=std_logic lab=up_d3}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l230 sig_type=std_logic lab=vdd}
T {bit 3 source cells} 960 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M57 W=4 L=0.3 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l231 sig_type=std_logic lab=up_d3}
C {devices/lab_pin.sym} 880 0 0 0 {name=l232 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} 920 30 0 1 {name=l233 sig_type=std_logic lab=up_sum}
C {devices/lab_pin.sym} 920 0 0 1 {name=l234 sig_type=std_logic lab=vdd}
T {bit 3 cascode units} 960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=M58 W=2 L=0.3 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 120 0 1 {name=l235 sig_type=std_logic lab=dn_sum}
C {devices/lab_pin.sym} 880 150 0 0 {name=l236 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} 920 180 0 1 {name=l237 sig_type=std_logic lab=dn_d3}
C {devices/lab_pin.sym} 920 150 0 1 {name=l238 sig_type=std_logic lab=vss}
T {bit 3 cascode units} 960 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M59 W=4 L=8 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l239 sig_type=std_logic lab=dn_d3}
C {devices/lab_pin.sym} 880 300 0 0 {name=l240 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 920 330 0 1 {name=l241 sig_type=std_logic lab=dn_s3}
C {devices/lab_pin.sym} 920 300 0 1 {name=l242 sig_type=std_logic lab=vss}
T {bit 3 sink cells} 960 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=M60 W=0.5 L=0.5 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 420 0 1 {name=l243 sig_type=std_logic lab=dn_s3}
C {devices/lab_pin.sym} 880 450 0 0 {name=l244 sig_type=std_logic lab=code[3]}
C {devices/lab_pin.sym} 920 480 0 1 {name=l245 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 450 0 1 {name=l246 sig_type=std_logic lab=vss}
T {bit 3 switches, long for leakage} 960 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M61 W=1 L=0.5 nf=1 mult=48 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l248 sig_type=std_logic lab=code_b4}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l249 sig_type=std_logic lab=up_s4}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l250 sig_type=std_logic lab=vdd}
T {bit 4 switches, long for leakage} 1260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=M62 W=2 L=2 nf=1 mult=48 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l251 sig_type=std_logic lab=up_s4}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l252 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l253 sig_type=std_logic lab=up_d4}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l254 sig_type=std_logic lab=vdd}
T {bit 4 source cells} 1260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M63 W=4 L=0.3 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l255 sig_type=std_logic lab=up_d4}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l256 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l257 sig_type=std_logic lab=up_sum}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l258 sig_type=std_logic lab=vdd}
T {bit 4 cascode units} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M64 W=2 L=0.3 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l259 sig_type=std_logic lab=dn_sum}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l260 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l261 sig_type=std_logic lab=dn_d4}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l262 sig_type=std_logic lab=vss}
T {bit 4 cascode units} 1260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M65 W=4 L=8 nf=1 mult=48 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l263 sig_type=std_logic lab=dn_d4}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l264 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l265 sig_type=std_logic lab=dn_s4}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l266 sig_type=std_logic lab=vss}
T {bit 4 sink cells} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=M66 W=0.5 L=0.5 nf=1 mult=48 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l267 sig_type=std_logic lab=dn_s4}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l268 sig_type=std_logic lab=code[4]}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l269 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l270 sig_type=std_logic lab=vss}
T {bit 4 switches, long for leakage} 1260 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M67 W=1 L=0.5 nf=1 mult=96 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l271 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l272 sig_type=std_logic lab=code_b5}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l273 sig_type=std_logic lab=up_s5}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l274 sig_type=std_logic lab=vdd}
T {bit 5 switches, long for leakage} 1560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=M68 W=2 L=2 nf=1 mult=96 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -180 0 1 {name=l275 sig_type=std_logic lab=up_s5}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l276 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 1520 -120 0 1 {name=l277 sig_type=std_logic lab=up_d5}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l278 sig_type=std_logic lab=vdd}
T {bit 5 source cells} 1560 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M69 W=4 L=0.3 nf=1 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l279 sig_type=std_logic lab=up_d5}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l280 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l281 sig_type=std_logic lab=up_sum}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l282 sig_type=std_logic lab=vdd}
T {bit 5 cascode units} 1560 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=M70 W=2 L=0.3 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l283 sig_type=std_logic lab=dn_sum}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l284 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l285 sig_type=std_logic lab=dn_d5}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l286 sig_type=std_logic lab=vss}
T {bit 5 cascode units} 1560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M71 W=4 L=8 nf=1 mult=96 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l287 sig_type=std_logic lab=dn_d5}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l288 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l289 sig_type=std_logic lab=dn_s5}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l290 sig_type=std_logic lab=vss}
T {bit 5 sink cells} 1560 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=M72 W=0.5 L=0.5 nf=1 mult=96 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l291 sig_type=std_logic lab=dn_s5}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l292 sig_type=std_logic lab=code[5]}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l293 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l294 sig_type=std_logic lab=vss}
T {bit 5 switches, long for leakage} 1560 490 0 0 0.2 0.2 {}
T {steering} 2000 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=M73 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l295 sig_type=std_logic lab=up_sum}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l296 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l297 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l298 sig_type=std_logic lab=vdd}
T {up to out, 100 ua peak} 2060 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -300 0 0 {name=M74 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -330 0 1 {name=l299 sig_type=std_logic lab=up_sum}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l300 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2320 -270 0 1 {name=l301 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=l302 sig_type=std_logic lab=vdd}
T {matches the out switch} 2360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=M75 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l303 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l304 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l305 sig_type=std_logic lab=dn_sum}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l306 sig_type=std_logic lab=vss}
T {out to down, 100 ua peak} 2060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=M76 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l307 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l308 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l309 sig_type=std_logic lab=dn_sum}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l310 sig_type=std_logic lab=vss}
T {matches the out switch} 2360 -60 0 0 0.2 0.2 {}
T {dump follows out, n half} 2700 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -300 0 0 {name=M77 W=4 L=8 nf=1 mult=64 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -330 0 1 {name=l311 sig_type=std_logic lab=bufn_tail}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l312 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l313 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 -300 0 1 {name=l314 sig_type=std_logic lab=vss}
T {tail, 32 ua, half at range 0, scales with the pump} 2760 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 -300 0 0 {name=M78 W=16 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -330 0 1 {name=l315 sig_type=std_logic lab=bufn_load}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l316 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3020 -270 0 1 {name=l317 sig_type=std_logic lab=bufn_tail}
C {devices/lab_pin.sym} 3020 -300 0 1 {name=l318 sig_type=std_logic lab=vss}
T {lvt, works from 0.7 v up, wide for gm} 3060 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 -300 0 0 {name=M79 W=16 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -330 0 1 {name=l319 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 3280 -300 0 0 {name=l320 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 3320 -270 0 1 {name=l321 sig_type=std_logic lab=bufn_tail}
C {devices/lab_pin.sym} 3320 -300 0 1 {name=l322 sig_type=std_logic lab=vss}
T {lvt, feedback side} 3360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -150 0 0 {name=M80 W=32 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -180 0 1 {name=l323 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 -150 0 0 {name=l324 sig_type=std_logic lab=bufn_load}
C {devices/lab_pin.sym} 3020 -120 0 1 {name=l325 sig_type=std_logic lab=bufn_load}
C {devices/lab_pin.sym} 3020 -150 0 1 {name=l326 sig_type=std_logic lab=vdd}
T {wide, leaves room up to 1.3 v} 3060 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -150 0 0 {name=M81 W=32 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -180 0 1 {name=l327 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 -150 0 0 {name=l328 sig_type=std_logic lab=bufn_load}
C {devices/lab_pin.sym} 3320 -120 0 1 {name=l329 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 3320 -150 0 1 {name=l330 sig_type=std_logic lab=vdd}
T {wide, leaves room up to 1.3 v} 3360 -110 0 0 0.2 0.2 {}
T {dump follows out, p half} 3700 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -300 0 0 {name=M82 W=2 L=2 nf=1 mult=64 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -330 0 1 {name=l331 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3680 -300 0 0 {name=l332 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 3720 -270 0 1 {name=l333 sig_type=std_logic lab=bufp_tail}
C {devices/lab_pin.sym} 3720 -300 0 1 {name=l334 sig_type=std_logic lab=vdd}
T {tail, 32 ua, half at range 0, scales with the pump} 3760 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -300 0 0 {name=M83 W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 -330 0 1 {name=l335 sig_type=std_logic lab=bufp_tail}
C {devices/lab_pin.sym} 3980 -300 0 0 {name=l336 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 4020 -270 0 1 {name=l337 sig_type=std_logic lab=bufp_load}
C {devices/lab_pin.sym} 4020 -300 0 1 {name=l338 sig_type=std_logic lab=vdd}
T {lvt, works up to 0.9 v, wide for gm} 4060 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 -300 0 0 {name=M84 W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4320 -330 0 1 {name=l339 sig_type=std_logic lab=bufp_tail}
C {devices/lab_pin.sym} 4280 -300 0 0 {name=l340 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 4320 -270 0 1 {name=l341 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 4320 -300 0 1 {name=l342 sig_type=std_logic lab=vdd}
T {lvt, feedback side} 4360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 -150 0 0 {name=M85 W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 -180 0 1 {name=l343 sig_type=std_logic lab=bufp_load}
C {devices/lab_pin.sym} 3980 -150 0 0 {name=l344 sig_type=std_logic lab=bufp_load}
C {devices/lab_pin.sym} 4020 -120 0 1 {name=l345 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 -150 0 1 {name=l346 sig_type=std_logic lab=vss}
T {wide, leaves room down to 0.35 v} 4060 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4300 -150 0 0 {name=M86 W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4320 -180 0 1 {name=l347 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 4280 -150 0 0 {name=l348 sig_type=std_logic lab=bufp_load}
C {devices/lab_pin.sym} 4320 -120 0 1 {name=l349 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4320 -150 0 1 {name=l350 sig_type=std_logic lab=vss}
T {wide, leaves room down to 0.35 v} 4360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 -250 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=25 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} 4600 -280 0 1 {name=l351 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 4600 -220 0 1 {name=l352 sig_type=std_logic lab=vss}
T {10 pf, the idle side moves dump under 15 mv in a 3 ns pulse at range 0} 4640 -240 0 0 0.2 0.2 {}
T {estimated wire loads} 4600 0 0 0 0.3 0.3 {}
C {devices/capa.sym} 4600 150 0 0 {name=C2 m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 4600 120 0 1 {name=l353 sig_type=std_logic lab=up_sum}
C {devices/lab_pin.sym} 4600 180 0 1 {name=l354 sig_type=std_logic lab=vss}
T {array to switches} 4630 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 4800 150 0 0 {name=C3 m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 4800 120 0 1 {name=l355 sig_type=std_logic lab=dn_sum}
C {devices/lab_pin.sym} 4800 180 0 1 {name=l356 sig_type=std_logic lab=vss}
T {array to switches} 4830 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 5000 150 0 0 {name=C4 m=1 value=10f lvs_ignore=open}
C {devices/lab_pin.sym} 5000 120 0 1 {name=l357 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 5000 180 0 1 {name=l358 sig_type=std_logic lab=vss}
T {buffer to switches} 5030 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 5200 150 0 0 {name=C5 m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 5200 120 0 1 {name=l359 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} 5200 180 0 1 {name=l360 sig_type=std_logic lab=vss}
T {across the array} 5230 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 350 0 0 {name=C6 m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 4600 320 0 1 {name=l361 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} 4600 380 0 1 {name=l362 sig_type=std_logic lab=vss}
T {across the array} 4630 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 4800 350 0 0 {name=C7 m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 4800 320 0 1 {name=l363 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 4800 380 0 1 {name=l364 sig_type=std_logic lab=vss}
T {across the array} 4830 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 5000 350 0 0 {name=C8 m=1 value=20f lvs_ignore=open}
C {devices/lab_pin.sym} 5000 320 0 1 {name=l365 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 5000 380 0 1 {name=l366 sig_type=std_logic lab=vss}
T {across the array} 5030 390 0 0 0.2 0.2 {}
