v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -670 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -640 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -610 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -400 -580 0 0 {name=p5 lab=rst}
C {devices/opin.sym} -400 -550 0 0 {name=p6 lab=pstate[7:0]}
C {devices/opin.sym} -400 -520 0 0 {name=p7 lab=gray[4:0]}
T {clock gate, enable latched while clk is low} 0 -820 0 0 0.3 0.3 {}
T {rst also opens the gate, so the johnson counter clears on the next clk edge while the gray counter clears at once} 0 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l3 lab=clkb}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l4 lab=vdd}
T {latch gates only} 60 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l5 lab=clkb}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l8 lab=vss}
T {latch gates only} 60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l11 lab=e1}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l12 lab=vdd}
T {slow control, two in series} 260 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l13 lab=e1}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l14 lab=rst}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l15 lab=eb}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l16 lab=vdd}
T {slow control, two in series} 460 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=M5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l17 lab=eb}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l20 lab=vss}
T {slow control, near minimum} 260 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=M6 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l21 lab=eb}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l22 lab=rst}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l24 lab=vss}
T {slow control, near minimum} 460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l25 lab=eb}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l26 lab=clkb}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l27 lab=lat}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l28 lab=vss}
T {input pass gate, open at clk low} 660 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l29 lab=eb}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l31 lab=lat}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l32 lab=vdd}
T {input pass gate, open at clk low} 660 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l34 lab=lat}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l35 lab=enl}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l36 lab=vdd}
T {drives one nand input} 860 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -500 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l37 lab=enl}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l38 lab=lat}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l40 lab=vss}
T {drives one nand input} 860 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -700 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 980 -700 0 0 {name=l42 lab=enl}
C {devices/lab_pin.sym} 1020 -670 0 1 {name=l43 lab=fbk}
C {devices/lab_pin.sym} 1020 -700 0 1 {name=l44 lab=vdd}
T {minimum keeper} 1060 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l45 lab=fbk}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l46 lab=enl}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l48 lab=vss}
T {minimum keeper} 1060 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l49 lab=fbk}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l51 lab=lat}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l52 lab=vss}
T {feedback gate, closed at clk high} 1260 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l53 lab=fbk}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l54 lab=clkb}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l55 lab=lat}
C {devices/lab_pin.sym} 1220 -700 0 1 {name=l56 lab=vdd}
T {feedback gate, closed at clk high} 1260 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -700 0 0 {name=M15 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1380 -700 0 0 {name=l58 lab=clk}
C {devices/lab_pin.sym} 1420 -670 0 1 {name=l59 lab=gb}
C {devices/lab_pin.sym} 1420 -700 0 1 {name=l60 lab=vdd}
T {nand, drives clock driver} 1460 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 0 {name=M16 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l62 lab=enl}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l63 lab=gb}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l64 lab=vdd}
T {nand, drives clock driver} 1660 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=M17 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l65 lab=gb}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l66 lab=clk}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l67 lab=g1}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l68 lab=vss}
T {two in series} 1460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -500 0 0 {name=M18 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l69 lab=g1}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l70 lab=enl}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l72 lab=vss}
T {two in series} 1660 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -700 0 0 {name=M19 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -730 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l74 lab=gb}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l75 lab=gclk}
C {devices/lab_pin.sym} 1820 -700 0 1 {name=l76 lab=vdd}
T {32 clocked gates} 1860 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -500 0 0 {name=M20 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l77 lab=gclk}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l78 lab=gb}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=l80 lab=vss}
T {32 clocked gates} 1860 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -700 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -730 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1980 -700 0 0 {name=l82 lab=rst}
C {devices/lab_pin.sym} 2020 -670 0 1 {name=l83 lab=rstb}
C {devices/lab_pin.sym} 2020 -700 0 1 {name=l84 lab=vdd}
T {fans out to fourteen flops} 2060 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -500 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -530 0 1 {name=l85 lab=rstb}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=l86 lab=rst}
C {devices/lab_pin.sym} 2020 -470 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2020 -500 0 1 {name=l88 lab=vss}
T {fans out to fourteen flops} 2060 -460 0 0 0.2 0.2 {}
T {johnson counter, pstate from 00000000 through 11111111 and back} 0 -320 0 0 0.3 0.3 {}
C {lethe_prescaler_flop.sym} 100 -200 0 0 {name=x0}
C {devices/lab_pin.sym} 20 -260 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l91 lab=gclk}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l92 lab=qb7}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l93 lab=rstb}
C {devices/lab_pin.sym} 180 -220 0 1 {name=l94 lab=q0}
C {devices/lab_pin.sym} 180 -200 0 1 {name=l95 lab=qb0}
C {devices/lab_pin.sym} 180 -180 0 1 {name=l96 lab=pstate[0]}
C {lethe_prescaler_flop.sym} 400 -200 0 0 {name=x1}
C {devices/lab_pin.sym} 320 -260 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 320 -240 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l99 lab=gclk}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l100 lab=q0}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l101 lab=rstb}
C {devices/lab_pin.sym} 480 -220 0 1 {name=l102 lab=q1}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l103 lab=qb1}
C {devices/lab_pin.sym} 480 -180 0 1 {name=l104 lab=pstate[1]}
C {lethe_prescaler_flop.sym} 700 -200 0 0 {name=x2}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 620 -240 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l107 lab=gclk}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l108 lab=q1}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l109 lab=rstb}
C {devices/lab_pin.sym} 780 -220 0 1 {name=l110 lab=q2}
C {devices/lab_pin.sym} 780 -200 0 1 {name=l111 lab=qb2}
C {devices/lab_pin.sym} 780 -180 0 1 {name=l112 lab=pstate[2]}
C {lethe_prescaler_flop.sym} 1000 -200 0 0 {name=x3}
C {devices/lab_pin.sym} 920 -260 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 920 -240 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 920 -220 0 0 {name=l115 lab=gclk}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l116 lab=q2}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l117 lab=rstb}
C {devices/lab_pin.sym} 1080 -220 0 1 {name=l118 lab=q3}
C {devices/lab_pin.sym} 1080 -200 0 1 {name=l119 lab=qb3}
C {devices/lab_pin.sym} 1080 -180 0 1 {name=l120 lab=pstate[3]}
C {lethe_prescaler_flop.sym} 1300 -200 0 0 {name=x4}
C {devices/lab_pin.sym} 1220 -260 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1220 -240 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 1220 -220 0 0 {name=l123 lab=gclk}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l124 lab=q3}
C {devices/lab_pin.sym} 1220 -180 0 0 {name=l125 lab=rstb}
C {devices/lab_pin.sym} 1380 -220 0 1 {name=l126 lab=q4}
C {devices/lab_pin.sym} 1380 -200 0 1 {name=l127 lab=qb4}
C {devices/lab_pin.sym} 1380 -180 0 1 {name=l128 lab=pstate[4]}
C {lethe_prescaler_flop.sym} 1600 -200 0 0 {name=x5}
C {devices/lab_pin.sym} 1520 -260 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1520 -240 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 1520 -220 0 0 {name=l131 lab=gclk}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l132 lab=q4}
C {devices/lab_pin.sym} 1520 -180 0 0 {name=l133 lab=rstb}
C {devices/lab_pin.sym} 1680 -220 0 1 {name=l134 lab=q5}
C {devices/lab_pin.sym} 1680 -200 0 1 {name=l135 lab=qb5}
C {devices/lab_pin.sym} 1680 -180 0 1 {name=l136 lab=pstate[5]}
C {lethe_prescaler_flop.sym} 1900 -200 0 0 {name=x6}
C {devices/lab_pin.sym} 1820 -260 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1820 -240 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 1820 -220 0 0 {name=l139 lab=gclk}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l140 lab=q5}
C {devices/lab_pin.sym} 1820 -180 0 0 {name=l141 lab=rstb}
C {devices/lab_pin.sym} 1980 -220 0 1 {name=l142 lab=q6}
C {devices/lab_pin.sym} 1980 -200 0 1 {name=l143 lab=qb6}
C {devices/lab_pin.sym} 1980 -180 0 1 {name=l144 lab=pstate[6]}
C {lethe_prescaler_flop.sym} 2200 -200 0 0 {name=x7}
C {devices/lab_pin.sym} 2120 -260 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 2120 -240 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 2120 -220 0 0 {name=l147 lab=gclk}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l148 lab=q6}
C {devices/lab_pin.sym} 2120 -180 0 0 {name=l149 lab=rstb}
C {devices/lab_pin.sym} 2280 -220 0 1 {name=l150 lab=q7}
C {devices/lab_pin.sym} 2280 -200 0 1 {name=l151 lab=qb7}
C {devices/lab_pin.sym} 2280 -180 0 1 {name=l152 lab=pstate[7]}
T {gray counter, advances when q7 falls and pstate wraps to zero} 0 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M23 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l154 lab=q7}
C {devices/lab_pin.sym} 20 230 0 1 {name=l155 lab=wrap}
C {devices/lab_pin.sym} 20 200 0 1 {name=l156 lab=vdd}
T {six flop clock pins} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l157 lab=wrap}
C {devices/lab_pin.sym} -20 400 0 0 {name=l158 lab=q7}
C {devices/lab_pin.sym} 20 430 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l160 lab=vss}
T {six flop clock pins} 60 440 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 400 300 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 310 280 0 0 {name=l161 lab=wrap}
C {devices/lab_pin.sym} 310 300 0 0 {name=l162 lab=parn}
C {devices/lab_pin.sym} 310 320 0 0 {name=l163 lab=rstb}
C {devices/lab_pin.sym} 490 280 0 1 {name=l164 lab=par}
T {parity, toggles every step} 310 350 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 450 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 450 0 0 {name=l165 lab=par}
C {devices/lab_pin.sym} 440 450 0 1 {name=l166 lab=parn}
T {one load, smallest cell} 310 480 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 800 300 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 710 280 0 0 {name=l167 lab=wrap}
C {devices/lab_pin.sym} 710 300 0 0 {name=l168 lab=next0}
C {devices/lab_pin.sym} 710 320 0 0 {name=l169 lab=rstb}
C {devices/lab_pin.sym} 890 280 0 1 {name=l170 lab=gray[0]}
T {bit 0, smallest flop} 710 350 0 0 0.2 0.2 {}
C {sky130_stdcells/xnor2_1.sym} 800 450 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 740 430 0 0 {name=l171 lab=gray[0]}
C {devices/lab_pin.sym} 740 470 0 0 {name=l172 lab=par}
C {devices/lab_pin.sym} 860 450 0 1 {name=l173 lab=next0}
T {flips on even parity} 710 500 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1200 300 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1110 280 0 0 {name=l174 lab=wrap}
C {devices/lab_pin.sym} 1110 300 0 0 {name=l175 lab=next1}
C {devices/lab_pin.sym} 1110 320 0 0 {name=l176 lab=rstb}
C {devices/lab_pin.sym} 1290 280 0 1 {name=l177 lab=gray[1]}
T {bit 1, smallest flop} 1110 350 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 1200 450 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 430 0 0 {name=l178 lab=par}
C {devices/lab_pin.sym} 1140 470 0 0 {name=l179 lab=gray[0]}
C {devices/lab_pin.sym} 1260 450 0 1 {name=l180 lab=flip1}
T {odd parity, lowest set bit 0} 1110 500 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 1200 600 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 580 0 0 {name=l181 lab=gray[1]}
C {devices/lab_pin.sym} 1140 620 0 0 {name=l182 lab=flip1}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l183 lab=next1}
T {toggle, 62.5 mhz at most} 1110 650 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1600 300 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1510 280 0 0 {name=l184 lab=wrap}
C {devices/lab_pin.sym} 1510 300 0 0 {name=l185 lab=next2}
C {devices/lab_pin.sym} 1510 320 0 0 {name=l186 lab=rstb}
C {devices/lab_pin.sym} 1690 280 0 1 {name=l187 lab=gray[2]}
T {bit 2, smallest flop} 1510 350 0 0 0.2 0.2 {}
C {sky130_stdcells/and3b_1.sym} 1600 450 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1540 410 0 0 {name=l188 lab=gray[0]}
C {devices/lab_pin.sym} 1540 450 0 0 {name=l189 lab=par}
C {devices/lab_pin.sym} 1540 490 0 0 {name=l190 lab=gray[1]}
C {devices/lab_pin.sym} 1660 450 0 1 {name=l191 lab=flip2}
T {odd parity, lowest set bit 1} 1510 520 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 1600 600 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1540 580 0 0 {name=l192 lab=gray[2]}
C {devices/lab_pin.sym} 1540 620 0 0 {name=l193 lab=flip2}
C {devices/lab_pin.sym} 1660 600 0 1 {name=l194 lab=next2}
T {toggle, 62.5 mhz at most} 1510 650 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1600 750 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1540 730 0 0 {name=l195 lab=gray[0]}
C {devices/lab_pin.sym} 1540 770 0 0 {name=l196 lab=gray[1]}
C {devices/lab_pin.sym} 1660 750 0 1 {name=l197 lab=low0}
T {bits 0 and 1 clear} 1510 800 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 2000 300 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1910 280 0 0 {name=l198 lab=wrap}
C {devices/lab_pin.sym} 1910 300 0 0 {name=l199 lab=next3}
C {devices/lab_pin.sym} 1910 320 0 0 {name=l200 lab=rstb}
C {devices/lab_pin.sym} 2090 280 0 1 {name=l201 lab=gray[3]}
T {bit 3, smallest flop} 1910 350 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_1.sym} 2000 450 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1940 410 0 0 {name=l202 lab=par}
C {devices/lab_pin.sym} 1940 450 0 0 {name=l203 lab=low0}
C {devices/lab_pin.sym} 1940 490 0 0 {name=l204 lab=gray[2]}
C {devices/lab_pin.sym} 2060 450 0 1 {name=l205 lab=flip3}
T {odd parity, lowest set bit 2} 1910 520 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 2000 600 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1940 580 0 0 {name=l206 lab=gray[3]}
C {devices/lab_pin.sym} 1940 620 0 0 {name=l207 lab=flip3}
C {devices/lab_pin.sym} 2060 600 0 1 {name=l208 lab=next3}
T {toggle, 62.5 mhz at most} 1910 650 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 2400 300 0 0 {name=x24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2310 280 0 0 {name=l209 lab=wrap}
C {devices/lab_pin.sym} 2310 300 0 0 {name=l210 lab=next4}
C {devices/lab_pin.sym} 2310 320 0 0 {name=l211 lab=rstb}
C {devices/lab_pin.sym} 2490 280 0 1 {name=l212 lab=gray[4]}
T {bit 4, smallest flop} 2310 350 0 0 0.2 0.2 {}
C {sky130_stdcells/and3b_1.sym} 2400 450 0 0 {name=x25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2340 410 0 0 {name=l213 lab=gray[2]}
C {devices/lab_pin.sym} 2340 450 0 0 {name=l214 lab=par}
C {devices/lab_pin.sym} 2340 490 0 0 {name=l215 lab=low0}
C {devices/lab_pin.sym} 2460 450 0 1 {name=l216 lab=flip4}
T {odd parity, lowest set bit 3 or 4} 2310 520 0 0 0.2 0.2 {}
C {sky130_stdcells/xor2_1.sym} 2400 600 0 0 {name=x26 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2340 580 0 0 {name=l217 lab=gray[4]}
C {devices/lab_pin.sym} 2340 620 0 0 {name=l218 lab=flip4}
C {devices/lab_pin.sym} 2460 600 0 1 {name=l219 lab=next4}
T {toggle, 62.5 mhz at most} 2310 650 0 0 0.2 0.2 {}
