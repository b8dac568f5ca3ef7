# ------------------------------------------------------------------
# tdc_bias.tcl  Trimmed bias from the kit's device generators
# ------------------------------------------------------------------

source layout/draw.tcl
set devices [read_devices spice/tdc_bias.spice]
if {[info exists env(CELL)]} {set top $env(CELL)} else {set top tdc_bias}

# ------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------

# Trim unit, as in the schematic
#                      value
set unit_width         4
set unit_length        2

# Fingers
#                      value
set pmos_finger        24
set switch_finger      4

# Spacing
#                      value
set cell_gap           0.28
set device_gap         1.00
set rail_height        1.20
set track_pitch        0.70
set track_width        0.32
set bus_pitch          0.80
set edge               1.60

# Heights in the block, from the bottom up
#                      value
set row_bottom         1.80
set first_track        10.85
set switch_bottom      15.30
set diode_bottom       16.00
set tap_level          20.77
set sum_level          21.60
set vbn_level          22.40
set trim_level         23.40
set resistor_bottom    22.40
set supply_bottom      60.60

# Contact geometry of the generators
#                      value
set contact_inset      0.145
set contact_gap        0.29
set gate_contact       0.275
set resistor_pad       2.105

# ------------------------------------------------------------------
# Schematic queries
# ------------------------------------------------------------------

proc size {name key} {
    global devices
    return [dict get $devices $name $key]
}

proc pin {name index} {
    global devices
    return [lindex [dict get $devices $name nets] $index]
}

proc of_kind {kind} {
    global devices
    set names {}
    dict for {name device} $devices {
        if {[dict get $device kind] eq $kind} {lappend names $name}
    }
    return $names
}

# Unit count of a leg
proc units {name} {
    global unit_width unit_length
    set w [size $name w]
    set count [expr {round($w / $unit_width)}]
    if {$count < 1 || abs($count * $unit_width - $w) > 1e-6} {
        error "X$name: W=$w is not a whole number of W=$unit_width units"
    }
    if {abs([size $name l] - $unit_length) > 1e-6} {
        error "X$name: L=[size $name l] is not the unit's L=$unit_length"
    }
    return $count
}

# ------------------------------------------------------------------
# Geometry helpers
# ------------------------------------------------------------------

# Paint box of a generator cell
proc paint_box {cell types} {
    global drawing
    load $cell -silent
    select top cell
    select clear
    select area $types
    set values [lmap v [select bbox] {magic::i2u $v}]
    select clear
    load $drawing -silent
    return $values
}

# Placement by the bottom of the diffusion
proc place_device {cell x bottom} {
    lassign [paint_box $cell {ndiff,ndiffc,pdiff,pdiffc,nmos,nmoslvt,pmos}] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0}]
    set dy [expr {$bottom - $y1}]
    place_cell $cell $dx $dy
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Contact columns of a placed device
proc columns {box l} {
    global contact_inset contact_gap
    lassign $box x1 y1 x2 y2
    set pitch [expr {$l + $contact_gap}]
    set result {}
    for {set x [expr {$x1 + $contact_inset}]} {$x < $x2} {set x [expr {$x + $pitch}]} {
        lappend result [format %.3f $x]
    }
    return $result
}

proc gates {box l} {
    global contact_gap
    set pitch [expr {$l + $contact_gap}]
    return [lmap x [lrange [columns $box $l] 0 end-1] {format %.3f [expr {$x + $pitch / 2}]}]
}

proc strip {layer x y1 y2 {width 0.23}} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc mcon_at {x y} {
    pad mcon $x $y 0.17 0.17
}

