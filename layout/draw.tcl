# ------------------------------------------------------------------
# draw.tcl  Shared paint, via and device procedures
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Schematic reader
# ------------------------------------------------------------------

# Each device of a block's schematic, by instance name without its X:
# a dict with kind (nfet_01v8, nfet_01v8_lvt, pfet_01v8, res_high_po,
# cap_mim_m3_1), the nets in order, and the lower-cased sizes. A device
# line of any other kind, or with a size that does not parse, stops the
# script, because a device that is silently skipped would only show up
# as an LVS mismatch much later.
set device_kinds {
    nfet_01v8     {nets 4 sizes {w l}}
    nfet_01v8_lvt {nets 4 sizes {w l}}
    pfet_01v8     {nets 4 sizes {w l}}
    res_high_po   {nets 3 sizes {w l}}
    cap_mim_m3_1  {nets 2 sizes {w l}}
}

proc read_devices {path} {
    global device_kinds
    set file [open $path]
    set text [read $file]
    close $file
    set devices {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim [lindex [split $line "$"] 0]]
        if {![regexp -nocase {^x} $line] || [regexp -nocase {^\.} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set model [lsearch -inline -regexp $words {^sky130_fd_pr__}]
        if {$model eq ""} {
            # an instance of another block, not a device
            continue
        }
        set kind [string range $model 14 end]
        if {![dict exists $device_kinds $kind]} {
            error "$path:$number: device kind $kind is not drawn by this reader"
        }
        set count [dict get $device_kinds $kind nets]
        set position [lsearch -exact $words $model]
        if {$position != $count + 1} {
            error "$path:$number: $kind wants $count nets before its model"
        }
        set device [dict create kind $kind nets [lrange $words 1 $count]]
        foreach word [lrange $words [expr {$position + 1}] end] {
            if {![regexp {^([A-Za-z]+)=([-+0-9.eE]+)$} $word -> key value]} {
                error "$path:$number: unreadable size '$word'"
            }
            dict set device [string tolower $key] $value
        }
        foreach key [dict get $device_kinds $kind sizes] {
            if {![dict exists $device $key]} {
                error "$path:$number: $kind has no $key"
            }
        }
        set name [string range [lindex $words 0] 1 end]
        if {[dict exists $devices $name]} {
            error "$path:$number: device X$name appears twice"
        }
        dict set devices $name $device
    }
    if {[dict size $devices] == 0} {
        error "$path: no device read"
    }
    return $devices
}

# ------------------------------------------------------------------
# Paint
# ------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width/2}] [expr {$y - $height/2}] [expr {$x + $width/2}] [expr {$y + $height/2}]
}

# An h pad runs along x, a v pad along y.
proc via1 {x y m1 m2} {
    foreach {layer way} [list m1 $m1 m2 $m2] {
        if {$way eq "h"} {pad $layer $x $y 0.32 0.26} else {pad $layer $x $y 0.26 0.32}
    }
    pad via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    pad m2 $x $y 0.28 0.37
    pad m3 $x $y 0.34 0.72
    pad via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    pad m3 $x $y 0.32 0.38
    pad m4 $x $y 0.33 0.74
    pad via3 $x $y 0.32 0.32
}

proc label_on {layer x y text} {
    pad $layer $x $y 0.34 0.34
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $text c $layer
}

proc bbox {cell} {
    load $cell -silent
    select top cell
    set values [lmap v [select bbox] {magic::i2u $v}]
    select clear
    return $values
}

# ------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------

# The cell being drawn. The generators draw into the cell in the
# editor, so it is loaded again after each of them.
proc edit_cell {name} {
    global drawing
    set drawing $name
    load $name -silent
}

# One generator cell for each kind and set of parameters, made on first
# use and named after its kind and size.
set generator_cells {}

proc generator_cell {kind parameters} {
    global generator_cells drawing
    set key [list $kind]
    foreach name [lsort [dict keys $parameters]] {lappend key $name [dict get $parameters $name]}
    if {[dict exists $generator_cells $key]} {return [dict get $generator_cells $key]}
    set base [string map {. p} [format "tdc_%s_%s_%s" $kind [dict get $parameters w] [dict get $parameters l]]]
    set name $base
    set count 1
    while {[cellname list exists $name] ne "0"} {set name ${base}_[incr count]}
    load $name -silent
    set values [sky130::sky130_fd_pr__${kind}_defaults]
    foreach {field value} $parameters {dict set values $field $value}
    sky130::sky130_fd_pr__${kind}_draw $values
    load $drawing -silent
    dict set generator_cells $key $name
    return $name
}

# Place a generator cell with its centre at x, y.
proc place_cell {cell x y {id {}}} {
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    if {$id ne ""} {identify $id}
}
