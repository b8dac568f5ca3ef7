# ------------------------------------------------------------------
# tdc_arm.tcl  ARM buffer from the kit's device generators
# ------------------------------------------------------------------

source layout/draw.tcl
set devices [read_devices spice/tdc_arm.spice]

# ------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------

# One row of NMOS over a VSS rail at the bottom and one row of PMOS under
# a VDD rail at the top. The output stage stands on the left, over the
# grid's ARM spine. Its devices are folded into fingers of at most the
# finger width below, and its gate contacts, which alternate above and
# below the fingers, are joined by local interconnect bars tied together
# by a column at each side. Its drains rise or fall on metal1 to the ARM
# strap between the rows, and its sources run straight to their rail.
#
# The logic right of it is packed with one tie column to each gate:
# from left to right the NOR's clkd half (MN3, MP3), its tie, the NOR's
# CLK half (MN1, MP1), the CLK tie that it shares with the first delay
# inverter (MNA, MPA), the tie of the second delay inverter, and that
# inverter (MNB, MPB). mid runs on the strap to the output stage's right
# tie, nor on metal2 over the PMOS row from MP3's middle column to MP1's,
# d1 on the strap to the second inverter's tie, and clkd back on metal2
# over the NMOS row. CLK arrives on metal2 over the PMOS row at the right
# edge.
#
# The finger widths are 1.8 um and 3.6 um, so that the output stage takes
# 10 fingers and leaves room for the logic in the gap between the grid's
# P1 and P2 tap bridges.

# Finger widths and spacing
#                    value
set nfet_finger      1.80
set pfet_finger      3.60
set contact_offset   0.175
set tie_offset       0.45
set margin           0.40
set edge_margin      0.60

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

