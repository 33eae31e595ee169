# lethe_ring and lethe_bank, drawn device for device after their schematics in xschem/.
#
# Run by the Makefile: magic -dnull -noconsole -rcfile <kit magicrc> layout/lethe_ring.tcl
# in LAYOUT_DIR, with LAYOUT_DIR set; it writes LAYOUT_DIR/lethe_ring.gds and LAYOUT_DIR/lethe_bank.gds.
#
# Units are um. Transistors lie with their gate fingers vertical and their sources and drains
# gathered on metal 1 bars: a device's source bar below its diffusion and its drain bar above,
# or the other way round when it is flipped, so that the devices of a stack meet bar on bar.
# Metal 2 runs vertically, metal 3 horizontally, and metal 4 only joins the MIM top plates.
# pfets sit in one nwell band below the nfets; vdd runs along the bottom and vss along the top.

set out $::env(LAYOUT_DIR)
# cells are made afresh: a .mag left in the search path would be loaded and drawn over
foreach name {lethe_ring lethe_ring_r1 lethe_bank} { file delete $out/$name.mag }
drc off
snap internal

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# metal 1 to metal 2, and on to metal 3, with square pads, centred at (x, y)
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# a vertical metal 2 line from (x, y0) to (x, y1) with a via to metal 1 at y0 and one to metal 3 at y1
proc drop {x y0 y1} {
    via1 $x $y0
    rect m2 [expr {$x - 0.16}] [expr {min($y0, $y1) - 0.16}] [expr {$x + 0.16}] [expr {max($y0, $y1) + 0.16}]
    via2 $x $y1
}
# a vertical metal 2 line between two metal 1 points
proc jump {x y0 y1} {
    via1 $x $y0
    rect m2 [expr {$x - 0.16}] [expr {min($y0, $y1) - 0.16}] [expr {$x + 0.16}] [expr {max($y0, $y1) + 0.16}]
    via1 $x $y1
}
# a horizontal metal 3 track
proc track {y x0 x1} {
    rect m3 $x0 [expr {$y - 0.21}] $x1 [expr {$y + 0.21}]
}

# One transistor of nf fingers, w and l each, diffusion from (x, y) to (x + len, y + w).
# Sources are the even contact columns, drains the odd ones. Its terminals are left in the array
# T as boxes: T(name,s) and T(name,d) the metal 1 bars, T(name,g) the metal 1 gate pad at the
# side gside (l or r) beyond the diffusion.
set SD 0.29
proc fet {name type x y w l nf {flip 0} {gside r}} {
    global T SD
    switch $type {
        nfet - nfetlvt { set diff ndiff; set cont ndiffc }
        pfet - pfetlvt { set diff pdiff; set cont pdiffc }
    }
    set pitch [expr {$l + $SD}]
    set len [expr {$nf * $l + ($nf + 1) * $SD}]
    # v is measured up from the diffusion's bottom edge, or down from its top edge when flipped
    set map [list apply {{y w flip v0 v1} {
        if {$flip} { return [list [expr {$y + $w - $v1}] [expr {$y + $w - $v0}]] }
        return [list [expr {$y + $v0}] [expr {$y + $v1}]]
    }} $y $w $flip]
    set band [list apply {{map layer x0 v0 x1 v1} {
        lassign [{*}$map $v0 $v1] y0 y1
        rect $layer $x0 $y0 $x1 $y1
        return [list $x0 $y0 $x1 $y1]
    }} $map]

    {*}$band $diff $x 0 [expr {$x + $len}] $w
    for {set j 0} {$j <= $nf} {incr j} {
        set cx [expr {$x + $j * $pitch}]
        {*}$band $cont [expr {$cx + 0.06}] 0.08 [expr {$cx + 0.23}] [expr {$w - 0.08}]
        {*}$band li [expr {$cx + 0.06}] 0 [expr {$cx + 0.23}] $w
        {*}$band mcon [expr {$cx + 0.06}] 0.1 [expr {$cx + 0.23}] [expr {$w - 0.1}]
        if {$j % 2 == 0} {
            {*}$band m1 [expr {$cx + 0.03}] -0.62 [expr {$cx + 0.26}] [expr {$w - 0.04}]
        } else {
            {*}$band m1 [expr {$cx + 0.03}] 0.04 [expr {$cx + 0.26}] [expr {$w + 0.99}]
        }
    }
    for {set j 0} {$j < $nf} {incr j} {
        set gx [expr {$x + $j * $pitch + $SD}]
        {*}$band $type $gx 0 [expr {$gx + $l}] $w
        {*}$band poly $gx -0.13 [expr {$gx + $l}] 0
        {*}$band poly $gx $w [expr {$gx + $l}] [expr {$w + 0.15}]
    }
    set T($name,s) [{*}$band m1 [expr {$x + 0.03}] -0.62 [expr {$x + $len - 0.03}] -0.30]
    if {$nf > 1} {
        set T($name,d) [{*}$band m1 [expr {$x + 0.03}] [expr {$w + 0.67}] [expr {$x + $len - 0.03}] [expr {$w + 0.99}]]
    } else {
        set T($name,d) [{*}$band m1 [expr {$x + $pitch + 0.03}] [expr {$w + 0.67}] [expr {$x + $len - 0.03}] [expr {$w + 0.99}]]
    }
    # gate bar above the diffusion, carried out to the pad on side gside
    if {$gside eq "r"} {
        set b0 $x; set b1 [expr {$x + $len + 0.6}]; set p0 [expr {$x + $len + 0.19}]
    } else {
        set b0 [expr {$x - 0.6}]; set b1 [expr {$x + $len}]; set p0 [expr {$x - 0.51}]
    }
    {*}$band poly $b0 [expr {$w + 0.15}] $b1 [expr {$w + 0.57}]
    {*}$band polycont [expr {$b0 + 0.1}] [expr {$w + 0.27}] [expr {$b1 - 0.1}] [expr {$w + 0.45}]
    {*}$band li [expr {$b0 + 0.02}] [expr {$w + 0.19}] [expr {$b1 - 0.02}] [expr {$w + 0.53}]
    {*}$band mcon [expr {$p0 + 0.075}] [expr {$w + 0.275}] [expr {$p0 + 0.245}] [expr {$w + 0.445}]
    set T($name,g) [{*}$band m1 $p0 [expr {$w + 0.2}] [expr {$p0 + 0.32}] [expr {$w + 0.52}]]
}

