# ------------------------------------------------------------------
# tdc_arm.tcl  ARM buffer from the kit's device generators
# ------------------------------------------------------------------

source layout/draw.tcl
set devices [read_devices spice/tdc_arm.spice]

# ------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------

# Two inverters side by side between a VSS rail at the bottom and a VDD
# rail at the top: the output stage on the left, over the grid's ARM
# spine, and the first stage on the right, where CLK arrives. Each device
# is folded into fingers of at most the finger width below. Gate contacts
# alternate above and below the fingers and are joined by local
# interconnect bars, tied together by a column at each side of the stage.
# Drains rise or fall on metal1 to the output strap between the NMOS and
# PMOS rows, and sources run straight to their rail.

# Finger widths and spacing
#                    value
set nfet_finger      1.00
set pfet_finger      2.00
set contact_offset   0.175
set tie_offset       0.45
set stage_gap        0.60
set margin           0.40

# Vertical spacing
#                    value
set rail_height      0.48
set bar_inner        0.19
set bar_outer        0.52
set strap_height     0.60
set strap_clearance  0.25
set well_enclosure   0.60

# ------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------

# Finger count and width of a device, from its total width
proc fingers {name} {
    global devices nfet_finger pfet_finger
    set w [dict get $devices $name w]
    set limit [expr {[string match nfet* [dict get $devices $name kind]] ? $nfet_finger : $pfet_finger}]
    set count [expr {int(ceil($w / $limit - 1e-6))}]
    return [list $count [expr {round($w / $count * 200) / 200.0}]]
}

proc pitch {name} {
    global devices contact_offset
    return [expr {[dict get $devices $name l] + 2 * $contact_offset}]
}

# Centre of source or drain column k of a device centred at x
proc column {name x k} {
    lassign [fingers $name] count
    return [expr {$x + ($k - $count / 2.0) * [pitch $name]}]
}

proc half_span {name} {
    lassign [fingers $name] count
    return [expr {$count / 2.0 * [pitch $name]}]
}

# Even columns are drains and odd columns sources, as the generator
# alternates them from the left.
proc device {name x y} {
    global devices contact_offset
    lassign [fingers $name] count w
    set kind [dict get $devices $name kind]
    set cell [generator_cell $kind [list w $w l [dict get $devices $name l] nf $count guard 0 \
                                        topc 1 botc 1 viagate 0 viasrc 100 viadrn 100 \
                                        gate_to_diffcont $contact_offset min_effl 0]]
    place_cell $cell $x $y
}

# Gate bars above and below the fingers, out to the tie columns
proc gate_bars {name x y span} {
    global bar_inner bar_outer
    lassign [fingers $name] count w
    set reach [expr {$span + 0.115}]
    foreach way {1 -1} {
        rect li [expr {$x - $reach}] [expr {$y + $way * ($w / 2 + $bar_inner)}] \
                [expr {$x + $reach}] [expr {$y + $way * ($w / 2 + $bar_outer)}]
    }
}

proc metal_contact {x y} {
    pad mcon $x $y 0.17 0.17
    pad m1 $x $y 0.23 0.29
}

# ------------------------------------------------------------------
# Stage: NMOS and PMOS on one input, drains on one strap
# ------------------------------------------------------------------

proc stage {nmos pmos x} {
    global devices y_n y_p strap_low strap_high rail_height top tie_offset bar_outer
    set span [expr {max([half_span $nmos], [half_span $pmos]) + $tie_offset}]
    device $nmos $x $y_n
    device $pmos $x $y_p
    gate_bars $nmos $x $y_n $span
    gate_bars $pmos $x $y_p $span

    # tie columns at both sides
    set n_low [expr {$y_n - [lindex [fingers $nmos] 1] / 2 - $bar_outer}]
    set p_high [expr {$y_p + [lindex [fingers $pmos] 1] / 2 + $bar_outer}]
    foreach way {-1 1} {
        set tie [expr {$x + $way * $span}]
        rect li [expr {$tie - 0.115}] $n_low [expr {$tie + 0.115}] $p_high
    }

    # drains to the strap, sources to the rails
    set drains {}
    foreach {name y rail} [list $nmos $y_n [expr {$rail_height / 2}] $pmos $y_p [expr {$top - $rail_height / 2}]] {
        lassign [fingers $name] count w
        for {set k 0} {$k <= $count} {incr k} {
            set column [column $name $x $k]
            if {$k % 2 == 0} {
                set end [expr {$y < $y_p ? $strap_low : $strap_high}]
                lappend drains $column
            } else {
                set end $rail
            }
            rect m1 [expr {$column - 0.115}] $y [expr {$column + 0.115}] $end
        }
    }
    rect m1 [expr {[tcl::mathfunc::min {*}$drains] - 0.115}] $strap_low \
            [expr {[tcl::mathfunc::max {*}$drains] + 0.115}] $strap_high
    return [list [expr {$x - $span}] [expr {$x + $span}]]
}

