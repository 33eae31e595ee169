# lethe_ring and lethe_bank after xschem/lethe_ring.sch and xschem/lethe_bank.sch, in um, written to
# LAYOUT_DIR/lethe_ring.gds and LAYOUT_DIR/lethe_bank.gds

set out $::env(LAYOUT_DIR)
# a .mag left in the search path would be loaded and drawn over, so every cell starts afresh
foreach name {lethe_ring lethe_ring_r1 lethe_ring_r2 lethe_ring_r3 lethe_ring_r4 lethe_bank} {
    file delete $out/$name.mag
}
drc off
snap internal

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# vias centred at (x, y)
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

# metal 2 upright from metal 1 at y0 to a metal 3 track at y1
proc drop {x y0 y1} {
    via1 $x $y0
    rect m2 [expr {$x - 0.16}] [expr {min($y0, $y1) - 0.16}] [expr {$x + 0.16}] [expr {max($y0, $y1) + 0.16}]
    via2 $x $y1
}
# metal 2 upright between two metal 1 points
proc jump {x y0 y1} {
    via1 $x $y0
    rect m2 [expr {$x - 0.16}] [expr {min($y0, $y1) - 0.16}] [expr {$x + 0.16}] [expr {max($y0, $y1) + 0.16}]
    via1 $x $y1
}
proc track {y x0 x1} {
    rect m3 $x0 [expr {$y - 0.21}] $x1 [expr {$y + 0.21}]
}

# One transistor of nf fingers, w and l each, its diffusion from (x, y) to (x + len, y + w), the
# gate fingers upright. Even contact columns are sources, odd ones drains. The array T keeps the
# terminals as boxes: T(name,s) and T(name,d) the metal 1 bars below and above the diffusion (the
# other way round when flipped), T(name,g) the gate pad beyond the diffusion on side gside.
set SD 0.29
proc fet {name type x y w l nf {flip 0} {gside r}} {
    global T SD
    switch $type {
        nfet - nfetlvt { set diff ndiff; set cont ndiffc }
        pfet - pfetlvt { set diff pdiff; set cont pdiffc }
    }
    set pitch [expr {$l + $SD}]
    set len [expr {$nf * $l + ($nf + 1) * $SD}]
    # v runs up from the diffusion's bottom edge, or down from its top edge when flipped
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
    # gate bar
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
    # where a diode's gate pad meets its drain bar
    lassign [{*}$map [expr {$w + 0.2}] [expr {$w + 0.99}]] j0 j1
    set T($name,join) [list [expr {$gside eq "r" ? $x + $len - 0.5 : $p0}] $j0 \
                           [expr {$gside eq "r" ? $p0 + 0.32 : $x + 0.5}] $j1]
    set T($name,len) $len
}

proc cx {box} { return [expr {([lindex $box 0] + [lindex $box 2]) / 2.0}] }
proc cy {box} { return [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}] }

# the drain bar of a diode-connected transistor joined to its gate pad
proc diode {name} {
    global T
    rect m1 {*}$T($name,join)
}

# a MOS capacitor: drains and sources joined over the top of the diffusion
proc shorted {name} {
    global T
    lassign $T($name,s) x0 y0 x1 y1
    lassign $T($name,d) d0 e0 d1 e1
    if {$e0 > $y0} { rect m1 $x0 [expr {$e0 - 0.71}] $x1 $e1 } else { rect m1 $x0 $e0 $x1 [expr {$e1 + 0.71}] }
}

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

# metal 1 from a bar to its rail, over the bar's width
proc to_rail {box rail} {
    global VDD_RAIL VSS_RAIL
    lassign $box x0 y0 x1 y1
    if {$rail eq "vdd"} { rect m1 $x0 $VDD_RAIL $x1 $y1 } else { rect m1 $x0 $y0 $x1 $VSS_RAIL }
}
# a pfet source above other devices reaches the vdd rail on metal 2
proc to_vdd {box x} {
    global VDD_RAIL
    jump $x [cy $box] [expr {$VDD_RAIL - 0.3}]
}
# a source bar carried left on metal 1, so that its via clears the drain's
proc stub {box} {
    lassign $box x0 y0 x1 y1
    rect m1 [expr {$x0 - 0.79}] $y0 [expr {$x0 + 0.23}] $y1
    return [list [expr {$x0 - 0.63}] [cy $box]]
}

