proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

# generators

# Places a transistor with its diffusion's left edge at x and its centre at height y.
# Where l >= 0.42 the source and drain vias are shortened so that their Metal2 clears the gate bars.
proc mos {name type w l nf x y args} {
    global device
    set pitch [expr {$l + 0.38}]
    set well [expr {$type eq "pmos" ? 0.31 : 0.0}]
    set width [expr {$nf * $pitch + 0.30}]
    set height [expr {$w + 0.74}]
    if {$l >= 0.42} {
        set cover [expr {100.0 * ($w - 0.49) / ($w - 0.15)}]
        set half [expr {$w / 2.0 - 0.2}]
    } else {
        set cover 100
        set half [expr {$w / 2.0 - 0.135}]
    }
    set x0 [grid [expr {$x - $well}]]
    set y0 [grid [expr {$y - $height / 2.0}]]
    box values ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf doports 0 \
        viasrc $cover viadrn $cover {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    if {abs(($x1 - $x0) - ($width + 2 * $well)) > 0.01 || abs(($y1 - $y0) - $height) > 0.01} {
        error "$name came out [expr {$x1 - $x0}] x [expr {$y1 - $y0}] um"
    }
    select clear
    dict set device $name [dict create x [expr {($x0 + $x1) / 2.0}] y $y w $w nf $nf \
        pitch $pitch half $half left $x right [expr {$x + $width}]]
}

proc field {name key} {
    global device
    return [dict get $device $name $key]
}

proc stripe {name k} {
    return [expr {[field $name x] + ($k - [field $name nf] / 2.0) * [field $name pitch]}]
}

proc gate {name f} {
    return [expr {[field $name x] + ($f + 0.5 - [field $name nf] / 2.0) * [field $name pitch]}]
}

proc pad {name side} {
    set offset [expr {[field $name w] / 2.0 + 0.22}]
    return [expr {[field $name y] + ($side eq "top" ? $offset : -$offset)}]
}

# wiring

# A bus is a Metal3 line that a row's stripes or gates drop onto; links and ports find it by row and net.
proc bus {row net y0 y1 x0 x1} {
    global buses
    rect m3 $x0 $y0 $x1 $y1
    lappend buses($net) [list $row $y0 $y1 $x0 $x1]
}

proc find {row net} {
    global buses
    foreach found $buses($net) {
        if {[lindex $found 0] eq $row} {
            return [lrange $found 1 end]
        }
    }
    error "no bus $net in row $row"
}

# Connects each stripe of a device to the bus of its net in the row; "-" leaves a stripe open.
proc stripes {row name nets} {
    if {[llength $nets] != [field $name nf] + 1} {
        error "$name has [expr {[field $name nf] + 1}] stripes, not [llength $nets]"
    }
    set low [expr {[field $name y] - [field $name half] + 0.05}]
    set high [expr {[field $name y] + [field $name half] - 0.05}]
    set k 0
    foreach net $nets {
        if {$net ne "-"} {
            lassign [find $row $net] y0 y1
            if {$y0 < $low - 1e-6 || $y1 > $high + 1e-6} {
                error "bus $net of row $row leaves the stripes of $name"
            }
            set x [stripe $name $k]
            rect via2 [expr {$x - 0.1}] [expr {$y0 + 0.05}] [expr {$x + 0.1}] [expr {$y1 - 0.05}]
        }
        incr k
    }
}

# Gate bars of a device drawn with conn_gates: a Metal3 line over the bar, with a via at every gate.
proc bar {row name side net x0 x1} {
    set y [pad $name $side]
    bus $row $net [expr {$y - 0.15}] [expr {$y + 0.15}] $x0 $x1
    for {set f 0} {$f < [field $name nf]} {incr f} {
        set x [gate $name $f]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Separate gate pads: each pad is lengthened outwards to the Metal2 minimum area, and the pads
# whose finger is in nets reach the line of that net above them.
proc line {row side net x0 x1 name} {
    set y [pad $name $side]
    set sign [expr {$side eq "top" ? 1 : -1}]
    bus $row $net [expr {min($y + $sign * 0.15, $y + $sign * 0.45)}] \
        [expr {max($y + $sign * 0.15, $y + $sign * 0.45)}] $x0 $x1
}

proc pads {row name side nets} {
    set y [pad $name $side]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set f 0
    foreach net $nets {
        set x [gate $name $f]
        rect m2 [expr {$x - 0.1}] [expr {$y - $sign * 0.145}] [expr {$x + 0.1}] [expr {$y + $sign * 0.645}]
        if {$net ne "-"} {
            find $row $net
            rect via2 [expr {$x - 0.1}] [expr {$y + $sign * 0.2}] [expr {$x + 0.1}] [expr {$y + $sign * 0.4}]
        }
        incr f
    }
}

# Dummies: fingers whose stripes and gates are all one Metal2 plate, tied to the guard ring at ringx.
proc dummy {name type w l x y ringx {nf 2}} {
    mos $name $type $w $l $nf $x $y conn_gates 1
    set top [expr {[pad $name top] + 0.145}]
    set bottom [expr {[pad $name bottom] - 0.145}]
    set x0 [expr {[stripe $name 0] - 0.1}]
    set x1 [expr {[stripe $name $nf] + 0.1}]
    rect m2 [expr {min($x0, $ringx - 0.2)}] $bottom [expr {max($x1, $ringx + 0.2)}] $top
    rect via1 [expr {$ringx - 0.1}] [expr {$y - 0.3}] [expr {$ringx + 0.1}] [expr {$y + 0.3}]
}

# Guard ring on the centre line x0 y0 x1 y1: n-well taps (kind n) or substrate taps (kind p).
proc ring {kind x0 y0 x1 y1} {
    set sides [list [list $x0 $y0 $x1 $y0] [list $x0 $y1 $x1 $y1] [list $x0 $y0 $x0 $y1] [list $x1 $y0 $x1 $y1]]
    foreach side $sides {
        lassign $side a b c d
        rect ${kind}sd [expr {$a - 0.25}] [expr {$b - 0.25}] [expr {$c + 0.25}] [expr {$d + 0.25}]
    }
    foreach side $sides {
        lassign $side a b c d
        rect m1 [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
        rect ${kind}sc [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$d + 0.08}]
    }
}

# Metal1 ring to a Metal3 bus above it at x, over the height of the bus.
proc stack {x y0 y1} {
    rect m2 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
    rect via1 [expr {$x - 0.1}] [expr {$y0 + 0.05}] [expr {$x + 0.1}] [expr {$y1 - 0.05}]
    rect via2 [expr {$x - 0.1}] [expr {$y0 + 0.05}] [expr {$x + 0.1}] [expr {$y1 - 0.05}]
}

# Metal4 strap at x over the rows that have a bus of net, with a via on each.
proc link {net x y0 y1 {rows {}}} {
    global buses
    rect m4 [expr {$x - 0.3}] $y0 [expr {$x + 0.3}] $y1
    foreach found $buses($net) {
        lassign $found row b0 b1 a0 a1
        if {($rows eq {} || $row in $rows) && $a0 <= $x - 0.15 && $a1 >= $x + 0.15 && $b0 >= $y0 && $b1 <= $y1} {
            rect via3 [expr {$x - 0.15}] [expr {$b0 + 0.05}] [expr {$x + 0.15}] [expr {$b1 - 0.05}]
        }
    }
}

# Metal5 from the strap at x0 to the strap at x1, at height y.
proc jog {x0 x1 y} {
    rect m5 [expr {min($x0, $x1) - 0.3}] [expr {$y - 0.3}] [expr {max($x0, $x1) + 0.3}] [expr {$y + 0.3}]
    foreach x [list $x0 $x1] {
        rect via4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

proc port {name layer x y} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
}

# Magic writes no EXTBlock (111/0) over rppd, and the kit's decks see no resistor without it.
# The blocks go into a GDS cell of their own, read back read-only, which Magic copies unchanged.
proc record {type data} {
    return [binary format Su [expr {[string length $data] + 4}]][binary format H4 $type]$data
}

proc extblock {file name boxes} {
    set zeros [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set stream [record 0002 [binary format S 600]]
    append stream [record 0102 $zeros] [record 0206 ${name}_library]
    append stream [record 0305 [binary format H32 3e4189374bc6a7f03944b82fa09b5a54]]
    append stream [record 0502 $zeros] [record 0606 $name]
    foreach box $boxes {
        lassign [lmap value $box {expr {round($value * 1000)}}] x0 y0 x1 y1
        append stream [record 0800 ""] [record 0d02 [binary format S 111]] [record 0e02 [binary format S 0]]
        append stream [record 1003 [binary format I10 [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]]]
        append stream [record 1100 ""]
    }
    append stream [record 0700 ""] [record 0400 ""]
    set channel [open $file wb]
    puts -nonewline $channel $stream
    close $channel
    gds readonly true
    gds read $file
    load ota_tia
    box values 0 0 0 0
    getcell $name
}

proc pattern {unit count} {
    set nets {}
    for {set n 0} {$n < $count} {incr n} {
        lappend nets {*}$unit
    }
    return $nets
}

load ota_tia
box values 0 0 0 0

# input pair, in its own well tied to tail
# Each drain stripe serves the two fingers beside it; drains alternate ABBA along a row and BAAB in
# the next, where A is Minput_p (gate inp, drain fold_n) and B is Minput_n (gate inn, drain fold_p).
set island_left 1.0
set island_bottom 49.0
set x [expr {$island_left + 0.85}]
set rows_y {}
for {set r 0} {$r < 4} {incr r} {
    lappend rows_y [expr {$island_bottom + 3.62 + 7.0 * $r}]
}
foreach r {0 1 2 3} y $rows_y {
    dummy input_left$r pmos 5 0.3 $x $y $island_left
    set main_left [expr {$x + 1.66 + 0.4}]
    mos input$r pmos 5 0.3 80 $main_left $y
    set main_right [field input$r right]
    set island_right [expr {$main_right + 0.4 + 1.66 + 0.85}]
    dummy input_right$r pmos 5 0.3 [expr {$main_right + 0.4}] $y $island_right
    set order [expr {$r % 2 ? {B A A B} : {A B B A}}]
    set drains [pattern $order 10]
    set nets {}
    set top {}
    set bottom {}
    for {set k 0} {$k <= 80} {incr k} {
        if {$k % 2 == 0} {
            lappend nets tail
        } else {
            lappend nets [expr {[lindex $drains [expr {$k / 2}]] eq "A" ? "fold_n" : "fold_p"}]
        }
    }
    for {set f 0} {$f < 80} {incr f} {
        set side [lindex $drains [expr {$f / 2}]]
        lappend top [expr {$side eq "A" ? "inp" : "-"}]
        lappend bottom [expr {$side eq "B" ? "inn" : "-"}]
    }
    set middle [expr {$r % 2 ? "fold_p" : "fold_n"}]
    set upper [expr {$r % 2 ? "fold_n" : "fold_p"}]
    bus input$r tail [expr {$y - 2.3}] [expr {$y - 0.9}] [expr {$island_left - 0.2}] [expr {$island_right + 0.2}]
    bus input$r $middle [expr {$y - 0.6}] [expr {$y + 0.6}] $main_left $main_right
    bus input$r $upper [expr {$y + 0.9}] [expr {$y + 2.3}] $main_left $main_right
    stripes input$r input$r $nets
    line input$r top inp [expr {$island_left - 2.0}] $main_right input$r
    line input$r bottom inn $main_left [expr {$island_right + 2.0}] input$r
    pads input$r input$r top $top
    pads input$r input$r bottom $bottom
    stack $island_left [expr {$y - 2.3}] [expr {$y - 0.9}]
    stack $island_right [expr {$y - 2.3}] [expr {$y - 0.9}]
}
set island_top [expr {[lindex $rows_y end] + 3.62}]
ring n $island_left $island_bottom $island_right $island_top
rect nwell [expr {$island_left - 0.5}] [expr {$island_bottom - 0.5}] [expr {$island_right + 0.5}] [expr {$island_top + 0.5}]
link inp [expr {$island_left - 1.5}] $island_bottom $island_top
link inn [expr {$island_right + 1.5}] $island_bottom $island_top

# current sources from ib, in the supply well
# The tail fills the left half of two rows, and the right half holds Mtop_p and Mtop_n, drain
# stripes alternating PNPNP over NPNPN, beside Mbias, the diode of the mirror.
set band_bottom [expr {$island_top + 2.9}]
set band_y [list [expr {$band_bottom + 2.12}] [expr {$band_bottom + 5.32}]]
set band_top [expr {$band_bottom + 7.44}]
set band_left $island_left
set band_middle [expr {$band_left + 0.85 + 3.06 + 0.4 + 44.46 + 0.4 + 3.06 + 0.85}]
set cascode_left [expr {$island_right + 0.5 + 1.9 + 0.5}]
set cascode_right [expr {$cascode_left + 14.9}]
set band_right [expr {max($band_middle + 0.85 + 3.06 + 0.4 + 14.1 + 0.4 + 2.08 + 3.06 + 0.85, $cascode_right)}]
foreach r {0 1} y $band_y {
    set row band$r
    set x [expr {$band_left + 0.85}]
    dummy tail_left$r pmos 2 1 $x $y $band_left
    mos tail$r pmos 2 1 32 [expr {$x + 3.46}] $y conn_gates 1
    dummy tail_right$r pmos 2 1 [expr {[field tail$r right] + 0.4}] $y $band_middle
    bus $row vdd [expr {$y - 0.75}] [expr {$y - 0.45}] [expr {$band_left - 0.2}] [expr {$band_right + 0.2}]
    bus $row tail [expr {$y - 0.15}] [expr {$y + 0.75}] [field tail$r left] [field tail$r right]
    stripes $row tail$r [concat [pattern {vdd tail} 16] vdd]
    foreach ring_x [list $band_left $band_middle $band_right] {
        stack $ring_x [expr {$y - 0.75}] [expr {$y - 0.45}]
    }

    set x [expr {$band_middle + 0.85}]
    dummy top_left$r pmos 2 1 $x $y $band_middle
    mos top$r pmos 2 1 10 [expr {$x + 3.46}] $y conn_gates 1
    bus $row top_p [expr {$y - 0.15}] [expr {$y + 0.15}] [field top$r left] [field top$r right]
    bus $row top_n [expr {$y + 0.45}] [expr {$y + 0.75}] [field top$r left] [field top$r right]
    set order [expr {$r ? {top_n top_p top_n top_p top_n} : {top_p top_n top_p top_n top_p}}]
    set nets {}
    foreach drain $order {
        lappend nets vdd $drain
    }
    stripes $row top$r [lappend nets vdd]
    bar $row top$r top ib [field tail$r left] [field top$r right]
    dummy top_right$r pmos 2 1 [expr {[field top$r right] + 2.48}] $y $band_right
}
foreach r {0 1} {
    bar band$r tail$r top ib [field tail$r left] [field tail$r right]
}

# Mbias, whose drain runs up to the gate line
set y [lindex $band_y 0]
mos Mbias pmos 2 1 1 [expr {[field top0 right] + 0.4}] $y
set drain [stripe Mbias 0]
bus Mbias ib [expr {$y + 0.15}] [expr {$y + 0.75}] [expr {$drain - 0.15}] [expr {$drain + 0.15}]
bus Mbias vdd {*}[find band0 vdd]
stripes Mbias Mbias {ib vdd}
bar band0 Mbias top ib [field Mbias left] [field Mbias right]
rect m3 [expr {$drain - 0.15}] $y [expr {$drain + 0.15}] [expr {[pad Mbias top] + 0.15}]
ring n $band_left $band_bottom $band_right $band_top
ring n $band_middle $band_bottom $band_right $band_top

# PMOS cascodes, drains alternating PNPNP over NPNPN, with the pcas replica at the end of the rows
set cascode_y [list [expr {$band_bottom - 3.62}] [expr {$band_bottom - 9.82}]]
foreach r {0 1} y $cascode_y {
    set row cascode$r
    set x [expr {$cascode_left + 0.85}]
    dummy cascode_left$r pmos 4 0.3 $x $y $cascode_left
    set x [expr {$x + 2.06}]
    set order [expr {$r ? {n p n p n} : {p n p n p}}]
    set units {}
    foreach side $order {
        set name cascode_$side$r[llength $units]
        mos $name pmos 4 0.3 1 $x $y
        lappend units $name $side
        set x [expr {$x + 1.38}]
    }
    set first [lindex $units 0]
    set last [lindex $units end-1]
    set x0 [expr {[field $first left] - 0.1}]
    set x1 [expr {[field $last right] + 0.1}]
    bus $row outp [expr {$y - 1.8}] [expr {$y - 1.1}] $x0 $x1
    bus $row outn [expr {$y - 0.85}] [expr {$y - 0.15}] $x0 $x1
    bus $row top_p [expr {$y + 0.1}] [expr {$y + 0.8}] $x0 $x1
    bus $row top_n [expr {$y + 1.05}] [expr {$y + 1.75}] $x0 $x1
    line $row top pcas [expr {$cascode_left - 0.5}] [expr {$cascode_left + 12.2}] $first
    foreach {name side} $units {
        stripes $row $name [list out$side top_$side]
        pads $row $name top pcas
        pads $row $name bottom -
    }
    dummy cascode_right$r pmos 4 0.3 [expr {$cascode_left + 12.39}] $y $cascode_right
}

# pcas replica: Mpcas below Mpcas_top, both with pcas on their gates
set x [expr {$cascode_left + 9.81}]
set y [lindex $cascode_y 1]
mos Mpcas pmos 4 0.3 1 $x $y
set high [stripe Mpcas 0]
set diode [stripe Mpcas 1]
bus cascode1 pcas_high [expr {$y - 1.8}] [expr {$y - 0.2}] [expr {$high - 0.15}] [expr {$high + 0.15}]
rect via2 [expr {$diode - 0.1}] [expr {$y + 0.1}] [expr {$diode + 0.1}] [expr {$y + 1.75}]
rect m3 [expr {$diode - 0.15}] [expr {$y + 0.1}] [expr {$diode + 0.15}] [expr {$y + 2.5}]
stripes cascode1 Mpcas [list pcas_high -]
pads cascode1 Mpcas top pcas
pads cascode1 Mpcas bottom -
set y [lindex $cascode_y 0]
mos Mpcas_top pmos 1 1.5 1 $x $y
set gate_x [gate Mpcas_top 0]
set pad_y [pad Mpcas_top top]
rect via2 [expr {$gate_x - 0.1}] [expr {$pad_y - 0.1}] [expr {$gate_x + 0.1}] [expr {$pad_y + 0.1}]
rect m3 [expr {$gate_x - 0.15}] [expr {$pad_y - 0.15}] [expr {$gate_x + 0.15}] [expr {$y + 2.5}]
# The stripes of a 1 um finger are widened to the Metal2 minimum area.
foreach k {0 1} net {pcas_high vdd} {
    set s [stripe Mpcas_top $k]
    rect m2 [expr {$s - 0.15}] [expr {$y - 0.3}] [expr {$s + 0.15}] [expr {$y + 0.3}]
    bus cascode0 $net [expr {$y - 0.25}] [expr {$y + 0.25}] [expr {$s - 0.15}] [expr {$s + 0.15}]
}
stripes cascode0 Mpcas_top {pcas_high vdd}
link pcas_high $high [expr {[lindex $cascode_y 1] - 2.0}] [expr {$y + 0.5}]
link vdd [stripe Mpcas_top 1] [expr {$y - 0.5}] [lindex $band_y 0]

# single-finger mirrors from ib, their drains on their own pads
set y [expr {[lindex $cascode_y 1] - 4.55}]
set x [expr {$cascode_right - 0.85 - 1.68 - 4 * 2.08 - 2.08}]
dummy singles_left pmos 2 1 $x $y $cascode_left 1
set x [expr {$x + 2.08}]
bus singles vdd [expr {$y - 0.75}] [expr {$y - 0.45}] [expr {$cascode_left - 0.2}] [expr {$cascode_right + 0.2}]
foreach {name net} {Mnbias_mirror nbias Mncas_mirror ncas Mcm_tail_p cm_tail_p Mcm_tail_n cm_tail_n} {
    mos $name pmos 2 1 1 $x $y
    set drain [stripe $name 0]
    bus $name $net [expr {$y - 0.15}] [expr {$y + 0.75}] [expr {$drain - 0.15}] [expr {$drain + 0.15}]
    bus $name vdd {*}[find singles vdd]
    stripes $name $name [list $net vdd]
    bar singles $name top ib [field $name left] [field $name right]
    set x [expr {$x + 2.08}]
}
bus singles ib [expr {$y + 1.07}] [expr {$y + 1.37}] [field Mnbias_mirror left] [field Mcm_tail_n right]
dummy singles_right pmos 2 1 $x $y $cascode_right 1
stack $cascode_left [expr {$y - 0.75}] [expr {$y - 0.45}]
stack $cascode_right [expr {$y - 0.75}] [expr {$y - 0.45}]
set cascode_bottom [expr {$y - 2.12}]
ring n $cascode_left $cascode_bottom $cascode_right $band_bottom
rect nwell [expr {$band_left - 0.5}] [expr {$band_bottom - 0.5}] [expr {$band_right + 0.5}] [expr {$band_top + 0.5}]
rect nwell [expr {$cascode_left - 0.5}] [expr {$cascode_bottom - 0.5}] [expr {$cascode_right + 0.5}] [expr {$band_bottom + 0.5}]

# NMOS sinks, two rows of 36 fingers under one gate line
# Drain stripes take two fingers each. The end stripes take one: Mnbias and Mpcas_mirror in the
# lower row, a finger of each sink in the upper one, so each sink has 35.
set nmos_left $island_left
set nmos_bottom 1.0
set sink_y [list [expr {$nmos_bottom + 8.12}] [expr {$nmos_bottom + 23.52}]]
# The first sink stripe sits under the nbias cascode, so that one strap joins them.
set sink_x 8.15
set sink_order {{A B B A A B B A A B B A A B B A A} {B A A B B A A B B A A B B A A B B}}
set sink_ends {{nbias_low pcas} {fold_p fold_n}}
set cascode_x [expr {$nmos_left + 0.85 + 2.06 + 0.4}]
set nmos_right [expr {max($sink_x + 39.18 + 0.4 + 2.46 + 0.85, $cascode_x + 4.7 + 4 * 9.5 + 2.06 + 0.85)}]
foreach r {0 1} y $sink_y {
    set row sink$r
    dummy sink_left$r nmos 14 0.7 [expr {$sink_x - 2.86}] $y $nmos_left
    mos sink$r nmos 14 0.7 36 $sink_x $y conn_gates 1
    dummy sink_right$r nmos 14 0.7 [expr {[field sink$r right] + 0.4}] $y $nmos_right
    set left [expr {[stripe sink$r 0] - 0.1}]
    set right [expr {[stripe sink$r 36] + 0.1}]
    bus $row vss [expr {$y - 6.75}] [expr {$y - 3.6}] [expr {$nmos_left - 0.2}] [expr {$nmos_right + 0.2}]
    bus $row fold_p [expr {$y - 3.2}] [expr {$y - 0.4}] $left $right
    bus $row fold_n [expr {$y + 0.0}] [expr {$y + 2.8}] $left $right
    lassign [lindex $sink_ends $r] first last
    set nets [list $first]
    foreach side [lindex $sink_order $r] {
        lappend nets vss [expr {$side eq "A" ? "fold_p" : "fold_n"}]
    }
    lappend nets vss $last
    if {$r == 0} {
        foreach k {0 36} net [list $first $last] {
            set s [stripe sink$r $k]
            bus $row $net [expr {$y + 3.2}] [expr {$y + 6.75}] [expr {$s - 0.15}] [expr {$s + 0.15}]
        }
    }
    stripes $row sink$r $nets
    bar $row sink$r top nbias [expr {$sink_x - 2.0}] [field sink$r right]
    stack $nmos_left [expr {$y - 6.75}] [expr {$y - 3.6}]
    stack $nmos_right [expr {$y - 6.75}] [expr {$y - 3.6}]
}
set sink_top [expr {[lindex $sink_y 1] + 8.12}]

# NMOS cascodes, units of ten fingers in ABBA over BAAB, with the ncas replica at the start of
# the lower row and the nbias cascode at the start of the upper one
set folded_y [list [expr {$sink_top + 3.62}] [expr {$sink_top + 9.82}]]
set folded_top [expr {$sink_top + 13.44}]
set replicas {{Mncas ncas_low ncas} {Mnbias_cascode nbias_low nbias}}
foreach r {0 1} y $folded_y {
    set row folded$r
    set x [expr {$nmos_left + 0.85}]
    dummy folded_left$r nmos 5 0.5 $x $y $nmos_left
    set x [expr {$x + 2.46}]
    lassign [lindex $replicas $r] name low high
    mos $name nmos 5 0.5 5 $x $y conn_gates 1
    set slots [list [expr {$y - 2.25}] [expr {$y - 1.35}] [expr {$y - 1.05}] [expr {$y - 0.15}] \
        [expr {$y + 0.15}] [expr {$y + 1.05}] [expr {$y + 1.35}] [expr {$y + 2.25}]]
    set x0 [expr {[stripe $name 0] - 0.1}]
    set x1 [expr {[stripe $name 5] + 0.1}]
    bus $row $low {*}[lrange $slots 0 1] $x0 $x1
    bus $row $high {*}[lrange $slots 2 3] $x0 $x1
    stripes $row $name [pattern [list $low $high] 3]
    set x [expr {[field $name right] + 0.4}]
    set units {}
    foreach side [expr {$r ? {B A A B} : {A B B A}}] {
        set unit folded_$side$r[llength $units]
        mos $unit nmos 5 0.5 10 $x $y conn_gates 1
        lappend units $unit $side
        set x [expr {$x + 9.5}]
    }
    set x0 [expr {[stripe [lindex $units 0] 0] - 0.1}]
    set x1 [expr {[stripe [lindex $units end-1] 10] + 0.1}]
    bus $row fold_p {*}[lrange $slots 0 1] $x0 $x1
    bus $row fold_n {*}[lrange $slots 2 3] $x0 $x1
    bus $row outp {*}[lrange $slots 4 5] $x0 $x1
    bus $row outn {*}[lrange $slots 6 7] $x0 $x1
    foreach {unit side} $units {
        set source [expr {$side eq "A" ? "fold_p" : "fold_n"}]
        set drain [expr {$side eq "A" ? "outp" : "outn"}]
        stripes $row $unit [concat [pattern [list $source $drain] 5] $source]
    }
    bar $row $name top ncas [field $name left] [field [lindex $units end-1] right]
    foreach {unit side} $units {
        bar $row $unit top ncas [field $name left] [field [lindex $units end-1] right]
    }
    dummy folded_right$r nmos 5 0.5 [expr {$x - 0.1}] $y $nmos_right
}
ring p $nmos_left $nmos_bottom $nmos_right $folded_top
ring p $nmos_left $sink_top $nmos_right $folded_top

# CMFB pairs, one well each, tied to its tail
# Each pair is one device of four fingers, sense ref ref sense, with the sense gates on the upper
# line and vcm on the lower one.
proc cmfb {side x0 y0} {
    set y [expr {$y0 + 3.62}]
    set x1 [expr {$x0 + 10.44}]
    set row cmfb_$side
    dummy ${row}_left pmos 5 0.5 [expr {$x0 + 0.85}] $y $x0
    mos $row pmos 5 0.5 4 [expr {$x0 + 3.31}] $y
    dummy ${row}_right pmos 5 0.5 [expr {$x0 + 7.53}] $y $x1
    set left [expr {[stripe $row 0] - 0.1}]
    set right [expr {[stripe $row 4] + 0.1}]
    bus $row cm_tail_$side [expr {$y - 2.25}] [expr {$y - 0.85}] [expr {$x0 - 0.2}] [expr {$x1 + 0.2}]
    bus $row cm_sense [expr {$y - 0.55}] [expr {$y + 0.55}] $left $right
    bus $row cmc_out [expr {$y + 0.85}] [expr {$y + 2.25}] $left $right
    stripes $row $row [list cm_sense cm_tail_$side cmc_out cm_tail_$side cm_sense]
    line $row top out$side [expr {$x0 - 1.2}] [expr {$x1 + 0.2}] $row
    line $row bottom vcm [expr {$x0 - 1.2}] [expr {$x1 + 0.2}] $row
    pads $row $row top [list out$side - - out$side]
    pads $row $row bottom {- vcm vcm -}
    stack $x0 [expr {$y - 2.25}] [expr {$y - 0.85}]
    stack $x1 [expr {$y - 2.25}] [expr {$y - 0.85}]
    ring n $x0 $y0 $x1 [expr {$y0 + 7.24}]
    rect nwell [expr {$x0 - 0.5}] [expr {$y0 - 0.5}] [expr {$x1 + 0.5}] [expr {$y0 + 7.74}]
}

set right_left $nmos_right
set column [expr {$right_left + 4.2}]
set cmfb_bottom [expr {$folded_top - 9.24}]
set cmfb_n_left [expr {$column + 1.75}]
set cmfb_p_left [expr {$cmfb_n_left + 10.44 + 2.8}]
set right_right [expr {$cmfb_p_left + 10.44 + 2.0}]
cmfb n $cmfb_n_left $cmfb_bottom
cmfb p $cmfb_p_left $cmfb_bottom

# common-mode control, fingers of Mcontrol_p and Mcontrol_n in ABBA under the cmc_in line
set control_bottom 23.7
set control_left $column
set control_right [expr {$control_left + 17.2}]
set y [expr {$control_bottom + 3.62}]
dummy control_left nmos 5 1 [expr {$control_left + 0.85}] $y $control_left 1
mos control nmos 5 1 8 [expr {$control_left + 2.93}] $y conn_gates 1
dummy control_right nmos 5 1 [expr {[field control right] + 0.4}] $y $control_right 1
bus control vss [expr {$y - 2.25}] [expr {$y - 0.85}] [expr {$control_left - 0.2}] [expr {$control_right + 0.2}]
bus control fold_p [expr {$y - 0.55}] [expr {$y + 0.55}] [expr {[stripe control 0] - 0.1}] [expr {[stripe control 8] + 0.1}]
bus control fold_n [expr {$y + 0.85}] [expr {$y + 2.25}] [expr {[stripe control 0] - 0.1}] [expr {[stripe control 8] + 0.1}]
stripes control control {vss fold_p vss fold_n vss fold_n vss fold_p vss}
bar control control top cmc_in [expr {$control_left - 0.2}] [expr {$control_right + 0.2}]
stack $control_left [expr {$y - 2.25}] [expr {$y - 0.85}]
stack $control_right [expr {$y - 2.25}] [expr {$y - 0.85}]
ring p $control_left $control_bottom $control_right [expr {$control_bottom + 7.24}]

# CMFB mirror load: Mcm_load and Mcm_mirror share one diffusion and the cm_sense gate
set load_left $control_right
set load_right [expr {$load_left + 8.92}]
set y [expr {$control_bottom + 2.12}]
dummy load_left nmos 2 1 [expr {$load_left + 0.85}] $y $load_left 1
mos load nmos 2 1 2 [expr {$load_left + 2.93}] $y conn_gates 1
dummy load_right nmos 2 1 [expr {[field load right] + 0.4}] $y $load_right 1
bus load vss [expr {$y - 0.75}] [expr {$y - 0.45}] [expr {$load_left - 0.2}] [expr {$load_right + 0.2}]
bus load cm_sense [expr {$y - 0.15}] [expr {$y + 0.15}] [expr {[stripe load 0] - 0.1}] [expr {[stripe load 2] + 0.1}]
bus load cmc_out [expr {$y + 0.45}] [expr {$y + 0.75}] [expr {$load_left + 1.0}] [expr {[stripe load 2] + 0.1}]
stripes load load {cm_sense vss cmc_out}
bar load load top cm_sense [field load left] [field load right]
stack $load_left [expr {$y - 0.75}] [expr {$y - 0.45}]
stack $load_right [expr {$y - 0.75}] [expr {$y - 0.45}]
ring p $load_left $control_bottom $load_right [expr {$control_bottom + 4.24}]

# resistors, upright beside the capacitor
proc resistor {name l x} {
    global device
    set height [expr {$l + 0.86}]
    box values [grid [expr {$x - 0.25}]]um 1.85um [grid [expr {$x - 0.25}]]um 1.85um
    magic::gencell sg13g2::rppd $name w 0.5 l $l guard 0 bar 0 doports 0
    select cell $name
    lassign [box values] x0 y0 x1 y1
    if {abs(($y1 - $y0) - $height) > 0.01} {
        error "$name came out [expr {$y1 - $y0}] um long"
    }
    select clear
    set y [expr {($y0 + $y1) / 2.0}]
    dict set device $name [dict create x $x low [expr {$y - $l / 2.0 - 0.24}] high [expr {$y + $l / 2.0 + 0.24}] \
        block [list [expr {$x - 0.45}] [expr {$y0 - 0.2}] [expr {$x + 0.45}] [expr {$y1 + 0.2}]]]
}

# A resistor's head: from its Metal2 through a Metal3 pad that a link or a jog reaches.
proc head {name end net} {
    set x [field $name x]
    set y [field $name $end]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.3}] [expr {$x + 0.18}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    bus $name $net [expr {$y - 0.3}] [expr {$y + 0.3}] [expr {$x - 0.15}] [expr {$x + 0.15}]
}

resistor Rncas 32 [expr {$right_left + 1.3}]
resistor Rcmfb 30 [expr {$right_left + 2.9}]
extblock ota_tia_extblock.gds ota_tia_extblock [list [field Rncas block] [field Rcmfb block]]
head Rncas high ncas_low
head Rcmfb high cmc_out
head Rcmfb low cmfb_zero
set x [field Rncas x]
rect m2 [expr {$x - 0.18}] [expr {$nmos_bottom - 0.2}] [expr {$x + 0.18}] [field Rncas low]
rect via1 [expr {$x - 0.1}] [expr {$nmos_bottom - 0.1}] [expr {$x + 0.1}] [expr {$nmos_bottom + 0.1}]

# CMFB capacitor: Metal5 plate on vss, TopMetal1 plate on cmfb_zero
set cap_left [expr {$column + 0.8}]
box values ${cap_left}um 1.5um ${cap_left}um 1.5um
magic::gencell sg13g2::cap_cmim Ccmfb w 20 l 20 doports 0
select cell Ccmfb
lassign [box values] x0 y0 x1 y1
select clear
if {abs(($x1 - $x0) - 21.2) > 0.01} {
    error "Ccmfb came out [expr {$x1 - $x0}] um wide"
}
rect m5 [expr {$x0 + 1.0}] [expr {$nmos_bottom - 0.2}] [expr {$x1 - 1.0}] [expr {$y0 + 0.1}]
foreach layer {via1 via2 via3 via4} {
    rect $layer [expr {$x0 + 1.1}] [expr {$nmos_bottom - 0.1}] [expr {$x1 - 1.1}] [expr {$nmos_bottom + 0.1}]
}
foreach layer {m2 m3 m4} {
    rect $layer [expr {$x0 + 1.0}] [expr {$nmos_bottom - 0.2}] [expr {$x1 - 1.0}] [expr {$nmos_bottom + 0.2}]
}
# The top plate leaves on a TopMetal1 tab to a landing over the resistor's head.
set x [field Rcmfb x]
set y [expr {[field Rcmfb low] + 1.6}]
rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x0 + 2.0}] [expr {$y + 0.82}]
rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
rect via4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
rect m4 [expr {$x - 0.3}] [expr {$y - 0.35}] [expr {$x + 0.3}] [expr {$y + 0.35}]

ring p $nmos_left $nmos_bottom $right_right $folded_top
ring p $right_left $nmos_bottom $column $folded_top

# routing: Metal4 straps up and down, Metal5 across

# the gate lines of ib run on to the strap at the right of the mirrors
foreach row {band0 band1} y $band_y {
    bus $row ib [expr {$y + 1.07}] [expr {$y + 1.37}] [field top0 right] [expr {$cascode_right - 1.6}]
}
set y [expr {[lindex $cascode_y 1] - 4.55}]
bus singles ib [expr {$y + 1.07}] [expr {$y + 1.37}] [field Mcm_tail_n right] [expr {$cascode_right - 1.6}]
link ib [expr {$cascode_right - 2.0}] [expr {$y + 0.9}] [expr {[lindex $band_y 1] + 1.5}]

# supply currents and cascode sources
foreach x {10 20 30 40} {
    link tail $x [expr {$island_bottom + 1.0}] [expr {[lindex $band_y 1] + 0.9}]
}
link top_p 68.2 [lindex $cascode_y 1] [expr {[lindex $band_y 1] + 0.9}]
link top_n 70.7 [lindex $cascode_y 1] [expr {[lindex $band_y 1] + 0.9}]

# fold nodes
foreach x {12.5 22.5 32.5 42.5} {
    link fold_p $x 5.5 [expr {$island_top - 1.2}]
}
foreach x {15.0 25.0 35.0 44.0} {
    link fold_n $x 5.5 [expr {$island_top - 1.2}]
}
set y [expr {[field control y] - 0.15}]
link fold_p 60.0 [expr {$y - 0.7}] [expr {$y + 0.7}]
jog 42.5 60.0 $y
set y [expr {[field control y] + 1.55}]
link fold_n 61.4 [expr {$y - 0.8}] [expr {$y + 0.8}]
jog 44.0 61.4 $y

# outputs
foreach x {17.5 37.5} {
    link outp $x [expr {[lindex $folded_y 0] - 0.2}] 47.2
}
foreach x {20.0 40.0} {
    link outn $x [expr {[lindex $folded_y 0] + 1.1}] 48.4
}
link outp 69.66 [expr {[field cmfb_p y] + 2.6}] [expr {[lindex $cascode_y 0] - 0.9}]
link outn 71.74 47.8 [expr {[lindex $cascode_y 0] - 0.1}]
link outn 58.0 [expr {[field cmfb_n y] + 2.6}] 48.4
jog 17.5 69.66 46.9
jog 20.0 58.0 48.1
jog 58.0 71.74 48.1

# bias lines
set y [lindex $sink_y 0]
link pcas [stripe sink0 36] [expr {$y + 3.0}] 49.6
link pcas 65.8 49.0 [expr {[lindex $cascode_y 0] + 2.9}]
jog [stripe sink0 36] 65.8 49.3
link nbias_low [stripe sink0 0] [expr {$y + 3.0}] [expr {[lindex $folded_y 1] - 1.2}]
link nbias 7.0 [expr {$y + 6.9}] 50.8
set x [stripe Mnbias_mirror 0]
link nbias $x 50.2 [expr {[field Mnbias_mirror y] + 0.9}]
jog 7.0 $x 50.5
link ncas 5.6 [expr {[lindex $folded_y 0] - 1.2}] 52.0
set x [stripe Mncas_mirror 0]
link ncas $x 51.4 [expr {[field Mncas_mirror y] + 0.9}]
jog 5.6 $x 51.7
set y [expr {[lindex $folded_y 0] - 1.8}]
link ncas_low 4.6 [expr {$y - 0.6}] [expr {$y + 0.6}]
link ncas_low [field Rncas x] [expr {$y - 0.6}] [expr {$y + 0.6}]
jog 4.6 [field Rncas x] $y

# common-mode loop
set top [expr {[field Mcm_tail_p y] + 0.9}]
link cm_tail_p [stripe Mcm_tail_p 0] [expr {[field cmfb_p y] - 2.4}] $top
set x [stripe Mcm_tail_n 0]
link cm_tail_n $x 53.0 $top
link cm_tail_n 64.5 [expr {[field cmfb_n y] - 2.4}] 53.6
jog 64.5 $x 53.3
set y [field cmfb_n y]
link cm_sense 75.8 [expr {[field load y] - 0.3}] [expr {$y + 0.7}]
link cm_sense 61.0 [expr {$y - 0.7}] [expr {$y + 0.7}]
jog 61.0 75.8 $y
link cmc_out 74.3 [expr {[field load y] + 0.3}] [expr {$y + 2.4}]
link cmc_out 62.4 [expr {$y + 0.7}] [expr {$y + 2.4}]
link cmc_out [field Rcmfb x] [expr {[field Rcmfb high] - 0.4}] [expr {$y + 2.4}]
jog [field Rcmfb x] 62.4 [expr {$y + 1.55}]
jog 62.4 74.3 [expr {$y + 1.55}]
set y [expr {[pad cmfb_n bottom] - 0.3}]
link vcm 58.5 [expr {$y - 0.3}] [expr {$y + 0.3}]
link vcm 71.5 [expr {$y - 0.3}] [expr {$y + 0.3}]
jog 58.5 71.5 $y

# capacitor top plate to the zero resistor
link cmfb_zero [field Rcmfb x] [expr {[field Rcmfb low] - 0.4}] [expr {[field Rcmfb low] + 2.0}]

# ports
port inp m4 [expr {$island_left - 1.5}] [expr {$island_bottom + 1.0}]
port inn m4 [expr {$island_right + 1.5}] [expr {$island_bottom + 1.0}]
port outp m4 69.66 47.5
port outn m4 71.74 48.8
port cmc_out m4 [field Rcmfb x] 38.0
port cmc_in m3 [expr {$control_left + 1.0}] [pad control top]
port vcm m4 58.5 [expr {[pad cmfb_n bottom] - 0.3}]
port ib m4 [expr {$cascode_right - 2.0}] [expr {[lindex $band_y 1] + 1.2}]
port vdd m1 [expr {$band_left + 5.0}] $band_top
port vss m1 [expr {$nmos_left + 5.0}] $nmos_bottom

gds write ota_tia.gds
quit -noprompt