# centre of a terminal box
proc cx {box} { return [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}] }
proc cy {box} { return [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}] }

# a substrate or well tap strip with its metal 1 rail
proc tap {type x0 y0 x1} {
    if {$type eq "p"} { set d psubdiff; set c psubdiffcont } else { set d nsubdiff; set c nsubdiffcont }
    set y1 [expr {$y0 + 0.57}]
    rect $d $x0 $y0 $x1 $y1
    rect $c [expr {$x0 + 0.12}] [expr {$y0 + 0.2}] [expr {$x1 - 0.12}] [expr {$y1 - 0.2}]
    rect li [expr {$x0 + 0.04}] [expr {$y0 + 0.2}] [expr {$x1 - 0.04}] [expr {$y1 - 0.2}]
    rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.2}] [expr {$x1 - 0.12}] [expr {$y1 - 0.2}]
    rect m1 $x0 $y0 $x1 $y1
}

# metal 1 from a bar down to the vdd rail or up to the vss rail, over the bar's width
proc to_rail {box rail} {
    global VDD_RAIL VSS_RAIL
    lassign $box x0 y0 x1 y1
    if {$rail eq "vdd"} { rect m1 $x0 $VDD_RAIL $x1 $y1 } else { rect m1 $x0 $y0 $x1 $VSS_RAIL }
}

# a MIM capacitor of w by l with its top plate on metal 4; the bottom plate's metal 3 is drawn by
# the caller where plates are shared
proc mim {x y w l} {
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $l - 0.2}]
    rect m4 $x $y [expr {$x + $w}] [expr {$y + $l}]
}

proc pin {name layer x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make
}

# ---------------------------------------------------------------------------------------------
# lethe_ring
#
# Rows, as y of the diffusion's bottom edge: pfets from 0 (or with their tops at 9.99), nfets
# from 11.61 (flipped, drains down) and 18.9 (the tail sources, flipped). Tracks of metal 3 run
# the cell's length: pb at the tail pfets' gate pads, the three stage nodes, en, enb, and nb at
# the tail nfets' gate pads. Each stage node's track lies between two quiet tracks at 1 um (vss,
# en, enb, vss), and every metal 2 drop onto a stage track reaches the top one, so that the three
# nodes see the same wiring.

