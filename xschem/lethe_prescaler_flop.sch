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
C {devices/ipin.sym} -400 -580 0 0 {name=p5 lab=rstb}
C {devices/opin.sym} -400 -550 0 0 {name=p6 lab=q}
C {devices/opin.sym} -400 -520 0 0 {name=p7 lab=qb}
C {devices/opin.sym} -400 -490 0 0 {name=p8 lab=out}
T {p latch, q+ = d and rstb} 0 -820 0 0 0.3 0.3 {}
T {the n latch is not precharged, so q holds high across cycles without a glitch} 0 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l3 lab=n1}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l4 lab=vdd}
T {parallel nand pull-up} 60 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l6 lab=rstb}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l7 lab=n1}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l8 lab=vdd}
T {parallel nand pull-up} 260 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l9 lab=n1}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l11 lab=a}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l12 lab=vdd}
T {clock next to output} 460 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l13 lab=a}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l14 lab=d}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l15 lab=n2}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l16 lab=vss}
T {two in series} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l17 lab=n2}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l18 lab=rstb}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l20 lab=vss}
T {two in series} 260 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l22 lab=a}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l23 lab=n3}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l24 lab=vdd}
T {two in series} 660 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l25 lab=n3}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l26 lab=clk}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l27 lab=b}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l28 lab=vdd}
T {clock next to output} 860 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l29 lab=b}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l30 lab=a}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l32 lab=vss}
T {single device, near minimum} 660 -460 0 0 0.2 0.2 {}
T {n latch} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l34 lab=b}
C {devices/lab_pin.sym} 20 30 0 1 {name=l35 lab=c}
C {devices/lab_pin.sym} 20 0 0 1 {name=l36 lab=vdd}
T {single device, rises off clock} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l37 lab=c}
C {devices/lab_pin.sym} -20 200 0 0 {name=l38 lab=b}
C {devices/lab_pin.sym} 20 230 0 1 {name=l39 lab=n4}
C {devices/lab_pin.sym} 20 200 0 1 {name=l40 lab=vss}
T {two in series} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l41 lab=n4}
C {devices/lab_pin.sym} -20 400 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 20 430 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l44 lab=vss}
T {two in series} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M12 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l46 lab=c}
C {devices/lab_pin.sym} 220 30 0 1 {name=l47 lab=q}
C {devices/lab_pin.sym} 220 0 0 1 {name=l48 lab=vdd}
T {next flop and inverter} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l49 lab=q}
C {devices/lab_pin.sym} 180 200 0 0 {name=l50 lab=c}
C {devices/lab_pin.sym} 220 230 0 1 {name=l51 lab=n5}
C {devices/lab_pin.sym} 220 200 0 1 {name=l52 lab=vss}
T {two in series} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l53 lab=n5}
C {devices/lab_pin.sym} 180 400 0 0 {name=l54 lab=clk}
C {devices/lab_pin.sym} 220 430 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 220 400 0 1 {name=l56 lab=vss}
T {two in series} 260 440 0 0 0.2 0.2 {}
T {output buffer} 600 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l58 lab=q}
C {devices/lab_pin.sym} 620 30 0 1 {name=l59 lab=qb}
C {devices/lab_pin.sym} 620 0 0 1 {name=l60 lab=vdd}
T {light load on q} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M16 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 1 {name=l61 lab=qb}
C {devices/lab_pin.sym} 580 200 0 0 {name=l62 lab=q}
C {devices/lab_pin.sym} 620 230 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l64 lab=vss}
T {light load on q} 660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M17 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l66 lab=qb}
C {devices/lab_pin.sym} 820 30 0 1 {name=l67 lab=out}
C {devices/lab_pin.sym} 820 0 0 1 {name=l68 lab=vdd}
T {two capture flops and wire} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l69 lab=out}
C {devices/lab_pin.sym} 780 200 0 0 {name=l70 lab=qb}
C {devices/lab_pin.sym} 820 230 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l72 lab=vss}
T {two capture flops and wire} 860 240 0 0 0.2 0.2 {}