# li bus over the gate contacts
proc gate_bus {gates l y} {
    set x1 [expr {[tcl::mathfunc::min {*}$gates] - $l / 2}]
    set x2 [expr {[tcl::mathfunc::max {*}$gates] + $l / 2}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# Via stack from metal1
proc stack {x y {top 3}} {
    via1 $x $y v v
    via2 $x $y
    if {$top == 4} {via3 $x $y}
}

# ------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------

# Supply rail and its tap strip
proc rail {y1 y2 width layers tap tap_x1 tap_x2 tap_bottom} {
    foreach layer $layers {rect $layer 0 $y1 $width $y2}
    if {$tap_bottom < ($y1 + $y2) / 2} {
        lassign [list [expr {$y1 + 0.5}] [expr {$y2 - 0.2}]] v1 v2
    } else {
        lassign [list [expr {$y1 + 0.2}] [expr {$y2 - 0.5}]] v1 v2
    }
    rect via1 0.30 $v1 [expr {$width - 0.30}] $v2
    if {"m3" in $layers} {rect via2 0.30 $v1 [expr {$width - 0.30}] $v2}
    set contact [expr {$tap eq "psd" ? "psc" : "nsc"}]
    set base $tap_bottom
    rect $tap    [expr {$tap_x1 + 0.18}] [expr {$base + 0.07}]  [expr {$tap_x2 - 0.18}] [expr {$base + 0.41}]
    rect li      [expr {$tap_x1 + 0.25}] [expr {$base + 0.075}] [expr {$tap_x2 - 0.25}] [expr {$base + 0.405}]
    rect $contact [expr {$tap_x1 + 0.30}] [expr {$base + 0.155}] [expr {$tap_x2 - 0.30}] [expr {$base + 0.325}]
    rect mcon    [expr {$tap_x1 + 0.30}] [expr {$base + 0.155}] [expr {$tap_x2 - 0.30}] [expr {$base + 0.325}]
}

# ------------------------------------------------------------------
# Trim row
# ------------------------------------------------------------------

# The units of every leg are split evenly between the two halves of the
# row and spread over a half by their ideal positions. Two units of a
# leg share a drain, and an odd unit goes to the centre.
proc row_items {legs} {
    set entries {}
    set centre {}
    foreach leg $legs {
        set count [units $leg]
        set half [expr {$count / 2}]
        set items [lrepeat [expr {$half / 2}] pair]
        if {$half % 2} {lappend items single}
        set k [llength $items]
        for {set i 0} {$i < $k} {incr i} {
            lappend entries [list [expr {($i + 0.5) / $k}] $leg [lindex $items $i]]
        }
        if {$count % 2} {lappend centre [list $leg single]}
    }
    set left [lmap entry [lsort -real -index 0 $entries] {lrange $entry 1 2}]
    return [concat [list {dummy pair}] $left $centre [lreverse $left] [list {dummy pair}]]
}

proc trim_row {} {
    global unit_width unit_length cell_gap edge row_bottom rail_height gate_contact
    global tracks connections row_end
    set legs [of_kind nfet_01v8_lvt]
    set reference [lindex [lmap leg $legs {if {[pin $leg 0] eq [pin $leg 1]} {set leg} else continue}] 0]
    set tracks [lmap leg $legs {pin $leg 0}]

    set pair   [generator_cell nfet_01v8_lvt [list w $unit_width l $unit_length nf 2 guard 0 topc 1 botc 0 viagate 0]]
    set single [generator_cell nfet_01v8_lvt [list w $unit_width l $unit_length nf 1 guard 0 topc 1 botc 0 viagate 0]]
    set dummy  [generator_cell nfet_01v8_lvt [list w $unit_width l $unit_length nf 2 guard 0 topc 1 botc 0]]
    set widths [dict create]
    foreach {kind cell} [list pair $pair single $single] {
        lassign [paint_box $cell {ndiff,ndiffc,nmoslvt}] x1 y1 x2 y2
        dict set widths $kind [expr {$x2 - $x1}]
    }

    set x $edge
    set active_gates {}
    foreach item [row_items $legs] {
        lassign $item leg kind
        set width [dict get $widths $kind]
        set cell [expr {$leg eq "dummy" ? $dummy : ($kind eq "pair" ? $pair : $single)}]
        set box [place_device $cell [expr {$x + $width / 2}] $row_bottom]
        lassign $box x1 y1 x2 y2
        set pad_y [expr {$y2 + $gate_contact}]
        set cols [columns $box $unit_length]

        if {$leg eq "dummy"} {
            # dummy tied off on one slab
            rect m1 [expr {$x1 + 0.03}] [expr {$rail_height - 0.2}] [expr {$x2 - 0.03}] [expr {$pad_y + 0.115}]
        } else {
            lappend active_gates {*}[gates $box $unit_length]
            foreach column $cols role [expr {$kind eq "pair" ? {s d s} : {s d}}] {
                if {$role eq "s"} {
                    strip m1 $column [expr {$rail_height - 0.2}] [expr {$y1 + 0.2}]
                } else {
                    lappend connections([pin $leg 0]) [list $column $y2]
                    if {$leg eq $reference} {mcon_at $column $pad_y}
                }
            }
        }
        set x [expr {$x2 + $cell_gap}]
    }
    set row_end [expr {$x - $cell_gap}]
    gate_bus $active_gates $unit_length $pad_y
}

# A switch source drops through the tracks on metal1, so it must not
# share a column with a trim-row drain that rises to a higher track.
proc clear_of_drains {x} {
    global connections first_track contact_inset
    set drains {}
    foreach net [array names connections] {
        foreach point $connections($net) {
            lassign $point column from
            if {$from < $first_track} {lappend drains $column}
        }
    }
    set moved 1
    while {$moved} {
        set moved 0
        foreach column $drains {
            if {abs($column - ($x + $contact_inset)) < 0.6} {
                set x [expr {$x + 0.1}]
                set moved 1
            }
        }
    }
    return $x
}

# Drain columns up to their tracks
proc tracks {width} {
    global tracks connections first_track track_pitch track_width track_y
    set k 0
    foreach net $tracks {
        set track_y($net) [expr {$first_track + $k * $track_pitch}]
        incr k
    }

    # columns of two nets that would overlap on metal1
    set spans {}
    foreach net $tracks {
        foreach point $connections($net) {
            lassign $point x from
            set y $track_y($net)
            lappend spans [list $net $x [expr {min($from, $y) - 0.2}] [expr {max($from, $y) + 0.2}]]
        }
    }
    foreach a $spans {
        foreach b $spans {
            lassign $a net_a x_a low_a high_a
            lassign $b net_b x_b low_b high_b
            if {$net_a ne $net_b && abs($x_a - $x_b) < 0.5 && $low_a < $high_b && $low_b < $high_a} {
                error "columns of $net_a and $net_b overlap at x = $x_a"
            }
        }
    }
    foreach net $tracks {
        set y $track_y($net)
        set xs {}
        foreach point $connections($net) {
            lassign $point x from
            if {$from < $y} {
                strip m1 $x [expr {$from - 0.2}] [expr {$y + 0.16}]
            } else {
                strip m1 $x [expr {$y - 0.16}] [expr {$from + 0.2}]
            }
            via1 $x $y v h
            lappend xs $x
        }
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - $track_width / 2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $track_width / 2}]
    }
}