set VDD_RAIL -1.0
set VSS_RAIL 21.2
set P_TOP 9.99
set N_LOW 11.61
set N_TAIL 18.9
set Y_PB 3.06
set Y_S {12.5 14.5 16.5}
set Y_EN 13.5
set Y_ENB 15.5
set Y_SHIELD {11.5 17.5}
set Y_REACH 16.7
set Y_NB 18.54

cellname rename (UNNAMED) lethe_ring
load lethe_ring

# bias section, x from 0 to 108
# M1: ib_ring diode, 4 um long for a quiet mirror (its flicker reaches the output directly)
fet m1 pfet 1.0 0 8 4 4 0 r
# M2: the mirror to nb, 16 fingers of M1's size for a current gain of 4
fet m2 pfet 20.5 0 8 4 16 0 l
rect m1 1.03 8.2 20.31 8.95
# M3, M4: the V-to-I current's diode and mirror, lvt for headroom at 1.71 V
fet m3 pfetlvt 91.0 0 8 1 2 0 r
fet m4 pfetlvt 95.5 0 8 1 2 0 l
rect m1 91.03 8.2 95.31 8.95
# M5: the diode that sets pb for the tail pfets, one tail finger's size
fet m5 pfet 100.0 0 2.7 0.15 1 0 r
rect m1 100.03 2.9 101.24 3.65
# M15: pulls pb to vdd while disabled; M9: the enable inverter's pfet
fet m15 pfet 103.0 [expr {$P_TOP - 1}] 1 0.15 1 0 l
fet m9 pfet 107.0 [expr {$P_TOP - 0.84}] 0.84 0.15 1 0 l
# M7: the V-to-I device, lvt and 1 um long, its source on rs
fet m7 nfetlvt 91.0 $N_LOW 8 1 4 1 l
rect m1 91.03 8.2 94.5 10.94
# M14: holds nb at vss while disabled; M10: the enable inverter's nfet
fet m14 nfet 104.5 $N_LOW 1 0.15 1 1 r
fet m10 nfet 107.0 $N_LOW 0.42 0.15 1 1 l
rect m1 106.49 10.2 106.81 11.4
# M6: the nb diode; M8: mirrors nb into M5 for pb. Both have the tail nfets' geometry.
fet m6 nfet 97.5 $N_TAIL 1.35 0.15 1 1 r
rect m1 97.53 17.91 98.74 18.7
fet m8 nfet 100.0 $N_TAIL 1.35 0.15 1 1 r

foreach dev {m1 m2 m3 m4 m5} { to_rail $T($dev,s) vdd }
foreach dev {m15 m9} { to_rail $T($dev,s) vdd }
foreach dev {m6 m8 m14 m10} { to_rail $T($dev,s) vss }

# R1: the V-to-I resistor from rs to vss, above the vss rail
load lethe_ring_r1
box 0 0 0 0
set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set p l 13
dict set p guard 0
sky130::sky130_fd_pr__res_high_po_0p35_draw $p
load lethe_ring
box values 93.5um 31.05um 93.5um 31.05um
getcell lethe_ring_r1 child 0 0
# heads at y 22.5 to 24.605 (rs) and 37.495 to 39.6 (vss)
rect m1 93.375 22.5 94.2 23.0
jump 94.0 22.7 [cy $T(m7,s)]
rect m1 93.375 39.1 94.2 39.6
rect m1 94.2 39.1 95.0 39.6
jump 94.84 39.35 21.5

# the nets of the bias section
drop 50.0 [cy $T(m2,d)] $Y_NB
drop 97.0 [cy $T(m4,d)] $Y_NB
drop [cx $T(m6,g)] [cy $T(m6,g)] $Y_NB
drop [cx $T(m8,g)] [cy $T(m8,g)] $Y_NB
drop [expr {[cx $T(m14,d)] - 0.1}] [cy $T(m14,d)] $Y_NB
drop [expr {[cx $T(m8,d)] - 0.1}] [cy $T(m8,d)] $Y_PB
drop [cx $T(m5,g)] [cy $T(m5,g)] $Y_PB
drop [expr {[cx $T(m15,d)] + 0.1}] [cy $T(m15,d)] $Y_PB
drop [cx $T(m15,g)] [cy $T(m15,g)] $Y_EN
drop [cx $T(m14,g)] [cy $T(m14,g)] $Y_ENB
drop 106.65 10.8 $Y_EN
drop [expr {[cx $T(m9,d)] + 0.1}] [cy $T(m9,d)] $Y_ENB

