# ------------------------------------------------------------------
# tdc_grid.tcl  Arbiter grid from the kit's device generators
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Devices of tdc_arbiter
# ------------------------------------------------------------------

# Sizes come from the schematic that LVS compares against, so the two
# cannot drift apart.
source layout/draw.tcl
set devices [read_devices spice/tdc_arbiter.spice]

# ------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------

# The arbiter is drawn as two mirror halves about a vertical axis: the
# start tap half (INS, xs, outs, set, qp) on the left and the stop tap
# half on the right. From the bottom up, a half holds one finger of the
# tail, the input and cross-coupled NMOS in one diffusion, the
# cross-coupled PMOS on the same gate line, and the precharge devices. The
# inverters and the NOR halves of the set-reset latch sit beside the
# core, and the output buffer on the right. The NMOS beside the core
# hang from the top of the core diffusion and the PMOS stand on the
# pull-up row, each at its own width. Each decision node runs straight
# up one metal1 column, and the two cross-coupling straps are local
# interconnect of equal length, one above the other in the gap between
# the NMOS and the PMOS; the gap cannot hold both at one height.
#
# The stop tap comes down the axis on metal3 and the start tap runs along
# the row on metal4 below the core, so that both cross the halves alike.
# ARM enters on metal1 bars under and over the core from its metal3
# column on the left. The latch outputs cross on metal4 at mid height,
# high over the decision node columns. The output lines of the column run
# down the right, away from the core.

# Heights in the cell, from the bottom up
#                  value
set rail_height    0.48
set arm_low        0.75
set tail_bottom    1.05
set arm_via        1.60
set tap_level      3.47
set core_bottom    4.00
set cross_low      6.30
set cross_high     6.65
set well_bottom    6.55
set pull_bottom    7.00
set supply_jog     9.30
set charge_bottom  9.60
set arm_high       10.35
set cell_top       11.10

# Distances from the axis
#                  value
set tap_contact    0.70
set latch_pickup   4.15
set arm_column     4.75
set cell_left      5.15
set first_output   5.35
set cell_right     9.80

# Grid
#                  value
set rows           6
set columns        4
set dummy_width    2.00
set wire_pitch     0.80
set stop_width     0.36
set row_gap        0.60
set strap_width    1.00

# ------------------------------------------------------------------
# Mirrored drawing: side -1 is the start tap half, +1 the stop tap half
# ------------------------------------------------------------------

proc at {side u} {
    global axis
    return [expr {$axis + $side * $u}]
}

proc mirror {layer side u1 y1 u2 y2} {
    rect $layer [at $side $u1] $y1 [at $side $u2] $y2
}

proc width {name} {
    global devices
    return [dict get $devices $name w]
}

# One device of the schematic, gate at u and diffusion from y up, placed
# as a cell from the kit's generator (one cell for each type and size).
# Its contacts sit 0.25 um either side of the gate centre rather than the
# generator's 0.22, on the cell's 0.5 um contact pitch, so that devices in
# series or in parallel share a contact column and one diffusion.
proc device {name side u y {w {}}} {
    global devices
    set kind [dict get $devices $name kind]
    set l [dict get $devices $name l]
    if {$w eq ""} {set w [dict get $devices $name w]}
    set cell [generator_cell $kind [list w $w l $l guard 0 topc 0 botc 0 viasrc 0 viadrn 0 \
                                        viagate 0 full_metal 0 gate_to_diffcont [expr {0.25 - $l / 2}]]]
    place_cell $cell [at $side $u] [expr {$y + $w / 2.0}]
}

proc gate {side u y1 y2} {
    mirror poly $side [expr {$u - 0.075}] $y1 [expr {$u + 0.075}] $y2
}

# Poly contact; its local interconnect pad runs along x (h) or y (v)
proc poly_contact {side u y {way h}} {
    set x [at $side $u]
    pad poly $x $y 0.33 0.33
    pad polycont $x $y 0.17 0.17
    if {$way eq "h"} {pad li $x $y 0.34 0.17} else {pad li $x $y 0.17 0.34}
}

