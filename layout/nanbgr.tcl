# ------------------------------------------------------------------------------
# nanbgr.tcl: Magic script that assembles the nanbgr macro
# ------------------------------------------------------------------------------
# Run it from build/layout/nanbgr once the leaf blocks are built, because it
# reads their cells from the sibling folders.

set leaves {nanbgr_core nanbgr_prereg nanbgr_shunt_ota nanbgr_startup nanbgr_testmux}
foreach cell $leaves { addpath ../$cell }
load nanbgr -silent
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Blocks and their wiring
# ------------------------------------------------------------------------------
# Each block's ports and the macro nets that they join, as the instances of
# spice/nanbgr.spice join them. ota_out meets ngate here, where nanbgr_split
# keeps them apart for the loop benches.

set wiring {
    Xcore    nanbgr_core
        {VREG VSS pgate ngate ota_out vref vbe vptat dp}
        {VREG VSS pgate ngate ngate   VREF vbe vptat dp}
    Xprereg  nanbgr_prereg
        {VDD VSS VREG pgate sgate vtap nbias}
        {VDD VSS VREG pgate sgate vtap nbias}
    Xstartup nanbgr_startup
        {VDD VSS VREG vtap vref pgate ngate sgate dp}
        {VDD VSS VREG vtap VREF pgate ngate sgate dp}
    Xshunt   nanbgr_shunt_ota
        {VREG VSS vtap vref sgate nbias}
        {VREG VSS vtap VREF sgate nbias}
    Xmux     nanbgr_testmux
        {VDD VSS VDDL tsel0 tsel1 tsel2 tsel3 vref vreg vbe vptat vtest}
        {VDD VSS VDDL tsel0 tsel1 tsel2 tsel3 VREF VREG vbe vptat VTEST}
}

# Box and ports of each block, read from its cell. A port is the centre x
# of its label, the y of the label's lower edge and its macro net.
array set bbox {}
array set ports {}
array set cell_of {}
foreach {inst cell names nets} $wiring {
    set cell_of($inst) $cell
    if {![file exists ../$cell/$cell.mag]} { error "$cell is not built" }
    load $cell -silent
    select top cell
    set bbox($inst) [lmap v [box values] {expr {$v / 200.0}}]

    set ports($inst) {}
    set labels {}
    for {set i [port first]} {$i >= 0} {set i [port $i next]} {
        set name [port $i name]
        set k [lsearch -exact $names $name]
        if {$k < 0} { error "port $name of $cell is not in the wiring" }
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        lappend ports($inst) [list [expr {($x1 + $x2) / 400.0}] [expr {$y1 / 200.0}] [lindex $nets $k]]
        lappend labels $name
        if {[port $i next] == $i} break
    }
    foreach name $names {
        if {$name ni $labels} { error "$cell has no port $name" }
    }
}
load nanbgr -silent

proc width_of {inst}  { global bbox; lassign $bbox($inst) x1 y1 x2 y2; expr {$x2 - $x1} }
proc height_of {inst} { global bbox; lassign $bbox($inst) x1 y1 x2 y2; expr {$y2 - $y1} }

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

array set placed {}

# Place a block with the lower left of its box at (x, y), turned by "mirror"
# (left to right) or "flip" (upside down)
proc place_block {inst x y {turn {}}} {
    global placed cell_of
    set x [grid $x]
    set y [grid $y]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell_of($inst)
    if {"mirror" in $turn} { sideways }
    if {"flip" in $turn} { upsidedown }
    move to ${x}um ${y}um
    identify $inst
    select clear
    set placed($inst) [list $x $y $turn]
}

# Outline of a placed block
proc outline {inst} {
    global placed
    lassign $placed($inst) x y
    return [list $x $y [expr {$x + [width_of $inst]}] [expr {$y + [height_of $inst]}]]
}

