drc off
cellname rename (UNNAMED) ota
snap internal

proc r {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [r [expr {min($x1, $x2)}]] [r [expr {min($y1, $y2)}]] \
        [r [expr {max($x1, $x2)}]] [r [expr {max($y1, $y2)}]]
    paint $layer
}

# straight wire of a given width between two points on one axis
proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# via stack from metal a to metal b (1 to 6). Metal1 and metal2 landings of a first via stay
# 0.26 um wide so that vias fit on neighbouring stripes of a 0.13 um device.
proc via {x y a b} {
    for {set k $a} {$k < $b} {incr k} {
        set n [expr {$k + 1}]
        if {$k == 1} {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
            rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
            rect via1 [expr {$x - 0.11}] [expr {$y - 0.11}] [expr {$x + 0.11}] [expr {$y + 0.11}]
        } elseif {$k < 5} {
            rect metal$k [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            rect metal$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            rect via$k [expr {$x - 0.11}] [expr {$y - 0.11}] [expr {$x + 0.11}] [expr {$y + 0.11}]
        } else {
            rect metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
            rect metal6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
            rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        }
    }
}

# one device from the kit's generator, centred on (cx, cy); flip mirrors it left to right.
# Without its bottom gate contacts the generator recentres the cell, which shifts every
# feature by 0.095 um; dy keeps that shift. The generator's own metal2 straps and port labels
# stay out: the straps short to the buses, and flattened the labels join every D, G and S.
proc dev {name type w l nf cx cy {flip 0} {contacts both}} {
    global D
    set extra {}
    set dy 0.0
    if {$contacts eq "top"} { set extra {botc 0}; set dy -0.095 }
    if {$contacts eq "bottom"} { set extra {topc 0}; set dy 0.095 }
    box 0 0 0 0
    eval magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf m 1 doports 0 viasrc 0 viadrn 0 viagate 0 $extra
    select cell $name
    if {$flip} { sideways }
    set b [box values]
    set width [expr {[lindex $b 2] - [lindex $b 0]}]
    set height [expr {[lindex $b 3] - [lindex $b 1]}]
    # the nwell of a pmos without top gate contacts reaches 0.13 um further up than down
    set up [expr {$type eq "pmos" && $contacts eq "bottom" ? 0.065 : 0.0}]
    move to [r [expr {$cx - $width / 2.0}]] [r [expr {$cy - $height / 2.0 + $up}]]
    select clear
    set D($name) [list $w $l $nf $cx [expr {$cy + $dy}] $flip]
}

# x of source or drain stripe k (0 to nf) and of gate k (0 to nf - 1)
proc sx {name k} {
    global D
    lassign $D($name) w l nf cx cy flip
    set x [expr {($k - $nf / 2.0) * ($l + 0.38)}]
    if {$flip} { set x [expr {-$x}] }
    return [r [expr {$cx + $x}]]
}
proc gx {name k} {
    global D
    lassign $D($name) w l nf cx cy flip
    set x [expr {($k + 0.5 - $nf / 2.0) * ($l + 0.38)}]
    if {$flip} { set x [expr {-$x}] }
    return [r [expr {$cx + $x}]]
}
# stripe ends, gate contact centres and the device centre line
proc stop {name} { global D; lassign $D($name) w l nf cx cy; return [r [expr {$cy + $w / 2.0 - 0.07}]] }
proc sbot {name} { global D; lassign $D($name) w l nf cx cy; return [r [expr {$cy - $w / 2.0 + 0.07}]] }
proc gtop {name} { global D; lassign $D($name) w l nf cx cy; return [r [expr {$cy + $w / 2.0 + 0.22}]] }
proc gbot {name} { global D; lassign $D($name) w l nf cx cy; return [r [expr {$cy - $w / 2.0 - 0.22}]] }
proc cy {name} { global D; return [lindex $D($name) 4] }

# gate contact pad grown away from the device to hold a via at (x, yv)
proc gpad {name k yv} {
    global D
    lassign $D($name) w l nf
    set x [gx $name $k]
    set h [expr {max(0.215, $l / 2.0 - 0.06)}]
    set yc [expr {$yv > [cy $name] ? [gtop $name] : [gbot $name]}]
    rect metal1 [expr {$x - $h}] [expr {$yc - 0.105}] [expr {$x + $h}] [expr {$yc + 0.105}]
    rect metal1 [expr {$x - 0.215}] $yc [expr {$x + 0.215}] [expr {$yv + ($yv > $yc ? 0.2 : -0.2)}]
}

# an unused gate contact, grown to the minimum metal1 area
proc gfill {name k top} {
    set x [gx $name $k]
    if {$top} {
        rect metal1 [expr {$x - 0.215}] [expr {[gtop $name] - 0.105}] [expr {$x + 0.215}] [expr {[gtop $name] + 0.2}]
    } else {
        rect metal1 [expr {$x - 0.215}] [expr {[gbot $name] - 0.2}] [expr {$x + 0.215}] [expr {[gbot $name] + 0.105}]
    }
}

# stripe k carried on metal1 to y
proc sext {name k y} {
    set x [sx $name $k]
    set y0 [expr {$y > [cy $name] ? [stop $name] : [sbot $name]}]
    rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y
}

# p+ tap (substrate) or n+ tap (nwell) bar with its metal1
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    rect $d [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $c $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

proc cap {name w cx cy} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $w l $w doports 0
    select cell $name
    set b [box values]
    set width [expr {[lindex $b 2] - [lindex $b 0]}]
    move to [r [expr {$cx - $width / 2.0}]] [r [expr {$cy - $width / 2.0}]]
    select clear
}

proc pin {name layer x y} {
    box [r [expr {$x - 0.1}]] [r [expr {$y - 0.1}]] [r [expr {$x + 0.1}]] [r [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# rows from the bottom: sinks on ib, input pair with the cmfb pairs and switches, pmos
# in one nwell, then the capacitors. Side p is on the left of x = 0, side n its mirror image.
set yS 0.0
set yB 9.0
set yP 22.0

# centre: bias diode halves, tail, input pair, cmfb diodes
dev MT nmos 1 2 6 0 $yS 0 top
dev MBa nmos 1 2 1 -9.7 $yS 0 top
dev MBb nmos 1 2 1 9.7 $yS 1 top
foreach k {0 1 2 3 4 5} name {MDa M1a M2a M2b M1b MDb} flip {0 0 0 1 1 1} {
    dev $name nmos 6 0.5 1 [expr {($k - 2.5) * 1.78}] $yB $flip
}
dev MC7 pmos 8 2 1 -2.2 $yP 1 bottom
dev MC8 pmos 8 2 1 2.2 $yP 0 bottom

# s is -1 on side p and 1 on side n; f flips a device on side n, g on side p
foreach s {-1 1} sink {M5 M6} second {M3 M4} load {ML1 ML2} sense {MC3 MC5} \
        ref {MC4 MC6} ctail {MC1 MC2} sa {MS1 MS3} sb {MS2 MS4} sc {MS5 MS7} sd {MS6 MS8} {
    set f [expr {$s > 0}]
    set g [expr {$s < 0}]
    dev $sink nmos 1 2 18 [expr {$s * 42.5}] $yS 0 top
    dev $ctail nmos 1 2 3 [expr {$s * 16.1}] $yS $f top
    dev $sense nmos 4 2 1 [expr {$s * 12.0}] $yB $f
    dev $ref nmos 4 2 1 [expr {$s * 9.0}] $yB $g
    dev $sa nmos 2 0.13 1 [expr {$s * 23.0}] $yB $g
    dev $sc nmos 0.5 0.13 1 [expr {$s * 26.0}] $yB $f
    dev $load pmos 8 2 1 [expr {$s * 6.5}] $yP $g bottom
    dev $second pmos 6 0.35 4 [expr {$s * 17.0}] $yP $f bottom
    dev $sb pmos 4 0.13 2 [expr {$s * 23.0}] $yP $g bottom
    dev $sd pmos 0.5 0.13 1 [expr {$s * 26.0}] $yP $f bottom
}

# rst driver, on side p only
dev MI1 nmos 0.5 0.13 1 -31.0 $yB 0 bottom
dev MI3 nmos 0.5 0.13 1 -34.0 $yB 0 bottom
dev MI2 pmos 1 0.13 1 -31.0 $yP 0 bottom
dev MI4 pmos 1 0.13 1 -34.0 $yP 0 bottom

# supplies and guard rings: a p+ ring around the nmos rows, one around the input pair, an
# n+ ring inside the nwell of the pmos row
tap p -65.3 -1.85 65.3 -1.35
tap p -65.3 14.4 65.3 14.9
tap p -65.8 -1.85 -65.3 14.9
tap p 65.3 -1.85 65.8 14.9
tap p -6.3 4.5 6.3 5.0
tap p -6.3 13.4 6.3 13.9
tap p -6.3 4.5 -5.8 13.9
tap p 5.8 4.5 6.3 13.9
rect metal1 -0.3 13.9 0.3 14.4
rect nwell -38.2 15.5 38.2 28.1
tap n -37.0 16.2 37.0 16.7
tap n -37.0 26.9 37.0 27.4
tap n -37.5 16.2 -37.0 27.4
tap n 37.0 16.2 37.5 27.4

# sinks: sources down to vss, gates on the ib line, drains up to metal2 buses
rect metal1 -63.9 0.52 63.9 0.73
foreach name {M5 M6 MC1 MC2 MT MBa MBb} {
    lassign $D($name) w l nf
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2} { sext $name $k -1.4 } elseif {[string match MB* $name]} {
            sext $name $k 0.6
        } else {
            via [sx $name $k] [cy $name] 1 2
            wire metal2 [sx $name $k] [cy $name] [sx $name $k] 1.6
        }
    }
}
wire metal2 -7.14 1.6 7.14 1.6
via 0 1.6 2 3
wire metal3 0 1.6 0 7.0
via 0 7.0 2 3

# input pair, A B B A between dummies
foreach name {MDa MDb} {
    set x [sx $name 0]
    set x1 [sx $name 1]
    rect metal1 [expr {min($x, $x1) - 0.15}] 5.675 [expr {max($x, $x1) + 0.15}] 12.325
}
rect metal1 -5.8 8.75 -5.04 9.25
rect metal1 5.04 8.75 5.8 9.25
foreach name {M1a M2a M2b M1b} {
    via [sx $name 1] 7.0 1 2
}
wire metal2 -2.23 7.0 2.23 7.0 0.4
via [sx M1a 0] 11.0 1 2
via [sx M1b 0] 11.0 1 2
wire metal2 -4.2 11.0 [sx M1b 0] 11.0
via -4.2 11.0 2 3
via [sx M2a 0] 10.0 1 2
via [sx M2b 0] 10.0 1 2
wire metal2 [sx M2a 0] 10.0 4.2 10.0
via 4.2 10.0 2 3
foreach name {M1a M1b} { gpad $name 0 12.5; via [gx $name 0] 12.5 1 2 }
wire metal2 [gx M1a 0] 12.5 [gx M1b 0] 12.5
foreach name {M2a M2b} { gpad $name 0 5.5; via [gx $name 0] 5.5 1 2 }
foreach name {M1a M1b} { gfill $name 0 0 }
foreach name {M2a M2b} { gfill $name 0 1 }
wire metal2 [gx M2a 0] 5.5 [gx M2b 0] 5.5

# cmfb: diodes in the middle of the pmos row, replica pairs beside the input pair
foreach name {MC7 MC8} {
    set x [sx $name 0]
    sext $name 0 [gbot $name]
    rect metal1 [expr {min($x, [gx $name 0]) - 0.13}] [expr {[gbot $name] - 0.105}] \
        [expr {max($x, [gx $name 0]) + 0.13}] [expr {[gbot $name] + 0.105}]
    sext $name 1 26.9
}
gpad MC7 0 17.45
via [gx MC7 0] 17.45 1 2
wire metal2 -13.19 17.45 13.19 17.45
via [sx MC8 0] 20.0 1 3
wire metal3 [sx MC8 0] 20.0 [sx MC8 0] 14.5
via [sx MC8 0] 14.5 2 3
wire metal2 -7.81 14.5 7.81 14.5
wire metal2 -9.0 3.2 9.0 3.2

# side p on the left, side n on the right
foreach s {-1 1} sink {M5 M6} second {M3 M4} load {ML1 ML2} \
        sense {MC3 MC5} ref {MC4 MC6} ctail {MC1 MC2} sa {MS1 MS3} sb {MS2 MS4} \
        sc {MS5 MS7} sd {MS6 MS8} cm {C1 C2} cr {C3 C4} {
    # output bus of the sink and the output spine
    set xo [expr {$s * 21.08}]
    wire metal2 [sx $sink 0] 1.6 [sx $sink 18] 1.6
    via $xo 1.6 2 3
    wire metal3 $xo 1.6 $xo 29.5
    # cmfb tail and replica pair
    wire metal2 [sx $ctail 0] 1.6 [expr {$s * 10.5}] 1.6
    wire metal2 [expr {$s * 10.5}] 1.6 [expr {$s * 10.5}] 7.5
    rect metal1 [expr {min([sx $sense 1], [sx $ref 1]) - 0.13}] 7.1 [expr {max([sx $sense 1], [sx $ref 1]) + 0.13}] 10.9
    via [expr {$s * 10.5}] 7.5 1 2
    via [sx $sense 0] 10.5 1 3
    wire metal3 [sx $sense 0] 10.5 [sx $sense 0] 17.45
    via [sx $sense 0] 17.45 2 3
    via [sx $ref 0] 10.5 1 3
    wire metal3 [sx $ref 0] 10.5 [sx $ref 0] 14.5
    via [sx $ref 0] 14.5 2 3
    gpad $ref 0 3.2
    via [gx $ref 0] 3.2 1 2
    gpad $sense 0 12.8
    via [gx $sense 0] 12.8 1 2
    wire metal2 [gx $sense 0] 12.8 $xo 12.8
    via $xo 12.8 2 3
    # load and first-stage output spine
    set xs [expr {$s * 4.2}]
    via [sx $load 0] 22.5 1 2
    wire metal2 [sx $load 0] 22.5 $xs 22.5
    via $xs 22.5 2 3
    sext $load 1 26.9
    gpad $load 0 17.45
    via [gx $load 0] 17.45 1 2
    wire metal3 $xs [expr {$s < 0 ? 11.0 : 10.0}] $xs 28.5
    via $xs 18.6 2 3
    wire metal2 $xs 18.6 [expr {$s * 27.4}] 18.6
    # second stage
    foreach k {0 2 4} { via [sx $second $k] 21.0 1 2 }
    wire metal2 [sx $second 0] 21.0 $xo 21.0
    wire metal2 [sx $second 4] 21.0 $xo 21.0
    via $xo 21.0 2 3
    foreach k {1 3} { sext $second $k 26.9 }
    rect metal1 [expr {min([gx $second 0], [gx $second 3]) - 0.215}] 18.77 \
        [expr {max([gx $second 0], [gx $second 3]) + 0.215}] 18.98
    rect metal1 [expr {$s * 17.0 - 0.215}] 18.4 [expr {$s * 17.0 + 0.215}] 18.98
    via [expr {$s * 17.0}] 18.6 1 2
    # reset miller switches: outp to xp on rsti and rstb, o1n to xp on rstb and rsti
    set xx [expr {$s * 24.6}]
    set xn [expr {$s * 27.4}]
    wire metal3 $xx 8.5 $xx 29.5
    rect metal2 [expr {$xx - 0.2}] 8.5 [expr {$xx + 0.2}] 9.0
    rect metal3 [expr {$xx - 0.2}] 8.5 [expr {$xx + 0.2}] 9.0
    gfill $sa 0 1
    gfill $sc 0 1
    wire metal3 $xn 9.0 $xn 22.1
    via [sx $sa 0] 9.5 1 2
    wire metal2 [sx $sa 0] 9.5 $xo 9.5
    via $xo 9.5 2 3
    via [sx $sa 1] 8.5 1 2
    wire metal2 [sx $sa 1] 8.5 $xx 8.5
    via $xx 8.5 2 3
    gpad $sa 0 7.4
    via [gx $sa 0] 7.4 1 3
    wire metal3 [gx $sa 0] 7.4 [gx $sa 0] 4.0
    via [gx $sa 0] 4.0 3 4
    via [sx $sc 1] 9.0 1 2
    wire metal2 [sx $sc 1] 9.0 $xx 9.0
    via $xx 9.0 2 3
    via [sx $sc 0] 9.0 1 2
    wire metal2 [sx $sc 0] 9.0 $xn 9.0
    via $xn 9.0 2 3
    via $xn 18.6 2 3
    gpad $sc 0 8.1
    via [gx $sc 0] 8.1 1 3
    wire metal3 [gx $sc 0] 8.1 [gx $sc 0] 4.8
    via [gx $sc 0] 4.8 3 4
    foreach k {0 2} { via [sx $sb $k] 23.5 1 2 }
    wire metal2 [sx $sb 2] 23.5 $xo 23.5
    via $xo 23.5 2 3
    via [sx $sb 1] 21.0 1 2
    wire metal2 [sx $sb 1] 21.0 $xx 21.0
    via $xx 21.0 2 3
    rect metal1 [expr {min([gx $sb 0], [gx $sb 1]) - 0.215}] 19.77 \
        [expr {max([gx $sb 0], [gx $sb 1]) + 0.215}] 19.98
    rect metal1 [expr {$s * 23.0 - 0.215}] 19.4 [expr {$s * 23.0 + 0.215}] 19.98
    via [expr {$s * 23.0}] 19.6 1 3
    wire metal3 [expr {$s * 23.0}] 19.6 [expr {$s * 23.0}] 16.0
    via [expr {$s * 23.0}] 16.0 3 4
    via [sx $sd 1] 22.1 1 2
    wire metal2 [sx $sd 1] 22.1 $xx 22.1
    via $xx 22.1 2 3
    via [sx $sd 0] 22.1 1 2
    wire metal2 [sx $sd 0] 22.1 $xn 22.1
    via $xn 22.1 2 3
    gpad $sd 0 21.3
    via [gx $sd 0] 21.3 1 3
    wire metal3 [gx $sd 0] 21.3 [gx $sd 0] 15.0
    via [gx $sd 0] 15.0 3 4
    # miller capacitor, and the reset miller as four units, top plates on the first-stage output
    cap $cm 24.49 [expr {$s * 14.0}] 44.0
    foreach u {a b c d} x {41.0 68.0 41.0 68.0} y {44.0 44.0 71.0 71.0} {
        cap $cr$u 24.49 [expr {$s * $x}] $y
    }
    rect metal6 [expr {$s * 25.5}] 42.0 [expr {$s * 29.5}] 46.0
    rect metal6 [expr {$s * 53.0}] 42.0 [expr {$s * 56.0}] 46.0
    rect metal6 [expr {$s * 53.0}] 69.0 [expr {$s * 56.0}] 73.0
    rect metal6 [expr {$s * 39.0}] 55.5 [expr {$s * 43.0}] 59.5
    rect metal6 [expr {$s * 66.0}] 55.5 [expr {$s * 70.0}] 59.5
    rect metal5 [expr {$s * 53.5}] 40.0 [expr {$s * 55.5}] 48.0
    rect metal5 [expr {$s * 53.5}] 67.0 [expr {$s * 55.5}] 75.0
    rect metal5 [expr {$s * 39.5}] 56.5 [expr {$s * 42.5}] 58.5
    rect metal5 [expr {$s * 66.5}] 56.5 [expr {$s * 69.5}] 58.5
    via $xs 28.5 3 6
    rect metal6 [expr {$s * 3.2}] 27.6 [expr {$s * 5.2}] 32.5
    via $xo 29.5 3 5
    rect metal5 [expr {$s * 20.58}] 29.0 [expr {$s * 21.58}] 31.6
    via $xx 29.5 3 5
    rect metal5 $xx 29.0 [expr {$s * 41.5}] 30.0
    rect metal5 [expr {$s * 40.5}] 29.0 [expr {$s * 41.5}] 31.6
}

# rst driver: rst in on metal3, rstb and rsti out to both sides on metal4
gpad MI1 0 8.3
via -31.0 8.3 1 2
wire metal2 -31.0 8.3 -30.0 8.3
via -30.0 8.3 2 3
gpad MI2 0 21.0
via -31.0 21.0 1 2
wire metal2 -31.0 21.0 -30.0 21.0
via -30.0 21.0 2 3
wire metal3 -30.0 8.3 -30.0 21.0
foreach name {MI1 MI2} y {9.1 22.1} {
    via [sx $name 0] $y 1 2
    wire metal2 [sx $name 0] $y -32.5 $y
    via -32.5 $y 2 3
}
foreach name {MI3 MI4} y {8.3 21.0} {
    gpad $name 0 $y
    via -34.0 $y 1 2
    wire metal2 -34.0 $y -32.5 $y
    via -32.5 $y 2 3
}
foreach name {MI3 MI4} y {9.1 22.1} {
    via [sx $name 0] $y 1 2
    wire metal2 [sx $name 0] $y -35.5 $y
    via -35.5 $y 2 3
}
sext MI1 1 14.45
sext MI3 1 14.45
sext MI2 1 26.9
sext MI4 1 26.9
wire metal3 -32.5 4.8 -32.5 22.1
wire metal3 -35.5 4.0 -35.5 22.1
foreach y {4.8 16.0} { via -32.5 $y 3 4; wire metal4 -32.5 $y 26.0 $y }
foreach y {4.0 15.0} { via -35.5 $y 3 4; wire metal4 -35.5 $y 26.0 $y }

pin inp metal2 0 12.5
pin inn metal2 0 5.5
pin outp metal3 -21.08 5.0
pin outn metal3 21.08 5.0
pin vcm metal2 0 3.2
pin ib metal1 0 0.625
pin rst metal3 -30.0 15.5
pin vdd metal1 0 27.15
pin vss metal1 0 -1.6

gds write ota
quit -noprompt
