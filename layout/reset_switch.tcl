drc off
load reset_switch
box 0 0 0 0

proc um {value} { return "${value}um" }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a cut of 0.2 um square, with both metals
proc via {type x y} {
    rect $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc hwire {layer x1 x2 y {width 0.3} {ext 0.11}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $ext}] [expr {$y - $half}] [expr {max($x1, $x2) + $ext}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - 0.11}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.11}]
}

proc label_port {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# place a device centred on (x, y) and return where its strips, bars and gate lie; gate
# contacts sit at both ends of the fingers, and the one on the side named is wired
proc device {name type w nf x y gate} {
    set hx [expr {$nf * 0.255 + 0.51}]
    set hy [expr {$w / 2.0 + 0.59}]
    box [um [expr {$x - $hx}]] [um [expr {$y - $hy}]] [um [expr {$x - $hx}]] [um [expr {$y - $hy}]]
    magic::gencell sg13g2::$type $name w $w l 0.13 nf $nf m 1 guard 1 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0 topc 1 botc 1
    set end [expr {$w / 2.0 - 0.07}]
    set pad [expr {$w / 2.0 + 0.22}]
    if {$gate eq "top"} { set away -1 } else { set away 1 }
    set gy [expr {$y - $away * $pad}]
    set even [expr {$y + $away * ($end - 0.25)}]
    set odd [expr {$y + $away * ($end - 1.05)}]
    # a single finger's gate pads are widened to the least metal1 area
    if {$nf == 1} {
        set even $y
        set odd $y
        foreach py [list [expr {$y - $pad}] [expr {$y + $pad}]] {
            rect metal1 [expr {$x - 0.3}] [expr {$py - 0.08}] [expr {$x + 0.3}] [expr {$py + 0.08}]
        }
    }
    # the cut on the gate pad needs 10 nm of metal1 across the pad and 50 nm along it
    rect metal1 [expr {$x - 0.145}] [expr {$gy - 0.11}] [expr {$x + 0.145}] [expr {$gy + 0.11}]
    return [dict create x $x y $y w $w nf $nf gy $gy even $even odd $odd \
        ring [expr {$w / 2.0 + 0.67}]]
}

proc strip {d i} {
    return [expr {[dict get $d x] + ($i - [dict get $d nf] / 2.0) * 0.51}]
}

# join the even strips and the odd strips on metal2 and run each bar out to a metal3 line
proc bars {d evenx oddx} {
    set nf [dict get $d nf]
    foreach parity {even odd} target [list $evenx $oddx] {
        set y [dict get $d $parity]
        set first [expr {$parity eq "even" ? 0 : 1}]
        if {$nf == 1} {
            set xs [list [strip $d $first]]
        } else {
            set xs {}
            for {set i $first} {$i <= $nf} {incr i 2} { lappend xs [strip $d $i] }
        }
        # a single finger's bars are narrower, to clear the gate's cut, and reach
        # 50 nm past their cuts instead
        if {$nf == 1} { set shape {0.26 0.15} } else { set shape {0.3 0.11} }
        foreach x $xs { via via1 $x $y }
        hwire metal2 [lindex $xs 0] $target $y {*}$shape
        hwire metal2 [lindex $xs end] $target $y {*}$shape
        via via2 $target $y
    }
}

# gate bar to its metal4 track: metal2 stub, a short metal3 jog, via3
proc gate {d track jog} {
    set x [dict get $d x]
    set gy [dict get $d gy]
    via via1 $x $gy
    vwire metal2 $x $gy $track
    via via2 $x $track
    hwire metal3 $x [expr {$x + $jog}] $track
    via via3 [expr {$x + $jog}] $track
}

# tie a guard ring to a metal1 rail
proc tie {d rail} {
    set x [dict get $d x]
    set y [dict get $d y]
    set edge [expr {$rail > $y ? $y + [dict get $d ring] - 0.1 : $y - [dict get $d ring] + 0.1}]
    rect metal1 [expr {$x - 0.3}] $edge [expr {$x + 0.3}] $rail
}

# Side p lies on the left and side n is its mirror image on the right, so the two summing
# nodes see the same leakage and capacitance. The nmos row has its gates wired on top, the
# pmos row below, with rsti and rstb on metal4 between them. The rst driver sits on the axis.
set nrow 0.0
set prow 9.5
set rsti 3.5
set rstb 4.5
set vss -3.2
set vdd 13.3
set midtrack -4.2
set vcmtrack -5.0

foreach side {p n} s {-1 1} {
    set outer [expr {$s * 15.9}]
    set clamp [expr {$s * 8.9}]
    set inner [expr {$s * 5.0}]
    set outline [expr {$s * 21.2}]
    set mid1 [expr {$s * 10.3}]
    set vcmline [expr {$s * 7.5}]
    set mid2 [expr {$s * 6.7}]
    set sumline [expr {$s * 3.3}]
    set in [expr {-$s * 0.6}]

    # outer gate, even strips on the middle node
    set op [device MO${side}P sg13_lv_pmos 4 16 $outer $prow bottom]
    set on [device MO${side}N sg13_lv_nmos 4 4 $outer $nrow top]
    bars $op $mid1 $outline
    bars $on $mid1 $outline
    gate $op $rstb $in
    gate $on $rsti $in

    # middle clamp, left strip of side p on the middle node
    set kp [device MK${side}P sg13_lv_pmos 0.5 1 $clamp $prow bottom]
    set kn [device MK${side}N sg13_lv_nmos 0.5 1 $clamp $nrow top]
    if {$s < 0} { set order [list $mid1 $vcmline] } else { set order [list $vcmline $mid1] }
    bars $kp {*}$order
    bars $kn {*}$order
    # the clamp's pmos gate runs straight down to rsti; its nmos gate steps aside to pass it
    gate $kp $rsti $in
    set kx [dict get $kn x]
    set ky [dict get $kn gy]
    set step [expr {$kx - $in}]
    via via1 $kx $ky
    vwire metal2 $kx $ky 2.8
    hwire metal2 $kx $step 2.8
    vwire metal2 $step 2.8 $rstb
    via via2 $step $rstb
    hwire metal3 $step $kx $rstb
    via via3 $kx $rstb

    # inner gate, odd strip on the summing node
    set sp [device MS${side}P sg13_lv_pmos 5 2 $inner $prow bottom]
    set sn [device MS${side}N sg13_lv_nmos 4 2 $inner $nrow top]
    bars $sp $mid2 $sumline
    bars $sn $mid2 $sumline
    gate $sp $rstb $in
    gate $sn $rsti $in

    foreach d [list $op $kp $sp] { tie $d $vdd }
    foreach d [list $on $kn $sn] { tie $d $vss }

    # metal3 lines down to the tracks
    vwire metal3 $outline [dict get $op odd] [dict get $on odd]
    vwire metal3 $mid1 [dict get $op even] $midtrack
    vwire metal3 $mid2 [dict get $sp even] $midtrack
    vwire metal3 $vcmline [dict get $kp even] $vcmtrack
    vwire metal3 $sumline [dict get $sp odd] [dict get $sn odd]
    hwire metal4 $mid1 $mid2 $midtrack 0.4
    via via3 $mid1 $midtrack
    via via3 $mid2 $midtrack
    via via3 $vcmline $vcmtrack

    label_port out$side metal3 $outline [dict get $op odd]
    label_port sum$side metal3 $sumline [dict get $sp odd]
}

# rst driver: rstb from the first inverter, rsti from the second
set i1p [device MI2 sg13_lv_pmos 1 1 -1.3 $prow bottom]
set i1n [device MI1 sg13_lv_nmos 0.5 1 -1.3 $nrow top]
set i2p [device MI4 sg13_lv_pmos 1 1 1.3 $prow bottom]
set i2n [device MI3 sg13_lv_nmos 0.5 1 1.3 $nrow top]
foreach d [list $i1p $i2p] { tie $d $vdd }
foreach d [list $i1n $i2n] { tie $d $vss }
# the two driver wells joined, both on vdd
rect nwell -0.3 [expr {$prow - 1.55}] 0.3 [expr {$prow + 1.55}]

# sources strapped to their guard rings on metal1, drains on the axis side
foreach d [list $i1p $i1n $i2p $i2n] sign {-1 -1 1 1} {
    set x [dict get $d x]
    set y [dict get $d odd]
    rect metal1 [expr {$x + $sign * 0.75}] [expr {$y - 0.12}] [expr {$x + $sign * 0.15}] [expr {$y + 0.12}]
}
foreach d [list $i1p $i1n $i2p $i2n] sign {-1 -1 1 1} {
    set drain [expr {[dict get $d x] - $sign * 0.255}]
    set line [expr {$sign * 0.3}]
    via via1 $drain [dict get $d odd]
    hwire metal2 $drain $line [dict get $d odd]
    via via2 $line [dict get $d odd]
}
vwire metal3 -0.3 [dict get $i1n odd] [dict get $i1p odd]
vwire metal3 0.3 [dict get $i2n odd] [dict get $i2p odd]
via via3 -0.3 $rstb
via via3 0.3 $rsti

# inverter inputs, each a metal2 line from the nmos gate to the pmos gate
foreach pair [list [list $i1n $i1p] [list $i2n $i2p]] {
    lassign $pair n p
    via via1 [dict get $n x] [dict get $n gy]
    via via1 [dict get $p x] [dict get $p gy]
    vwire metal2 [dict get $n x] [dict get $n gy] [dict get $p gy]
}
via via2 1.3 $rstb
hwire metal3 1.3 1.9 $rstb
via via3 1.9 $rstb

# tracks and rails
hwire metal4 -16.2 16.2 $rsti 0.4
hwire metal4 -16.2 16.2 $rstb 0.4
hwire metal4 -7.5 7.5 $vcmtrack 0.4
hwire metal1 -21.4 21.4 $vss 0.4
hwire metal1 -21.4 21.4 $vdd 0.4

label_port vcm metal4 0 $vcmtrack
label_port rst metal2 -1.3 [expr {($rsti + $rstb) / 2.0}]
label_port vdd metal1 0 $vdd
label_port vss metal1 0 $vss

select top cell
gds write reset_switch.gds
quit -noprompt
