v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -670 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -640 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -610 0 0 {name=p4 lab=d}
C {devices/opin.sym} -400 -580 0 0 {name=p5 lab=qb}
T {input stage, x follows not d while clk is low} 0 -820 0 0 0.3 0.3 {}
T {dynamic, for clocks that run every vco period; the pfets that face a held node are hvt against leakage} 0 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l3 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {data pull-up} 40 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -700 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l7 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {clock next to x} 240 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l9 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l10 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l12 sig_type=std_logic lab=vss}
T {minimum} 440 -660 0 0 0.2 0.2 {}
T {evaluate stage} 0 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -400 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l14 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l15 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {slow precharge} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=M5 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l17 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l18 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l19 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l20 sig_type=std_logic lab=vss}
T {two in series} 240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=M6 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l21 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l22 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l24 sig_type=std_logic lab=vss}
T {two in series} 440 -360 0 0 0.2 0.2 {}
T {output stage} 0 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l26 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l27 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {next flop and a nand input} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M8 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l29 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l30 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l31 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l32 sig_type=std_logic lab=vss}
T {two in series} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M9 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l33 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l34 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l36 sig_type=std_logic lab=vss}
T {two in series} 440 -60 0 0 0.2 0.2 {}