# A kit res_high_po_0p35 in a cell of its own with its centre at (x, y); nx > 1 is a snake of nx
# legs of l each, whose heads both lie at the bottom when nx is even. Returns the centres of the
# two heads, with metal 1 on them.
proc resistor {cell nx l x y} {
    load $cell
    box 0 0 0 0
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l $l
    dict set p nx $nx
    dict set p guard 0
    if {$nx > 1} { dict set p snake 1 }
    sky130::sky130_fd_pr__res_high_po_0p35_draw $p
    if {$nx > 1} {
        set hw [expr {($nx * 0.83 - 0.48) / 2.0}]
        set y0 [expr {-$l / 2.0}]
        foreach x0 [list [expr {-$hw}] [expr {$hw - 0.35}]] {
            rect mcon [expr {$x0 + 0.09}] [expr {$y0 + 0.1}] [expr {$x0 + 0.26}] [expr {$y0 + 2.06}]
            rect m1 $x0 $y0 [expr {$x0 + 0.35}] [expr {$y0 + 2.16}]
        }
        set heads [list [expr {$x - $hw + 0.175}] [expr {$y + $y0 + 1.08}] \
                       [expr {$x + $hw - 0.175}] [expr {$y + $y0 + 1.08}]]
    } else {
        set heads [list $x [expr {$y - $l / 2.0 - 1.0}] $x [expr {$y + $l / 2.0 + 1.0}]]
    }
    load lethe_ring
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
    return $heads
}

# a MIM of w by l with its top plate on metal 4; callers draw the metal 3 bottom plates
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

# lethe_ring
#
# Rows, as y of the diffusion's edge: stage pfets from 0 (tail) and with their tops at 12.29, stage
# nfets from 13.95 and 21.24 (flipped, drains down). The bias pfets stand on the vdd rail and the
# bias nfets hang from the vss rail. Metal 3 tracks run along the cell, one per net.

set VDD_RAIL -1.0
set VSS_RAIL 24.9
set P_TOP 12.29
set N_LOW 13.95
set N_TAIL 21.24
set Y_NODE 13.12
set B_TOP 24.0
set Y_PB 5.36
set Y_S {15.0 17.0 19.0}
set Y_EN 16.0
set Y_ENB 18.0
set Y_SHIELD {14.0 20.0}
set Y_REACH 19.2
set Y_NB 20.88
set Y_FA 7.0
set Y_FG 8.0
set Y_FP 9.0
set Y_FF 10.0
set Y_BYP 11.0
set Y_ED 12.0
set Y_PV 13.0

cellname rename (UNNAMED) lethe_ring
load lethe_ring

# bias pfets
fet m1 pfet 1.0 0 8 4 4 0 r
fet m2 pfet 20.5 0 8 4 2 0 l
rect m1 1.03 8.2 20.31 8.95
fet m5 pfetlvt 31.0 0 10 2 1 0 r
diode m5
fet m8 pfet 37.5 0 1 0.15 1 0 r
fet m11 pfet 43.0 0 0.42 1 1 0 r
fet m19 pfet 46.5 0 0.84 0.15 1 0 r
fet m25 pfet 49.0 0 2 0.15 1 0 r
fet m9 pfetlvt 51.5 0 10 2 4 0 r
fet m15 pfetlvt 71.0 0 10 1 8 0 r
fet m14 pfetlvt 83.5 0 10 1 8 0 l
rect m1 81.8 10.2 83.53 10.99
fet m18 pfetlvt 96.0 0 5 1 6 0 r
diode m18
foreach dev {m1 m2 m5 m11 m19 m25 m9 m15 m14 m18} { to_rail $T($dev,s) vdd }

# filter capacitor m6 below the vdd rail, in the same well, with its own well tap below it
fet m6 pfet 1.0 -22.4 20 20 2 0 r
shorted m6
tap n 0.5 -24.4 42.5
rect m1 1.03 -23.9 41.84 -22.70

