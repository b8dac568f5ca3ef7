# ------------------------------------------------------------------
# tdc_core.tcl  Analog core assembled from the drawn blocks
# ------------------------------------------------------------------

source layout/draw.tcl

# ------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------

# The arbiter grid sets the frame. The start line abuts its left edge
# with tap Si level with row i, and the stop line runs over its top with
# tap Pj over column j, so the tap bridges are straight and short. The ARM
# buffer sits in the band between the grid and the stop line, between
# the bridges of P1 and P2, with its output over the ARM spine. The bias
# stands left of the start line, across a channel that carries VBN, VDD
# and VSS up and down. The supplies cross to the blocks over the start
# line and in the band, VBN reaches the start line under its bottom end
# and the stop line round its far end, and the Q lines run straight down
# from the grid to the bottom edge.

# Channel and wires
#                    value
set channel_wire     1.00
set signal_wire      0.40
set vbn_wire         0.60
set wire_gap         0.80
set edge_gap         1.00
set input_jog        2.00
set start_gap        0.30
set spine_reach      22.0

set blocks {tdc_grid tdc_line_start tdc_line_stop tdc_arm tdc_bias}

# ------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------

# Each block's subcells are renamed after it as it is read, because the
# generator cells of different blocks share names such as
# tdc_nfet_01v8_1p0_0p15 and a later read would overwrite them.
proc read_block {name} {
    set before [cellname list allcells]
    gds read build/layout/$name.gds
    foreach cell [cellname list allcells] {
        if {$cell ni $before && $cell ne $name} {
            cellname rename $cell ${name}_$cell
        }
    }
}

