# The generators report a clamped size or a failed drawing on stderr and carry on, so such a message
# stops the script before anything is written.
rename puts tcl_puts
proc puts {args} {
    if {"stderr" in [lrange $args 0 end-1]} {
        error [lindex $args end]
    }
    tcl_puts {*}$args
}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Each parameter set is generated once; its instances are placed by the cell's origin.
set generated [dict create]
proc place {name x y generator args} {
    global generated
    set key [list $generator {*}$args]
    if {![dict exists $generated $key]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$generator $name {*}$args doports 0
        dict set generated $key [instance list celldef $name]
        select cell $name
        delete
    }
    box values 0 0 0 0
    getcell [dict get $generated $key] child 0 0 parent [um $x] [um $y]
    identify $name
}

# psd band 0.6 um wide with one row of contacts under metal1
proc ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect m1 [expr {$a + 0.05}] [expr {$b + 0.05}] [expr {$c - 0.05}] [expr {$d - 0.05}]
        rect psc [expr {$a + 0.17}] [expr {$b + 0.17}] [expr {$c - 0.17}] [expr {$d - 0.17}]
    }
}

if {[catch {
    cellname create squarer
    load squarer

    set pitch 0.51
    set gate {Mcross_p gn Mcross_n gp Mstraight_p gp Mstraight_n gn}
    set riser {xp -5.0 outp -0.9 outn 0.9 xn 5.0}
    set reach [dict create]

    # Two rows of ten fingers: a dummy at each end and the four devices as ABBA halves, the lower
    # row with inputs and outputs swapped, so that all four devices share the quad's centre. The
    # order of each row's buses gives each output as much wire beside xp as beside xn.
    set rows {
        2.25
        {outp xp outn xn outp xn outn xp outp}
        {dummy Mcross_p Mstraight_p Mstraight_n Mcross_n Mcross_n Mstraight_n Mstraight_p Mcross_p dummy}
        {xp 1.2 outp 0.4 xn -0.4 outn -1.2}
        -2.25
        {outn xn outp xp outn xp outp xn outn}
        {dummy Mstraight_n Mcross_n Mcross_p Mstraight_p Mstraight_p Mcross_p Mcross_n Mstraight_n dummy}
        {outp 1.2 xn 0.4 outn -0.4 xp -1.2}
    }
    set count [dict create]
    set row 0
    foreach {yc strips fingers track} $rows {
        incr row

        # The generator centres a finger on its bounding box, which reaches 0.19 um further at the
        # gate contact's end; the 0.095 um offset puts every diffusion on the row's centre line.
        for {set k 0} {$k < 10} {incr k} {
            set device [lindex $fingers $k]
            set x [expr {($k - 4.5) * $pitch}]
            # A dummy sits one pitch further out, on its own diffusion at the minimum Activ space
            # from the row, so that its strips can go to vss with its gate and load no quad net.
            if {$device eq "dummy"} {
                set side [expr {$k == 0 ? -1 : 1}]
                set x [expr {$x + $side * $pitch}]
                place dummy_${row}_$k $x [expr {$yc - 0.095}] sg13_lv_nmos w 3.5 l 0.13 nf 1 \
                    topc 0 botc 1 viagate 0 viasrc 0 viadrn 0

                # gate and both strips to the guard ring
                rect m1 [expr {$x - 0.385}] [expr {$yc - 2.05}] [expr {$x + 0.385}] [expr {$yc - 1.68}]
                rect m1 [expr {$x + $side * 0.385}] [expr {$yc - 2.05}] [expr {$side * 3.6}] [expr {$yc - 1.68}]
                continue
            }
            dict incr count $device
            set name ${device}_[dict get $count $device]
            if {[dict get $gate $device] eq "gn"} {
                place $name $x [expr {$yc + 0.095}] sg13_lv_nmos w 3.5 l 0.13 nf 1 topc 1 botc 0
            } else {
                place $name $x [expr {$yc - 0.095}] sg13_lv_nmos w 3.5 l 0.13 nf 1 topc 0 botc 1
            }
        }

        # gate buses
        rect m1 -2.0 [expr {$yc + 1.865}] 2.0 [expr {$yc + 2.075}]
        rect m2 -1.885 [expr {$yc + 1.825}] 3.25 [expr {$yc + 2.115}]
        rect m1 -1.49 [expr {$yc - 2.075}] 1.49 [expr {$yc - 1.865}]
        rect m2 -3.25 [expr {$yc - 2.115}] 1.375 [expr {$yc - 1.825}]

        # source and drain buses
        foreach net {xp outp outn xn} {
            set y [expr {$yc + [dict get $track $net]}]
            set r [dict get $riser $net]
            set xs {}
            for {set j 0} {$j < 9} {incr j} {
                if {[lindex $strips $j] eq $net} {
                    lappend xs [expr {($j - 4) * $pitch}]
                }
            }
            set xs [lsort -real $xs]
            rect m3 [expr {min($r - 0.3, [lindex $xs 0] - 0.1)}] [expr {$y - 0.25}] \
                [expr {max($r + 0.3, [lindex $xs end] + 0.1)}] [expr {$y + 0.25}]
            foreach x $xs {
                rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            }
            rect via3 [expr {$r - 0.3}] [expr {$y - 0.25}] [expr {$r + 0.3}] [expr {$y + 0.25}]
            dict lappend reach $net [expr {$y - 0.25}] [expr {$y + 0.25}]
        }
    }

    # gate joins
    rect m2 -3.25 -4.365 -2.95 7.145
    rect m2 2.95 -0.425 3.25 7.145

    # The calibration short is drawn in two halves whose end strips sit on opposite inputs, so that
    # xp and xn carry equal diffusion.
    foreach {half yc end} {1 -8.4 xp 2 -14.3 xn} {
        place Mcal_$half 0 [expr {$yc - 0.095}] sg13_lv_nmos w 5 l 0.13 nf 8 topc 0 botc 1 conn_gates 1
        foreach {net offset} {xp 1.1 xn -1.1} {
            set y [expr {$yc + $offset}]
            set r [dict get $riser $net]
            set xs {}
            for {set j 0} {$j < 9} {incr j} {
                if {($j % 2 == 0) == ($net eq $end)} {
                    lappend xs [expr {($j - 4) * $pitch}]
                }
            }
            rect m3 [expr {min($r - 0.3, [lindex $xs 0] - 0.1)}] [expr {$y - 0.8}] \
                [expr {max($r + 0.3, [lindex $xs end] + 0.1)}] [expr {$y + 0.8}]
            foreach x $xs {
                rect via2 [expr {$x - 0.1}] [expr {$y - 0.8}] [expr {$x + 0.1}] [expr {$y + 0.8}]
            }
            rect via3 [expr {$r - 0.3}] [expr {$y - 0.8}] [expr {$r + 0.3}] [expr {$y + 0.8}]
            dict lappend reach $net [expr {$y - 0.8}] [expr {$y + 0.8}]
        }
        rect m2 -3.25 [expr {$yc - 2.82}] 3.25 [expr {$yc - 2.62}]
    }

    # calibration gate joins
    rect m2 -3.25 -17.12 -2.95 -11.02
    rect m2 2.95 -17.12 3.25 -11.02

    # guard rings
    ring -4.1 -5.4 4.1 5.4
    ring -4.1 -18.2 4.1 -4.8

    # risers
    foreach net {xp outp outn xn} {
        set ys [lsort -real [dict get $reach $net]]
        set low [lindex $ys 0]
        if {$net in {outp outn}} {
            set low -19.0
        }
        set r [dict get $riser $net]
        rect m4 [expr {$r - 0.3}] $low [expr {$r + 0.3}] [lindex $ys end]
    }

    # gate resistors side by side
    set markers {}
    foreach {name x} {Rgate_p -1.1 Rgate_n 1.1} {
        place $name $x 22.7 rhigh w 0.5 l 31 bar 0
        rect m1 [expr {$x - 0.3}] 5.3 [expr {$x + 0.3}] 6.3
        lappend markers [expr {$x - 0.43}] 6.59 [expr {$x + 0.43}] 38.81
    }

    # capacitors, mirrored about the centre line
    # The generator stops cap_cmim at 30 um, below the kit's limit on MIM size, so its ceiling is
    # raised to the schematic's 52 um plate.
    foreach {side suffix} {-1 p 1 n} {
        place Ccouple_$suffix [expr {$side * 34.6}] 7.6 cap_cmim w 52 l 52 wmax 52 lmax 52
        place Cgate_$suffix [expr {$side * 21.6}] 49.0 cap_cmim w 26 l 26

        # input to the quad
        rect m5 [expr {$side * 8.2}] -14.0 [expr {$side * 4.7}] 2.0
        rect via4 [expr {$side * 5.3}] -13.0 [expr {$side * 4.7}] 1.0

        # gate capacitor to its resistor and the quad
        rect m2 [expr {$side * 7.2}] 6.775 [expr {$side * 0.92}] 7.145
        rect m2 [expr {$side * 7.2}] 6.56 [expr {$side * 6.2}] 7.36
        rect via2 [expr {$side * 7.0}] 6.66 [expr {$side * 6.4}] 7.26
        rect via3 [expr {$side * 7.0}] 6.66 [expr {$side * 6.4}] 7.26
        rect via4 [expr {$side * 7.0}] 6.66 [expr {$side * 6.4}] 7.26
        rect m5 [expr {$side * 7.2}] 6.56 [expr {$side * 6.2}] 36.4
        rect m5 [expr {$side * 8.2}] 35.6 [expr {$side * 6.2}] 36.4

        # ports of this side
        pin rf$suffix m6 [expr {$side * 34.0}] 33.0 [expr {$side * 9.2}] 36.6
        pin out$suffix m4 [expr {$side * 1.2}] -19.0 [expr {$side * 0.6}] -18.4
    }

    # shared ports
    pin vg m2 -1.28 38.255 1.28 38.625
    pin cal m2 -0.3 -19.0 0.3 -17.02
    pin vss m1 -4.05 -18.15 4.05 -17.65

    gds write squarer.gds
    if {[feedback count] > 0} {
        error "[feedback count] problems in the GDS output, such as overlapping cells that disagree"
    }

    # Magic's GDS leaves out the EXTBlock (111/0) and nSD (7/0) that its own rules grow 0.18 um
    # around an rhigh's poly, and without them the resistors are no devices, so they are added here.
    exec $::env(PYTHON_EXE) - squarer.gds {*}$markers << {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
values = [round(float(value) / layout.dbu) for value in sys.argv[2:]]
for layer in [(111, 0), (7, 0)]:
    shapes = top.shapes(layout.layer(*layer))
    for start in range(0, len(values), 4):
        shapes.insert(db.Box(*values[start:start + 4]))
layout.write(sys.argv[1])
}
} message]} {
    file delete -force squarer.gds
    tcl_puts "squarer.tcl: $message"
    exit 1
}
quit -noprompt