# three stages, each a slice of 15 um, then the output MIMs above the slices of ph1 and ph2
proc stage {i X} {
    global T P_TOP N_LOW N_TAIL Y_PB Y_S Y_EN Y_ENB Y_NB Y_REACH
    set x [expr {$X + 1.0}]
    # tail pfet: 14 fingers of the pb diode's size, starving current up to 14 times M5's
    fet tp$i pfet $x 0 2.7 0.15 14 0 r
    # switching pair, minimum length for speed, pfet twice the nfet for equal edges
    fet sp$i pfet $x 3.99 6 0.15 4 0 l
    fet sn$i nfet $x $N_LOW 6 0.15 2 1 l
    # tail nfet: 14 fingers of the nb diode's size
    fet tn$i nfet $x $N_TAIL 1.35 0.15 14 1 r
    rect m1 [expr {$x - 0.51}] 10.2 [expr {$x - 0.19}] 11.4
    # phase buffer: a small first inverter keeps the stage node light, the second drives the loads
    set xb [expr {$x + 8.0}]
    set x2 [expr {$xb + 1.73}]
    fet bp1_$i pfet $xb [expr {$P_TOP - 2}] 2 0.15 1 0 l
    fet bn1_$i nfet $xb $N_LOW 1.2 0.15 1 1 l
    fet bp2_$i pfet $x2 [expr {$P_TOP - 4.5}] 4.5 0.15 2 0 l
    fet bn2_$i nfet $x2 $N_LOW 4.5 0.15 1 1 l
    rect m1 [expr {$xb - 0.51}] 10.2 [expr {$xb - 0.19}] 11.4
    rect m1 [expr {$xb + 0.03}] 10.66 [expr {$x2 - 0.19}] 10.94
    rect m1 [expr {$x2 - 0.51}] 10.2 [expr {$x2 - 0.19}] 11.4
    # the enable switch on this stage's node: minimum size, off in operation
    set xs [expr {$x2 + 2.17}]
    if {$i == 1} {
        fet en$i nfet $xs $N_LOW 0.42 0.15 1 1 r
        to_rail $T(en$i,s) vss
        drop [cx $T(en$i,g)] [cy $T(en$i,g)] $Y_ENB
    } else {
        fet en$i pfet $xs [expr {$P_TOP - 0.42}] 0.42 0.15 1 0 r
        to_rail $T(en$i,s) vdd
        drop [cx $T(en$i,g)] [cy $T(en$i,g)] $Y_EN
    }
    foreach dev [list tp$i bp1_$i bp2_$i] { to_rail $T($dev,s) vdd }
    foreach dev [list tn$i bn1_$i bn2_$i] { to_rail $T($dev,s) vss }
    # stage node, its input from the previous stage, and the buffer's input
    set prev [expr {($i + 2) % 3}]
    foreach {xd net} [list [expr {$x + 0.56}] $i [expr {$x - 0.35}] $prev \
                          [expr {$xb - 0.35}] $i [expr {$xs + 0.5}] $i] {
        drop $xd 10.8 [lindex $Y_S $net]
        rect m2 [expr {$xd - 0.16}] 10.8 [expr {$xd + 0.16}] $Y_REACH
    }
    drop [cx $T(tp$i,g)] [cy $T(tp$i,g)] $Y_PB
    drop [cx $T(tn$i,g)] [cy $T(tn$i,g)] $Y_NB
    # phase output up to the top edge
    set xo [expr {$x2 + 0.6}]
    via1 $xo 10.8
    rect m2 [expr {$xo - 0.16}] 10.64 [expr {$xo + 0.16}] 29.0
    return $xo
}

set X0 110.0
set outs {}
foreach i {0 1 2} { lappend outs [stage $i [expr {$X0 + 15.0 * $i}]] }
set XE [expr {$X0 + 45.0}]

# load capacitors on ph1 and ph2, which carry less wiring than ph0
foreach i {1 2} {
    set xo [lindex $outs $i]
    set xc [expr {$xo - 6.0}]
    rect m3 [expr {$xc - 0.14}] 21.79 [expr {$xc + 4.34}] 26.84
    mim $xc 22.5 4.2 4.2
    via1 [expr {$xc + 0.5}] 21.5
    rect m2 [expr {$xc + 0.34}] 21.34 [expr {$xc + 0.66}] 22.16
    via2 [expr {$xc + 0.5}] 22.0
    via2 $xo 27.5
    via3 $xo 27.5
    rect m4 [expr {$xc + 3.0}] 26.0 [expr {$xo + 0.21}] 27.71
}

