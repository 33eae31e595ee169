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
C {devices/opin.sym} -400 -580 0 0 {name=p5 lab=q}
C {devices/opin.sym} -400 -550 0 0 {name=p6 lab=qb}
T {local clock} 0 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l3 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {eight clocked gates} 40 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -700 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l5 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l8 sig_type=std_logic lab=vss}
T {eight clocked gates} 240 -660 0 0 0.2 0.2 {}
T {master, transparent while clk is low} 0 -560 0 0 0.3 0.3 {}
T {static, so it holds for a whole reference cycle, and the feedback resolves a strobe caught on an edge} 0 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l9 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l10 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l11 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l12 sig_type=std_logic lab=vss}
T {pass gate} 40 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -450 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -480 0 1 {name=l13 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l14 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l15 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {pass gate, twice the nfet} 240 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -450 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -480 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l18 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l19 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 420 -450 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {drives the slave} 440 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -450 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l21 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l22 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l24 sig_type=std_logic lab=vss}
T {drives the slave} 640 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -450 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -480 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -450 0 0 {name=l26 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l27 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {feedback, minimum} 840 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -450 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l29 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l30 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l31 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {feedback, minimum} 1040 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -450 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -480 0 1 {name=l33 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1180 -450 0 0 {name=l34 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l35 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l36 sig_type=std_logic lab=vss}
T {feedback, minimum} 1240 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -450 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -480 0 1 {name=l37 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1380 -450 0 0 {name=l38 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l40 sig_type=std_logic lab=vss}
T {feedback, minimum} 1440 -410 0 0 0.2 0.2 {}
T {slave, transparent while clk is high} 0 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l41 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l43 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l44 sig_type=std_logic lab=vss}
T {pass gate} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -180 0 1 {name=l45 sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l46 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l47 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {pass gate, twice the nfet} 240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l50 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l51 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {output wire and one gate} 440 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 1 {name=l53 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l54 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 620 -120 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l56 sig_type=std_logic lab=vss}
T {output wire and one gate} 640 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l58 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 820 -120 0 1 {name=l59 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 820 -150 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {feedback, minimum} 840 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l61 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l62 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l63 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {feedback, minimum} 1040 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l65 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l66 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l67 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l68 sig_type=std_logic lab=vss}
T {feedback, minimum} 1240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l69 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l70 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l72 sig_type=std_logic lab=vss}
T {feedback, minimum} 1440 -110 0 0 0.2 0.2 {}