# Ports of a placed block as {x edge net}, the edge being the block's side
proc placed_ports {inst} {
    global bbox ports placed
    lassign $placed($inst) x y turn
    lassign $bbox($inst) bx1 by1 bx2 by2
    set found {}
    foreach port $ports($inst) {
        lassign $port px py net
        set px [expr {"mirror" in $turn ? $x + $bx2 - $px : $x + $px - $bx1}]
        set py [expr {"flip" in $turn ? $y + $by2 - $py : $y + $py - $by1}]
        lappend found [list [grid $px] [grid $py] $net]
    }
    return $found
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# The core stands upside down in the bottom row, and the pre-regulator, the
# start-up and the test mux in the top row, so that every block's ports face
# one channel between the rows. The shunt OTA stands under the right end of
# the start-up, which is the shortest block of the row, and the start-up's
# spines pass it on the left. The pre-regulator is mirrored, which puts its
# VDD port beside the start-up's across the gap between them. The mux is
# mirrored too, so that its select ports lie outermost and their tracks reach
# the right edge without crossing a spine of the mux's analog nodes.

set margin    2.0
set gap       4.0
set clearance 1.5
set spacing   0.7

place_block Xcore $margin $margin flip
set core_top [lindex [outline Xcore] 3]

# Channel levels from the top row down to the core. A level holds one net,
# or several whose tracks lie end to end. pgate, ngate, VREF and vtap each
# lie between VSS and VREG tracks, and VDD comes no lower than the first
# level, so no VDD metal runs beside, above or below them.
set levels {
    VDD           2.0
    VSS           1.0
    {pgate tsel0} 0.6
    VREG          1.0
    {ngate tsel1} 0.6
    VSS           1.0
    VREF          0.6
    VREG          1.0
    {vtap tsel2}  0.6
    VSS           1.0
    {sgate tsel3} 0.6
    {nbias VDDL}  0.6
    {dp VTEST}    0.6
    vbe           0.6
    vptat         0.6
    VSS           1.0
}
set shields   {VSS VREG}
set sensitive {pgate ngate VREF vtap}
set count     [expr {[llength $levels] / 2}]

proc nets_at {k} { global levels; lindex $levels [expr {2 * $k}] }

for {set k 1} {$k < $count - 1} {incr k} {
    foreach net [nets_at $k] {
        if {$net ni $sensitive} continue
        foreach other [concat [nets_at [expr {$k - 1}]] [nets_at [expr {$k + 1}]]] {
            if {$other ni $shields} { error "$net has $other beside it in the channel" }
        }
    }
}

array set level_y {}
array set level_w {}
set y [expr {$core_top + $clearance}]
for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
    set width [lindex $levels [expr {2 * $k + 1}]]
    set level_y($k) [grid [expr {$y + $width / 2.0}]]
    set level_w($k) $width
    set y [expr {$y + $width + $spacing}]
}
set row_y [grid [expr {$y - $spacing + $clearance}]]

# Top row
set x $margin
place_block Xprereg $x $row_y mirror
set x [expr {$x + [width_of Xprereg] + $gap}]
place_block Xshunt [expr {$x + [width_of Xstartup] - [width_of Xshunt]}] $row_y
place_block Xstartup $x [expr {$row_y + [height_of Xshunt] + $gap}]
set x [expr {$x + [width_of Xstartup] + $gap}]
place_block Xmux $x $row_y mirror

set blocks [array names placed]
set row_top  [tcl::mathfunc::max {*}[lmap inst $blocks {lindex [outline $inst] 3}]]
set right    [tcl::mathfunc::max {*}[lmap inst $blocks {lindex [outline $inst] 2}]]

# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------
# Every port's metal2 spine runs on into the channel to its net's level, and
# a VSS or VREG spine to its farthest level, with a via at each level of its
# net. Spines of other nets cross a track on metal2 under its metal3.

proc levels_of {net} {
    global count
    set found {}
    for {set k 0} {$k < $count} {incr k} {
        if {$net in [nets_at $k]} { lappend found $k }
    }
    if {$found eq {}} { error "net $net has no level in the channel" }
    return $found
}

array set vias {}
set spines {}
foreach inst $blocks {
    foreach port [placed_ports $inst] {
        lassign $port x edge net
        set mine [levels_of $net]
        set heights [lmap k $mine {set level_y($k)}]
        if {$edge < $row_y} {
            set start [expr {$edge - 0.4}]
            set end [tcl::mathfunc::max {*}$heights]
        } else {
            set start [expr {$edge + 0.4}]
            set end [tcl::mathfunc::min {*}$heights]
        }
        vwire m2 $x $start $end 0.4
        foreach k $mine {
            via2 $x $level_y($k)
            lappend vias($k,$net) $x
        }
        lappend spines [list $net $x [expr {min($edge, $end)}] [expr {max($edge, $end)}] $inst]
    }
}

foreach a $spines {
    lassign $a net x lo hi own
    foreach b $spines {
        lassign $b other xb lob hib
        if {$net ne $other && abs($x - $xb) < 0.65 && $lo < $hib + 0.6 && $lob < $hi + 0.6} {
            error "spine of $net at x $x meets the spine of $other at x $xb"
        }
    }
    foreach inst $blocks {
        if {$inst eq $own} continue
        lassign [outline $inst] x1 y1 x2 y2
        if {$x + 0.5 > $x1 && $x - 0.5 < $x2 && $lo < $y2 && $hi > $y1} {
            error "spine of $net at x $x runs over $inst"
        }
    }
}

# ------------------------------------------------------------------------------
# VDD
# ------------------------------------------------------------------------------
# Two VDD spines across a gap meet on a stub at the first level, and a riser
# in the gap takes VDD up to the strap along the top edge. A lone spine gets
# its riser beside the outer side of its block.

set vdd_level [levels_of VDD]
if {$vdd_level != 0} { error "VDD must keep the first level, above every track of the channel" }
set vdd_y $level_y($vdd_level)
set vdd_spines [lsort -real -index 1 [lmap spine $spines {
    if {[lindex $spine 0] ne "VDD"} continue
    set spine
}]]

