v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -670 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -640 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -400 -610 0 0 {name=p4 lab=ib_cp}
C {devices/iopin.sym} -400 -580 0 0 {name=p5 lab=ib_ring}
C {devices/iopin.sym} -400 -550 0 0 {name=p6 lab=ib_cap}
C {devices/iopin.sym} -400 -520 0 0 {name=p7 lab=ib_dcc}
T {core} 0 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1 W=32 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {long for supply rejection} 60 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=M2 W=32 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l6 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l7 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {matched to m1} 360 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M3 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l9 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l10 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {unit, moderate inversion} 60 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=M4 W=8 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l13 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l14 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l15 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l16 sig_type=std_logic lab=vss}
T {four units, k = 4} 360 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -250 0 0 {name=R1 L=7.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -280 0 1 {name=l17 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 300 -220 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l19 sig_type=std_logic lab=vss}
T {sets 10 ua at tt} 360 -240 0 0 0.2 0.2 {}
T {enable} 700 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l21 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l22 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {minimum inverter} 760 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=M6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l24 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l25 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l27 sig_type=std_logic lab=vss}
T {minimum inverter} 760 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l28 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l29 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {holds pfets off} 1060 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l32 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l33 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l35 sig_type=std_logic lab=vss}
T {holds nfets and outputs off} 1060 -360 0 0 0.2 0.2 {}
T {start-up} 1400 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=M9 W=0.5 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l36 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l37 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {weak pull-up, about 1 ua} 1460 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=M10 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l40 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l41 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l43 sig_type=std_logic lab=vss}
T {unit copy overpowers pull-up} 1460 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -400 0 0 {name=M11 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l44 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l45 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l47 sig_type=std_logic lab=vss}
T {pulls pg low until ng turns m10 on} 1760 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -200 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l48 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l49 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l51 sig_type=std_logic lab=vss}
T {start-up off when disabled} 1760 -160 0 0 0.2 0.2 {}
T {outputs} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M13 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l52 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l53 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 20 30 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l55 sig_type=std_logic lab=vss}
T {unit copy, 10 ua} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M14 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l56 sig_type=std_logic lab=ib_ring}
C {devices/lab_pin.sym} 280 0 0 0 {name=l57 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 320 30 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l59 sig_type=std_logic lab=vss}
T {unit copy, 10 ua} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M15 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l60 sig_type=std_logic lab=ib_cap}
C {devices/lab_pin.sym} 580 0 0 0 {name=l61 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 620 30 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l63 sig_type=std_logic lab=vss}
T {unit copy, 10 ua} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M16 W=8 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l64 sig_type=std_logic lab=ib_dcc}
C {devices/lab_pin.sym} 880 0 0 0 {name=l65 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 920 30 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l67 sig_type=std_logic lab=vss}
T {unit copy, 10 ua} 960 40 0 0 0.2 0.2 {}