# ------------------------------------------------------------------
# Reference resistor
# ------------------------------------------------------------------

# Series segments between two dummy strips. The segments are read in
# schematic order, and their count must be odd so that the reference end
# lands at the bottom.
proc resistor {x_left} {
    global resistor_bottom supply_bottom resistor_pad connections
    set names [lsort -dictionary [of_kind res_high_po]]
    set resistor_segments [llength $names]
    if {$resistor_segments % 2 == 0} {error "$resistor_segments resistor segments, an odd count is needed"}
    set first [lindex $names 0]
    set w [size $first w]
    set l [size $first l]
    foreach name $names {
        if {[size $name w] != $w || [size $name l] != $l} {error "X$name: resistor segments differ in size"}
    }
    set previous VDD
    foreach name $names {
        if {[pin $name 0] ne $previous} {error "X$name: segments are not in series from VDD"}
        set previous [pin $name 1]
    }
    set name [lindex $names end]
    set strips [expr {$resistor_segments + 2}]
    set cell [generator_cell res_high_po_0p35 [list w $w l $l nx $strips guard 0]]
    lassign [bbox $cell] x1 y1 x2 y2
    lassign [paint_box $cell {xpc,xhrpoly}] p1 q1 p2 q2
    set dx [expr {$x_left - $x1}]
    set dy [expr {$resistor_bottom - $y1}]
    place_cell $cell $dx $dy
    set pitch [expr {($p2 - $p1 - $w) / ($strips - 1)}]
    set top [expr {$q2 + $dy}]
    set bottom [expr {$q1 + $dy}]
    set pad $resistor_pad
    for {set i 0} {$i < $strips} {incr i} {
        set strip_x($i) [expr {$p1 + $dx + $w / 2 + $i * $pitch}]
    }

    # series jumpers at alternate ends
    for {set i 1} {$i < $resistor_segments} {incr i} {
        if {$i % 2} {set y1 [expr {$bottom + 0.03}]} else {set y1 [expr {$top - 0.03 - $pad}]}
        rect m1 [expr {$strip_x($i) - 0.125}] $y1 [expr {$strip_x([expr {$i + 1}]) + 0.125}] [expr {$y1 + $pad}]
    }

    # VDD end and dummies
    set last [expr {$strips - 1}]
    strip m1 $strip_x(1) [expr {$top - 1.0}] [expr {$supply_bottom + 0.6}] 0.25
    foreach i [list 0 $last] {
        strip m1 $strip_x($i) [expr {$bottom + 0.03}] [expr {$supply_bottom + 0.6}] 0.25
    }

    # reference end down to its track
    set end $strip_x($resistor_segments)
    lappend connections([pin $name 1]) [list $end [expr {$bottom + 1.0}]]
    return [expr {$x2 + $dx}]
}