# bias nfets
proc hung {name type x w l nf gside} {
    global B_TOP
    fet $name $type $x [expr {$B_TOP - $w}] $w $l $nf 1 $gside
}
hung m3 nfet 1.0 5 4 1 l
hung m4 nfet 8.0 5 1 2 l
rect m1 5.32 18.01 7.81 18.33
rect m1 7.49 18.01 7.81 18.8
hung m7 nfet 13.0 1 0.15 1 r
hung m12 nfet 16.0 0.42 1 1 r
hung m20 nfet 20.0 0.42 0.15 1 r
hung m24 nfet 23.0 0.42 1 1 r
hung m13 nfetlvt 27.0 8 0.5 8 l
hung m16 nfet 36.0 10 2 1 r
hung m17 nfet 40.5 10 2 3 l
rect m1 38.08 13.01 40.31 13.8
foreach dev {m3 m12 m20 m24 m16 m17} { to_rail $T($dev,s) vss }

# delay capacitor m10 below the vdd rail beside m6, out of the well, tied to the vss rail on metal 2;
# four fingers of half its width keep every point of its diffusion within 15 um of its tap (LU.2)
fet m10 nfet 46.0 -13.0 10 20 4 0 l
shorted m10
tap p 45.5 -14.4 127.9
rect m1 46.03 -13.9 127.42 -13.3
jump 65.0 [cy $T(m10,d)] 25.18

# resistors above the vss rail
lassign [resistor lethe_ring_r1 4 14.69 3.0 33.595] r1a_x r1a_y r1b_x r1b_y
lassign [resistor lethe_ring_r4 1 15.1 31.0 35.85] r4a_x r4a_y r4b_x r4b_y
lassign [resistor lethe_ring_r3 40 19.98 52.9 36.24] r3a_x r3a_y r3b_x r3b_y
lassign [resistor lethe_ring_r2 16 18.91 84.0 35.705] r2a_x r2a_y r2b_x r2b_y
foreach {x y} [list $r1b_x $r1b_y $r4a_x $r4a_y] {
    rect m1 [expr {$x - 0.125}] $VSS_RAIL [expr {$x + 0.125}] $y
}

# nets of the bias section
drop 25.0 [cy $T(m2,d)] $Y_FA
drop 6.5 18.17 $Y_FA
drop [cx $T(m3,g)] [cy $T(m3,g)] $Y_FG
drop 10.3 [cy $T(m4,s)] $Y_FG
drop $r1a_x $r1a_y $Y_FG
drop 8.5 [cy $T(m4,d)] $Y_FP
drop [expr {[lindex $T(m7,d) 0] + 0.06}] [cy $T(m7,d)] $Y_FP
drop [cx $T(m5,g)] [cy $T(m5,g)] $Y_FP
drop {*}[stub $T(m8,s)] $Y_FP
drop $r2a_x $r2a_y $Y_FP
drop {*}[stub $T(m7,s)] $Y_FF
drop [expr {[lindex $T(m8,d) 0] + 0.06}] [cy $T(m8,d)] $Y_FF
drop [cx $T(m6,g)] [cy $T(m6,g)] $Y_FF
drop [cx $T(m9,g)] [cy $T(m9,g)] $Y_FF
drop $r2b_x $r2b_y $Y_FF
drop [cx $T(m7,g)] [cy $T(m7,g)] $Y_BYP
drop [expr {[lindex $T(m12,d) 0] + 0.12}] [cy $T(m12,d)] $Y_BYP
drop [expr {[lindex $T(m11,d) 0] + 0.12}] [cy $T(m11,d)] $Y_BYP
drop [cx $T(m12,g)] [cy $T(m12,g)] $Y_ED
drop [cx $T(m8,g)] [cy $T(m8,g)] $Y_ED
drop [cx $T(m11,g)] [cy $T(m11,g)] $Y_ED
drop [cx $T(m10,g)] [cy $T(m10,g)] $Y_ED
drop $r3a_x $r3a_y $Y_ED
drop $r3b_x $r3b_y $Y_EN
drop [cx $T(m20,g)] [cy $T(m20,g)] $Y_EN
drop [cx $T(m19,g)] [cy $T(m19,g)] $Y_EN
drop [cx $T(m25,g)] [cy $T(m25,g)] $Y_EN
drop [expr {[lindex $T(m20,d) 0] + 0.06}] [cy $T(m20,d)] $Y_ENB
drop [expr {[lindex $T(m19,d) 0] + 0.06}] [cy $T(m19,d)] $Y_ENB
drop [cx $T(m24,g)] [cy $T(m24,g)] $Y_ENB
drop 30.0 [cy $T(m13,d)] $Y_PV
drop 82.6 10.6 $Y_PV
jump $r4b_x $r4b_y [cy $T(m13,s)]
drop [expr {[lindex $T(m24,d) 0] + 0.06}] [cy $T(m24,d)] $Y_NB
drop 60.0 [cy $T(m9,d)] $Y_NB
drop 73.0 [cy $T(m15,d)] $Y_NB
drop [cx $T(m16,g)] [cy $T(m16,g)] $Y_NB
drop 43.0 [cy $T(m17,d)] $Y_PB
drop [expr {[lindex $T(m25,d) 0] + 0.06}] [cy $T(m25,d)] $Y_PB
drop [cx $T(m18,g)] [cy $T(m18,g)] $Y_PB

