v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=fb}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=up}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=upb}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=dn}
C {devices/opin.sym} -400 -190 0 0 {name=p8 lab=dnb}
T {phase flops} 0 -420 0 0 0.3 0.3 {}
C {sky130_stdcells/dfrtp_1.sym} 0 -300 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 -320 0 0 {name=l1 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -90 -300 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -90 -280 0 0 {name=l3 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 90 -320 0 1 {name=l4 sig_type=std_logic lab=q_up}
T {d tied high} 20 -260 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 0 -100 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 -120 0 0 {name=l5 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -90 -100 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -90 -80 0 0 {name=l7 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 90 -120 0 1 {name=l8 sig_type=std_logic lab=q_dn}
T {d tied high} 20 -60 0 0 0.2 0.2 {}
T {reset with delay} 0 40 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_1.sym} 0 120 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 100 0 0 {name=l9 sig_type=std_logic lab=q_up}
C {devices/lab_pin.sym} -60 140 0 0 {name=l10 sig_type=std_logic lab=q_dn}
C {devices/lab_pin.sym} 60 120 0 1 {name=l11 sig_type=std_logic lab=both_b}
T {both high clears both} 20 160 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 300 120 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 120 0 0 {name=l12 sig_type=std_logic lab=both_b}
C {devices/lab_pin.sym} 340 120 0 1 {name=l13 sig_type=std_logic lab=both_late}
T {first half of reset delay} 320 160 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 600 120 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 120 0 0 {name=l14 sig_type=std_logic lab=both_late}
C {devices/lab_pin.sym} 640 120 0 1 {name=l15 sig_type=std_logic lab=reset_b}
T {two stages keep 150 ps at ff_cold} 620 160 0 0 0.2 0.2 {}
T {up drivers, both pfet switches on in a handover} 700 -420 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 700 -320 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 660 -320 0 0 {name=l16 sig_type=std_logic lab=q_up}
C {devices/lab_pin.sym} 740 -320 0 1 {name=l17 sig_type=std_logic lab=q_upn}
T {inverted flop output} 720 -280 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_4.sym} 1000 -320 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 940 -340 0 0 {name=l18 sig_type=std_logic lab=q_up}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l19 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1060 -320 0 1 {name=l20 sig_type=std_logic lab=upb}
T {falls first, rises after up} 1020 -280 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_4.sym} 1000 -200 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 940 -220 0 0 {name=l21 sig_type=std_logic lab=q_upn}
C {devices/lab_pin.sym} 940 -180 0 0 {name=l22 sig_type=std_logic lab=upb}
C {devices/lab_pin.sym} 1060 -200 0 1 {name=l23 sig_type=std_logic lab=up}
T {both low in each handover} 1020 -160 0 0 0.2 0.2 {}
T {down drivers, both nfet switches on in a handover} 700 -80 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 700 20 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 660 20 0 0 {name=l24 sig_type=std_logic lab=q_dn}
C {devices/lab_pin.sym} 740 20 0 1 {name=l25 sig_type=std_logic lab=q_dnn}
T {inverted flop output} 720 60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 700 120 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 660 120 0 0 {name=l26 sig_type=std_logic lab=q_dnn}
C {devices/lab_pin.sym} 740 120 0 1 {name=l27 sig_type=std_logic lab=q_dnd}
T {one gate later than q_dnn} 720 160 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 1000 20 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 940 0 0 0 {name=l28 sig_type=std_logic lab=q_dnn}
C {devices/lab_pin.sym} 940 40 0 0 {name=l29 sig_type=std_logic lab=dnb}
C {devices/lab_pin.sym} 1060 20 0 1 {name=l30 sig_type=std_logic lab=dn}
T {rises first, falls after dnb} 1020 60 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_2.sym} 1000 140 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 940 120 0 0 {name=l31 sig_type=std_logic lab=q_dnd}
C {devices/lab_pin.sym} 940 160 0 0 {name=l32 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1060 140 0 1 {name=l33 sig_type=std_logic lab=dnb}
T {both high in each handover} 1020 180 0 0 0.2 0.2 {}