# ------------------------------------------------------------------
# Trim switches, VBN diodes and the local tap
# ------------------------------------------------------------------

proc switches {x} {
    global switch_finger cell_gap device_gap switch_bottom diode_bottom gate_contact
    global tap_level sum_level vbn_level trim_level bus_pitch supply_bottom connections
    global sum_points vbn_points
    set switches {}
    set diodes {}
    foreach name [of_kind nfet_01v8] {
        if {[pin $name 0] eq [pin $name 1]} {lappend diodes $name} else {lappend switches $name}
    }

    # trim switches in pin order, fixed leg last
    set switches [lsort -command {apply {{a b} {
        set ga [pin $a 1]; set gb [pin $b 1]
        if {$ga eq "VDD"} {return 1}
        if {$gb eq "VDD"} {return -1}
        return [string compare $ga $gb]
    }}} $switches]

    set level $trim_level
    foreach name $switches {
        set w [size $name w]
        set l [size $name l]
        set fingers [expr {int(ceil($w / double($switch_finger)))}]
        set finger_w [expr {$w / $fingers}]
        set cell [generator_cell nfet_01v8 [list w $finger_w l $l nf 1 guard 0 topc 1 botc 0 viagate 0]]
        lassign [paint_box $cell {ndiff,ndiffc,nmos}] a1 b1 a2 b2
        set half [expr {($a2 - $a1) / 2}]
        set gate_xs {}
        set first {}
        for {set f 0} {$f < $fingers} {incr f} {
            set x [clear_of_drains $x]
            set box [place_device $cell [expr {$x + $half}] $switch_bottom]
            lassign $box x1 y1 x2 y2
            lassign [columns $box $l] source drain
            if {$first eq ""} {set first $source}
            lappend gate_xs {*}[gates $box $l]
            lappend connections([pin $name 2]) [list $source $y1]
            strip m1 $drain [expr {$y2 - 0.2}] [expr {$sum_level + 0.16}]
            via1 $drain $sum_level v h
            lappend sum_points $drain
            set x [expr {$x2 + $cell_gap}]
        }
        set pad_y [expr {$y2 + $gate_contact}]
        gate_bus $gate_xs $l $pad_y

        # gate up to metal3
        set stack_y [expr {$pad_y + 0.45}]
        rect li [expr {$first - 0.085}] [expr {$pad_y - 0.085}] [lindex $gate_xs 0] [expr {$pad_y + 0.085}]
        rect li [expr {$first - 0.085}] [expr {$pad_y - 0.085}] [expr {$first + 0.085}] [expr {$stack_y + 0.17}]
        mcon_at $first $stack_y
        stack $first $stack_y
        set gate [pin $name 1]
        if {$gate eq "VDD"} {
            rect m3 [expr {$first - 0.17}] $stack_y [expr {$first + 0.17}] [expr {$supply_bottom + 0.6}]
            via2 $first [expr {$supply_bottom + 0.6}]
        } else {
            rect m3 [expr {$first - 0.17}] $stack_y [expr {$first + 0.17}] [expr {$level + 0.17}]
            rect m3 0 [expr {$level - 0.17}] [expr {$first + 0.17}] [expr {$level + 0.17}]
            label_on m3 0.17 $level $gate
            set level [expr {$level + $bus_pitch}]
        }
        set x [expr {$x + $device_gap}]
    }

    # VBN diodes
    foreach name $diodes {
        set cell [generator_cell nfet_01v8 [list w [size $name w] l [size $name l] nf 1 guard 0 topc 0 botc 1]]
        lassign [paint_box $cell {ndiff,ndiffc,nmos}] a1 b1 a2 b2
        set box [place_device $cell [expr {$x + ($a2 - $a1) / 2}] $diode_bottom]
        lassign $box x1 y1 x2 y2
        lassign [columns $box [size $name l]] source drain
        set pad_y [expr {$y1 - $gate_contact}]
        rect li [expr {$source - 0.085}] [expr {$y2 - 0.1}] [expr {$source + 0.085}] [expr {$tap_level}]
        rect m1 [expr {$drain - 0.115}] [expr {$pad_y - 0.115}] [expr {$drain + 0.115}] [expr {$vbn_level + 0.16}]
        via1 $drain $vbn_level v h
        lappend vbn_points $drain
        set x [expr {$x2 + $cell_gap}]
    }
    set right [expr {$x - $cell_gap}]

    # local tap on the VSS spine
    rect psd [expr {0.30}] [expr {$tap_level - 0.17}] [expr {$right + 0.3}] [expr {$tap_level + 0.17}]
    rect li  0.30 [expr {$tap_level - 0.165}] [expr {$right + 0.25}] [expr {$tap_level + 0.165}]
    rect psc 0.45 [expr {$tap_level - 0.085}] [expr {$right + 0.15}] [expr {$tap_level + 0.085}]
    rect mcon 0.45 [expr {$tap_level - 0.085}] 0.95 [expr {$tap_level + 0.085}]
    rect m1 0.30 0.5 1.10 [expr {$tap_level + 0.2}]
    return $right
}