# ------------------------------------------------------------------
# Build
# ------------------------------------------------------------------

edit_cell tdc_arm

# rows from the bottom up
set n_width [expr {max([lindex [fingers MN1] 1], [lindex [fingers MN2] 1])}]
set p_width [expr {max([lindex [fingers MP1] 1], [lindex [fingers MP2] 1])}]
set y_n [expr {0.65 + $bar_outer + $n_width / 2}]
set strap_low [expr {$y_n + $n_width / 2 + $strap_clearance}]
set strap_high [expr {$strap_low + $strap_height}]
set p_bottom [expr {max($strap_high + $strap_clearance, $y_n + $n_width / 2 + 2 * $bar_outer + 0.17 + 0.02)}]
set y_p [expr {$p_bottom + $p_width / 2}]
set top [expr {ceil(($y_p + $p_width / 2 + $bar_outer + 0.17 + 0.405) * 100) / 100.0}]
set strap_mid [expr {($strap_low + $strap_high) / 2}]

# output stage on the left, first stage on the right
set span_out [expr {max([half_span MN2], [half_span MP2]) + $tie_offset}]
set span_in [expr {max([half_span MN1], [half_span MP1]) + $tie_offset}]
set x_out [expr {$margin + $span_out}]
set x_in [expr {$x_out + $span_out + $stage_gap + $span_in}]
lassign [stage MN2 MP2 $x_out] out_left out_right
lassign [stage MN1 MP1 $x_in] in_left in_right
set width [expr {$in_right + $margin}]

# mid: first stage's strap onto the output stage's right tie
rect m1 [expr {$out_right - 0.115}] $strap_low [column MN1 $x_in 0] $strap_high
metal_contact $out_right $strap_mid

# CLK: onto the first stage's right tie, out on metal2 at the right edge
metal_contact $in_right $strap_mid
via1 $in_right $strap_mid v h
rect m2 $in_right [expr {$strap_mid - 0.13}] $width [expr {$strap_mid + 0.13}]
label_on m2 [expr {$width - 0.2}] $strap_mid CLK

# ARM: three stacks from the output strap up to metal4, then down to the
# bottom edge over the grid's spine
foreach shift {-1.0 0 1.0} {
    set x [expr {$x_out + $shift}]
    via1 $x $strap_mid v v
    via2 $x $strap_mid
    via3 $x $strap_mid
}
rect m4 [expr {$x_out - 1.165}] [expr {$strap_mid - 0.37}] [expr {$x_out + 1.165}] [expr {$strap_mid + 0.37}]
rect m4 [expr {$x_out - 0.3}] 0 [expr {$x_out + 0.3}] $strap_mid
label_on m4 $x_out 0.3 ARM

# rails, taps and well
set bottom [expr {$top - $rail_height}]
rect m1   0 0 $width $rail_height
rect m1   0 $bottom $width $top
rect psd  0.18 0.13 [expr {$width - 0.18}] 0.43
rect nsd  0.18 [expr {$bottom + 0.07}] [expr {$width - 0.18}] [expr {$top - 0.07}]
rect li   0.25 0.115 [expr {$width - 0.25}] 0.445
rect li   0.25 [expr {$bottom + 0.075}] [expr {$width - 0.25}] [expr {$top - 0.075}]
rect psc  0.30 0.195 [expr {$width - 0.30}] 0.365
rect nsc  0.30 [expr {$bottom + 0.155}] [expr {$width - 0.30}] [expr {$top - 0.155}]
rect mcon 0.30 0.195 [expr {$width - 0.30}] 0.365
rect mcon 0.30 [expr {$bottom + 0.155}] [expr {$width - 0.30}] [expr {$top - 0.155}]
rect nwell 0 [expr {$p_bottom - $well_enclosure}] $width [expr {$top + 0.2}]
label_on m1 0.4 [expr {$rail_height / 2}] VSS
label_on m1 0.4 [expr {$top - $rail_height / 2}] VDD

load tdc_arm -silent
select top cell
file mkdir build/layout
gds write build/layout/tdc_arm.gds
quit -noprompt