# One stage in a slice of 23 um. From the vdd rail up: the tail pfet, the switching pfet, the
# switching nfet and the tail nfet, with the phase buffer and the stage's enable switch past the
# tail nfet's end, above the tail pfet.
proc stage {i X} {
    global T P_TOP N_LOW N_TAIL Y_NODE Y_PB Y_S Y_EN Y_ENB Y_NB Y_REACH
    set x [expr {$X + 1.0}]
    fet tp$i pfetlvt $x 0 5 1 16 0 r
    fet sp$i pfet $x [expr {$P_TOP - 6}] 6 0.15 4 0 l
    fet sn$i nfet $x $N_LOW 6 0.15 2 1 l
    fet tn$i nfet $x $N_TAIL 2.75 0.5 12 1 r
    rect m1 [expr {$x - 0.51}] [expr {$Y_NODE - 0.63}] [expr {$x - 0.19}] [expr {$Y_NODE + 0.63}]
    to_rail $T(tp$i,s) vdd
    to_rail $T(tn$i,s) vss

    # phase buffer
    set xb [expr {$x + 11.0}]
    set x2 [expr {$xb + 1.73}]
    fet bp1_$i pfet $xb [expr {$P_TOP - 2}] 2 0.15 1 0 l
    fet bn1_$i nfet $xb $N_LOW 1.2 0.15 1 1 l
    fet bp2_$i pfet $x2 [expr {$P_TOP - 4.5}] 4.5 0.15 2 0 l
    fet bn2_$i nfet $x2 $N_LOW 4.5 0.15 1 1 l
    rect m1 [expr {$xb - 0.51}] [expr {$Y_NODE - 0.63}] [expr {$xb - 0.19}] [expr {$Y_NODE + 0.63}]
    rect m1 [expr {$xb + 0.03}] [expr {$Y_NODE - 0.14}] [expr {$x2 - 0.19}] [expr {$Y_NODE + 0.14}]
    rect m1 [expr {$x2 - 0.51}] [expr {$Y_NODE - 0.63}] [expr {$x2 - 0.19}] [expr {$Y_NODE + 0.63}]
    to_vdd $T(bp1_$i,s) [expr {$xb + 0.2}]
    to_vdd $T(bp2_$i,s) [expr {$x2 + 0.3}]
    to_rail $T(bn1_$i,s) vss
    to_rail $T(bn2_$i,s) vss

    # enable switch
    set xs [expr {$x2 + 2.17}]
    if {$i == 1} {
        fet en$i nfet $xs $N_LOW 0.42 0.15 1 1 r
        to_rail $T(en$i,s) vss
        drop [cx $T(en$i,g)] [cy $T(en$i,g)] $Y_ENB
    } else {
        fet en$i pfet $xs [expr {$P_TOP - 0.42}] 0.42 0.15 1 0 r
        to_vdd $T(en$i,s) [expr {$xs + 0.2}]
        drop [cx $T(en$i,g)] [cy $T(en$i,g)] $Y_EN
    }

    # every drop onto a stage track reaches the top one
    set prev [expr {($i + 2) % 3}]
    foreach {xd net} [list [expr {$x + 0.56}] $i [expr {$x - 0.35}] $prev \
                          [expr {$xb - 0.35}] $i [expr {$xs + 0.5}] $i] {
        drop $xd $Y_NODE [lindex $Y_S $net]
        rect m2 [expr {$xd - 0.16}] $Y_NODE [expr {$xd + 0.16}] $Y_REACH
    }
    drop [cx $T(tp$i,g)] [cy $T(tp$i,g)] $Y_PB
    drop [cx $T(tn$i,g)] [cy $T(tn$i,g)] $Y_NB

    # phase output up to the top edge
    set xo [expr {$x2 + 0.6}]
    via1 $xo $Y_NODE
    rect m2 [expr {$xo - 0.16}] [expr {$Y_NODE - 0.16}] [expr {$xo + 0.16}] 32.7
    return $xo
}