proc metal_contact {side u y} {
    set x [at $side $u]
    pad mcon $x $y 0.17 0.17
    pad m1 $x $y 0.23 0.29
}

# Supply stub in local interconnect from a contact to its rail
proc to_rail {side u y1 y2} {
    mirror li $side [expr {$u - 0.085}] $y1 [expr {$u + 0.085}] $y2
}

# ------------------------------------------------------------------
# Rails, taps and well
# ------------------------------------------------------------------

proc rails {width} {
    global rail_height cell_top well_bottom
    set bottom [expr {$cell_top - $rail_height}]
    rect m1   0 0 $width $rail_height
    rect m1   0 $bottom $width $cell_top
    rect psd  0.18 0.07 [expr {$width - 0.18}] 0.41
    rect nsd  0.18 [expr {$bottom + 0.07}] [expr {$width - 0.18}] [expr {$cell_top - 0.07}]
    rect li   0.25 0.075 [expr {$width - 0.25}] 0.405
    rect li   0.25 [expr {$bottom + 0.075}] [expr {$width - 0.25}] [expr {$cell_top - 0.075}]
    rect psc  0.30 0.155 [expr {$width - 0.30}] 0.325
    rect nsc  0.30 [expr {$bottom + 0.155}] [expr {$width - 0.30}] [expr {$cell_top - 0.155}]
    rect mcon 0.30 0.155 [expr {$width - 0.30}] 0.325
    rect mcon 0.30 [expr {$bottom + 0.155}] [expr {$width - 0.30}] [expr {$cell_top - 0.155}]
    rect nwell 0 $well_bottom $width [expr {$cell_top + 0.2}]
}

# ------------------------------------------------------------------
# Arbiter
# ------------------------------------------------------------------