# ------------------------------------------------------------------
# PMOS mirror
# ------------------------------------------------------------------

# MP1 between the halves of MP2
proc mirror {x} {
    global pmos_finger cell_gap supply_bottom sum_level vbn_level gate_contact
    global sum_points vbn_points
    set diode {}
    set output {}
    foreach name [of_kind pfet_01v8] {
        if {[pin $name 0] eq [pin $name 1]} {set diode $name} else {set output $name}
    }
    foreach name [list $diode $output] {
        set w [size $name w]
        set fingers($name) [expr {round($w / $pmos_finger)}]
        if {abs($fingers($name) * $pmos_finger - $w) > 1e-6} {
            error "X$name: W=$w is not a whole number of $pmos_finger um fingers"
        }
    }
    set half [expr {$fingers($output) / 2}]
    set parts [list [list $output $half] [list $diode $fingers($diode)] \
                    [list $output [expr {$fingers($output) - $half}]]]
    set gate_xs {}
    set top [expr {$supply_bottom - 0.5}]
    set left $x
    foreach part $parts {
        lassign $part name nf
        set l [size $name l]
        set cell [generator_cell pfet_01v8 [list w $pmos_finger l $l nf $nf guard 0 topc 0 botc 1 viagate 0]]
        lassign [paint_box $cell {pdiff,pdiffc,pmos}] a1 b1 a2 b2
        set box [place_device $cell [expr {$x + ($a2 - $a1) / 2}] [expr {$top - ($b2 - $b1)}]]
        lassign $box x1 y1 x2 y2
        set pad_y [expr {$y1 - $gate_contact}]
        lappend gate_xs {*}[gates $box $l]
        set k 0
        foreach column [columns $box $l] {
            if {$k % 2 == 0} {
                strip m1 $column [expr {$pad_y - 0.7}] [expr {$supply_bottom + 0.6}]
                mcon_at $column [expr {$pad_y - 0.5}]
            } elseif {$name eq $diode} {
                strip m1 $column [expr {$sum_level - 0.16}] [expr {$y1 + 0.2}]
                via1 $column $sum_level v h
                mcon_at $column $pad_y
                lappend sum_points $column
            } else {
                strip m1 $column [expr {$vbn_level - 0.16}] [expr {$y1 + 0.2}]
                via1 $column $vbn_level v h
                lappend vbn_points $column
            }
            incr k
        }
        set x [expr {$x2 + $cell_gap}]
    }
    gate_bus $gate_xs [size $diode l] $pad_y
    set right [expr {$x - $cell_gap}]

    # A second well tap is drawn under the gates, because the bottom of
    # the fingers is more than 15 um from the rail's tap (LU.3).
    set tap_y [expr {$pad_y - 0.5}]
    rect nsd  [expr {$left - 0.1}] [expr {$tap_y - 0.17}] [expr {$right + 0.1}] [expr {$tap_y + 0.17}]
    rect li   [expr {$left - 0.05}] [expr {$tap_y - 0.165}] [expr {$right + 0.05}] [expr {$tap_y + 0.165}]
    rect nsc  [expr {$left + 0.05}] [expr {$tap_y - 0.085}] [expr {$right - 0.05}] [expr {$tap_y + 0.085}]
    rect nwell [expr {$left - 0.6}] [expr {$tap_y - 0.5}] [expr {$right + 0.6}] [expr {$supply_bottom + 1.4}]
    return [list [expr {$left - 0.6}] [expr {$right + 0.6}]]
}