# Finger count and width of a device, from its total width (a width
# written as an integer in the schematic is taken as real, so that 18 um
# in 12 fingers is 1.5 um and not 18 / 12 = 1)
proc fingers {name} {
    global devices nfet_finger pfet_finger
    set w [expr {double([dict get $devices $name w])}]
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

# Gate bars above and below the fingers, from x1 to x2
proc gate_bars {name y x1 x2} {
    global bar_inner bar_outer
    lassign [fingers $name] count w
    foreach way {1 -1} {
        rect li $x1 [expr {$y + $way * ($w / 2 + $bar_inner)}] \
                $x2 [expr {$y + $way * ($w / 2 + $bar_outer)}]
    }
}

proc metal_contact {x y} {
    pad mcon $x $y 0.17 0.17
    pad m1 $x $y 0.23 0.29
}

# Row of a device: its centre height and the height of its rail
proc row {name} {
    global devices y_n y_p rail_height top
    if {[string match nfet* [dict get $devices $name kind]]} {
        return [list $y_n [expr {$rail_height / 2}]]
    }
    return [list $y_p [expr {$top - $rail_height / 2}]]
}

# A device's columns on metal1: to the strap between the rows, to the
# device's rail, or over the contacts only (local), one word a column.
# The words are written for the finger counts of today's sizes, so a
# size that changes a device's count stops the script here rather than
# showing up later as an LVS mismatch.
proc columns {name x ends} {
    global strap_low strap_high y_p
    lassign [row $name] y rail
    lassign [fingers $name] count w
    if {[llength $ends] != $count + 1} {
        error "$name has [expr {$count + 1}] columns, and [llength $ends] are routed"
    }
    set k 0
    foreach end $ends {
        set column [column $name $x $k]
        switch $end {
            strap {set to [expr {$y < $y_p ? $strap_low : $strap_high}]}
            rail  {set to $rail}
            local {set to [expr {$y + $w / 2}]}
        }
        rect m1 [expr {$column - 0.115}] [expr {$y - ($end eq "local" ? $w / 2 : 0)}] \
                [expr {$column + 0.115}] $to
        incr k
    }
}

# Tie column from the lowest gate bar of an NMOS to the highest of a PMOS
proc tie {x nmos pmos} {
    global y_n y_p bar_outer
    set low [expr {$y_n - [lindex [fingers $nmos] 1] / 2 - $bar_outer}]
    set high [expr {$y_p + [lindex [fingers $pmos] 1] / 2 + $bar_outer}]
    rect li [expr {$x - 0.115}] $low [expr {$x + 0.115}] $high
}

# ------------------------------------------------------------------
# Output stage: NMOS and PMOS on one input, drains on one strap
# ------------------------------------------------------------------

proc stage {nmos pmos x} {
    global devices y_n y_p strap_low strap_high rail_height top tie_offset bar_outer
    set span [expr {max([half_span $nmos], [half_span $pmos]) + $tie_offset}]
    device $nmos $x $y_n
    device $pmos $x $y_p
    foreach name [list $nmos $pmos] {
        lassign [row $name] y
        gate_bars $name $y [expr {$x - $span - 0.115}] [expr {$x + $span + 0.115}]
        lassign [fingers $name] count
        set ends {}
        for {set k 0} {$k <= $count} {incr k} {lappend ends [expr {$k % 2 ? "rail" : "strap"}]}
        columns $name $x $ends
    }
    foreach way {-1 1} {tie [expr {$x + $way * $span}] $nmos $pmos}
    set drains {}
    lassign [fingers $nmos] count
    for {set k 0} {$k <= $count} {incr k 2} {lappend drains [column $nmos $x $k]}
    rect m1 [expr {[tcl::mathfunc::min {*}$drains] - 0.115}] $strap_low \
            [expr {[tcl::mathfunc::max {*}$drains] + 0.115}] $strap_high
    return [list [expr {$x - $span}] [expr {$x + $span}]]
}

# ------------------------------------------------------------------
# Logic: one NMOS and one PMOS on a gate, one tie column at one side
# ------------------------------------------------------------------

# The pair is centred at x, and its gate bars reach the tie at x_tie.
# nends and pends give each device's columns, as for columns.
proc pair {nmos pmos x x_tie nends pends} {
    global y_n y_p
    device $nmos $x $y_n
    device $pmos $x $y_p
    foreach name [list $nmos $pmos] ends [list $nends $pends] {
        lassign [row $name] y
        set reach [expr {[half_span $name] - [pitch $name] / 2 + 0.165}]
        if {$x_tie < $x} {
            gate_bars $name $y [expr {$x_tie - 0.115}] [expr {$x + $reach}]
        } else {
            gate_bars $name $y [expr {$x - $reach}] [expr {$x_tie + 0.115}]
        }
        columns $name $x $ends
    }
}

# Half width of a pair: its widest device to its outer column
proc pair_span {nmos pmos} {
    return [expr {max([half_span $nmos], [half_span $pmos])}]
}

# ------------------------------------------------------------------
# Build
# ------------------------------------------------------------------

edit_cell tdc_arm

# rows from the bottom up
set n_width 0
set p_width 0
foreach name [dict keys $devices] {
    set w [lindex [fingers $name] 1]
    if {[string match nfet* [dict get $devices $name kind]]} {
        set n_width [expr {max($n_width, $w)}]
    } else {
        set p_width [expr {max($p_width, $w)}]
    }
}
set y_n [expr {0.65 + $bar_outer + $n_width / 2}]
set strap_low [expr {$y_n + $n_width / 2 + $strap_clearance}]
set strap_high [expr {$strap_low + $strap_height}]
set p_bottom [expr {max($strap_high + $strap_clearance, $y_n + $n_width / 2 + 2 * $bar_outer + 0.17 + 0.02)}]
set y_p [expr {$p_bottom + $p_width / 2}]
set top [expr {ceil(($y_p + $p_width / 2 + $bar_outer + 0.17 + 0.405) * 100) / 100.0}]
set strap_mid [expr {($strap_low + $strap_high) / 2}]

# output stage on the left
set span_out [expr {max([half_span MN2], [half_span MP2]) + $tie_offset}]
set x_out [expr {$margin + $span_out}]
lassign [stage MN2 MP2 $x_out] out_left out_right

# NOR, clkd half: mid and VSS below, VDD and nor (the PMOS's middle
# column) above, tie on its right
set x_clkd [expr {$out_right + $tie_offset + [pair_span MN3 MP3]}]
set tie_clkd [expr {$x_clkd + [pair_span MN3 MP3] + $tie_offset}]
pair MN3 MP3 $x_clkd $tie_clkd {strap rail} {rail local rail}
tie $tie_clkd MN3 MP3

# NOR, CLK half: mid on the outer columns, nor on the PMOS's middle column
set x_clk [expr {$tie_clkd + $tie_offset + [pair_span MN1 MP1]}]
set tie_clk [expr {$x_clk + [pair_span MN1 MP1] + $tie_offset}]
pair MN1 MP1 $x_clk $tie_clk {strap rail strap} {strap local strap}
tie $tie_clk MN1 MP1

# first delay inverter on the same CLK tie, d1 on its right columns
set x_a [expr {$tie_clk + $tie_offset + [pair_span MNA MPA]}]
pair MNA MPA $x_a $tie_clk {rail strap} {rail strap}

# second delay inverter, tie on its left, clkd on its right columns
set tie_b [expr {$x_a + [pair_span MNA MPA] + $tie_offset}]
set x_b [expr {$tie_b + $tie_offset + [pair_span MNB MPB]}]
pair MNB MPB $x_b $tie_b {rail strap} {rail strap}
tie $tie_b MNB MPB
set width [expr {$x_b + [pair_span MNB MPB] + $edge_margin}]

# mid: the NOR's drains on the strap, onto the output stage's right tie
set mid_right [tcl::mathfunc::max [column MN1 $x_clk 2] [column MP1 $x_clk 2]]
rect m1 [expr {$out_right - 0.115}] $strap_low [expr {$mid_right + 0.115}] $strap_high
metal_contact $out_right $strap_mid

# nor: MP3's middle column to MP1's, over the columns between on metal2
foreach x [list [column MP3 $x_clkd 1] [column MP1 $x_clk 1]] {via1 $x $y_p v h}
rect m2 [column MP3 $x_clkd 1] [expr {$y_p - 0.13}] [column MP1 $x_clk 1] [expr {$y_p + 0.13}]

# d1: the first inverter's drains on the strap, onto the second's tie
set d1_left [tcl::mathfunc::min [column MNA $x_a 1] [column MPA $x_a 1]]
rect m1 [expr {$d1_left - 0.115}] $strap_low [expr {$tie_b + 0.115}] $strap_high
metal_contact $tie_b $strap_mid

# clkd: the second inverter's drains on the strap, back over the NMOS row
# on metal2 to the clkd tie
set x_clkd_out [column MNB $x_b 1]
rect m1 [expr {[column MNB $x_b 1] - 0.115}] $strap_low [expr {[column MPB $x_b 1] + 0.115}] $strap_high
via1 $x_clkd_out $y_n v h
metal_contact $tie_clkd $y_n
via1 $tie_clkd $y_n v h
rect m2 $tie_clkd [expr {$y_n - 0.13}] $x_clkd_out [expr {$y_n + 0.13}]

# CLK: onto the shared tie over the PMOS row, out on metal2 at the right edge
metal_contact $tie_clk $y_p
via1 $tie_clk $y_p v h
rect m2 $tie_clk [expr {$y_p - 0.13}] $width [expr {$y_p + 0.13}]
label_on m2 [expr {$width - 0.2}] $y_p CLK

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

puts "tdc_arm: [format %.2f $width] x [format %.2f [expr {$top + 0.2}]] um"

load tdc_arm -silent
select top cell
file mkdir build/layout
gds write build/layout/tdc_arm.gds
quit -noprompt
