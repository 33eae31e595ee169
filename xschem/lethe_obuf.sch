v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {duty sensed against vdd/2 from a resistor divider} -400 -160 0 0 0.3 0.3 {}
T {skew stage moves the falling edge only} -400 -120 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=in}
C {ipin.sym} -400 120 0 0 {name=p4 lab=en}
C {iopin.sym} -400 160 0 0 {name=p5 lab=ib_dcc}
C {opin.sym} -400 200 0 0 {name=p6 lab=clk_out}

C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Min_p
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=inb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {light load on ph0} 30 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Min_n
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=inb}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vss}
T {half the pfet width} 30 240 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mskew_p
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=inb}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=skew}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
T {weak pull-up, fixed rising-edge delay} 230 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Mskew_n
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=skew}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 220 230 0 0 {name=l15 lab=starve}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=vss}
T {switch above the starving device} 230 240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=Mstarve
L=0.3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 0 {name=l17 lab=starve}
C {lab_pin.sym} 180 400 0 0 {name=l18 lab=ctrl}
C {lab_pin.sym} 220 430 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l20 lab=vss}
T {ctrl sets the falling-edge delay} 230 440 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mfloor
L=2
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l130 lab=starve}
C {lab_pin.sym} -20 400 0 0 {name=l131 lab=nbias}
C {lab_pin.sym} 20 430 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l133 lab=vss}
T {12 ua floor bounds the fall delay} 30 440 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=Mnand_pa
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=skew}
C {lab_pin.sym} 420 30 0 0 {name=l23 lab=gatedb}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=vdd}
T {small load on the skew node} 430 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mnand_pb
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=en}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=gatedb}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=vdd}
T {holds gatedb high when off} 630 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Mnand_na
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 0 {name=l29 lab=gatedb}
C {lab_pin.sym} 380 200 0 0 {name=l30 lab=skew}
C {lab_pin.sym} 420 230 0 0 {name=l31 lab=stack}
C {lab_pin.sym} 420 200 0 0 {name=l32 lab=vss}
T {stacked pair, wider} 430 240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=Mnand_nb
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 0 {name=l33 lab=stack}
C {lab_pin.sym} 380 400 0 0 {name=l34 lab=en}
C {lab_pin.sym} 420 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l36 lab=vss}
T {stacked pair, wider} 430 440 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Mgate_p
L=0.15
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l38 lab=gatedb}
C {lab_pin.sym} 820 30 0 0 {name=l39 lab=gated}
C {lab_pin.sym} 820 0 0 0 {name=l40 lab=vdd}
T {fanout of three} 830 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=Mgate_n
L=0.15
W=1.25
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=gated}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=gatedb}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=vss}
T {fanout of three} 830 240 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Mpre_p
L=0.15
W=8
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l46 lab=gated}
C {lab_pin.sym} 1020 30 0 0 {name=l47 lab=predrive}
C {lab_pin.sym} 1020 0 0 0 {name=l48 lab=vdd}
T {fanout of three} 1030 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=Mpre_n
L=0.15
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 0 {name=l49 lab=predrive}
C {lab_pin.sym} 980 200 0 0 {name=l50 lab=gated}
C {lab_pin.sym} 1020 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l52 lab=vss}
T {fanout of three} 1030 240 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mdrive_p
L=0.15
W=48
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l54 lab=predrive}
C {lab_pin.sym} 1220 30 0 0 {name=l55 lab=clk_out}
C {lab_pin.sym} 1220 0 0 0 {name=l56 lab=vdd}
T {four times the nfet, equal edges for the integrator} 1230 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Mdrive_n
L=0.15
W=12
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 0 {name=l57 lab=clk_out}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=predrive}
C {lab_pin.sym} 1220 230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=vss}
T {0.2 pf wire plus clkbuf_16} 1230 240 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=Mbias_diode
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=ib_dcc}
C {lab_pin.sym} 20 830 0 0 {name=l63 lab=ib_dcc}
C {lab_pin.sym} 20 800 0 0 {name=l64 lab=vdd}
T {wide for headroom at ib_dcc} 30 840 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=Mbias_mirror
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 770 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 180 800 0 0 {name=l66 lab=ib_dcc}
C {lab_pin.sym} 220 830 0 0 {name=l67 lab=pmirror}
C {lab_pin.sym} 220 800 0 0 {name=l68 lab=vdd}
T {1:1 copy of ib_dcc} 230 840 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=Mbias_switch
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 970 0 0 {name=l69 lab=pmirror}
C {lab_pin.sym} 180 1000 0 0 {name=l70 lab=enb}
C {lab_pin.sym} 220 1030 0 0 {name=l71 lab=nbias}
C {lab_pin.sym} 220 1000 0 0 {name=l72 lab=vdd}
T {cuts the tail current when off} 230 1040 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=Mbias_ndiode
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 1170 0 0 {name=l73 lab=nbias}
C {lab_pin.sym} 180 1200 0 0 {name=l74 lab=nbias}
C {lab_pin.sym} 220 1230 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l76 lab=vss}
T {reference for tails and floor} 230 1240 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Mbias_off
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 0 {name=l77 lab=nbias}
C {lab_pin.sym} -20 1200 0 0 {name=l78 lab=enb}
C {lab_pin.sym} 20 1230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l80 lab=vss}
T {minimum, static switch} 30 1240 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=Mota_load
L=4
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 770 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 580 800 0 0 {name=l82 lab=load}
C {lab_pin.sym} 620 830 0 0 {name=l83 lab=load}
C {lab_pin.sym} 620 800 0 0 {name=l84 lab=vdd}
T {wide enough for the pair at ss and -40 c} 630 840 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=Mota_mirror
L=4
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 770 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l86 lab=load}
C {lab_pin.sym} 820 830 0 0 {name=l87 lab=ctrl}
C {lab_pin.sym} 820 800 0 0 {name=l88 lab=vdd}
T {wide enough for the pair at ss and -40 c} 830 840 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=Mota_sense
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 970 0 0 {name=l89 lab=load}
C {lab_pin.sym} 580 1000 0 0 {name=l90 lab=integ}
C {lab_pin.sym} 620 1030 0 0 {name=l91 lab=tail}
C {lab_pin.sym} 620 1000 0 0 {name=l92 lab=vss}
T {undegenerated, 32 um2 for matching} 630 1040 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1000 0 0 {name=Mota_ref
L=4
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 970 0 0 {name=l93 lab=ctrl}
C {lab_pin.sym} 780 1000 0 0 {name=l94 lab=half}
C {lab_pin.sym} 820 1030 0 0 {name=l95 lab=tail}
C {lab_pin.sym} 820 1000 0 0 {name=l96 lab=vss}
T {undegenerated, 32 um2 for matching} 830 1040 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=Mota_tail
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 1170 0 0 {name=l97 lab=tail}
C {lab_pin.sym} 580 1200 0 0 {name=l98 lab=nbias}
C {lab_pin.sym} 620 1230 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l100 lab=vss}
T {10 ua, same as nbias} 630 1240 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 600 1400 0 0 {name=Rzero
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1370 0 0 {name=l138 lab=ctrl}
C {lab_pin.sym} 600 1430 0 0 {name=l139 lab=czero}
C {lab_pin.sym} 580 1400 0 0 {name=l140 lab=vss}
T {about 10 k, damps the loop} 620 1440 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1000 0 0 {name=Cctrl model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l101 lab=czero}
C {lab_pin.sym} 1000 1030 0 0 {name=l102 lab=vss}
T {1.5 pf, integral gain} 1020 1040 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=Cripple model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l141 lab=ctrl}
C {lab_pin.sym} 1200 1030 0 0 {name=l142 lab=vss}
T {0.1 pf, filters clock ripple on ctrl} 1220 1040 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=Mctrl_park
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 1170 0 0 {name=l103 lab=ctrl}
C {lab_pin.sym} 980 1200 0 0 {name=l104 lab=enb}
C {lab_pin.sym} 1020 1230 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l106 lab=vss}
T {discharges ctrl while off} 1030 1240 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=Men_p
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1370 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l108 lab=en}
C {lab_pin.sym} 20 1430 0 0 {name=l109 lab=enb}
C {lab_pin.sym} 20 1400 0 0 {name=l110 lab=vdd}
T {static enable inverter} 30 1440 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=Men_n
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1570 0 0 {name=l111 lab=enb}
C {lab_pin.sym} -20 1600 0 0 {name=l112 lab=en}
C {lab_pin.sym} 20 1630 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l114 lab=vss}
T {static enable inverter} 30 1640 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=Mdivider_switch
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 1370 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 380 1400 0 0 {name=l116 lab=enb}
C {lab_pin.sym} 420 1430 0 0 {name=l117 lab=divider}
C {lab_pin.sym} 420 1400 0 0 {name=l118 lab=vdd}
T {wide, drop under 0.5 % of vdd} 430 1440 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 400 1600 0 0 {name=Rdivider_top
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1570 0 0 {name=l119 lab=divider}
C {lab_pin.sym} 400 1630 0 0 {name=l120 lab=half}
C {lab_pin.sym} 380 1600 0 0 {name=l121 lab=vss}
T {matched pair, 9 ua} 420 1640 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 400 1800 0 0 {name=Rdivider_bottom
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 1770 0 0 {name=l122 lab=half}
C {lab_pin.sym} 400 1830 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 380 1800 0 0 {name=l124 lab=vss}
T {matched pair, 9 ua} 420 1840 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 800 1600 0 0 {name=Rinteg
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1570 0 0 {name=l125 lab=clk_out}
C {lab_pin.sym} 800 1630 0 0 {name=l126 lab=integ}
C {lab_pin.sym} 780 1600 0 0 {name=l127 lab=vss}
T {about 100 k, 20 ns with cinteg} 820 1640 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1800 0 0 {name=Cinteg model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l128 lab=integ}
C {lab_pin.sym} 800 1830 0 0 {name=l129 lab=vss}
T {0.2 pf, ripple near 20 mv} 820 1840 0 0 0.2 0.2 {}