proc arbiter {} {
    global axis region level
    global arm_low tail_bottom tap_level core_bottom cross_low cross_high pull_bottom
    global supply_jog charge_bottom arm_high cell_top rail_height
    global tap_contact latch_pickup arm_column arm_via cell_left first_output cell_right wire_pitch
    edit_cell tdc_arbiter
    set axis $cell_left
    set ground [expr {$rail_height - 0.28}]
    set supply [expr {$cell_top - $rail_height + 0.18}]

    set tail_w      [expr {[width MT] / 2.0}]
    set core_w      [width MIS]
    set pull_w      [width MPS]
    set charge_w    [width MRS]
    set tail_top    [expr {$tail_bottom + $tail_w}]
    set core_top    [expr {$core_bottom + $core_w}]
    set pull_top    [expr {$pull_bottom + $pull_w}]

    # NMOS beside the core hang from its top, PMOS stand on the pull-up row
    foreach {group low high} {inverter MIS2 MIS1 latch LP3 LP1 buffer MON MOP} {
        set low_bottom($group) [expr {$core_top - [width $low]}]
        set high_top($group)   [expr {$pull_bottom + [width $high]}]
    }
    set low_mcon    [expr {$core_top - 0.21}]
    set high_mcon   [expr {$pull_bottom + 0.25}]
    set charge_mcon [expr {$charge_bottom + $charge_w / 2}]

    # tail, one finger a side, ARM contacted under it on the axis
    foreach side {-1 1} {device MT $side 0.25 $tail_bottom $tail_w}
    rect poly [at -1 0.325] [expr {$arm_low - 0.165}] [at 1 0.325] [expr {$arm_low + 0.165}]
    poly_contact 1 0 $arm_low h
    pad mcon $axis $arm_low 0.17 0.17
    rect m1 [at -1 [expr {$arm_column + 0.16}]] [expr {$arm_low - 0.13}] [at 1 0.145] [expr {$arm_low + 0.13}]
    mirror m1 -1 [expr {$arm_column - 0.13}] $arm_low [expr {$arm_column + 0.13}] $arm_via
    via1 [at -1 $arm_column] $arm_via v v
    via2 [at -1 $arm_column] $arm_via
    rect li [at -1 0.085] [expr {$tail_top - 0.1}] [at 1 0.085] [expr {$core_bottom + 0.1}]

    device MXS -1 0.25 $charge_bottom
    device MXP 1 0.25 $charge_bottom

    foreach side {-1 1} {

        # tail finger
        gate $side 0.25 [expr {$arm_low - 0.075}] [expr {$tail_top + 0.13}]
        to_rail $side 0.50 $ground $tail_bottom

        # input and cross-coupled NMOS in one diffusion
        set half [expr {$side < 0 ? "S" : "P"}]
        device MI$half $side 0.25 $core_bottom
        device MN$half $side 0.75 $core_bottom
        gate $side 0.25 [expr {$tap_level - 0.075}] [expr {$core_top + 0.13}]
        gate $side 0.75 [expr {$core_bottom - 0.13}] [expr {$pull_top + 0.13}]

        # tap input, contacted under the core
        mirror poly $side 0.175 [expr {$tap_level - 0.075}] $tap_contact [expr {$tap_level + 0.075}]
        poly_contact $side $tap_contact $tap_level h
        metal_contact $side $tap_contact $tap_level
        if {$side < 0} {
            via1 [at $side $tap_contact] $tap_level h v
            via2 [at $side $tap_contact] $tap_level
            via3 [at $side $tap_contact] $tap_level
            set region(S) [at $side $tap_contact]
        } else {
            via1 [at $side $tap_contact] $tap_level h h
            via2 $axis $tap_level
            rect m2 $axis [expr {$tap_level - 0.13}] [at $side $tap_contact] [expr {$tap_level + 0.13}]
        }

        # cross-coupled PMOS on the same gate line
        device MP$half $side 0.75 $pull_bottom

        # precharge devices, x node pair about the axis and out node outside
        device MR$half $side 1.35 $charge_bottom
        foreach u {0.25 1.35} {gate $side $u [expr {$charge_bottom - 0.13}] [expr {$arm_high + 0.075}]}
        poly_contact $side 0.75 $arm_high h
        pad mcon [at $side 0.75] $arm_high 0.17 0.17

        # supply of the PMOS, up through the axis and the outer precharge contact
        to_rail $side 0.50 [expr {$pull_top - 0.1}] [expr {$supply_jog + 0.085}]
        mirror li $side 0 [expr {$supply_jog - 0.085}] 0.585 [expr {$supply_jog + 0.085}]
        to_rail $side 1.60 [expr {$high_top(inverter) - 0.1}] $supply

        # x node column
        metal_contact $side 0.50 $low_mcon
        metal_contact $side 0.50 $charge_mcon
        mirror m1 $side 0.385 [expr {$low_mcon - 0.13}] 0.615 [expr {$charge_mcon + 0.145}]

        # out node column, jogging out to the outer precharge contact
        metal_contact $side 1.00 $low_mcon
        metal_contact $side 1.00 [expr {$pull_bottom + $pull_w / 2}]
        metal_contact $side 1.10 $charge_mcon
        mirror m1 $side 0.885 [expr {$low_mcon - 0.13}] 1.115 [expr {$supply_jog + 0.13}]
        mirror m1 $side 0.885 [expr {$supply_jog - 0.13}] 1.215 [expr {$supply_jog + 0.13}]
        mirror m1 $side 0.985 [expr {$supply_jog - 0.13}] 1.215 [expr {$charge_mcon + 0.145}]

        # inverter
        device MI${half}2 $side 1.85 $low_bottom(inverter)
        device MI${half}1 $side 1.85 $pull_bottom
        gate $side 1.85 [expr {$low_bottom(inverter) - 0.13}] [expr {$high_top(inverter) + 0.13}]
        to_rail $side 1.60 $ground $low_bottom(inverter)
        metal_contact $side 2.10 $low_mcon
        metal_contact $side 2.10 $high_mcon
        mirror m1 $side 1.985 [expr {$low_mcon - 0.13}] 2.215 [expr {$high_mcon + 0.13}]

        # latch half
        set latch [expr {$side < 0 ? "LP" : "LS"}]
        foreach {number u} {1 2.95 2 3.45} {device $latch$number $side $u $pull_bottom}
        foreach {number u} {3 2.95 4 3.45} {device $latch$number $side $u $low_bottom(latch)}
        foreach u {2.95 3.45} {gate $side $u [expr {$low_bottom(latch) - 0.13}] [expr {$high_top(latch) + 0.13}]}
        foreach u {2.70 3.70} {to_rail $side $u $ground $low_bottom(latch)}
        to_rail $side 2.70 [expr {$high_top(latch) - 0.1}] $supply
        metal_contact $side 3.20 $low_mcon
        metal_contact $side 3.70 $high_mcon
        mirror m1 $side 3.085 [expr {$low_mcon - 0.13}] 3.315 [expr {$cross_low + 0.13}]
        mirror m1 $side 3.085 [expr {$cross_low - 0.13}] 3.815 [expr {$cross_low + 0.13}]
        mirror m1 $side 3.585 [expr {$cross_low - 0.13}] 3.815 [expr {$high_mcon + 0.13}]

        # other half's output onto the second latch input
        mirror poly $side 3.45 [expr {$cross_high - 0.075}] $latch_pickup [expr {$cross_high + 0.075}]
        poly_contact $side $latch_pickup $cross_high h
        metal_contact $side $latch_pickup $cross_high
        via1 [at $side $latch_pickup] $cross_high h v
    }

    # cross-coupling straps: each out node to the far gate line and its inverter
    foreach {side y} [list -1 $cross_low 1 $cross_high] {
        rect li [at $side 1.85] [expr {$y - 0.085}] [at [expr {-$side}] 0.75] [expr {$y + 0.085}]
        poly_contact [expr {-$side}] 0.75 $y h
        poly_contact $side 1.85 $y h
        metal_contact $side 1.00 $y
    }

    # inverter outputs onto the first latch input, at the free height
    foreach {side y} [list -1 $cross_high 1 $cross_low] {
        metal_contact $side 2.10 $y
        mirror li $side 2.015 [expr {$y - 0.085}] 2.40 [expr {$y + 0.085}]
        mirror poly $side 2.40 [expr {$y - 0.075}] 2.95 [expr {$y + 0.075}]
        poly_contact $side 2.40 $y h
    }

    # ARM over the core
    rect poly [at -1 1.425] [expr {$arm_high - 0.075}] [at 1 1.425] [expr {$arm_high + 0.075}]
    rect m1 [at -1 [expr {$arm_column + 0.16}]] [expr {$arm_high - 0.13}] [at 1 0.895] [expr {$arm_high + 0.13}]
    via1 [at -1 $arm_column] $arm_high h v
    via2 [at -1 $arm_column] $arm_high

    # centre precharge supply
    rect li [at -1 0.085] [expr {$supply_jog - 0.085}] [at 1 0.085] $supply

    # output buffer
    device MON 1 4.60 $low_bottom(buffer)
    device MOP 1 4.60 $pull_bottom
    gate 1 4.60 [expr {$low_bottom(buffer) - 0.13}] [expr {$high_top(buffer) + 0.13}]
    mirror poly 1 $latch_pickup [expr {$cross_high - 0.075}] 4.60 [expr {$cross_high + 0.075}]
    to_rail 1 4.35 $ground $low_bottom(buffer)
    to_rail 1 4.35 [expr {$high_top(buffer) - 0.1}] $supply
    metal_contact 1 4.85 $low_mcon
    metal_contact 1 4.85 $high_mcon
    mirror m1 1 4.735 [expr {$low_mcon - 0.13}] 4.965 [expr {$high_mcon + 0.13}]

    # output lines
    # The short line of the bottom row goes outermost, next to the ARM
    # column of the cell beside, which would otherwise load a long line.
    for {set i 0} {$i < 6} {incr i} {
        set region(Q$i) [at 1 [expr {$first_output + $i * $wire_pitch}]]
    }
    mirror m1 1 4.735 [expr {$cross_low - 0.13}] [expr {$first_output + 5 * $wire_pitch + 0.16}] [expr {$cross_low + 0.13}]

    # latch crossings, qs low and qp high
    # Keep these on metal4 straight across the core: routed round over the
    # rails, each latch node carried another fF and the held output slowed.
    set qs_level [expr {$core_top - 0.25}]
    set qp_level [expr {$high_top(latch) - 0.24}]
    mirror m1 -1 3.585 $high_mcon 3.815 [expr {$qp_level + 0.16}]
    via1 [at -1 3.70] $qp_level v v
    mirror m2 1 [expr {$latch_pickup - 0.1}] $cross_high [expr {$latch_pickup + 0.1}] $qp_level
    foreach {side u} {-1 3.70 1 4.15} {
        via2 [at $side $u] $qp_level
        via3 [at $side $u] $qp_level
    }
    rect m4 [at -1 3.70] [expr {$qp_level - 0.15}] [at 1 $latch_pickup] [expr {$qp_level + 0.15}]
    # The left qs stack sits 0.1 inside its pickup so that its metal3 pad
    # keeps clear of the ARM column.
    via1 [at 1 3.20] $qs_level v v
    mirror m2 -1 3.95 $qs_level [expr {$latch_pickup + 0.1}] $cross_high
    foreach {side u} {1 3.20 -1 4.05} {
        via2 [at $side $u] $qs_level
        via3 [at $side $u] $qs_level
    }
    rect m4 [at -1 4.05] [expr {$qs_level - 0.15}] [at 1 3.20] [expr {$qs_level + 0.15}]

    set width [expr {$cell_left + $cell_right}]
    rails $width
    set region(P) $axis
    set region(ARM) [at -1 $arm_column]
    set level(INS) $tap_level
    set level(Q) $cross_low
    set level(top) $cell_top
    return $width
}

