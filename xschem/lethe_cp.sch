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
T {reference} 0 -920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1 W=1 L=0.15 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=ref_a}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {always on, copies code switch drop} 60 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=M2 W=2 L=2 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l5 sig_type=std_logic lab=ref_a}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l6 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l7 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {input diode, 20 cells} 60 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=M3 W=1 L=0.15 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l9 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l10 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {on at range 0, halves the cell current} 360 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=M4 W=2 L=2 nf=1 mult=20 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l13 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l14 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l15 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {range 0 half of the diode} 360 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=M5 W=1 L=0.15 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l17 sig_type=std_logic lab=ref_c}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {always on, copies code switch drop} 660 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=M6 W=2 L=2 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l21 sig_type=std_logic lab=ref_c}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l22 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l23 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {8 cells feed the sink mirror} 660 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -800 0 0 {name=M7 W=4 L=8 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -830 0 1 {name=l25 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 880 -800 0 0 {name=l26 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 920 -770 0 1 {name=l27 sig_type=std_logic lab=ref_d}
C {devices/lab_pin.sym} 920 -800 0 1 {name=l28 sig_type=std_logic lab=vss}
T {sink diode, 8 cells} 960 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -600 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l29 sig_type=std_logic lab=ref_d}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l32 sig_type=std_logic lab=vss}
T {always on, copies code switch drop} 960 -560 0 0 0.2 0.2 {}
T {code inverters} 1300 -920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -800 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -830 0 1 {name=l33 sig_type=std_logic lab=code_b0}
C {devices/lab_pin.sym} 1280 -800 0 0 {name=l34 sig_type=std_logic lab=code[0]}
C {devices/lab_pin.sym} 1320 -770 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -800 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {static, minimum} 1360 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -600 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -630 0 1 {name=l37 sig_type=std_logic lab=code_b0}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l38 sig_type=std_logic lab=code[0]}
C {devices/lab_pin.sym} 1320 -570 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -600 0 1 {name=l40 sig_type=std_logic lab=vss}
T {static, minimum} 1360 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -800 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -830 0 1 {name=l41 sig_type=std_logic lab=code_b1}
C {devices/lab_pin.sym} 1580 -800 0 0 {name=l42 sig_type=std_logic lab=code[1]}
C {devices/lab_pin.sym} 1620 -770 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -800 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {static, minimum} 1660 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -600 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l45 sig_type=std_logic lab=code_b1}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l46 sig_type=std_logic lab=code[1]}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -600 0 1 {name=l48 sig_type=std_logic lab=vss}
T {static, minimum} 1660 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -800 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -830 0 1 {name=l49 sig_type=std_logic lab=code_b2}
C {devices/lab_pin.sym} 1880 -800 0 0 {name=l50 sig_type=std_logic lab=code[2]}
C {devices/lab_pin.sym} 1920 -770 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 -800 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {static, minimum} 1960 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -600 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -630 0 1 {name=l53 sig_type=std_logic lab=code_b2}
C {devices/lab_pin.sym} 1880 -600 0 0 {name=l54 sig_type=std_logic lab=code[2]}
C {devices/lab_pin.sym} 1920 -570 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -600 0 1 {name=l56 sig_type=std_logic lab=vss}
T {static, minimum} 1960 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -800 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -830 0 1 {name=l57 sig_type=std_logic lab=code_b3}
C {devices/lab_pin.sym} 2180 -800 0 0 {name=l58 sig_type=std_logic lab=code[3]}
C {devices/lab_pin.sym} 2220 -770 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 -800 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {static, minimum} 2260 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -600 0 0 {name=M16 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -630 0 1 {name=l61 sig_type=std_logic lab=code_b3}
C {devices/lab_pin.sym} 2180 -600 0 0 {name=l62 sig_type=std_logic lab=code[3]}
C {devices/lab_pin.sym} 2220 -570 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -600 0 1 {name=l64 sig_type=std_logic lab=vss}
T {static, minimum} 2260 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -800 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -830 0 1 {name=l65 sig_type=std_logic lab=code_b4}
C {devices/lab_pin.sym} 2480 -800 0 0 {name=l66 sig_type=std_logic lab=code[4]}
C {devices/lab_pin.sym} 2520 -770 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2520 -800 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {static, minimum} 2560 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -600 0 0 {name=M18 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -630 0 1 {name=l69 sig_type=std_logic lab=code_b4}
C {devices/lab_pin.sym} 2480 -600 0 0 {name=l70 sig_type=std_logic lab=code[4]}
C {devices/lab_pin.sym} 2520 -570 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 -600 0 1 {name=l72 sig_type=std_logic lab=vss}
T {static, minimum} 2560 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -800 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -830 0 1 {name=l73 sig_type=std_logic lab=code_b5}
C {devices/lab_pin.sym} 2780 -800 0 0 {name=l74 sig_type=std_logic lab=code[5]}
C {devices/lab_pin.sym} 2820 -770 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 -800 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {static, minimum} 2860 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -600 0 0 {name=M20 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -630 0 1 {name=l77 sig_type=std_logic lab=code_b5}
C {devices/lab_pin.sym} 2780 -600 0 0 {name=l78 sig_type=std_logic lab=code[5]}
C {devices/lab_pin.sym} 2820 -570 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 -600 0 1 {name=l80 sig_type=std_logic lab=vss}
T {static, minimum} 2860 -560 0 0 0.2 0.2 {}
T {source array, 3 cells per lsb} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M21 W=1 L=0.15 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l82 sig_type=std_logic lab=code_b0}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l83 sig_type=std_logic lab=src0}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {one switch per cell} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M22 W=2 L=2 nf=1 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l85 sig_type=std_logic lab=src0}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l86 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l87 sig_type=std_logic lab=up_cas}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {bit 0, 3 cells} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M23 W=1 L=0.15 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l90 sig_type=std_logic lab=code_b1}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l91 sig_type=std_logic lab=src1}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {one switch per cell} 360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=M24 W=2 L=2 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l93 sig_type=std_logic lab=src1}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l94 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l95 sig_type=std_logic lab=up_cas}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {bit 1, 6 cells} 360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M25 W=1 L=0.15 nf=1 mult=12 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l98 sig_type=std_logic lab=code_b2}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l99 sig_type=std_logic lab=src2}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {one switch per cell} 660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=M26 W=2 L=2 nf=1 mult=12 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l101 sig_type=std_logic lab=src2}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l102 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l103 sig_type=std_logic lab=up_cas}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {bit 2, 12 cells} 660 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M27 W=1 L=0.15 nf=1 mult=24 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l106 sig_type=std_logic lab=code_b3}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l107 sig_type=std_logic lab=src3}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {one switch per cell} 960 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=M28 W=2 L=2 nf=1 mult=24 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l109 sig_type=std_logic lab=src3}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l110 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l111 sig_type=std_logic lab=up_cas}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {bit 3, 24 cells} 960 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M29 W=1 L=0.15 nf=1 mult=48 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l114 sig_type=std_logic lab=code_b4}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l115 sig_type=std_logic lab=src4}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {one switch per cell} 1260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=M30 W=2 L=2 nf=1 mult=48 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l117 sig_type=std_logic lab=src4}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l118 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l119 sig_type=std_logic lab=up_cas}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {bit 4, 48 cells} 1260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M31 W=1 L=0.15 nf=1 mult=96 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l122 sig_type=std_logic lab=code_b5}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l123 sig_type=std_logic lab=src5}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {one switch per cell} 1560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=M32 W=2 L=2 nf=1 mult=96 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -180 0 1 {name=l125 sig_type=std_logic lab=src5}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l126 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 1520 -120 0 1 {name=l127 sig_type=std_logic lab=up_cas}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {bit 5, 96 cells} 1560 -110 0 0 0.2 0.2 {}
T {sink array, 3 cells per lsb} 0 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M33 W=4 L=8 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l129 sig_type=std_logic lab=dn_cas}
C {devices/lab_pin.sym} -20 200 0 0 {name=l130 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 20 230 0 1 {name=l131 sig_type=std_logic lab=snk0}
C {devices/lab_pin.sym} 20 200 0 1 {name=l132 sig_type=std_logic lab=vss}
T {bit 0, 3 cells} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=M34 W=0.5 L=0.15 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 1 {name=l133 sig_type=std_logic lab=snk0}
C {devices/lab_pin.sym} -20 350 0 0 {name=l134 sig_type=std_logic lab=code[0]}
C {devices/lab_pin.sym} 20 380 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 350 0 1 {name=l136 sig_type=std_logic lab=vss}
T {one switch per cell} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M35 W=4 L=8 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l137 sig_type=std_logic lab=dn_cas}
C {devices/lab_pin.sym} 280 200 0 0 {name=l138 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 320 230 0 1 {name=l139 sig_type=std_logic lab=snk1}
C {devices/lab_pin.sym} 320 200 0 1 {name=l140 sig_type=std_logic lab=vss}
T {bit 1, 6 cells} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 350 0 0 {name=M36 W=0.5 L=0.15 nf=1 mult=6 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 320 0 1 {name=l141 sig_type=std_logic lab=snk1}
C {devices/lab_pin.sym} 280 350 0 0 {name=l142 sig_type=std_logic lab=code[1]}
C {devices/lab_pin.sym} 320 380 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 350 0 1 {name=l144 sig_type=std_logic lab=vss}
T {one switch per cell} 360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M37 W=4 L=8 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l145 sig_type=std_logic lab=dn_cas}
C {devices/lab_pin.sym} 580 200 0 0 {name=l146 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 620 230 0 1 {name=l147 sig_type=std_logic lab=snk2}
C {devices/lab_pin.sym} 620 200 0 1 {name=l148 sig_type=std_logic lab=vss}
T {bit 2, 12 cells} 660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 350 0 0 {name=M38 W=0.5 L=0.15 nf=1 mult=12 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 320 0 1 {name=l149 sig_type=std_logic lab=snk2}
C {devices/lab_pin.sym} 580 350 0 0 {name=l150 sig_type=std_logic lab=code[2]}
C {devices/lab_pin.sym} 620 380 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 350 0 1 {name=l152 sig_type=std_logic lab=vss}
T {one switch per cell} 660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M39 W=4 L=8 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 1 {name=l153 sig_type=std_logic lab=dn_cas}
C {devices/lab_pin.sym} 880 200 0 0 {name=l154 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 920 230 0 1 {name=l155 sig_type=std_logic lab=snk3}
C {devices/lab_pin.sym} 920 200 0 1 {name=l156 sig_type=std_logic lab=vss}
T {bit 3, 24 cells} 960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 350 0 0 {name=M40 W=0.5 L=0.15 nf=1 mult=24 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 320 0 1 {name=l157 sig_type=std_logic lab=snk3}
C {devices/lab_pin.sym} 880 350 0 0 {name=l158 sig_type=std_logic lab=code[3]}
C {devices/lab_pin.sym} 920 380 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 350 0 1 {name=l160 sig_type=std_logic lab=vss}
T {one switch per cell} 960 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M41 W=4 L=8 nf=1 mult=48 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l161 sig_type=std_logic lab=dn_cas}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l162 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l163 sig_type=std_logic lab=snk4}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l164 sig_type=std_logic lab=vss}
T {bit 4, 48 cells} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=M42 W=0.5 L=0.15 nf=1 mult=48 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l165 sig_type=std_logic lab=snk4}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l166 sig_type=std_logic lab=code[4]}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l168 sig_type=std_logic lab=vss}
T {one switch per cell} 1260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M43 W=4 L=8 nf=1 mult=96 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l169 sig_type=std_logic lab=dn_cas}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l170 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l171 sig_type=std_logic lab=snk5}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l172 sig_type=std_logic lab=vss}
T {bit 5, 96 cells} 1560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 350 0 0 {name=M44 W=0.5 L=0.15 nf=1 mult=96 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 320 0 1 {name=l173 sig_type=std_logic lab=snk5}
C {devices/lab_pin.sym} 1480 350 0 0 {name=l174 sig_type=std_logic lab=code[5]}
C {devices/lab_pin.sym} 1520 380 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 350 0 1 {name=l176 sig_type=std_logic lab=vss}
T {one switch per cell} 1560 390 0 0 0.2 0.2 {}
T {steering} 2000 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -150 0 0 {name=M45 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=l177 sig_type=std_logic lab=up_sum}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=l178 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=l179 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {up to out, 95 ua peak} 2060 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -150 0 0 {name=M46 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -180 0 1 {name=l181 sig_type=std_logic lab=up_sum}
C {devices/lab_pin.sym} 2280 -150 0 0 {name=l182 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 2320 -120 0 1 {name=l183 sig_type=std_logic lab=up_dump}
C {devices/lab_pin.sym} 2320 -150 0 1 {name=l184 sig_type=std_logic lab=vdd}
T {matches the out switch} 2360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M47 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l185 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l186 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l187 sig_type=std_logic lab=dn_sum}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l188 sig_type=std_logic lab=vss}
T {out to down, 95 ua peak} 2060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=M48 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l189 sig_type=std_logic lab=dn_dump}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l190 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l191 sig_type=std_logic lab=dn_sum}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l192 sig_type=std_logic lab=vss}
T {matches the out switch} 2360 240 0 0 0.2 0.2 {}
T {dump loads} 2700 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -150 0 0 {name=M49 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -180 0 1 {name=l193 sig_type=std_logic lab=up_dump}
C {devices/lab_pin.sym} 2680 -150 0 0 {name=l194 sig_type=std_logic lab=up_dump}
C {devices/lab_pin.sym} 2720 -120 0 1 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 -150 0 1 {name=l196 sig_type=std_logic lab=vss}
T {sits near mid-window} 2760 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 200 0 0 {name=M50 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 170 0 1 {name=l197 sig_type=std_logic lab=dn_dump}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l198 sig_type=std_logic lab=dn_dump}
C {devices/lab_pin.sym} 2720 230 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 200 0 1 {name=l200 sig_type=std_logic lab=vdd}
T {low vt keeps it near mid-window} 2760 240 0 0 0.2 0.2 {}
T {cascodes} 3100 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -150 0 0 {name=M51 W=20 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -180 0 1 {name=l201 sig_type=std_logic lab=up_cas}
C {devices/lab_pin.sym} 3080 -150 0 0 {name=l202 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} 3120 -120 0 1 {name=l203 sig_type=std_logic lab=up_sum}
C {devices/lab_pin.sym} 3120 -150 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {hides array capacitance from the switches} 3160 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 200 0 0 {name=M52 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 170 0 1 {name=l205 sig_type=std_logic lab=dn_sum}
C {devices/lab_pin.sym} 3080 200 0 0 {name=l206 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} 3120 230 0 1 {name=l207 sig_type=std_logic lab=dn_cas}
C {devices/lab_pin.sym} 3120 200 0 1 {name=l208 sig_type=std_logic lab=vss}
T {hides array capacitance from the switches} 3160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -300 0 0 {name=M53 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -330 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3480 -300 0 0 {name=l210 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} 3520 -270 0 1 {name=l211 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} 3520 -300 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {sets the array drain voltage} 3560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -100 0 0 {name=M54 W=4 L=8 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -130 0 1 {name=l213 sig_type=std_logic lab=casc_p}
C {devices/lab_pin.sym} 3480 -100 0 0 {name=l214 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 3520 -70 0 1 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3520 -100 0 1 {name=l216 sig_type=std_logic lab=vss}
T {8 sink cells} 3560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 100 0 0 {name=M55 W=2 L=2 nf=1 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 70 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3480 100 0 0 {name=l218 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 3520 130 0 1 {name=l219 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} 3520 100 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {8 source cells} 3560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 300 0 0 {name=M56 W=0.5 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 270 0 1 {name=l221 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} 3480 300 0 0 {name=l222 sig_type=std_logic lab=casc_n}
C {devices/lab_pin.sym} 3520 330 0 1 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3520 300 0 1 {name=l224 sig_type=std_logic lab=vss}
T {sets the array drain voltage} 3560 340 0 0 0.2 0.2 {}
