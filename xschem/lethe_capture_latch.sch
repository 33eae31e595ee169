v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -670 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -640 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -610 0 0 {name=p4 lab=clkb}
C {devices/ipin.sym} -400 -580 0 0 {name=p5 lab=d}
C {devices/opin.sym} -400 -550 0 0 {name=p6 lab=q}
T {clocked inverter, transparent while clk is high} 0 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l3 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {two in series} 40 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l6 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l7 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {two in series} 240 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l9 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l11 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l12 sig_type=std_logic lab=vss}
T {clock next to s} 440 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -700 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l13 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l14 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l16 sig_type=std_logic lab=vss}
T {minimum} 640 -660 0 0 0.2 0.2 {}
T {output and clocked feedback} 0 -520 0 0 0.3 0.3 {}
T {the feedback holds s while the latch is closed and resolves a gray bit caught mid-edge, and is off while it writes} 0 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l18 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l19 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {sample wire and one gate} 40 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l21 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l22 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l24 sig_type=std_logic lab=vss}
T {sample wire and one gate} 240 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l26 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l27 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {minimum, light load on s} 440 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l29 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l31 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {minimum, light load on s} 640 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l33 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l34 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l35 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {minimum, light load on s} 840 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l37 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l38 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l40 sig_type=std_logic lab=vss}
T {minimum, light load on s} 1040 -360 0 0 0.2 0.2 {}
