# ------------------------------------------------------------------
# tdc_line.tcl  Start or stop delay line from kit devices
# ------------------------------------------------------------------

source layout/draw.tcl

set block $env(CELL)
if {![regexp {^tdc_line_(start|stop)$} $block -> line]} {
    error "CELL must be tdc_line_start or tdc_line_stop, not '$block'"
}

# Both schematics are read, because the column places are set by the
# wider of the two lines, so that their stages match device for device.
set schematic(start) [read_devices spice/tdc_line_start.spice]
set schematic(stop)  [read_devices spice/tdc_line_stop.spice]
set devices $schematic($line)

# Stages between the two dummies
#                      value
set stage_count(start) 6
set stage_count(stop)  4

# ------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------

# A stage is one row between a VSS rail at the bottom and a VDD rail at
# the top. The NMOS hang from one line and the PMOS stand on another, and
# their gates meet on poly bars in the gap between. The columns follow
# the signal: starver under the reset device (A), switch (B), fast
# inverter (C), the fast node's reset pull-down (K) and the two tap
# inverters (D, E). Each column is right-aligned on its drain column,
# and the tap leaves from the last one at a fixed place in the stage.
#
# The stop line sets its stages side by side at the grid's column pitch,
# the start line stacks them at the grid's row pitch, both in the same
# orientation. VBN, rst, clr and the hop from each fast node to the next
# stage are metal2 along the line. A hop runs from the output pin down and
# left (start) or right and up (stop), and the pins sit 1.525 um further
# apart in x than in y, so that the hop has the same length in both
# lines. The start stage's added loads stand in a strip on its left, away
# from the grid, and are fed on metal3.

# Pitches
#                      value
set pitch(start)       11.90
set pitch(stop)        14.95

# Heights in the stage
#                      value
set rail_height        0.48
set nfet_finger        3.00
set nmos_top           4.10
set bar_low            4.45
set clr_bar            4.85
set vbn_pin            5.15
set well_bottom        5.30
set rst_pin            5.85
set bar_high           5.95
set pmos_bottom        6.30
set pfet_finger        3.50
set clr_pin            6.55
set tap_pin            10.30
set stage_height       11.30

# Columns
#                      value
set tap_column         14.60
set column_gap         0.85
set contact_inset      0.40
set first_column       0.40
set strip_gap          0.90
set contact_offset     0.175

# Start line wiring
#                      value
set load_pickup        2.00
set node_pickup        3.00
set clear_pickup       7.00
set launch_pickup      8.00
set reset_pickup       9.00
set strap_gap          0.55
set strap_width        1.00

# Wire widths
#                      value
set hop_width          0.20
set bus_width          0.30
set tap_width          0.36

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------

proc stages {which} {
    global stage_count
    set names [list D]
    for {set i 0} {$i <= $stage_count($which)} {incr i} {lappend names $i}
    return $names
}

proc is_nmos {table name} {
    return [string match nfet* [dict get $table $name kind]]
}

# Finger count and width. Every finger is a multiple of 10 nm wide, so
# that its centre stays on the 5 nm grid. Where W over the count is off
# that grid, one or two more fingers are tried before the width is
# rounded, which LVS allows within 1 percent. W is read as a real number,
# because Tcl divides an integer W such as 5 by the count to an integer.
proc fingers {table name} {
    global nfet_finger pfet_finger
    set w [expr {double([dict get $table $name w])}]
    set limit [expr {[is_nmos $table $name] ? $nfet_finger : $pfet_finger}]
    set count [expr {int(ceil($w / $limit - 1e-6))}]
    foreach extra {0 1 2} {
        set width [expr {$w / ($count + $extra) * 100}]
        if {abs($width - round($width)) < 1e-6} {
            return [list [expr {$count + $extra}] [expr {round($width) / 100.0}]]
        }
    }
    return [list $count [expr {round($w / $count * 100) / 100.0}]]
}

proc finger_pitch {table name} {
    global contact_offset
    return [expr {[dict get $table $name l] + 2 * $contact_offset}]
}

proc span {table name} {
    lassign [fingers $table $name] count
    return [expr {$count * [finger_pitch $table $name]}]
}

