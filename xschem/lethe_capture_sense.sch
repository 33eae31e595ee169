v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -670 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -640 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -610 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -400 -580 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -400 -550 0 0 {name=p6 lab=q}
T {clocked comparator, q high when inp is above inn at the rising clk edge} 0 -820 0 0 0.3 0.3 {}
T {a phase and its inverse decide alike on both edges, and the cross-coupled pair resolves a sample taken on an edge} 0 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=M1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l1 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=vss}
T {tail, fast decision} 40 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -700 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l5 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l8 sig_type=std_logic lab=vss}
T {input pair} 240 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l9 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l12 sig_type=std_logic lab=vss}
T {input pair} 440 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -700 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l13 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l14 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l15 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l16 sig_type=std_logic lab=vss}
T {cross-coupled} 640 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -700 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l18 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l19 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l20 sig_type=std_logic lab=vss}
T {cross-coupled} 840 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l22 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l23 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {cross-coupled} 1040 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l26 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l27 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1220 -700 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {cross-coupled} 1240 -660 0 0 0.2 0.2 {}
T {precharge while clk is low} 0 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l31 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {minimum} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l34 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l35 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {minimum} 240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l39 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {minimum} 440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l43 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {minimum} 640 -360 0 0 0.2 0.2 {}
T {nand latch, holds the decision through the precharge} 0 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l46 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l47 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {output wire and one gate} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l50 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l51 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {output wire and one gate} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l53 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l54 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l55 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l56 sig_type=std_logic lab=vss}
T {two in series} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l57 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l58 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l60 sig_type=std_logic lab=vss}
T {two in series} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l62 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l63 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {one gate} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l66 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l67 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {one gate} 1040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l69 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l70 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l71 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l72 sig_type=std_logic lab=vss}
T {two in series} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l73 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l74 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l76 sig_type=std_logic lab=vss}
T {two in series} 1440 -60 0 0 0.2 0.2 {}