# ------------------------------------------------------------------
# Dummy: tied-off NMOS and PMOS at the row ends
# ------------------------------------------------------------------

proc dummy {} {
    global axis core_bottom pull_bottom cell_top rail_height dummy_width devices
    edit_cell tdc_dummy
    set axis 0
    set ground [expr {$rail_height - 0.28}]
    set supply [expr {$cell_top - $rail_height + 0.18}]
    foreach {name y w bar} [list MIS $core_bottom [width MIS] [expr {$core_bottom - 0.40}] \
                                 MPS $pull_bottom [width MPS] [expr {$pull_bottom + [width MPS] + 0.35}]] {
        set type [string range [dict get $devices $name kind] 0 3]
        foreach u {0.75 1.25} {device $name 1 $u $y}
        foreach u {0.50 1.00 1.50} {
            if {$type eq "nfet"} {to_rail 1 $u $ground $y} else {to_rail 1 $u [expr {$y + $w}] $supply}
        }
        if {$type eq "nfet"} {
            set ends [list [expr {$bar - 0.075}] [expr {$y + $w + 0.13}]]
        } else {
            set ends [list [expr {$y - 0.13}] [expr {$bar + 0.075}]]
        }
        foreach u {0.75 1.25} {gate 1 $u {*}$ends}
        rect poly 0.675 [expr {$bar - 0.165}] 1.325 [expr {$bar + 0.165}]
        poly_contact 1 1.00 $bar v
    }
    rails $dummy_width
    return $dummy_width
}