set risers {}
set stubs {}
while {[llength $vdd_spines] > 0} {
    set first [lindex $vdd_spines 0]
    set second [lindex $vdd_spines 1]
    set x1 [lindex $first 1]
    if {$second ne {} && [lindex $second 1] - $x1 < $gap + 2.0} {
        set x2 [lindex $second 1]
        set riser [expr {($x1 + $x2) / 2.0}]
        set vdd_spines [lrange $vdd_spines 2 end]
    } else {
        lassign [outline [lindex $first 4]] bx1 by1 bx2 by2
        set riser [expr {$x1 - $bx1 < $bx2 - $x1 ? $bx1 - $gap / 2.0 : $bx2 + $gap / 2.0}]
        set x2 $x1
        set vdd_spines [lrange $vdd_spines 1 end]
    }
    lappend risers $riser
    lappend stubs [list [expr {min($x1, $riser - 1.0)}] [expr {max($x2, $riser + 1.0)}]]
}

set macro_w [grid [expr {max($right, [tcl::mathfunc::max {*}$risers] + 1.0) + $margin}]]
set macro_h [grid [expr {$row_top + $clearance + 2.0}]]
set strap_y [expr {$macro_h - 1.0}]

foreach riser $risers stub $stubs {
    foreach inst $blocks {
        lassign [outline $inst] x1 y1 x2 y2
        if {$riser + 1.3 > $x1 && $riser - 1.3 < $x2 && $y2 > $vdd_y} {
            error "VDD riser at x $riser runs over $inst"
        }
    }
    hwire m3 {*}$stub $vdd_y $level_w($vdd_level)
    vwire m3 $riser $vdd_y $macro_h 2.0
}
hwire m3 [expr {[lindex $risers 0] - 1.0}] [expr {[lindex $risers end] + 1.0}] $strap_y 2.0

# No spine of another net crosses a stub
foreach stub $stubs {
    lassign $stub lo hi
    foreach spine $spines {
        lassign $spine net x slo shi
        if {$net ne "VDD" && $x > $lo - 0.5 && $x < $hi + 0.5 && $vdd_y > $slo - 1.0 && $vdd_y < $shi + 1.0} {
            error "spine of $net at x $x crosses the VDD stub"
        }
    }
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
# VSS and VREG tracks run the channel's length as straps and shields. A
# signal track runs between its outermost spines, and a pin's track on to
# its edge of the macro. Tracks that share a level keep 2 um apart.

set left_pins  {VSS VREF}
set right_pins {VDDL tsel0 tsel1 tsel2 tsel3 VTEST}

set vref_level [levels_of VREF]
set vss_pin_level [expr {$vref_level - 1}]
if {[nets_at $vss_pin_level] ne "VSS"} { error "no VSS track runs above VREF for the VSS pin" }

array set pin_box {}
for {set k 0} {$k < $count} {incr k} {
    set spans {}
    foreach net [nets_at $k] {
        if {$net eq "VDD"} continue
        if {$net in $shields} {
            set lo $margin
            set hi [expr {$macro_w - $margin}]
        } else {
            if {![info exists vias($k,$net)]} { error "no spine reaches the $net track" }
            set lo [tcl::mathfunc::min {*}$vias($k,$net)]
            set hi [tcl::mathfunc::max {*}$vias($k,$net)]
        }
        set half [expr {$level_w($k) / 2.0}]
        if {$net in $left_pins && ($net ne "VSS" || $k == $vss_pin_level)} {
            set lo 0
            set pin_box($net) [list 0 [expr {$level_y($k) - $half}] 1.0 [expr {$level_y($k) + $half}]]
        }
        if {$net in $right_pins} {
            set hi $macro_w
            set pin_box($net) [list [expr {$macro_w - 1.0}] [expr {$level_y($k) - $half}] $macro_w [expr {$level_y($k) + $half}]]
        }
        hwire m3 $lo $hi $level_y($k) $level_w($k)
        lappend spans [list $lo $hi $net]
    }
    set spans [lsort -real -index 0 $spans]
    for {set i 1} {$i < [llength $spans]} {incr i} {
        if {[lindex $spans $i 0] < [lindex $spans [expr {$i - 1}] 1] + 2.0} {
            error "tracks of [lindex $spans [expr {$i - 1}] 2] and [lindex $spans $i 2] meet on one level"
        }
    }
}
set pin_box(VDD) [list [expr {[lindex $risers 0] - 1.0}] [expr {$macro_h - 2.0}] [expr {[lindex $risers 0] + 1.0}] $macro_h]

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
# Every port is a metal3 label at the edge, made a port in the order of the
# subcircuit nanbgr. VREF leaves beside its VSS so that both can be routed
# on as a pair.

foreach net {VDD VSS VDDL tsel0 tsel1 tsel2 tsel3 VREF VTEST} {
    box {*}[lmap v $pin_box($net) {format %sum [grid $v]}]
    label $net c metal3
    port make
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
# The macro's own cell, the GDS of the whole hierarchy and the LEF abstract
# with every layer's obstruction drawn as one rectangle over the cell.

property FIXED_BBOX "0 0 [expr {round($macro_w * 200)}] [expr {round($macro_h * 200)}]"
puts [format "nanbgr: %.2f x %.2f um, %.0f um2" $macro_w $macro_h [expr {$macro_w * $macro_h}]]

select top cell
save nanbgr
gds write nanbgr.gds
lef write nanbgr.lef -hide
quit -noprompt
