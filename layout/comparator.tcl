drc off
cellname rename (UNNAMED) comparator
snap internal

proc r {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [r [expr {min($x1, $x2)}]] [r [expr {min($y1, $y2)}]] \
        [r [expr {max($x1, $x2)}]] [r [expr {max($y1, $y2)}]]
    paint $layer
}

proc wire {layer x1 y1 x2 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# via stack from metal a to metal b; landings above metal1 are 0.38 um square for the
# minimum area of a lone landing
proc via {x y a b} {
    for {set k $a} {$k < $b} {incr k} {
        set n [expr {$k + 1}]
        if {$k == 1} {
            rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        } else {
            rect metal$k [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        }
        rect metal$n [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
        rect via$k [expr {$x - 0.11}] [expr {$y - 0.11}] [expr {$x + 0.11}] [expr {$y + 0.11}]
    }
}

# one device from the kit's generator, without its own vias, centred on (cx, cy); flip
# mirrors it left to right. Dropping the gate contacts on one side moves the diffusion off
# the cell's centre, by dy.
proc dev {name type w l nf cx cy {flip 0} {contacts top}} {
    global D
    if {$contacts eq "top"} {
        set extra {botc 0}
        set dy [expr {$type eq "nmos" ? -0.095 : -0.03}]
    } else {
        set extra {topc 0}
        set dy [expr {$type eq "nmos" ? 0.095 : 0.03}]
    }
    box 0 0 0 0
    eval magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf m 1 \
        viasrc 0 viadrn 0 viagate 0 $extra
    select cell $name
    if {$flip} { sideways }
    set b [box values]
    set width [expr {[lindex $b 2] - [lindex $b 0]}]
    set height [expr {[lindex $b 3] - [lindex $b 1]}]
    move to [r [expr {$cx - $width / 2.0}]] [r [expr {$cy - $height / 2.0}]]
    select clear
    set D($name) [list $w $l $nf $cx [expr {$cy + $dy}] $flip $contacts]
}

# x of source or drain stripe k (0 to nf) and of gate k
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
proc cy {name} { global D; return [lindex $D($name) 4] }
proc stop {name} { global D; lassign $D($name) w l nf cx cy; return [r [expr {$cy + $w / 2.0 - 0.07}]] }
proc sbot {name} { global D; lassign $D($name) w l nf cx cy; return [r [expr {$cy - $w / 2.0 + 0.07}]] }
# centre of the gate contacts
proc gy {name} {
    global D
    lassign $D($name) w l nf cx cy flip contacts
    if {$contacts eq "top"} { return [r [expr {$cy + $w / 2.0 + 0.22}]] }
    return [r [expr {$cy - $w / 2.0 - 0.22}]]
}

# stripe k carried on metal1 to y
proc sext {name k y} {
    set x [sx $name $k]
    set y0 [expr {$y > [cy $name] ? [stop $name] : [sbot $name]}]
    rect metal1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y
}

# metal1 from gate contact k to y, where a via lands
proc riser {name k y} {
    set x [gx $name $k]
    set g [gy $name]
    rect metal1 [expr {$x - 0.13}] [expr {min($g - 0.08, $y - 0.18)}] \
        [expr {$x + 0.13}] [expr {max($g + 0.08, $y + 0.18)}]
}

# metal1 bar along the gate contacts k0 to k1 of a device
proc gatebar {name k0 k1 {x0 {}} {x1 {}}} {
    global D
    lassign $D($name) w l
    set h [expr {max(0.13, $l / 2.0 - 0.02)}]
    set a [gx $name $k0]
    set b [gx $name $k1]
    if {$x0 eq {}} { set x0 [expr {min($a, $b) - $h}] }
    if {$x1 eq {}} { set x1 [expr {max($a, $b) + $h}] }
    rect metal1 $x0 [expr {[gy $name] - 0.08}] $x1 [expr {[gy $name] + 0.08}]
}

# p+ tap (substrate) or n+ tap (nwell) bar with its metal1
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    rect $d [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect $c $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

proc pin {name layer x y} {
    box [r [expr {$x - 0.1}]] [r [expr {$y - 0.1}]] [r [expr {$x + 0.1}]] [r [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# mirror-symmetric about x = 0, node b on the left and node a on the right

# sinks, 2u/4u fingers like the diode
set sinks {MG2a MG2b MT2a MT2b MB MT1a MT1b}
foreach name $sinks i {0 1 2 3 4 5 6} {
    dev $name nmos 2 4 11 0 [expr {4.0 * $i}]
}
foreach name $sinks {
    set c [cy $name]
    tap p -25.3 [expr {$c - 1.95}] 25.3 [expr {$c - 1.65}]
    for {set k 0} {$k <= 11} {incr k 2} { sext $name $k [expr {$c - 1.8}] }
    if {$name eq "MB"} {
        gatebar $name 0 10 {} [expr {[sx $name 11] + 0.13}]
    } else {
        gatebar $name 0 10
    }
    via [gx $name 0] [gy $name] 1 2
    if {$name eq "MB"} {
        for {set k 1} {$k <= 11} {incr k 2} { sext $name $k [gy $name] }
    } else {
        for {set k 1} {$k <= 11} {incr k 2} { via [sx $name $k] $c 1 2 }
        wire metal2 [sx $name 1] $c [sx $name 11] $c
    }
}
# nbias down the left end of the gate bars, to the foot of the rppd
set xnb [gx MB 0]
wire metal2 $xnb -3.025 $xnb [gy MT1b]
foreach name {MG2a MG2b} {
    wire metal2 [sx $name 11] [cy $name] 31.0 [cy $name]
    via 31.0 [cy $name] 2 3
}
foreach name {MT2a MT2b} { via 12.6 [cy $name] 2 3 }
foreach name {MT1a MT1b} { via 0.0 [cy $name] 2 3 }

# rppd, 27 mV at 2 uA between ib and the diode, straight and without its guard ring
box 0 0 0 0
magic::gencell sg13g2::rppd R1 w 0.5 l 26 m 1 bar 0 guard 0
select cell R1
set b [box values]
move to [r [expr {-28.5 - ([lindex $b 2] - [lindex $b 0]) / 2.0}]] \
    [r [expr {10.215 - ([lindex $b 3] - [lindex $b 1]) / 2.0}]]
select clear
# the top end meets ib between two rows of trim switches
via -28.5 -3.025 1 2
wire metal2 -28.5 -3.025 $xnb -3.025
via -28.5 23.455 1 2
wire metal2 -28.5 23.455 -47.0 23.455

# residue row and reference row, A B B A A B B A between dummies
set yR 31.0
set yQ 38.5
set xs {-23.4 -18.2 -13.0 -7.8 -2.6 2.6 7.8 13.0 18.2 23.4}
set rowR {DR0 M1a M2a M2b M1b M1c M2c M2d M1d DR9}
set rowQ {DQ0 M4a M3a M3b M4b M4c M3c M3d M4d DQ9}
foreach row [list $rowR $rowQ] y [list $yR $yQ] {
    foreach name $row x $xs k {0 1 2 3 4 5 6 7 8 9} {
        dev $name nmos 5 4 1 $x $y [expr {$k >= 5}]
    }
}
tap p -26.7 27.4 26.7 27.7
tap p -26.7 [expr {[cy DQ0] + 4.7}] 26.7 [expr {[cy DQ0] + 5.0}]
tap p -26.7 27.4 -26.4 [expr {[cy DQ0] + 5.0}]
tap p 26.4 27.4 26.7 [expr {[cy DQ0] + 5.0}]
# the ring's foot joins the top rail of the sinks
rect metal1 -26.76 22.0 -26.34 27.5
rect metal1 26.34 22.0 26.76 27.5
rect metal1 -26.76 [expr {[cy MT1b] - 1.95}] -25.2 [expr {[cy MT1b] - 1.65}]
rect metal1 25.2 [expr {[cy MT1b] - 1.95}] 26.76 [expr {[cy MT1b] - 1.65}]

# stripe 0 is the outer one (source), stripe 1 the inner one (drain)
foreach row [list $rowR $rowQ] tail {tail_residue tail_reference} \
        first {inp refn} second {inn refp} {
    set c [cy [lindex $row 0]]
    foreach name [lrange $row 1 8] {
        via [sx $name 0] [expr {$c - 1.2}] 1 2
        if {[string match M1* $name] || [string match M4* $name]} {
            via [sx $name 1] [expr {$c + 1.4}] 1 2
            riser $name 0 [expr {$c + 3.4}]
            via [gx $name 0] [expr {$c + 3.4}] 1 2
        } else {
            via [sx $name 1] [expr {$c + 0.4}] 1 2
            riser $name 0 [expr {$c + 4.0}]
            via [gx $name 0] [expr {$c + 4.0}] 1 2
        }
    }
    wire metal2 [sx [lindex $row 1] 0] [expr {$c - 1.2}] [sx [lindex $row 8] 0] [expr {$c - 1.2}]
    wire metal2 -28.0 [expr {$c + 0.4}] 10.81 [expr {$c + 0.4}]
    wire metal2 -16.01 [expr {$c + 1.4}] 28.0 [expr {$c + 1.4}]
    wire metal2 [gx [lindex $row 1] 0] [expr {$c + 3.4}] 27.0 [expr {$c + 3.4}]
    wire metal2 -27.0 [expr {$c + 4.0}] [gx [lindex $row 7] 0] [expr {$c + 4.0}]
    via -28.0 [expr {$c + 0.4}] 2 3
    via 28.0 [expr {$c + 1.4}] 2 3
    # dummies: gate and both stripes on the ring
    foreach name [list [lindex $row 0] [lindex $row 9]] side {-1 1} {
        set a [sx $name 0]
        set b [sx $name 1]
        rect metal1 [expr {min($a, $b) - 0.13}] [expr {[stop $name] - 0.3}] \
            [expr {max($a, $b) + 0.13}] [expr {[gy $name] + 0.08}]
        rect metal1 $a [expr {$c - 0.15}] [expr {$side * 26.5}] [expr {$c + 0.15}]
    }
}
via 0.0 [expr {[cy M1a] - 1.2}] 2 3
wire metal3 0.0 [cy MT1a] 0.0 [expr {[cy M1a] - 1.2}]
via 12.6 [expr {[cy M4a] - 1.2}] 2 3
wire metal3 12.6 [cy MT2a] 12.6 [expr {[cy M4a] - 1.2}]

# pmos mirror and the gain device in one nwell, sources up to the n+ bar
set yP 50.0
foreach name {M5a M6a M6b M5b} x {-5.4 -1.8 1.8 5.4} flip {0 0 1 1} {
    dev $name pmos 8 2 1 $x $yP $flip bottom
}
dev MG1 pmos 8 1 1 10.0 $yP 0 bottom
set c [cy M5a]
rect nwell -10.4 [expr {$c - 5.0}] 12.9 [expr {$c + 5.5}]
tap n -9.7 [expr {$c + 4.6}] 12.2 [expr {$c + 4.9}]
tap n -9.7 [expr {$c - 4.0}] -9.4 [expr {$c + 4.9}]
tap n 11.9 [expr {$c - 4.0}] 12.2 [expr {$c + 4.9}]
foreach name {M5a M6a M6b M5b MG1} { sext $name 0 [expr {$c + 4.7}] }
gatebar M5a 0 0 -7.6 [expr {[gx M5b 0] + 0.98}]
via -7.4 [gy M5a] 1 2
wire metal2 -7.4 [gy M5a] -7.4 [expr {$c + 1.5}]
foreach name {M5a M5b} { via [sx $name 1] [expr {$c + 1.5}] 1 2 }
foreach name {M6a M6b} { via [sx $name 1] [expr {$c - 1.5}] 1 2 }
wire metal2 -28.0 [expr {$c + 1.5}] [sx M5b 1] [expr {$c + 1.5}]
wire metal2 [sx M6a 1] [expr {$c - 1.5}] 28.0 [expr {$c - 1.5}]
via -28.0 [expr {$c + 1.5}] 2 3
via 28.0 [expr {$c - 1.5}] 2 3
wire metal3 -28.0 [expr {[cy M1a] + 0.4}] -28.0 [expr {$c + 1.5}]
wire metal3 28.0 [expr {[cy M1a] + 1.4}] 28.0 57.0
# gain device: gate on a, drain on gain
rect metal1 [expr {[gx MG1 0] - 0.48}] [expr {[gy MG1] - 0.08}] [expr {[gx MG1 0] + 0.48}] [expr {[gy MG1] + 0.08}]
via [gx MG1 0] [gy MG1] 1 2
wire metal2 [gx MG1 0] [gy MG1] 28.0 [gy MG1]
via 28.0 [gy MG1] 2 3
via [sx MG1 1] $c 1 2
wire metal2 [sx MG1 1] $c 31.0 $c
via 31.0 $c 2 3
wire metal3 31.0 [cy MG2a] 31.0 $c

# output inverters, pmos over nmos, gate risers between them
proc column {p n c yin} {
    rect metal1 [expr {$c - 0.13}] [expr {[gy $n] - 0.08}] [expr {$c + 0.13}] [expr {[gy $p] + 0.08}]
    via $c $yin 1 2
    via [sx $n 1] [cy $n] 1 2
    via [sx $p 1] [cy $p] 1 2
    wire metal2 [sx $n 1] [cy $n] [expr {$c + 0.8}] [cy $n] 0.38
    wire metal2 [sx $p 1] [cy $p] [expr {$c + 0.8}] [cy $p] 0.38
    wire metal2 [expr {$c + 0.8}] [cy $n] [expr {$c + 0.8}] [cy $p]
}
foreach p {MO1p MO2p} n {MO1n MO2n} c {34.0 36.0} {
    dev $n nmos 0.5 0.13 1 $c 40.0
    dev $p pmos 1 0.13 1 $c 44.5 0 bottom
    column $p $n $c 42.2
    sext $n 0 38.55
    sext $p 0 46.75
}
rect nwell 32.6 42.8 38.2 47.6
tap n 33.0 46.6 37.8 46.9
tap p 33.0 38.4 37.8 38.7
wire metal2 31.0 42.2 34.0 42.2
via 31.0 42.2 2 3
wire metal2 34.8 42.2 36.0 42.2

# trim units and their switches, one row each; unit gates 27 mV above the diode on ib
set units {}
for {set j 0} {$j < 15} {incr j} {
    set y [expr {2.0 + 2.8 * $j}]
    dev MU[expr {$j + 1}] nmos 1 20 1 -47.0 $y
    dev MS[expr {$j + 1}] nmos 0.5 0.13 1 -34.3 $y
    lappend units [expr {$j + 1}]
}
tap p -58.6 0.0 -58.3 43.0
set enables {en0 en1 en1 seg1 seg1 seg1 seg1 seg2 seg2 seg2 seg2 seg3 seg3 seg3 seg3}
array set xe {en0 -31.0 en1 -30.4 seg1 -29.8 seg2 -29.2 seg3 -28.6}
foreach j $units e $enables {
    set u MU$j
    set s MS$j
    set c [cy $u]
    rect metal1 -58.3 [expr {$c - 0.13}] [sx $u 0] [expr {$c + 0.13}]
    rect metal1 [sx $u 1] [expr {$c - 0.13}] [sx $s 0] [expr {$c + 0.13}]
    rect metal1 [expr {[gx $u 0] - 0.2}] [expr {[gy $u] - 0.08}] [expr {[gx $u 0] + 0.2}] [expr {[gy $u] + 0.18}]
    via [gx $u 0] [expr {[gy $u] + 0.1}] 1 2
    via [sx $s 1] $c 1 3
    riser $s 0 [expr {$c + 1.1}]
    via [gx $s 0] [expr {$c + 1.1}] 1 2
    wire metal2 [gx $s 0] [expr {$c + 1.1}] $xe($e) [expr {$c + 1.1}]
    via $xe($e) [expr {$c + 1.1}] 2 3
}
wire metal2 -47.0 [expr {[gy MU1] + 0.1}] -47.0 [expr {[gy MU15] + 0.1}]
wire metal3 [sx MS1 1] [cy MS1] [sx MS1 1] 46.905

# sign switches: trim into b raises the threshold, into a lowers it
dev MSB nmos 1 0.13 1 -35.0 47.0
dev MSA nmos 1 0.13 1 -32.0 47.0
set c [cy MSB]
via [sx MSB 0] $c 1 2
via [sx MSA 0] $c 1 2
wire metal2 [sx MSB 0] $c [sx MSA 0] $c
via [sx MS1 1] $c 2 3
sext MSB 1 44.8
sext MSA 1 45.4
via [sx MSB 1] 45.0 1 2
wire metal2 [sx MSB 1] 45.0 -28.0 45.0
via -28.0 45.0 2 3
via [sx MSA 1] 45.6 1 3
wire metal3 [sx MSA 1] 45.6 [sx MSA 1] 57.0
via [sx MSA 1] 57.0 2 3
via 28.0 57.0 2 3
wire metal2 [sx MSA 1] 57.0 28.0 57.0
riser MSB 0 48.5
via [gx MSB 0] 48.5 1 2
wire metal2 -62.0 48.5 [gx MSB 0] 48.5
via -62.0 48.5 2 3
riser MSA 0 49.1
via [gx MSA 0] 49.1 1 2
wire metal2 -62.6 49.1 [gx MSA 0] 49.1
via -62.6 49.1 2 3

# trim decoder: a row of columns, inputs from metal2 tracks below through metal3
set yn -11.0
set yp -6.0
set cols {
    MD1  0.5 1 t4    t4_b
    MD2  0.5 1 t4_b  sign
    MD3  0.5 1 t3    t3_b
    MD9  0.5 1 t3_b  seg2
    MD4  0.5 1 t2    t2_b
    MD5  0.5 1 t1    t1_b
    MD7  0.5 1 t1_b  en1
    MD6  0.5 1 t0    t0_b
    MD8  0.5 1 t0_b  en0
    MD11 1   1 t2_b  {}
    MD10 1   1 t3_b  seg1
    MD12 0.5 2 t3_b  {}
    MD13 0.5 2 t2_b  seg3
}
array set track {
    t4 -13.4 t3 -14.0 t2 -14.6 t1 -15.2 t0 -15.8 t4_b -16.4 t3_b -17.0 t2_b -17.6
    t1_b -18.2 t0_b -18.8 en0 -19.4 en1 -20.0 seg1 -20.6 seg2 -21.2 seg3 -21.8 sign -22.4
}
set k 0
foreach {m wn wp in out} $cols {
    set c [expr {-60.0 + 2.0 * $k}]
    dev ${m}n nmos $wn 0.13 1 $c $yn
    dev ${m}p pmos $wp 0.13 1 $c $yp 0 bottom
    rect metal1 [expr {$c - 0.13}] [expr {[gy ${m}n] - 0.08}] [expr {$c + 0.13}] [expr {[gy ${m}p] + 0.08}]
    via $c -8.6 1 3
    wire metal3 $c -8.6 $c $track($in)
    via $c $track($in) 2 3
    if {$out ne {}} {
        set x [expr {$c + 0.8}]
        via [sx ${m}n 1] [cy ${m}n] 1 2
        wire metal2 [sx ${m}n 1] [cy ${m}n] $x [cy ${m}n] 0.38
        via $x [cy ${m}n] 2 3
        wire metal3 $x [cy ${m}n] $x $track($out)
        via $x $track($out) 2 3
    }
    incr k
}
# inverter outputs: pmos drain down to the nmos drain on metal2
foreach m {MD1 MD2 MD3 MD9 MD4 MD5 MD7 MD6 MD8} {
    set c [gx ${m}n 0]
    via [sx ${m}p 1] [cy ${m}p] 1 2
    wire metal2 [sx ${m}p 1] [cy ${m}p] [expr {$c + 0.8}] [cy ${m}p] 0.38
    wire metal2 [expr {$c + 0.8}] [cy ${m}p] [expr {$c + 0.8}] [cy ${m}n]
}
# nand: pmos in parallel onto seg1, nmos in series through nand_mid
via [sx MD11p 1] [cy MD11p] 1 2
via [sx MD10p 1] [cy MD10p] 1 2
wire metal2 [sx MD11p 1] [cy MD10p] [expr {[gx MD10n 0] + 0.8}] [cy MD10p] 0.38
wire metal2 [expr {[gx MD10n 0] + 0.8}] [cy MD10p] [expr {[gx MD10n 0] + 0.8}] [cy MD10n]
rect metal1 [sx MD11n 1] [expr {[cy MD11n] - 0.13}] [sx MD10n 0] [expr {[cy MD11n] + 0.13}]
# nor: pmos in series through nor_mid, nmos in parallel onto seg3
rect metal1 [sx MD12p 1] [expr {[cy MD12p] - 0.13}] [sx MD13p 0] [expr {[cy MD12p] + 0.13}]
via [sx MD12n 1] [cy MD12n] 1 2
wire metal2 [sx MD12n 1] [cy MD12n] [sx MD13n 1] [cy MD12n]
via [sx MD13p 1] [cy MD13p] 1 2
wire metal2 [sx MD13p 1] [cy MD13p] [expr {[gx MD13n 0] + 0.8}] [cy MD13p] 0.38
wire metal2 [expr {[gx MD13n 0] + 0.8}] [cy MD13p] [expr {[gx MD13n 0] + 0.8}] [cy MD13n]
# supplies of the decoder: series devices keep their inner stripes off the rails
foreach {m vss vdd} {
    MD1 1 1  MD2 1 1  MD3 1 1  MD9 1 1  MD4 1 1  MD5 1 1  MD7 1 1  MD6 1 1  MD8 1 1
    MD11 1 1  MD10 0 1  MD12 1 1  MD13 1 0
} {
    if {$vss} { sext ${m}n 0 -12.45 }
    if {$vdd} { sext ${m}p 0 -3.75 }
}
tap p -61.0 -12.6 -23.0 -12.3
rect nwell -61.5 -8.3 -34.5 -3.0
tap n -61.0 -3.9 -35.0 -3.6
# vss rails of the sinks joined at both ends, and to the decoder's rail
rect metal1 -25.15 -12.45 -24.85 [expr {[cy MT1b] - 1.8}]
rect metal1 24.85 [expr {[cy MG2a] - 1.8}] 25.15 [expr {[cy MT1b] - 1.8}]
foreach name {t4 t3 t2 t1 t0} { wire metal2 -64.0 $track($name) -34.0 $track($name) }
foreach name {t4_b t3_b t2_b t1_b t0_b} { wire metal2 -62.6 $track($name) -34.0 $track($name) }
foreach name {en0 en1 seg1 seg2 seg3} {
    wire metal2 -56.0 $track($name) $xe($name) $track($name)
    via $xe($name) $track($name) 2 3
}
wire metal2 -62.0 $track(sign) -40.0 $track(sign)
via -62.0 $track(sign) 2 3
wire metal3 -62.0 $track(sign) -62.0 48.5
via -62.6 $track(t4_b) 2 3
wire metal3 -62.6 $track(t4_b) -62.6 49.1
foreach name {en0 en1 seg1 seg2 seg3} last {1 3 7 11 15} {
    wire metal3 $xe($name) $track($name) $xe($name) [expr {[cy MU$last] + 1.1}]
}

# supply straps: vss joins the unit taps to the sink rails, vdd runs round the left and top
via -58.45 [expr {[cy MT1a] - 1.8}] 1 4
via -25.0 [expr {[cy MT1a] - 1.8}] 1 4
wire metal4 -58.45 [expr {[cy MT1a] - 1.8}] -25.0 [expr {[cy MT1a] - 1.8}]
via 26.55 38.55 1 4
via 33.5 38.55 1 4
wire metal4 26.55 38.55 33.5 38.55
via -63.5 -3.75 1 4
rect metal1 -63.7 -3.96 -60.9 -3.54
set yv [expr {[cy M5a] + 4.75}]
wire metal4 -63.5 -3.75 -63.5 $yv
wire metal4 -63.5 $yv 37.4 $yv
via 0.0 $yv 1 4
via 37.4 46.75 1 4
wire metal4 37.4 46.75 37.4 $yv

pin inp metal2 27.0 [expr {[cy M1a] + 3.4}]
pin inn metal2 -27.0 [expr {[cy M1a] + 4.0}]
pin refn metal2 27.0 [expr {[cy M4a] + 3.4}]
pin refp metal2 -27.0 [expr {[cy M4a] + 4.0}]
pin t4 metal2 -64.0 $track(t4)
pin t3 metal2 -64.0 $track(t3)
pin t2 metal2 -64.0 $track(t2)
pin t1 metal2 -64.0 $track(t1)
pin t0 metal2 -64.0 $track(t0)
pin out metal2 36.8 42.2
pin ib metal2 -47.0 23.455
pin vdd metal1 -5.0 $yv
pin vss metal1 0.0 [expr {[cy MG2a] - 1.8}]

gds write comparator

# Magic leaves EXTBlock (111/0) out of the rppd it writes, and without it the resistor is no
# device, so it is added to the GDS around the resistor's marker (128/0)
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
exec $python -c {
import klayout.db as db
layout = db.Layout()
layout.read("comparator.gds")
top = layout.top_cell()
marker = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
top.shapes(layout.layer(111, 0)).insert(marker.sized(int(0.2 / layout.dbu)))
layout.write("comparator.gds")
}
quit -noprompt
