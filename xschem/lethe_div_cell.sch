v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -670 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -640 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -610 0 0 {name=p4 lab=p}
C {devices/ipin.sym} -400 -580 0 0 {name=p5 lab=mb}
C {devices/opin.sym} -400 -550 0 0 {name=p6 lab=o}
C {devices/opin.sym} -400 -520 0 0 {name=p7 lab=mo}
C {devices/opin.sym} -400 -490 0 0 {name=p8 lab=mob}
T {o flop, o+ = not (o or mo and p)} 0 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l1 lab=a1}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l2 lab=o}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l4 lab=vdd}
T {wide, three in series} 60 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l5 lab=a2}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l6 lab=mo}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l7 lab=a1}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l8 lab=vdd}
T {matches stack top} 260 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l9 lab=a2}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l10 lab=p}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l11 lab=a1}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l12 lab=vdd}
T {matches stack top} 460 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l13 lab=xa}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l15 lab=a2}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l16 lab=vdd}
T {clock next to output} 660 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l17 lab=xa}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l18 lab=o}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l20 lab=vss}
T {pull-down only, twice minimum} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l21 lab=xa}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l22 lab=mo}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l23 lab=a3}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l24 lab=vss}
T {two in series} 260 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l25 lab=a3}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l26 lab=p}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l28 lab=vss}
T {two in series} 460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l29 lab=ya}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l32 lab=vdd}
T {precharge, half a cycle} 860 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -500 0 0 {name=M9 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l33 lab=ya}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l34 lab=xa}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l35 lab=a4}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l36 lab=vss}
T {fast evaluate limits glitch} 860 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=M10 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l37 lab=a4}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l38 lab=clk}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l40 lab=vss}
T {fast evaluate limits glitch} 860 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=M11 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l41 lab=o}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l42 lab=ya}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l44 lab=vdd}
T {drives next cell clock} 1060 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l45 lab=o}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l46 lab=ya}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l47 lab=a5}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l48 lab=vss}
T {drives next cell clock} 1060 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l49 lab=a5}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l52 lab=vss}
T {matches series partner} 1060 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l53 lab=ob}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l54 lab=o}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1220 -700 0 1 {name=l56 lab=vdd}
T {small inverter, one load} 1260 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 0 {name=M15 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l57 lab=ob}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l58 lab=o}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l60 lab=vss}
T {small inverter, one load} 1260 -460 0 0 0.2 0.2 {}
T {mo flop, mo+ = o and not mb} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l61 lab=b1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l62 lab=ob}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l64 lab=vdd}
T {wide, three in series} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M17 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l65 lab=b2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l66 lab=mb}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l67 lab=b1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l68 lab=vdd}
T {matches stack top} 260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M18 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l69 lab=xb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l70 lab=clk}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l71 lab=b2}
C {devices/lab_pin.sym} 420 0 0 1 {name=l72 lab=vdd}
T {clock next to output} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M19 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l73 lab=xb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l74 lab=ob}
C {devices/lab_pin.sym} 20 230 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l76 lab=vss}
T {parallel pull-down, near minimum} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M20 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l77 lab=xb}
C {devices/lab_pin.sym} 180 200 0 0 {name=l78 lab=mb}
C {devices/lab_pin.sym} 220 230 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l80 lab=vss}
T {parallel pull-down, near minimum} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l81 lab=yb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l82 lab=clk}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l84 lab=vdd}
T {precharge, half a cycle} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M22 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l85 lab=yb}
C {devices/lab_pin.sym} 780 200 0 0 {name=l86 lab=xb}
C {devices/lab_pin.sym} 820 230 0 1 {name=l87 lab=b4}
C {devices/lab_pin.sym} 820 200 0 1 {name=l88 lab=vss}
T {fast evaluate limits glitch} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M23 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l89 lab=b4}
C {devices/lab_pin.sym} 780 400 0 0 {name=l90 lab=clk}
C {devices/lab_pin.sym} 820 430 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 820 400 0 1 {name=l92 lab=vss}
T {fast evaluate limits glitch} 860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M24 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l93 lab=mo}
C {devices/lab_pin.sym} 980 0 0 0 {name=l94 lab=yb}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l96 lab=vdd}
T {same drive as o} 1060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l97 lab=mo}
C {devices/lab_pin.sym} 980 200 0 0 {name=l98 lab=yb}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l99 lab=b5}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l100 lab=vss}
T {same drive as o} 1060 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l101 lab=b5}
C {devices/lab_pin.sym} 980 400 0 0 {name=l102 lab=clk}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l104 lab=vss}
T {matches series partner} 1060 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l105 lab=mob}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l106 lab=mo}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l108 lab=vdd}
T {small inverter, one load} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M28 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l109 lab=mob}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l110 lab=mo}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l112 lab=vss}
T {small inverter, one load} 1260 240 0 0 0.2 0.2 {}
