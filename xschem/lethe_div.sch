v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -670 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -640 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -610 0 0 {name=p4 lab=n[4:0]}
C {devices/opin.sym} -400 -580 0 0 {name=p5 lab=fb}
T {clock buffer} 0 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l3 lab=clkb}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l4 lab=vdd}
T {light load on ph0} 60 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l5 lab=clkb}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l8 lab=vss}
T {light load on ph0} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=M3 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l10 lab=clkb}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l11 lab=ck}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l12 lab=vdd}
T {drives eight clocked gates} 260 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=M4 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l13 lab=ck}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l14 lab=clkb}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l16 lab=vss}
T {drives eight clocked gates} 260 -460 0 0 0.2 0.2 {}
T {2/3 chain, cell 0 at the full clock} 0 -320 0 0 0.3 0.3 {}
C {lethe_div_cell.sym} 100 -200 0 0 {name=x0}
C {devices/lab_pin.sym} 20 -260 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l19 lab=ck}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l20 lab=n[0]}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l21 lab=mob1}
C {devices/lab_pin.sym} 180 -220 0 1 {name=l22 lab=o0}
C {devices/lab_pin.sym} 180 -200 0 1 {name=l23 lab=mo0}
C {devices/lab_pin.sym} 180 -180 0 1 {name=l24 lab=mob0}
C {lethe_div_cell.sym} 400 -200 0 0 {name=x1}
C {devices/lab_pin.sym} 320 -260 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 320 -240 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l27 lab=o0}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l28 lab=n[1]}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l29 lab=mob2}
C {devices/lab_pin.sym} 480 -220 0 1 {name=l30 lab=o1}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l31 lab=mo1}
C {devices/lab_pin.sym} 480 -180 0 1 {name=l32 lab=mob1}
C {lethe_div_cell.sym} 700 -200 0 0 {name=x2}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 620 -240 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l35 lab=o1}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l36 lab=n[2]}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l37 lab=mb2}
C {devices/lab_pin.sym} 780 -220 0 1 {name=l38 lab=o2}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l39 lab=mo2}
C {devices/lab_pin.sym} 780 -180 0 1 {name=l40 lab=mob2}
C {lethe_div_cell.sym} 1000 -200 0 0 {name=x3}
C {devices/lab_pin.sym} 920 -260 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 920 -240 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 920 -220 0 0 {name=l43 lab=o2}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l44 lab=n[3]}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1080 -220 0 1 {name=l46 lab=o3}
C {devices/lab_pin.sym} 1080 -200 0 1 {name=l47 lab=mo3}
C {devices/lab_pin.sym} 1080 -180 0 1 {name=l48 lab=mob3}
T {last cell, modulus input held high} 920 -120 0 0 0.2 0.2 {}
T {range extension, n[4] low ends the chain at cell 2} 0 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l50 lab=n[4]}
C {devices/lab_pin.sym} 20 130 0 1 {name=l51 lab=n4b}
C {devices/lab_pin.sym} 20 100 0 1 {name=l52 lab=vdd}
T {static control, small} 60 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l53 lab=n4b}
C {devices/lab_pin.sym} -20 300 0 0 {name=l54 lab=n[4]}
C {devices/lab_pin.sym} 20 330 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l56 lab=vss}
T {static control, small} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 180 100 0 0 {name=l58 lab=mo3}
C {devices/lab_pin.sym} 220 130 0 1 {name=l59 lab=r1}
C {devices/lab_pin.sym} 220 100 0 1 {name=l60 lab=vdd}
T {two in series} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l61 lab=r1}
C {devices/lab_pin.sym} 380 100 0 0 {name=l62 lab=n4b}
C {devices/lab_pin.sym} 420 130 0 1 {name=l63 lab=mb2}
C {devices/lab_pin.sym} 420 100 0 1 {name=l64 lab=vdd}
T {two in series} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l65 lab=mb2}
C {devices/lab_pin.sym} 180 300 0 0 {name=l66 lab=mo3}
C {devices/lab_pin.sym} 220 330 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 220 300 0 1 {name=l68 lab=vss}
T {runs at an eighth of clk} 260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l69 lab=mb2}
C {devices/lab_pin.sym} 380 300 0 0 {name=l70 lab=n4b}
C {devices/lab_pin.sym} 420 330 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l72 lab=vss}
T {static control, small} 460 340 0 0 0.2 0.2 {}
T {output, retimed by the cell 0 flop} 700 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 680 100 0 0 {name=l74 lab=mo0}
C {devices/lab_pin.sym} 720 130 0 1 {name=l75 lab=fbb}
C {devices/lab_pin.sym} 720 100 0 1 {name=l76 lab=vdd}
T {keeps mo0 lightly loaded} 760 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l77 lab=fbb}
C {devices/lab_pin.sym} 680 300 0 0 {name=l78 lab=mo0}
C {devices/lab_pin.sym} 720 330 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 720 300 0 1 {name=l80 lab=vss}
T {keeps mo0 lightly loaded} 760 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=M13 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 880 100 0 0 {name=l82 lab=fbb}
C {devices/lab_pin.sym} 920 130 0 1 {name=l83 lab=fb}
C {devices/lab_pin.sym} 920 100 0 1 {name=l84 lab=vdd}
T {pfd clock pin and wire} 960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M14 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l85 lab=fb}
C {devices/lab_pin.sym} 880 300 0 0 {name=l86 lab=fbb}
C {devices/lab_pin.sym} 920 330 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 920 300 0 1 {name=l88 lab=vss}
T {pfd clock pin and wire} 960 340 0 0 0.2 0.2 {}