set X0 106.0
set outs {}
foreach i {0 1 2} { lappend outs [stage $i [expr {$X0 + 23.0 * $i}]] }
set XE [expr {$X0 + 69.0}]

# load capacitors on ph1 and ph2, above the vss rail
foreach i {1 2} {
    set xo [lindex $outs $i]
    set xc [expr {$xo - 6.0}]
    rect m3 [expr {$xc - 0.14}] 25.49 [expr {$xc + 4.34}] 30.54
    mim $xc 26.2 4.2 4.2
    via1 [expr {$xc + 0.5}] 25.2
    rect m2 [expr {$xc + 0.34}] 25.04 [expr {$xc + 0.66}] 25.86
    via2 [expr {$xc + 0.5}] 25.7
    via2 $xo 31.2
    via3 $xo 31.2
    rect m4 [expr {$xc + 3.0}] 29.7 [expr {$xo + 0.21}] 31.41
}

# rails, taps and wells
tap n 0.5 -1.6 [expr {$XE - 0.5}]
rect m1 0.5 -1.6 [expr {$XE - 0.5}] $VDD_RAIL
tap p 0.5 $VSS_RAIL [expr {$XE - 0.5}]
rect nwell 0 -2.0 $XE 13.0
rect nwell 0 -24.8 43.0 -2.0

# tracks
foreach {y x0 x1} [list $Y_FA 6.3 25.3 $Y_FG 0.4 10.6 $Y_FP 8.3 78.1 $Y_FF 12.2 90.5 $Y_BYP 13.9 44.7 \
                       $Y_ED 17.7 86.0 $Y_PV 29.8 82.9 $Y_EN 20.8 $XE $Y_ENB 20.3 $XE $Y_NB 23.3 $XE $Y_PB 42.8 $XE] {
    track $y $x0 $x1
}
foreach y $Y_S { track $y $X0 $XE }
# the quiet vss tracks beside s0 and s2, tied to the vss rail at their left end
foreach y $Y_SHIELD {
    track $y [expr {$X0 - 0.8}] $XE
    via2 [expr {$X0 - 0.6}] $y
}
rect m2 [expr {$X0 - 0.76}] [lindex $Y_SHIELD 0] [expr {$X0 - 0.44}] 25.2
via1 [expr {$X0 - 0.6}] 25.2

pin vdd m1 1.0 -1.3
pin vss m1 1.0 25.18
pin ib_ring m1 10.0 8.8
pin vctrl m1 [cx $T(m13,g)] [cy $T(m13,g)]
pin en m3 [expr {$XE - 0.3}] $Y_EN
pin s0 m3 [expr {$XE - 0.3}] [lindex $Y_S 0]
pin s1 m3 [expr {$XE - 0.3}] [lindex $Y_S 1]
pin s2 m3 [expr {$XE - 0.3}] [lindex $Y_S 2]
foreach i {0 1 2} { pin ph$i m2 [lindex $outs $i] 32.5 }

gds write $out/lethe_ring.gds

# lethe_bank: the stage node on the MIM top plates (metal 4), each bit's bottom plates on one
# metal 3 plate switched to vss by its nfets, one 2 um finger for each unit

cellname rename (UNNAMED) lethe_bank
load lethe_bank
set units {0 1 1 2 2 2 2}
set U 3.6
set PITCH 5.2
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
fet b1 nfet 5.6 1.5 2 0.15 2 0 r
fet b2 nfet 15.5 1.5 2 0.15 4 0 r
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