# ------------------------------------------------------------------
# Decoupling
# ------------------------------------------------------------------

# MIM array on the VSS rail
proc decoupling {block_right} {
    global rail_height vbn_level
    set names [of_kind cap_mim_m3_1]
    set count [llength $names]
    set columns [expr {($count + 1) / 2}]
    set rows [expr {$count / $columns}]
    if {$rows * $columns != $count} {error "$count MIM units do not fill $columns columns"}
    set first [lindex $names 0]
    foreach name $names {
        if {[size $name w] != [size $first w] || [size $name l] != [size $first l]} {
            error "X$name: MIM units differ in size"
        }
    }
    set cell [generator_cell cap_mim_m3_1 [list w [size $first w] l [size $first l] nx $columns ny $rows]]
    lassign [bbox $cell] x1 y1 x2 y2
    lassign [paint_box $cell m3] p1 q1 p2 q2
    set right [expr {$block_right - 0.3}]
    set dx [expr {$right - $p2}]
    set dy [expr {$rail_height - $q1}]
    place_cell $cell $dx $dy
    set left [expr {$p1 + $dx}]
    set top [expr {$y2 + $dy}]
    set pitch [expr {($p2 - $p1 + 1.2) / $columns}]

    # top plates onto the VBN bar
    set bar [expr {$top + 0.32}]
    for {set c 0} {$c < $columns} {incr c} {
        set centre [expr {$left + ($c + 0.5) * $pitch - 0.6}]
        rect m4 [expr {$centre - 1.5}] [expr {$top - 1.5}] $centre [expr {$bar + 0.5}]
    }
    rect m4 [expr {$left + 2.0}] $bar $block_right [expr {$bar + 1.0}]
    label_on m4 [expr {$block_right - 0.17}] [expr {$bar + 0.5}] VBN
    return $left
}

# ------------------------------------------------------------------
# Build
# ------------------------------------------------------------------

edit_cell $top

set connections(dummy) {}
set sum_points {}
set vbn_points {}

trim_row
set width [expr {$row_end + $edge}]
set resistor_right [resistor $edge]
set switch_right [switches [expr {$resistor_right + 1.5}]]
lassign [mirror [expr {$resistor_right + 2.0}]] well_left well_right
tracks $width
set cap_left [decoupling $width]

# sum and VBN buses
foreach {net points} [list sum $sum_points VBN $vbn_points] {
    set y [expr {$net eq "sum" ? $sum_level : $vbn_level}]
    set x2 [tcl::mathfunc::max {*}$points]
    if {$net eq "VBN"} {
        set x2 [expr {$cap_left - 2.0}]
        via2 $x2 $y
        via3 $x2 $y
        rect m4 [expr {$x2 - 0.3}] [expr {$y - 0.5}] [expr {$cap_left + 3.0}] [expr {$y + 0.5}]
    }
    rect m2 [expr {[tcl::mathfunc::min {*}$points] - 0.3}] [expr {$y - 0.16}] [expr {$x2 + 0.3}] [expr {$y + 0.16}]
}

# supply rails
set height [expr {$supply_bottom + $rail_height}]
rail 0 $rail_height $width {m1 m2 m3} psd 0 $width 0
rail $supply_bottom $height $width {m1 m2} nsd [expr {$well_left + 0.3}] [expr {$well_right - 0.3}] [expr {$height - 0.48}]
label_on m2 [expr {$width - 0.17}] [expr {$rail_height / 2}] VSS
label_on m2 [expr {$width - 0.17}] [expr {$supply_bottom + $rail_height / 2}] VDD

load $top -silent
select top cell
file mkdir build/layout
gds write build/layout/$top.gds
quit -noprompt
