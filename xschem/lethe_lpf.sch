v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=preset}
T {filter} 0 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=R1 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -530 0 1 {name=l1 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 0 -470 0 1 {name=l2 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l3 sig_type=std_logic lab=vss}
T {10 kohm zero resistor} 40 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=39 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l4 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l5 sig_type=std_logic lab=vss}
T {39 units of 0.8 pf, 32 pf} 40 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -300 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l6 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l7 sig_type=std_logic lab=vss}
T {c1 over 10} 340 -290 0 0 0.2 0.2 {}
T {preset divider} 700 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l8 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l9 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {minimum inverter} 760 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l12 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l13 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l15 sig_type=std_logic lab=vss}
T {minimum inverter} 760 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=M3 W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l17 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=l18 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {same drop as the nfet switch} 1060 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -500 0 0 {name=R2 W=1 L=35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -530 0 1 {name=l20 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1300 -470 0 1 {name=l21 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l22 sig_type=std_logic lab=vss}
T {35:30 puts the preset at 0.83 v} 1340 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -300 0 0 {name=R3 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=l23 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1300 -270 0 1 {name=l24 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l25 sig_type=std_logic lab=vss}
T {r1 segment, tracks it} 1340 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l26 sig_type=std_logic lab=bottom}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l27 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l29 sig_type=std_logic lab=vss}
T {no divider current without preset} 1060 -260 0 0 0.2 0.2 {}
T {preset switches} 1700 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -500 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l30 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l31 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l32 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l33 sig_type=std_logic lab=vss}
T {wide, passes the preset} 1760 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=M6 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l34 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l35 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l36 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {wide, passes the preset} 1760 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -500 0 0 {name=M7 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -530 0 1 {name=l38 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=l39 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 2020 -470 0 1 {name=l40 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 2020 -500 0 1 {name=l41 sig_type=std_logic lab=vss}
T {charges c1 around r1} 2060 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=M8 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l42 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l43 sig_type=std_logic lab=preset_b}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l44 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {charges c1 around r1} 2060 -260 0 0 0.2 0.2 {}