# rails, taps and the nwell over the cell's length
tap n 0.5 -1.6 [expr {$XE - 0.5}]
rect m1 0.5 -1.6 [expr {$XE - 0.5}] $VDD_RAIL
tap p 0.5 21.2 [expr {$XE - 0.5}]
rect nwell 0 -2.0 $XE 10.7

foreach {name y} [list pb $Y_PB s0 [lindex $Y_S 0] s1 [lindex $Y_S 1] s2 [lindex $Y_S 2] \
                      en $Y_EN enb $Y_ENB nb $Y_NB] {
    track $y [expr {$name in {s0 s1 s2} ? $X0 : 40.0}] $XE
}
# the quiet vss tracks beside s0 and s2, tied to the vss rail at their left end
foreach y $Y_SHIELD {
    track $y [expr {$X0 - 0.8}] $XE
    via2 [expr {$X0 - 0.6}] $y
}
rect m2 [expr {$X0 - 0.76}] [lindex $Y_SHIELD 0] [expr {$X0 - 0.44}] 21.5
via1 [expr {$X0 - 0.6}] 21.5

pin vdd m1 1.0 -1.3
pin vss m1 1.0 21.48
pin ib_ring m1 10.0 8.8
pin vctrl m1 [cx $T(m7,g)] [cy $T(m7,g)]
pin en m3 [expr {$XE - 0.3}] $Y_EN
pin s0 m3 [expr {$XE - 0.3}] [lindex $Y_S 0]
pin s1 m3 [expr {$XE - 0.3}] [lindex $Y_S 1]
pin s2 m3 [expr {$XE - 0.3}] [lindex $Y_S 2]
foreach i {0 1 2} { pin ph$i m2 [lindex $outs $i] 28.8 }

gds write $out/lethe_ring.gds

# ---------------------------------------------------------------------------------------------
# lethe_bank: the stage node on the MIM top plates (metal 4), each bit's bottom plates on one
# metal 3 plate switched to vss by its nfets, one 2 um finger for each 2.5 um unit

cellname rename (UNNAMED) lethe_bank
load lethe_bank
set units {0 1 1 2 2 2 2}
set U 2.5
set PITCH 4.1
# bottom plates, one per bit, drawn before the MIMs that sit on them
foreach {bit first last} {0 0 0 1 1 2 2 3 6} {
    rect m3 [expr {0.36 + $first * $PITCH}] 5.86 [expr {0.64 + $last * $PITCH + $U}] [expr {6.14 + $U}]
}
for {set k 0} {$k < 7} {incr k} {
    mim [expr {0.5 + $k * $PITCH}] 6.0 $U $U
}
rect m4 0.5 7.0 [expr {0.5 + 6 * $PITCH + $U}] 7.5
# switches: bit 0 one finger, bit 1 two, bit 2 four, all with their drains up
fet b0 nfet 0.6 1.5 2 0.15 1 0 r
fet b1 nfet 4.1 1.5 2 0.15 2 0 r
fet b2 nfet 12.0 1.5 2 0.15 4 0 r
foreach bit {0 1 2} {
    set d $T(b$bit,d)
    set xd [expr {[lindex $d 2] - 0.2}]
    via1 $xd [cy $d]
    rect m2 [expr {$xd - 0.16}] [cy $d] [expr {$xd + 0.16}] 5.6
    via2 $xd 5.6
    rect m3 [expr {$xd - 0.21}] 5.4 [expr {$xd + 0.21}] 6.0
    rect m1 [lindex $T(b$bit,s) 0] 0.3 [lindex $T(b$bit,s) 2] [lindex $T(b$bit,s) 3]
}
tap p 0.3 0.0 [expr {0.5 + 6 * $PITCH + $U}]
pin vss m1 0.6 0.28
rect m1 0.3 -1.2 2.0 -0.8
pin vdd m1 0.6 -1.0
pin node m4 3.8 7.25
pin band\[0\] m1 [expr {[lindex $T(b0,g) 0] + 0.04}] [cy $T(b0,g)]
pin band\[1\] m1 [expr {[lindex $T(b1,g) 0] + 0.04}] [cy $T(b1,g)]
pin band\[2\] m1 [expr {[lindex $T(b2,g) 0] + 0.04}] [cy $T(b2,g)]

gds write $out/lethe_bank.gds
quit -noprompt