# ------------------------------------------------------------------
# Grid: rows of dummy, four arbiters, dummy
# ------------------------------------------------------------------

proc grid {arbiter_width dummy_width} {
    global rows columns level region row_gap rail_height strap_width stop_width
    lassign [bbox tdc_arbiter] x1 bottom(tdc_arbiter) x2 row_top
    lassign [bbox tdc_dummy] x1 bottom(tdc_dummy)
    edit_cell tdc_grid
    set pitch [expr {$row_top - $bottom(tdc_arbiter) + $row_gap}]
    set right [expr {2 * $dummy_width + $columns * $arbiter_width}]
    set top [expr {($rows - 1) * $pitch + $level(top)}]
    set trunk [expr {$top + 1.2}]

    # arbiters and dummies, row 0 at the top where both lines begin
    for {set i 0} {$i < $rows} {incr i} {
        set y [expr {($rows - 1 - $i) * $pitch}]
        set places [list [list tdc_dummy 0 L$i]]
        for {set j 0} {$j < $columns} {incr j} {
            lappend places [list tdc_arbiter [expr {$dummy_width + $j * $arbiter_width}] A$i$j]
        }
        lappend places [list tdc_dummy [expr {$right - $dummy_width}] R$i]
        foreach place $places {
            lassign $place cell x id
            set base [expr {$y + $bottom($cell)}]
            box values [format %.3fum $x] [format %.3fum $base] [format %.3fum $x] [format %.3fum $base]
            getcell $cell
            identify X$id
        }

        # rails out to the supply straps
        rect m1 [expr {-2 * $strap_width - 1.0}] $y 0 [expr {$y + $rail_height}]
        rect m1 [expr {-$strap_width - 0.5}] [expr {$y + $level(top) - $rail_height}] 0 [expr {$y + $level(top)}]
        rect via1 [expr {-2 * $strap_width - 0.9}] [expr {$y + 0.1}] [expr {-$strap_width - 1.1}] [expr {$y + $rail_height - 0.1}]
        rect via1 [expr {-$strap_width - 0.4}] [expr {$y + $level(top) - $rail_height + 0.1}] -0.6 [expr {$y + $level(top) - 0.1}]

        # start tap along the row, up to its last arbiter
        set end [expr {$dummy_width + ($columns - 1) * $arbiter_width + $region(S) + 0.2}]
        rect m4 0 [expr {$y + $level(INS) - 0.15}] $end [expr {$y + $level(INS) + 0.15}]
        label_on m4 0.3 [expr {$y + $level(INS)}] S$i

        # outputs down to the bottom edge, one line a row
        for {set j 0} {$j < $columns} {incr j} {
            set x [expr {$dummy_width + $j * $arbiter_width + $region(Q$i)}]
            set q [expr {$y + $level(Q)}]
            via1 $x $q h v
            via2 $x $q
            rect m3 [expr {$x - 0.17}] -1.5 [expr {$x + 0.17}] $q
            label_on m3 $x -1.3 Q$i$j
        }
    }

    # supply straps
    rect m2 [expr {-2 * $strap_width - 1.0}] -1.0 [expr {-$strap_width - 1.0}] $top
    rect m2 [expr {-$strap_width - 0.5}] 0 -0.5 [expr {$top + 1.0}]
    label_on m2 [expr {-1.5 * $strap_width - 1.0}] -0.6 VSS
    label_on m2 [expr {-0.5 * $strap_width - 0.5}] [expr {$top + 0.6}] VDD

    # stop taps and ARM branches down each column
    for {set j 0} {$j < $columns} {incr j} {
        set x [expr {$dummy_width + $j * $arbiter_width}]
        rect m3 [expr {$x + $region(P) - $stop_width / 2}] 0 [expr {$x + $region(P) + $stop_width / 2}] [expr {$trunk + 0.9}]
        label_on m3 [expr {$x + $region(P)}] [expr {$trunk + 0.7}] P$j
        rect m3 [expr {$x + $region(ARM) - 0.17}] 0 [expr {$x + $region(ARM) + 0.17}] [expr {$trunk + 0.3}]
        via3 [expr {$x + $region(ARM)}] $trunk
    }

    # ARM spine over the top row
    set first [expr {$dummy_width + $region(ARM)}]
    set last [expr {$first + ($columns - 1) * $arbiter_width}]
    rect m4 [expr {$first - 0.3}] [expr {$trunk - 0.3}] [expr {$last + 0.3}] [expr {$trunk + 0.3}]
    label_on m4 [expr {($first + $last) / 2}] $trunk ARM
}

# ------------------------------------------------------------------
# Build
# ------------------------------------------------------------------

set dummy_width   [dummy]
set arbiter_width [arbiter]
grid $arbiter_width $dummy_width

load tdc_grid -silent
select top cell
file mkdir build/layout
gds write build/layout/tdc_grid.gds
quit -noprompt