# Pins of a block from its labels: name -> {layer x y}. setlabel gives
# each text and place twice but each layer once, so the pairs are
# dropped before the layers are matched to them.
proc read_pins {name} {
    load $name -silent
    select top cell
    box values {*}[select bbox]
    select clear
    select area labels
    set labels {}
    foreach text [setlabel text] place [setlabel box] {
        if {[list $text $place] ni $labels} {lappend labels [list $text $place]}
    }
    set layers [setlabel layer]
    select clear
    if {[llength $labels] != [llength $layers]} {error "$name: labels and their layers do not pair up"}
    set pins {}
    foreach label $labels layer $layers {
        lassign $label text place
        lassign [lmap v $place {magic::i2u $v}] x1 y1 x2 y2
        dict set pins $text [list $layer [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    }
    return $pins
}

foreach block $blocks {
    read_block $block
    set pins($block) [read_pins $block]
    set size($block) [bbox $block]
}

# A block's place, or its own frame until it is placed
proc offset {block} {
    global origin
    if {[info exists origin($block)]} {return $origin($block)}
    return {0 0}
}

proc pin {block name} {
    global pins
    if {![dict exists $pins($block) $name]} {error "$block has no pin $name"}
    lassign [dict get $pins($block) $name] layer x y
    lassign [offset $block] dx dy
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

proc pin_x {block name} {return [lindex [pin $block $name] 0]}
proc pin_y {block name} {return [lindex [pin $block $name] 1]}

proc pin_layer {block name} {
    global pins
    return [lindex [dict get $pins($block) $name] 0]
}

proc edge {block side} {
    global size
    lassign $size($block) x1 y1 x2 y2
    lassign [offset $block] dx dy
    switch $side {
        left   {return [expr {$x1 + $dx}]}
        bottom {return [expr {$y1 + $dy}]}
        right  {return [expr {$x2 + $dx}]}
        top    {return [expr {$y2 + $dy}]}
    }
}

proc check {condition message} {
    if {![uplevel 1 [list expr $condition]]} {error "floor plan: $message"}
}

# ------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------

# Everything is placed from the grid's origin, once to find the core's
# lower-left corner and then again with that corner at 0, 0.
proc plan {grid_x grid_y} {
    global origin size pins wire_gap channel_wire vbn_wire edge_gap start_gap
    global floor channel_left channel_right vss_x vdd_x vbn_x
    global vbn_low vss_low vss_cross vdd_cross vbn_high vbn_side
    global core_left core_bottom core_top core_right
    array unset origin
    set origin(tdc_grid) [list $grid_x $grid_y]

    # start line: beside the grid's left edge, S0 level with row 0
    # The start line's VDD strap and the grid's VSS strap both reach their
    # block's edge on metal2, so the two blocks stand a spacing apart.
    set origin(tdc_line_start) [list [expr {[edge tdc_grid left] - $start_gap - [edge tdc_line_start right]}] \
                                     [expr {[pin_y tdc_grid S0] - [pin_y tdc_line_start S0]}]]
    for {set i 0} {$i < 6} {incr i} {
        check {abs([pin_y tdc_grid S$i] - [pin_y tdc_line_start S$i]) < 0.003} "S$i of the start line is off its row"
    }

    # ARM buffer: on the grid, centred between the bridges of P1 and P2
    set middle [expr {([pin_x tdc_grid P1] + [pin_x tdc_grid P2]) / 2}]
    set origin(tdc_arm) [list [expr {$middle - ([edge tdc_arm left] + [edge tdc_arm right]) / 2}] \
                              [expr {[edge tdc_grid top] - [edge tdc_arm bottom]}]]
    check {[edge tdc_arm left] > [pin_x tdc_grid P1] + 0.5} "the ARM buffer is too wide for the gap between P1 and P2"
    check {[edge tdc_arm right] < [pin_x tdc_grid P2] - 0.5} "the ARM buffer is too wide for the gap between P1 and P2"

    # stop line: over the ARM buffer and the start line, P0 over column 0
    set floor [expr {max([edge tdc_arm top], [edge tdc_line_start top] + 3 * $wire_gap + 2 * $channel_wire)}]
    set origin(tdc_line_stop) [list [expr {[pin_x tdc_grid P0] - [pin_x tdc_line_stop P0]}] \
                                    [expr {$floor - [edge tdc_line_stop bottom]}]]
    for {set j 0} {$j < 4} {incr j} {
        check {abs([pin_x tdc_grid P$j] - [pin_x tdc_line_stop P$j]) < 0.003} "P$j of the stop line is off its column"
    }

    # channel between the bias and the start line, VBN outermost
    set channel_right [expr {[edge tdc_line_start left] - $edge_gap}]
    set vss_x   [expr {$channel_right - $channel_wire / 2}]
    set vdd_x   [expr {$vss_x - $channel_wire - $wire_gap}]
    set vbn_x   [expr {$vdd_x - ($channel_wire + $vbn_wire) / 2 - $wire_gap}]
    set channel_left [expr {$vbn_x - $vbn_wire / 2 - $edge_gap}]

    # bias: left of the channel, bottoms level
    set origin(tdc_bias) [list [expr {$channel_left - [edge tdc_bias right]}] \
                               [expr {[edge tdc_line_start bottom] - [edge tdc_bias bottom]}]]

    # heights of the wires outside the blocks
    set vbn_low    [expr {[edge tdc_line_start bottom] - $wire_gap - $vbn_wire / 2}]
    set vss_low    [expr {$vbn_low - $vbn_wire / 2 - $wire_gap - $channel_wire / 2}]
    set vss_cross  [expr {[edge tdc_line_start top] + $wire_gap + $channel_wire / 2}]
    set vdd_cross  [expr {$vss_cross + $channel_wire + $wire_gap}]
    set vbn_high   [expr {[edge tdc_line_stop top] + $wire_gap + $vbn_wire / 2}]
    set vbn_side   [expr {max([edge tdc_line_stop right], [edge tdc_grid right]) + $wire_gap + $vbn_wire / 2}]
    set core_bottom [expr {$vss_low - $channel_wire / 2}]
    set core_top    [expr {$vbn_high + $vbn_wire / 2 + $edge_gap}]
    set core_right  [expr {$vbn_side + $vbn_wire / 2}]
    check {$vdd_cross + $channel_wire / 2 + $wire_gap <= [edge tdc_line_stop bottom] || [edge tdc_line_stop left] > [edge tdc_line_start right]} \
        "no room for the supplies between the start line and the stop line"

    set core_left [edge tdc_bias left]
}

plan 0 0
plan [expr {-$core_left}] [expr {-$core_bottom}]

# ------------------------------------------------------------------
# Wires
# ------------------------------------------------------------------

# A straight segment of the given width between two points on one axis,
# carried half a width past both ends so that corners close.
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 != $x2 && $y1 != $y2} {error "wire $layer ($x1, $y1) to ($x2, $y2) is not straight"}
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# One cut a level, with the pads of draw.tcl. A cut square drawn under
# the via's minimum size is written with no cut at all, and LVS shows
# that only on VDD, because VSS also joins through the substrate.
proc stack {x y from to} {
    set low [string index $from 1]
    set high [string index $to 1]
    if {$low > $high} {lassign [list $high $low] low high}
    for {set level $low} {$level < $high} {incr level} {
        switch $level {
            1 {via1 $x $y h h}
            2 {via2 $x $y}
            3 {via3 $x $y}
        }
    }
}

proc metal {layer} {
    return [dict get {metal1 m1 metal2 m2 metal3 m3 metal4 m4} $layer]
}

# Port of tdc_core on metal at the core's edge
proc core_port {layer x y name} {
    label_on $layer $x $y $name
    port make
}

# ------------------------------------------------------------------
# Build
# ------------------------------------------------------------------

edit_cell tdc_core
foreach block $blocks {
    lassign $origin($block) x y
    place_cell $block $x $y
}

# tap bridges
for {set i 0} {$i < 6} {incr i} {
    set y [pin_y tdc_grid S$i]
    wire m4 0.30 [edge tdc_line_start right] $y [pin_x tdc_grid S$i] $y
}
for {set j 0} {$j < 4} {incr j} {
    set x [pin_x tdc_grid P$j]
    wire m3 0.36 $x [edge tdc_grid top] $x [pin_y tdc_line_stop P$j]
}

# ARM: down from the buffer onto the spine
set x [pin_x tdc_arm ARM]
check {abs($x - [pin_x tdc_grid ARM]) < $spine_reach} "ARM misses the spine"
wire m4 0.60 $x [pin_y tdc_grid ARM] $x [pin_y tdc_arm ARM]

# CLK: along the band to the right edge
set y [pin_y tdc_arm CLK]
wire m2 $signal_wire [pin_x tdc_arm CLK] $y [expr {$core_right - $signal_wire / 2}] $y
core_port m2 [expr {$core_right - 0.17}] $y CLK

# Q lines down to the bottom edge
foreach name [dict keys $pins(tdc_grid)] {
    if {![string match Q* $name]} continue
    set x [pin_x tdc_grid $name]
    wire m3 0.34 $x [pin_y tdc_grid $name] $x [expr {$core_bottom + 0.17}]
    core_port m3 $x [expr {$core_bottom + 0.17}] $name
}

# trim inputs, already at the bias's outer edge
foreach name {TRIM0 TRIM1 TRIM2 TRIM3} {
    lassign [pin tdc_bias $name] x y
    check {abs($x - [edge tdc_bias left]) < 0.5} "$name is not at the bias's left edge"
    core_port [metal [pin_layer tdc_bias $name]] $x $y $name
}

# ------------------------------------------------------------------
# START and STOP
# ------------------------------------------------------------------

# Both inputs come down from the top edge and turn into their line's
# IN pin. The stop input turns higher, so its pin is moved left until
# both wires have the same length, and it crosses the start input once.
lassign [pin tdc_line_start IN] start_x start_y
lassign [pin tdc_line_stop IN] stop_x stop_y
set start_drop [expr {$channel_left - $input_jog}]
set start_length [expr {($core_top - $start_y) + ($start_x - $start_drop)}]
set stop_drop [expr {$stop_x + ($core_top - $stop_y) - $start_length}]
foreach {name x y line drop} [list START $start_x $start_y tdc_line_start $start_drop STOP $stop_x $stop_y tdc_line_stop $stop_drop] {
    check {[pin_layer $line IN] eq "metal2"} "IN of $line is not on metal2"
    wire m3 $signal_wire $drop [expr {$core_top - $signal_wire / 2}] $drop $y
    stack $drop $y m2 m3
    wire m2 $signal_wire $drop $y $x $y
    core_port m3 $drop [expr {$core_top - 0.17}] $name
}
check {$stop_drop < $start_drop - 1} "the STOP wire cannot be made as long as the START wire"

# ------------------------------------------------------------------
# VBN
# ------------------------------------------------------------------

lassign [pin tdc_bias VBN] x y
wire [metal [pin_layer tdc_bias VBN]] $vbn_wire $x $y $vbn_x $y
if {[pin_layer tdc_bias VBN] ne "metal4"} {stack $vbn_x $y m4 [metal [pin_layer tdc_bias VBN]]}
wire m4 $vbn_wire $vbn_x $vbn_low $vbn_x $vbn_high

# start line, from under its bottom end
lassign [pin tdc_line_start VBN] x y
check {abs($y - [edge tdc_line_start bottom]) < 0.5} "VBN of the start line is not at its bottom edge"
stack $vbn_x $vbn_low m4 m2
wire m2 $vbn_wire $vbn_x $vbn_low $x $vbn_low
wire m2 $vbn_wire $x $vbn_low $x $y

# stop line, round its far end
lassign [pin tdc_line_stop VBN] x y
check {abs($x - [edge tdc_line_stop right]) < 0.5} "VBN of the stop line is not at its right edge"
wire m4 $vbn_wire $vbn_x $vbn_high $vbn_side $vbn_high
wire m4 $vbn_wire $vbn_side $vbn_high $vbn_side $y
stack $vbn_side $y m4 [metal [pin_layer tdc_line_stop VBN]]
wire [metal [pin_layer tdc_line_stop VBN]] $vbn_wire $vbn_side $y $x $y

# ------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------

# channel trunks on metal3
lassign [pin tdc_bias VDD] x vdd_bias
lassign [pin tdc_bias VSS] x vss_bias
set vss_top [expr {max([pin_y tdc_line_stop VSS], $vss_cross)}]
wire m3 $channel_wire $vdd_x $vdd_bias $vdd_x [expr {$core_top - $channel_wire / 2}]
wire m3 $channel_wire $vss_x $vss_low $vss_x $vss_top

# bias onto the trunks
foreach {net trunk} [list VDD $vdd_x VSS $vss_x] {
    lassign [pin tdc_bias $net] x y
    set layer [metal [pin_layer tdc_bias $net]]
    wire $layer $channel_wire $x $y $trunk $y
    stack $trunk $y $layer m3
}

# VSS under the start line to the grid's strap
lassign [pin tdc_grid VSS] x y
stack $vss_x $vss_low m3 m2
wire m2 $channel_wire $vss_x $vss_low $x $vss_low
wire m2 $channel_wire $x $vss_low $x $y
core_port m2 [expr {$x - 1.5}] [expr {$core_bottom + 0.25}] VSS

# over the start line and along the band on metal4
foreach {net trunk y} [list VSS $vss_x $vss_cross VDD $vdd_x $vdd_cross] {
    stack $trunk $y m3 m4
    wire m4 $channel_wire $trunk $y [pin_x tdc_arm $net] $y
    lassign [pin tdc_line_start $net] x pin_y
    stack $x $y m4 [metal [pin_layer tdc_line_start $net]]
    wire [metal [pin_layer tdc_line_start $net]] 0.5 $x $y $x $pin_y
}

# ARM buffer rails, from the ends of the band wires
foreach {net y} [list VSS $vss_cross VDD $vdd_cross] {
    lassign [pin tdc_arm $net] x rail
    wire m4 $channel_wire $x $y $x $rail
    stack $x $rail m4 [metal [pin_layer tdc_arm $net]]
}

# grid VDD strap, down from the band
lassign [pin tdc_grid VDD] x y
stack $x $vdd_cross m4 m2
wire m2 0.5 $x $vdd_cross $x $y

# stop line supplies at its left end
foreach {net trunk} [list VSS $vss_x VDD $vdd_x] {
    lassign [pin tdc_line_stop $net] x y
    set layer [metal [pin_layer tdc_line_stop $net]]
    stack $trunk $y m3 m2
    wire m2 $channel_wire $trunk $y $x $y
    if {$layer ne "m2"} {stack $x $y m2 $layer}
}

core_port m3 $vdd_x [expr {$core_top - 0.25}] VDD

# ------------------------------------------------------------------
# Write
# ------------------------------------------------------------------

load tdc_core -silent
select top cell
file mkdir build/layout
gds write build/layout/tdc_core.gds
lef write build/layout/tdc_core.lef
quit -noprompt