# Widest span of the named roles over every stage of the given lines
proc column_span {roles {lines {start stop}}} {
    global schematic
    set widest 0
    foreach which $lines {
        foreach stage [stages $which] {
            foreach role $roles {
                set name [string map [list @ $stage] $role]
                if {[dict exists $schematic($which) $name]} {
                    set widest [expr {max($widest, [span $schematic($which) $name])}]
                }
            }
        }
    }
    return $widest
}

# One device, right-aligned on its drain column at x. Contact k counts
# from the right, so even contacts are drains and odd ones sources.
proc device {name x y0} {
    global devices nmos_top pmos_bottom contact_offset
    lassign [fingers $devices $name] count width
    set l [dict get $devices $name l]
    set pitch [finger_pitch $devices $name]
    set kind [dict get $devices $name kind]
    set cell [generator_cell $kind [list w $width l $l nf 1 guard 0 topc 0 botc 0 \
                                       viasrc 0 viadrn 0 viagate 0 full_metal 0 \
                                       gate_to_diffcont $contact_offset]]
    set nmos [is_nmos $devices $name]
    if {$nmos} {
        set top [expr {$y0 + $nmos_top}]
        set bottom [expr {$top - $width}]
    } else {
        set bottom [expr {$y0 + $pmos_bottom}]
        set top [expr {$bottom + $width}]
    }
    set gates {}
    for {set k 0} {$k < $count} {incr k} {
        set gate [expr {$x - ($k + 0.5) * $pitch}]
        place_cell $cell $gate [expr {($bottom + $top) / 2}] X$name.$k
        lappend gates $gate
    }
    set contacts {}
    for {set k 0} {$k <= $count} {incr k} {lappend contacts [expr {$x - $k * $pitch}]}
    return [dict create gates $gates contacts $contacts bottom $bottom top $top \
                l $l nmos $nmos left [lindex $contacts end] y0 $y0]
}

proc drains {info} {
    return [lmap {drain source} [dict get $info contacts] {set drain}]
}

proc sources {info} {
    return [lmap {drain source} [dict get $info contacts] {if {$source eq ""} continue; set source}]
}

# ------------------------------------------------------------------
# Local wiring
# ------------------------------------------------------------------

proc poly_contact {x y} {
    pad poly $x $y 0.33 0.33
    pad polycont $x $y 0.17 0.17
    pad li $x $y 0.34 0.17
}

proc mcon_pad {x y} {
    pad li $x $y 0.17 0.17
    pad mcon $x $y 0.17 0.17
    pad m1 $x $y 0.23 0.29
}

# Metal1 over a contact column
proc contact_metal {x bottom top} {
    set length [expr {$top - $bottom - 0.24}]
    set count [expr {max(1, int(floor(($length - 0.17) / 0.36)) + 1)}]
    set first [expr {($bottom + $top) / 2 - ($count - 1) * 0.18}]
    rect li [expr {$x - 0.085}] [expr {$bottom + 0.06}] [expr {$x + 0.085}] [expr {$top - 0.06}]
    for {set k 0} {$k < $count} {incr k} {pad mcon $x [expr {$first + $k * 0.36}] 0.17 0.17}
    set low [expr {$first - 0.145}]
    set high [expr {$first + ($count - 1) * 0.36 + 0.145}]
    rect m1 [expr {$x - 0.115}] $low [expr {$x + 0.115}] $high
    return [list $low $high]
}

# metal1 from a pin at y to a column that spans low to high
proc reach {x y low high} {
    rect m1 [expr {$x - 0.115}] [expr {min($y - 0.13, $low)}] [expr {$x + 0.115}] [expr {max($y + 0.13, $high)}]
}

