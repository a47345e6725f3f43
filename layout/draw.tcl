# ------------------------------------------------------------------------------
# draw.tcl: drawing procedures sourced by every layout script
# ------------------------------------------------------------------------------

snap internal

# ------------------------------------------------------------------------------
# Shapes and vias
# ------------------------------------------------------------------------------

proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { square m1 $x $y 0.25; square via1 $x $y 0.15; square m2 $x $y 0.25 }
proc via2 {x y} { square m2 $x $y 0.3;  square via2 $x $y 0.16; square m3 $x $y 0.3 }
proc via3 {x y} { square m3 $x $y 0.35; square via3 $x $y 0.18; square m4 $x $y 0.35 }
proc mcon {x y} { square li $x $y 0.2;  square mcon $x $y 0.1;  square m1 $x $y 0.2 }

# On a strip of a 0.42 um unit the metal1 pad stays 0.42 um tall, clear of the
# gate contacts
proc via1_thin {x y} {
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.21}] [expr {$x + 0.25}] [expr {$y + 0.21}]
    square via1 $x $y 0.15; square m2 $x $y 0.25
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

# Place a generated device with the centre of its fixed box at (cx, cy)
proc place {device name cx cy args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set fixed [cellname property [instance list celldef] FIXED_BBOX]
    set bbox [box values]
    set x [expr {($cx * 200 - ([lindex $fixed 2] - [lindex $fixed 0]) / 2.0 + [lindex $bbox 0]) / 200.0}]
    set y [expr {($cy * 200 - ([lindex $fixed 3] - [lindex $fixed 1]) / 2.0 + [lindex $bbox 1]) / 200.0}]
    move to [grid $x]um [grid $y]um
    select clear
}

# Centre of source or drain strip k of a MOS unit, counted from the left, for
# a script that keeps each unit as {cx cy w l nf ...} in its array device
proc strip {name k} {
    global device
    lassign $device($name) cx cy w l nf
    return [expr {$cx + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# Width of a MOS unit of nf fingers with its guard ring
proc unit_width {l nf} { return [expr {$nf * ($l + 0.29) + 1.34}] }

# ------------------------------------------------------------------------------
# Ports and output
# ------------------------------------------------------------------------------

# Port on the metal2 spine end at the bottom edge
proc edge_port {net x} {
    box [grid [expr {$x - 0.2}]]um 0um [grid [expr {$x + 0.2}]]um 0.4um
    label $net c metal2
    port make
}

# The cell, its generated devices and the GDS, into the current folder
proc finish {cell} {
    select top cell
    writeall force
    gds write $cell.gds
    quit -noprompt
}
