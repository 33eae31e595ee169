v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=node}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=band[2:0]}
T {band 0 is the fastest, band 7 the slowest} -400 -460 0 0 0.3 0.3 {}
T {vdd unused, kept for the common port order} -400 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -500 0 0 {name=C1 model=cap_mim_m3_1 W=3.9 L=3.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -530 0 1 {name=l1 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 0 -470 0 1 {name=l2 sig_type=std_logic lab=plate0}
T {unit, about 33 ff, sets the band step} 40 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l3 sig_type=std_logic lab=plate0}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l4 sig_type=std_logic lab=band[0]}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l6 sig_type=std_logic lab=vss}
T {on resistance times the unit well below an edge} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -500 0 0 {name=C2 model=cap_mim_m3_1 W=3.9 L=3.9 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 300 -530 0 1 {name=l7 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 300 -470 0 1 {name=l8 sig_type=std_logic lab=plate1}
T {two units} 340 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M2 W=2 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l9 sig_type=std_logic lab=plate1}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l10 sig_type=std_logic lab=band[1]}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {scaled with its capacitor} 340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -500 0 0 {name=C3 model=cap_mim_m3_1 W=3.9 L=3.9 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 600 -530 0 1 {name=l13 sig_type=std_logic lab=node}
C {devices/lab_pin.sym} 600 -470 0 1 {name=l14 sig_type=std_logic lab=plate2}
T {four units} 640 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M3 W=2 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 1 {name=l15 sig_type=std_logic lab=plate2}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l16 sig_type=std_logic lab=band[2]}
C {devices/lab_pin.sym} 620 -270 0 1 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l18 sig_type=std_logic lab=vss}
T {scaled with its capacitor} 640 -260 0 0 0.2 0.2 {}