# Sources to their rail in local interconnect, drains on metal1 joined by
# a strap at the far end of the device
proc wire_device {info {tie 1}} {
    global rail_height stage_height
    set bottom [dict get $info bottom]
    set top [dict get $info top]
    set y0 [dict get $info y0]
    if {$tie} {
        foreach x [sources $info] {
            if {[dict get $info nmos]} {
                rect li [expr {$x - 0.085}] [expr {$y0 + $rail_height / 2}] [expr {$x + 0.085}] [expr {$bottom + 0.2}]
            } else {
                rect li [expr {$x - 0.085}] [expr {$top - 0.2}] [expr {$x + 0.085}] [expr {$y0 + $stage_height - $rail_height / 2}]
            }
        }
    }
    set columns [drains $info]
    foreach x $columns {set extent [contact_metal $x $bottom $top]}
    lassign $extent low high
    if {[llength $columns] > 1} {
        set y [expr {[dict get $info nmos] ? $low + 0.145 : $high - 0.145}]
        rect m1 [expr {[lindex $columns end] - 0.115}] [expr {$y - 0.145}] [expr {[lindex $columns 0] + 0.115}] [expr {$y + 0.145}]
    }
    return $extent
}

# Gate fingers up or down to a poly bar at y
proc gates_to {info y} {
    set half [expr {[dict get $info l] / 2}]
    foreach x [dict get $info gates] {
        if {[dict get $info nmos]} {
            rect poly [expr {$x - $half}] [dict get $info top] [expr {$x + $half}] [expr {$y + 0.1}]
        } else {
            rect poly [expr {$x - $half}] [expr {$y - 0.1}] [expr {$x + $half}] [dict get $info bottom]
        }
    }
    return [list [expr {[lindex [dict get $info gates] end] - $half}] [expr {[lindex [dict get $info gates] 0] + $half}]]
}

proc bar {x1 x2 y} {
    rect poly $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# Local interconnect from a drain column at x1 to a gate contact at x2
proc gate_hop {x1 x2 y} {
    mcon_pad $x1 $y
    rect li [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
}

proc m2_line {x1 y1 x2 y2 width} {
    if {$x1 == $x2} {
        rect m2 [expr {$x1 - $width / 2}] $y1 [expr {$x1 + $width / 2}] $y2
    } else {
        rect m2 $x1 [expr {$y1 - $width / 2}] $x2 [expr {$y1 + $width / 2}]
    }
}

proc via_stack {x y} {
    via1 $x $y v v
    via2 $x $y
}

proc m3_line {x1 x2 y} {
    rect m3 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# ------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------

# NMOS and PMOS on one gate and one drain column, the gate contacted on
# the low bar left of the column
proc pair {nname pname x y0 width} {
    global bar_low contact_inset
    set n [device $nname $x $y0]
    set p [device $pname $x $y0]
    lassign [wire_device $n] low
    lassign [wire_device $p] - high
    rect m1 [expr {$x - 0.115}] $low [expr {$x + 0.115}] $high
    set contact [expr {$x - $width - $contact_inset}]
    set y [expr {$y0 + $bar_low}]
    gates_to $n $y
    lassign [gates_to $p $y] - right
    bar [expr {$contact - 0.1}] $right $y
    poly_contact $contact $y
    return [list $contact $low $high]
}

# Device pair held off by its gates. Each gate bar is contacted over a
# source of its own device and tied to it.
proc held_pair {nname pname x y0} {
    global bar_low bar_high
    set n [device $nname $x $y0]
    set p [device $pname $x $y0]
    lassign [wire_device $n] low
    lassign [wire_device $p] - high
    rect m1 [expr {$x - 0.115}] $low [expr {$x + 0.115}] $high
    foreach info [list $n $p] y [list [expr {$y0 + $bar_low}] [expr {$y0 + $bar_high}]] {
        set source [lindex [sources $info] 0]
        lassign [gates_to $info $y] left right
        rect poly [expr {min($left, $source - 0.165)}] [expr {$y - 0.165}] [expr {max($right, $source + 0.165)}] [expr {$y + 0.165}]
        poly_contact $source $y
        if {[dict get $info nmos]} {
            rect li [expr {$source - 0.085}] [expr {[dict get $info bottom] + 0.2}] [expr {$source + 0.085}] $y
        } else {
            rect li [expr {$source - 0.085}] $y [expr {$source + 0.085}] [expr {[dict get $info top] - 0.2}]
        }
    }
    return [list $low $high]
}

# ------------------------------------------------------------------
# Column places in the stage
# ------------------------------------------------------------------

# The starvers' column is sized from the line being drawn alone. The
# starvers are equal in both lines, but a start starver drawn wider (the
# planted fault doubles one) must not push the stop line off its pitch,
# and the start line has room on its left for it.
set spans(A) [column_span {B@ R@} [list $line]]
set spans(B) [column_span {N@ P@}]
set spans(C) [column_span {FN@ FP@}]
set spans(K) [column_span {K@}]
set spans(D) [column_span {TN@_0 TP@_0}]
set spans(E) [column_span {TN@_1 TP@_1}]

set right(E) $tap_column
set right(D) [expr {$right(E) - $spans(E) - $column_gap}]
set right(K) [expr {$right(D) - $spans(D) - $column_gap}]
set right(C) [expr {$right(K) - $spans(K) - $column_gap}]
set right(B) [expr {$right(C) - $spans(C) - $column_gap}]
set right(A) [expr {$right(B) - $spans(B) - $column_gap}]
set left(A)  [expr {$right(A) - $spans(A)}]

# Pins in the stage: VBN on the starver bar, rst under the reset device,
# the switch input left of column B, the output on column C's drain, clr
# left of column K
set vbn_x    [expr {$left(A) - $contact_inset}]
set clr_x    [expr {$right(K) - $spans(K) - $contact_inset}]
set input_x  [expr {$right(B) - $spans(B) - $contact_inset}]
set output_x $right(C)
set shift    [expr {$output_x - $input_x - 1.525}]
set output_y [expr {$bar_low - max($shift, 0.5)}]

if {$line eq "stop" && $vbn_x < $first_column} {
    error "stage columns need [format %.2f [expr {$first_column - $vbn_x}]] um more than the stop pitch"
}
foreach role {N@ P@} {
    foreach which {start stop} {
        foreach stage [stages $which] {
            set name [string map [list @ $stage] $role]
            if {[lindex [fingers $schematic($which) $name] 0] > 1} {
                error "X$name of $which needs more than one finger, which column B cannot draw"
            }
        }
    }
}

# Load strip of the start line, right to left: node n (XCN, XDN), then
# node a (XCA, XDA)
set spans(CN) [column_span {CNN@ CNP@}]
set spans(DN) [column_span {DNN@ DNP@}]
set spans(CA) [column_span {CAN@ CAP@}]
set spans(DA) [column_span {DAN@ DAP@}]
set right(CN) [expr {$vbn_x - $strip_gap}]
set right(DN) [expr {$right(CN) - $spans(CN) - $column_gap}]
set right(CA) [expr {$right(DN) - $spans(DN) - $column_gap}]
set right(DA) [expr {$right(CA) - $spans(CA) - $column_gap}]

# ------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------

# Stage s with its frame at x0, y0
proc stage {s x0 y0} {
    global devices right spans bar_low rst_pin vbn_pin nmos_top tap_pin line
    global vbn_x input_x output_x output_y load_pickup node_pickup
    global clr_x clr_bar clr_pin
    set y [expr {$y0 + $bar_low}]
    set pins [dict create]

    # starver and reset device
    set starver [device B$s [expr {$x0 + $right(A)}] $y0]
    wire_device $starver
    lassign [gates_to $starver $y] first last
    set vbn [expr {$x0 + $vbn_x}]
    bar [expr {$vbn - 0.1}] $last $y
    poly_contact $vbn $y
    mcon_pad $vbn $y
    rect m1 [expr {$vbn - 0.115}] $y [expr {$vbn + 0.115}] [expr {$y0 + $vbn_pin}]
    via1 $vbn [expr {$y0 + $vbn_pin}] v h
    dict set pins vbn [list $vbn [expr {$y0 + $vbn_pin}]]

    set reset [device R$s [expr {$x0 + $right(A)}] $y0]
    lassign [wire_device $reset] low high
    set rst_y [expr {$y0 + $rst_pin}]
    lassign [gates_to $reset $rst_y] first last
    set rst [lindex [dict get $reset gates] end]
    bar $first $last $rst_y
    poly_contact $rst $rst_y
    mcon_pad $rst $rst_y
    via1 $rst $rst_y h h
    dict set pins rst [list $rst $rst_y]

    # switch, its source onto the starver drain
    set column [expr {$x0 + $right(B)}]
    set switch [device N$s $column $y0]
    set pull [device P$s $column $y0]
    lassign [wire_device $switch 0] nlow
    lassign [wire_device $pull] plow phigh
    rect m1 [expr {$column - 0.115}] $nlow [expr {$column + 0.115}] $phigh
    set jump [expr {$y0 + $nmos_top - 0.25}]
    rect li [expr {$x0 + $right(A) - 0.085}] [expr {$jump - 0.085}] [expr {[dict get $switch left] + 0.085}] [expr {$jump + 0.085}]
    set strap [expr {[dict get $pull bottom] + 0.21}]
    rect m1 [expr {$x0 + $right(A) - 0.115}] [expr {$strap - 0.145}] [expr {$column + 0.115}] [expr {$strap + 0.145}]
    set input [expr {$x0 + $input_x}]
    gates_to $switch $y
    lassign [gates_to $pull $y] - last
    bar [expr {$input - 0.1}] $last $y
    poly_contact $input $y
    mcon_pad $input $y
    dict set pins input [list $input $y]
    dict set pins node [list $column $nlow $phigh]

    # fast inverter
    lassign [pair FN$s FP$s [expr {$x0 + $right(C)}] $y0 $spans(C)] contact low high
    gate_hop $column $contact $y
    dict set pins output [list [expr {$x0 + $output_x}] [expr {$y0 + $output_y}] $low $high]

    # reset pull-down, its gate on a bar of its own above the hop to the
    # tap inverter and its drain strapped to the fast node in metal1
    set fast [expr {$x0 + $right(C)}]
    set column [expr {$x0 + $right(K)}]
    set pulldown [device K$s $column $y0]
    wire_device $pulldown
    set strap [expr {$y0 + $nmos_top - min([dict get $devices K$s w], [dict get $devices FN$s w]) / 2}]
    rect m1 [expr {$fast - 0.115}] [expr {$strap - 0.145}] [expr {$column + 0.115}] [expr {$strap + 0.145}]
    set clr [expr {$x0 + $clr_x}]
    set clr_y [expr {$y0 + $clr_bar}]
    lassign [gates_to $pulldown $clr_y] - last
    bar [expr {$clr - 0.1}] $last $clr_y
    poly_contact $clr $clr_y
    mcon_pad $clr $clr_y
    rect m1 [expr {$clr - 0.115}] $clr_y [expr {$clr + 0.115}] [expr {$y0 + $clr_pin}]
    via1 $clr [expr {$y0 + $clr_pin}] h h
    dict set pins clr [list $clr [expr {$y0 + $clr_pin}]]

    # tap inverters
    lassign [pair TN${s}_0 TP${s}_0 [expr {$x0 + $right(D)}] $y0 $spans(D)] contact
    gate_hop [expr {$x0 + $right(C)}] $contact $y
    dict set pins load [list $contact $y]
    if {[dict exists $devices TN${s}_1]} {
        lassign [pair TN${s}_1 TP${s}_1 [expr {$x0 + $right(E)}] $y0 $spans(E)] contact low high
        gate_hop [expr {$x0 + $right(D)}] $contact $y
        set tap [expr {$x0 + $right(E)}]
        reach $tap [expr {$y0 + $tap_pin}] $low $high
        dict set pins tap [list $tap [expr {$y0 + $tap_pin}]]
    }

    # load strip, fed on metal3 from the node and the fast output
    if {$line eq "start"} {
        foreach {node pickup source} [list N $node_pickup node A $load_pickup load] {
            lassign [held_pair D${node}N$s D${node}P$s [expr {$x0 + $right(D$node)}] $y0] low high
            lassign [pair C${node}N$s C${node}P$s [expr {$x0 + $right(C$node)}] $y0 $spans(C$node)] contact
            set drain [expr {$x0 + $right(D$node)}]
            gate_hop $drain $contact $y
            set level [expr {$y0 + $pickup}]
            reach $drain $level $low $high
            via_stack $drain $level
            if {$source eq "node"} {
                lassign [dict get $pins node] x low high
                reach $x $level $low $high
            } else {
                lassign [dict get $pins load] x
                mcon_pad $x $y
                rect m1 [expr {$x - 0.115}] $level [expr {$x + 0.115}] $y
            }
            via_stack $x $level
            m3_line $drain $x $level
        }
    }
    return $pins
}

# ------------------------------------------------------------------
# Rails and launch buffer
# ------------------------------------------------------------------

proc row {x1 x2 y0} {
    global rail_height stage_height well_bottom
    set top [expr {$y0 + $stage_height}]
    set bottom [expr {$top - $rail_height}]
    rect m1   $x1 $y0 $x2 [expr {$y0 + $rail_height}]
    rect m1   $x1 $bottom $x2 $top
    rect psd  [expr {$x1 + 0.18}] [expr {$y0 + 0.07}] [expr {$x2 - 0.18}] [expr {$y0 + 0.41}]
    rect nsd  [expr {$x1 + 0.18}] [expr {$bottom + 0.07}] [expr {$x2 - 0.18}] [expr {$top - 0.07}]
    rect li   [expr {$x1 + 0.25}] [expr {$y0 + 0.075}] [expr {$x2 - 0.25}] [expr {$y0 + 0.405}]
    rect li   [expr {$x1 + 0.25}] [expr {$bottom + 0.075}] [expr {$x2 - 0.25}] [expr {$top - 0.075}]
    rect psc  [expr {$x1 + 0.30}] [expr {$y0 + 0.155}] [expr {$x2 - 0.30}] [expr {$y0 + 0.325}]
    rect nsc  [expr {$x1 + 0.30}] [expr {$bottom + 0.155}] [expr {$x2 - 0.30}] [expr {$top - 0.155}]
    rect mcon [expr {$x1 + 0.30}] [expr {$y0 + 0.155}] [expr {$x2 - 0.30}] [expr {$y0 + 0.325}]
    rect mcon [expr {$x1 + 0.30}] [expr {$bottom + 0.155}] [expr {$x2 - 0.30}] [expr {$top - 0.155}]
    rect nwell $x1 [expr {$y0 + $well_bottom}] $x2 [expr {$top + 0.2}]
}

# clr driver (K) and input inverter (L1) on IN, then the drivers of a0
# (L2) and rst (R), whose gates are joined under L2's drain column
proc launch {x y0} {
    global bar_low column_gap
    set y [expr {$y0 + $bar_low}]
    set reset [column_span {RN RP}]
    set drive [column_span {LN2 LP2}]
    set first [column_span {LN1 LP1}]
    set clear [column_span {KN KP}]
    set places(R)  $x
    set places(L2) [expr {$x - $reset - $column_gap}]
    set places(L1) [expr {$places(L2) - $drive - $column_gap}]
    set places(K)  [expr {$places(L1) - $first - $column_gap}]
    lassign [pair KN KP $places(K) $y0 $clear] clear_input clear_low clear_high
    mcon_pad $clear_input $y
    via1 $clear_input $y h h
    lassign [pair LN1 LP1 $places(L1) $y0 $first] input
    lassign [pair LN2 LP2 $places(L2) $y0 $drive] contact low high
    gate_hop $places(L1) $contact $y
    set pins [dict create input [list $input $y] west [list $clear_input $y] \
                  a0 [list $places(L2) $low $high] clr [list $places(K) $clear_low $clear_high]]
    lassign [pair RN RP $places(R) $y0 $reset] other low high
    rect li $contact [expr {$y - 0.085}] $other [expr {$y + 0.085}]
    dict set pins rst [list $places(R) $low $high]
    mcon_pad $input $y
    via1 $input $y h h
    return $pins
}

# A reset net from the launch buffer, over on metal3 at level and down
# the line on metal2 from the front dummy's pin column to bottom
proc reset_bus {launch net level column bottom} {
    global bus_width
    lassign [dict get $launch $net] x low high
    reach $x $level $low $high
    via_stack $x $level
    rect m3 $x [expr {$level - 0.15}] [expr {$column + 0.17}] [expr {$level + 0.15}]
    via2 $column $level
    m2_line $column [expr {$bottom - 0.13}] $column [expr {$level + 0.185}] $bus_width
}

# ------------------------------------------------------------------
# Start line: stages down the grid's left edge
# ------------------------------------------------------------------

proc start_line {} {
    global pitch right spans column_gap stage_height rail_height bar_low vbn_pin rst_pin
    global input_x output_x vbn_x tap_column strap_gap strap_width
    global launch_pickup reset_pickup clear_pickup hop_width bus_width
    set names [stages start]
    set last [expr {[llength $names] - 2}]
    foreach s $names {
        set y0($s) [expr {$s eq "D" ? $pitch(start) : -$s * $pitch(start)}]
        set pins($s) [stage $s 0 $y0($s)]
    }
    set top [expr {$y0(D) + $stage_height}]
    set bottom $y0($last)

    # launch buffer beside the front dummy
    set launch [launch [expr {$right(DA) - $spans(DA) - $column_gap}] $y0(D)]
    lassign [dict get $launch input] input_pin y
    lassign [dict get $launch west] west_pin
    set west [expr {$west_pin - 0.6}]
    set east [expr {$tap_column + 2 * ($strap_gap + $strap_width)}]
    foreach s $names {row $west $east $y0($s)}
    m2_line $west $y $input_pin $y 0.26
    label_on m2 [expr {$west + 0.17}] $y IN

    # a0 from the launch buffer to stage 0, as a hop from above
    lassign [dict get $launch a0] x low high
    set level [expr {$y0(D) + $launch_pickup}]
    reach $x $level $low $high
    via_stack $x $level
    rect m3 $x [expr {$level - 0.15}] [expr {$output_x + 0.17}] [expr {$level + 0.15}]
    via2 $output_x $level
    set from $level

    # hops between stages
    foreach s [lrange $names 1 end] {
        set y [expr {$y0($s) + $bar_low}]
        m2_line $output_x $from $output_x $y $hop_width
        m2_line $input_x $y $output_x $y $hop_width
        pad m2 $output_x $y $hop_width $hop_width
        via1 $input_x $y h h
        if {$s ne $last} {
            lassign [dict get $pins($s) output] x out low high
            reach $x $out $low $high
            via1 $x $out v v
            set from $out
        }
    }

    # front dummy input held at VSS
    set y [expr {$y0(D) + $bar_low}]
    via1 $input_x $y h h
    m2_line $input_x [expr {$y0(D) + $rail_height / 2}] $input_x $y $hop_width
    via1 $input_x [expr {$y0(D) + $rail_height / 2}] h h

    # VBN, rst and clr down the line
    m2_line $vbn_x $bottom $vbn_x [expr {$y0(D) + $vbn_pin + 0.13}] $bus_width
    label_on m2 $vbn_x [expr {$bottom + 0.17}] VBN
    lassign [dict get $pins(D) rst] column
    reset_bus $launch rst [expr {$y0(D) + $reset_pickup}] $column [expr {$y0($last) + $rst_pin}]
    lassign [dict get $pins(D) clr] column
    lassign [dict get $pins($last) clr] - end
    reset_bus $launch clr [expr {$y0(D) + $clear_pickup}] $column $end

    # taps out on metal4 at the right edge
    for {set i 0} {$i < $last} {incr i} {
        lassign [dict get $pins($i) tap] x y
        via1 $x $y h h
        via2 $x $y
        via3 $x $y
        rect m4 $x [expr {$y - 0.15}] $east [expr {$y + 0.15}]
        label_on m4 [expr {$east - 0.17}] $y S$i
    }

    # supply straps
    set x1 [expr {$tap_column + $strap_gap}]
    set x2 [expr {$x1 + $strap_width + $strap_gap}]
    rect m2 $x1 $bottom [expr {$x1 + $strap_width}] $top
    rect m2 $x2 $bottom [expr {$x2 + $strap_width}] $top
    foreach s $names {
        foreach x [list $x1 $x2] y [list [expr {$y0($s) + $rail_height / 2}] [expr {$y0($s) + $stage_height - $rail_height / 2}]] {
            rect via1 [expr {$x + 0.1}] [expr {$y - 0.13}] [expr {$x + $strap_width - 0.1}] [expr {$y + 0.13}]
        }
    }
    label_on m2 [expr {$x1 + $strap_width / 2}] [expr {$top - 0.17}] VSS
    label_on m2 [expr {$x2 + $strap_width / 2}] [expr {$top - 0.17}] VDD
}

# ------------------------------------------------------------------
# Stop line: stages along the grid's top edge
# ------------------------------------------------------------------

proc stop_line {} {
    global pitch stage_height rail_height bar_low vbn_pin rst_pin clr_pin
    global input_x vbn_x strip_gap hop_width bus_width tap_width
    set names [stages stop]
    set last [expr {[llength $names] - 2}]
    foreach s $names {
        set x0($s) [expr {$s eq "D" ? -$pitch(stop) : $s * $pitch(stop)}]
        set pins($s) [stage $s $x0($s) 0]
    }
    set east [expr {($last + 1) * $pitch(stop)}]
    set y [expr {$bar_low}]

    # launch buffer before the front dummy
    set launch [launch [expr {$x0(D) + $vbn_x - $strip_gap}] 0]
    lassign [dict get $launch input] input_pin
    lassign [dict get $launch west] west_pin
    set west [expr {$west_pin - 0.6}]
    row $west $east 0
    m2_line $west $y $input_pin $y 0.26
    label_on m2 [expr {$west + 0.17}] $y IN
    label_on m1 [expr {$west + 0.17}] [expr {$rail_height / 2}] VSS
    label_on m1 [expr {$west + 0.17}] [expr {$stage_height - $rail_height / 2}] VDD

    # a0 on metal3 over the front dummy to stage 0
    lassign [dict get $launch a0] x low high
    reach $x $y $low $high
    via_stack $x $y
    set target [expr {$x0(0) + $input_x}]
    m3_line $x $target $y
    via2 $target $y
    via1 $target $y h h

    # hops between stages
    foreach previous [lrange $names 1 end-1] s [lrange $names 2 end] {
        lassign [dict get $pins($previous) output] x out low high
        reach $x $out $low $high
        via1 $x $out h h
        set target [expr {$x0($s) + $input_x}]
        m2_line $x $out $target $out $hop_width
        m2_line $target $out $target $y $hop_width
        pad m2 $target $out $hop_width $hop_width
        via1 $target $y h h
    }

    # front dummy input held at VSS
    set x [expr {$x0(D) + $input_x}]
    via1 $x $y h h
    m2_line $x [expr {$rail_height / 2}] $x $y $hop_width
    via1 $x [expr {$rail_height / 2}] h h

    # VBN, rst and clr along the line
    m2_line [expr {$x0(D) + $vbn_x - 0.16}] $vbn_pin $east $vbn_pin $bus_width
    label_on m2 [expr {$east - 0.17}] $vbn_pin VBN
    lassign [dict get $launch rst] x low high
    reach $x $rst_pin $low $high
    via1 $x $rst_pin h h
    lassign [dict get $pins($last) rst] rst
    m2_line [expr {$x - 0.16}] $rst_pin [expr {$rst + 0.16}] $rst_pin $bus_width
    lassign [dict get $launch clr] x low high
    reach $x $clr_pin $low $high
    via1 $x $clr_pin h h
    lassign [dict get $pins($last) clr] clr
    m2_line [expr {$x - 0.16}] $clr_pin [expr {$clr + 0.16}] $clr_pin $bus_width

    # taps down on metal3 to the bottom edge
    for {set j 0} {$j < $last} {incr j} {
        lassign [dict get $pins($j) tap] x tap
        via1 $x $tap h h
        via2 $x $tap
        rect m3 [expr {$x - $tap_width / 2}] 0 [expr {$x + $tap_width / 2}] [expr {$tap + 0.36}]
        label_on m3 $x 0.17 P$j
    }
}

# ------------------------------------------------------------------
# Build
# ------------------------------------------------------------------

edit_cell $block
${line}_line

# The kit cells take the block's name, so that both lines and the other
# blocks can stand in one GDS without two cells of one name.
foreach cell [dict values $generator_cells] {
    cellname rename $cell ${block}_[string range $cell 4 end]
}

load $block -silent
select top cell
file mkdir build/layout
gds write build/layout/$block.gds
quit -noprompt
