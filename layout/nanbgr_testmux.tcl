# ------------------------------------------------------------------------------
# nanbgr_testmux.tcl: Magic script that draws the test mux
# ------------------------------------------------------------------------------
# Run it from the output folder, because writeall puts the generated device
# cells in the current folder.

load nanbgr_testmux -silent
source [file join [file dirname [info script]] draw.tcl]

# On a strip of a 0.42 um unit the metal1 pad stays 0.42 um tall, clear of the
# gate contacts
proc via1_thin {x y} {
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.21}] [expr {$x + 0.25}] [expr {$y + 0.21}]
    square via1 $x $y 0.15; square m2 $x $y 0.25
}

# ------------------------------------------------------------------------------
# MOS units
# ------------------------------------------------------------------------------
# Every unit has its own guard ring. A PMOS ring carries metal1 on its top side
# and is tied there to the left strip, which is the unit's source and body,
# unless the unit names a well of its own. A stack is drawn as fingers whose
# inner strips stay open and whose gates are joined along the bottom
# contacts; a series pair is two fingers with separate gates. A fingered unit
# joins its sources and drains on metal2 near the top, so its drops leave
# downwards from the lower ends of the strips.

array set device {}

# Centre of strip k, counted from the left
proc strip {name k} {
    global device
    lassign $device($name) cx cy w l nf
    return [expr {$cx + ($k - $nf / 2.0) * ($l + 0.29)}]
}

proc unit_width {l nf} { return [expr {$nf * ($l + 0.29) + 1.34}] }

proc mos {name kind w l cx cy nf style tie} {
    global device
    if {$style eq "fingers"} { set w [expr {$w / double($nf)}] }
    if {$kind eq "p"} {
        place sky130_fd_pr__pfet_g5v0d10v5 $name $cx $cy w $w l $l nf $nf viagt 100
        set gate 0.32
    } else {
        place sky130_fd_pr__nfet_g5v0d10v5 $name $cx $cy w $w l $l nf $nf
        set gate 0.275
    }
    set device($name) [list $cx $cy $w $l $nf $gate $style $kind]
    set top [expr {$cy + $w / 2.0}]

    if {$kind eq "p" && $tie} {
        set edge [expr {[strip $name 0] + 0.145}]
        set low [expr {max($top - 1.0, $cy - $w / 2.0)}]
        rect m1 [expr {$edge - 0.6}] $low [expr {$edge - 0.03}] $top
        rect m1 [expr {$edge - 0.6}] $low [expr {$edge - 0.3}] [expr {$top + 1.01}]
    }
    if {$style eq "stack" || $style eq "fingers"} {
        set gy [expr {$cy - $w / 2.0 - $gate}]
        rect m1 [expr {[strip $name 0] + 0.2}] [expr {$gy - 0.115}] [expr {[strip $name $nf] - 0.2}] [expr {$gy + 0.115}]
    }
    if {$style eq "fingers"} {
        foreach first {0 1} y [list [expr {$top - 0.6}] [expr {$top - 1.6}]] {
            for {set k $first} {$k <= $nf} {incr k 2} { via1 [strip $name $k] $y }
            hwire m2 [strip $name $first] [strip $name [expr {$nf - ($nf - $first) % 2}]] $y 0.4
        }
    }
}

# Gate contact of finger k (1 is the leftmost) at the top or the bottom. On a
# 0.5 um gate the via pad moves out to clear the strips and their pads, at
# least 0.65 um from the centre.
proc gate_point {name k side} {
    global device
    lassign $device($name) cx cy w l nf gate
    set out [expr {$w / 2.0 + $gate}]
    if {$l < 1.0} { set out [expr {max($w / 2.0 + 0.42, 0.65)}] }
    set x [expr {[strip $name [expr {$k - 1}]] + ($l + 0.29) / 2.0}]
    return [list $x [expr {$side eq "t" ? $cy + $out : $cy - $out}]]
}

# Strip terminal: mid height, or the lower end on a fingered unit
proc strip_point {name k} {
    global device
    lassign $device($name) cx cy w l nf gate style
    set y [expr {$style eq "fingers" ? $cy - $w / 2.0 + 0.6 : $cy}]
    set point [list [strip $name $k] $y]
    if {$w < 1} { lappend point thin }
    return $point
}

# Gate pad moved sideways on metal1, clear of the strip drops on its side
proc jog {point x} {
    lassign $point gx gy
    hwire m1 $gx $x $gy 0.3
    return [list $x $gy]
}

# ------------------------------------------------------------------------------
# Channels, tracks and spines
# ------------------------------------------------------------------------------
# Every net runs on metal1 tracks in the channels between the rows and reaches
# a terminal by a metal2 drop. Nets whose spans never meet may share a track.
# A net in more than one channel has a metal2 spine on the left that joins its
# tracks, or a riser of its own between two channels; every port has a spine
# that runs down to the bottom edge. VSS separates the spines of the selects
# and the rails from those of the pin and the nodes, which stand at the right,
# so that no track of another net crosses a node spine.

set nodes   {vref vreg vbe vptat}
set ports   {VDD VDDL tsel0 tsel1 tsel2 tsel3 VSS vtest vreg vref vbe vptat}
set selects {}
foreach node $nodes { lappend selects en_$node enb_$node }
set spines  [concat {VDD vddf VDDL tsel0 tsel1 tsel2 tsel3} $selects {VSS vtest vreg vref vbe vptat}]
set spine_pitch 1.0
set spine_left  0.5
array set spine_x {}
set i 0
foreach net $spines {
    set spine_x($net) [expr {$spine_left + $i * $spine_pitch}]
    incr i
}
set ring_left [expr {$spine_left + [llength $spines] * $spine_pitch + 2.0}]
set x0 [expr {$ring_left + 2.5}]

array set channel {}
array set span {}
array set risen {}
set drops {}

proc channel {name tracks y} {
    global channel
    set channel($name) [list $y $tracks]
    return [expr {$y + [llength $tracks] + 1.0}]
}

proc tracky {chan net} {
    global channel
    lassign $channel($chan) base tracks
    set index 0
    foreach track $tracks {
        if {[lsearch -exact $track $net] >= 0} { return [expr {$base + 1.0 + $index}] }
        incr index
    }
    error "net $net has no track in channel $chan"
}

proc channel_top {chan} {
    global channel
    lassign $channel($chan) base tracks
    return [expr {$base + [llength $tracks] + 1.0}]
}

# Metal2 line from (x, y1) to (x, y2), checked against every other. Lines of
# one net may overlap. Lines 0.64 um apart or more keep the metal2 spacing
# wherever their pads lie.
proc claim {net x y1 y2} {
    global drops
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    foreach other $drops {
        lassign $other ox oy1 oy2 onet
        if {abs($ox - $x) < 0.635 && $lo < $oy2 + 0.6 && $hi > $oy1 - 0.6
            && !($onet eq $net && abs($ox - $x) < 0.4)} {
            error "metal2 of $net at x $x, y $lo to $hi, meets that of $onet at x $ox"
        }
    }
    lappend drops [list $x $lo $hi $net]
    vwire m2 $x $y1 $y2 0.4
}

# A net's track runs from its spine, or from its first drop, to its last
proc reach {chan net x} {
    global span
    set key [list $chan $net]
    if {[info exists span($key)]} {
        lassign $span($key) lo hi
        set span($key) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

# Drop from a terminal to a track: via, metal2 and via
proc to {chan net point} {
    lassign $point x y pad
    set ty [tracky $chan $net]
    switch $pad {
        thin    { via1_thin $x $y }
        none    {}
        default { via1 $x $y }
    }
    claim $net $x $y $ty
    via1 $x $ty
    reach $chan $net $x
}

# Riser of a net between its tracks in two channels
proc riser {net lower upper x} {
    global risen
    set ya [tracky $lower $net]
    set yb [tracky $upper $net]
    via1 $x $ya
    via1 $x $yb
    claim $net $x $ya $yb
    reach $lower $net $x
    reach $upper $net $x
    lappend risen($net) $lower $upper
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# A row is a list of units placed left to right. Each unit gives its name,
# kind, width, length, finger count and style, its nets and the way each one
# leaves: u to the channel above, d to the one below. The nets are source,
# gate and drain (single and fingers), VDD end, gate and other end (stack),
# or source, first gate, second gate and other end (series). A gate that
# leaves on the side of a strip drop close to it moves sideways, past the
# strips. A PMOS whose body is not its source names its well last, with its
# way; the ring's top side then reaches past the unit's right side and drops
# there.

proc row {cy below above units} {
    global x0
    set x $x0
    set last_kind ""
    foreach unit $units {
        lassign $unit name kind w l nf style nets ways well
        if {$last_kind ne ""} {
            set x [expr {$x + ($kind eq "n" && $last_kind eq "n" ? 2.0 : 3.0)}]
        }
        set width [unit_width $l $nf]
        set cx [expr {$x + $width / 2.0}]
        mos $name $kind $w $l $cx $cy $nf $style [expr {$well eq ""}]
        hook $name $style $nets $ways $below $above
        if {$well ne ""} {
            set way [string index $ways end]
            lassign $::device($name) ucx ucy uw
            set ring [expr {$ucy + $uw / 2.0 + 1.01}]
            set tie [expr {$x + $width + 1.0}]
            hwire m1 [expr {$x + $width - 0.5}] $tie $ring 0.23
            to [expr {$way eq "u" ? $above : $below}] $well [list $tie $ring]
        }
        set x [expr {$x + $width}]
        set last_kind $kind
    }
    return $x
}

proc hook {name style nets ways below above} {
    global device
    lassign $device($name) cx cy w l nf
    switch $style {
        series  { set terms {s g1 g2 e} }
        stack   { set terms {s g e} }
        default { set terms {s g d} }
    }
    set ways [string range $ways 0 [expr {[llength $terms] - 1}]]
    set strips {}
    foreach term $terms net $nets way [split $ways ""] {
        if {[string index $term 0] ne "g"} {
            set k [dict get {s 0 d 1 e 0} $term]
            if {$term eq "e"} { set k $nf }
            lappend strips [list [strip $name $k] $way]
            to [expr {$way eq "u" ? $above : $below}] $net [strip_point $name $k]
        }
    }
    foreach term $terms net $nets way [split $ways ""] {
        if {[string index $term 0] ne "g"} { continue }
        set side [expr {$way eq "u" && $style ne "stack" && $style ne "fingers" ? "t" : "b"}]
        set finger [expr {$term eq "g2" ? 2 : ($term eq "g1" ? 1 : ($nf + 1) / 2)}]
        set point [gate_point $name $finger $side]
        set crowded 0
        foreach item $strips {
            lassign $item sx sway
            if {$sway eq $way && abs($sx - [lindex $point 0]) < 0.635} { set crowded 1 }
        }
        if {$crowded} {
            if {$term eq "g1"} {
                set point [jog $point [expr {[strip $name 0] - 0.7}]]
            } else {
                set point [jog $point [expr {[strip $name $nf] + 0.8}]]
            }
        }
        to [expr {$way eq "u" ? $above : $below}] $net $point
    }
}

# Half height of a row: its tallest finger, its ring and a margin to the tracks
proc half {units} {
    set tallest 0.42
    foreach unit $units {
        lassign $unit name kind w l nf style
        set finger [expr {$style eq "fingers" ? $w / double($nf) : $w}]
        set tallest [expr {max($tallest, $finger)}]
    }
    return [expr {$tallest / 2.0 + 3.0}]
}

# ------------------------------------------------------------------------------
# Small capacitors
# ------------------------------------------------------------------------------
# A MIM unit beside a row, its top plate on metal4 and its bottom plate on
# metal3, each brought past the unit's edge to a via stack that drops to the
# channel on the given side.

proc small_cap {name size cx cy chan top bottom way} {
    place sky130_fd_pr__cap_mim_m3_1 $name $cx $cy w $size l $size
    set sign [expr {$way eq "u" ? 1.0 : -1.0}]
    set edge [expr {$cy + $sign * $size / 2.0}]
    set xt [expr {$cx - $size / 2.0 + 0.8}]
    set yt [expr {$edge + $sign * 1.8}]
    vwire m4 $xt $cy $yt 1.0
    via3 $xt $yt
    via2 $xt $yt
    to $chan $top [list $xt $yt none]
    set xb [expr {$cx + $size / 2.0 - 0.4}]
    set yb [expr {$edge + $sign * 0.45}]
    vwire m3 $xb $cy $yb 0.6
    via2 $xb $yb
    to $chan $bottom [list $xb $yb none]
}

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

# Match: the eight transmission gates in one row, each an NMOS and a PMOS of
# minimum size side by side, all four pairs alike and oriented alike. The
# strips fall to the node channel and the gates rise to the select channel.
# The ramp bypass's shunt and diode close the row, all their drops rising.
set gates {}
foreach node $nodes {
    lappend gates [list XNG_$node n 0.42 0.5 1 single [list $node en_$node  vtest] dud]
    lappend gates [list XPG_$node p 0.42 0.5 1 single [list $node enb_$node vtest] dudu vddf]
}
lappend gates {XPB p 2    0.5 1 single {VDD release vddf} uuu}
lappend gates {XPC p 0.42 0.5 1 single {VDD vddf    vddf} uuu}

# The ramp bypass's slow release stack, its drops falling to ch1
set bypass {
    {XPR p 0.42 20 3 stack {VDD VSS release} ddd}
}

# Match: the four select shifters identical and oriented alike, one above
# another. The pull-down, the inverters and the gate drive stand in the lower
# row, the weak load stack in the upper one, and both face the channel
# between them.
proc shifter_low {node tsel} {
    return [list \
        [list XNE_$node n 2    0.5 1 single [list VSS VDDL foot_$node]        uuu] \
        [list XNI_$node n 2    0.5 1 single [list foot_$node $tsel x_$node]   uuu] \
        [list XN1_$node n 1    0.5 1 single [list VSS x_$node en_$node]       uuu] \
        [list XN2_$node n 0.42 0.5 1 single [list VSS en_$node enb_$node]     uuu] \
        [list XP2_$node p 0.42 0.5 1 single [list vddf en_$node enb_$node]    uuu] \
        [list XP1_$node p 0.42 2   1 single [list VDD x_$node en_$node]       uuu]]
}

proc shifter_high {node} {
    return [list [list XPL_$node p 0.42 20 3 stack [list VDD VSS x_$node] ddd]]
}

# ------------------------------------------------------------------------------
# Floor plan, bottom to top
# ------------------------------------------------------------------------------

set ring_bottom 1.5
set y [expr {$ring_bottom + 1.5}]
set y [channel ch0 {vptat vbe vref vreg VSS vtest} $y]
set row_gates [expr {$y + [half $gates]}]
set y [expr {$y + 2 * [half $gates]}]
set y [channel ch1 [concat $selects {vddf release VSS VDD}] $y]
set cap_foot $y
set row_bypass [expr {$y + [half $bypass]}]
set y [expr {$y + 2 * [half $bypass]}]

set k 0
foreach node $nodes {
    set low($node)  [shifter_low $node tsel$k]
    set high($node) [shifter_high $node]
    set row_low($node) [expr {$y + [half $low($node)]}]
    set y [expr {$y + 2 * [half $low($node)]}]
    set y [channel chB_$node [list VSS VDDL tsel$k foot_$node x_$node en_$node enb_$node vddf VDD] $y]
    set row_high($node) [expr {$y + [half $high($node)]}]
    set y [expr {$y + 2 * [half $high($node)]}]
    incr k
}
set ring_top [expr {$y + 1.0}]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

row $row_gates ch0 ch1 $gates
set right [row $row_bypass ch1 ch1 $bypass]
foreach node $nodes {
    set low_end($node) [row $row_low($node) chB_$node chB_$node $low($node)]
    set right [expr {max($right, [row $row_high($node) chB_$node chB_$node $high($node)])}]
}

# ------------------------------------------------------------------------------
# Filter and release capacitors
# ------------------------------------------------------------------------------
# Match: the filter units and the release units as one array of equal pitch
# over the spines and the shifters' lower rows. Every bottom plate is on VSS,
# so the array shields the rows below it. In each column the bottom plates
# join on a metal3 strip and the top plates on a metal4 strip, and both come
# down to ch1. The release units sit at the foot of the first column on a
# strip of their own; the filter units above them reach the second column's
# strip by a metal4 bridge over the top of the array. The first column's
# stubs stand right of the spines.

set cap_size  25.0
set cap_pitch 27.0
set cap_half  [expr {$cap_size / 2.0}]
set cap_stack [expr {$cap_foot + 1.0}]
set cap_low   [expr {$cap_stack + 1.7 + $cap_half}]
set cap_rows  5

proc cap_x {col} {
    global cap_half cap_pitch
    return [expr {2.5 + $cap_half + $col * $cap_pitch}]
}
proc cap_y {row} {
    global cap_low cap_pitch
    return [expr {$cap_low + $row * $cap_pitch}]
}

# Stub from the via stack below the array up a column: top plates on metal4,
# bottom plates on metal3
proc stub {layer net x y} {
    global cap_stack
    if {$layer eq "m4"} {
        vwire m4 $x $cap_stack $y 2.0
        via3 $x $cap_stack
    } else {
        vwire m3 $x $cap_stack $y 2.0
    }
    via2 $x $cap_stack
    to ch1 $net [list $x $cap_stack none]
}

set columns {
    {XCR1 XCR2 XCF1 XCF2 XCF3}
    {XCF4 XCF5 XCF6 XCF7 XCF8}
}
set col 0
foreach names $columns {
    set row 0
    foreach name $names {
        set size [expr {[string match XCR* $name] ? 22.6 : $cap_size}]
        place sky130_fd_pr__cap_mim_m3_1 $name [cap_x $col] [cap_y $row] w $size l $size
        incr row
    }
    incr col
}

set bridge [expr {[cap_y [expr {$cap_rows - 1}]] + $cap_half + 1.5}]
set x [expr {[cap_x 0] + 6.0}]
stub m4 release $x [cap_y 1]
vwire m4 $x [cap_y 2] $bridge 2.0
stub m3 VSS [expr {[cap_x 0] + 10.0}] [cap_y [expr {$cap_rows - 1}]]
set x [expr {[cap_x 1] - 0.73}]
stub m4 vddf $x $bridge
stub m3 VSS [expr {[cap_x 1] + 4.0}] [cap_y [expr {$cap_rows - 1}]]
hwire m4 [expr {[cap_x 0] + 5.0}] [expr {$x + 1.0}] $bridge 2.0

# The bottom plates of the two columns join on metal3 over the whole gap, so
# that no edge of either faces a unit of the other (capm.11)
rect m3 [expr {[cap_x 0] + $cap_half + 1.5}] [expr {[cap_y 0] - $cap_half - 0.2}] \
        [expr {[cap_x 1] - $cap_half}] [expr {[cap_y [expr {$cap_rows - 1}]] + $cap_half + 0.2}]
set cap_right [expr {[cap_x 1] + $cap_half + 1.7}]
set ring_top [expr {max($ring_top, $bridge + 2.0)}]

# ------------------------------------------------------------------------------
# Shifter capacitors
# ------------------------------------------------------------------------------
# XCU (VDD to x) and XCB (VDD to enb) beside each lower row, under the load
# stack and clear of the array

foreach node $nodes {
    set cx [expr {max($low_end($node) + 6.0, $cap_right + 4.0)}]
    small_cap XCU_$node 5 $cx $row_low($node) chB_$node VDD x_$node u
    small_cap XCB_$node 4 [expr {$cx + 7.5}] $row_low($node) chB_$node VDD enb_$node u
}

# ------------------------------------------------------------------------------
# Filter resistor, a column right of every row
# ------------------------------------------------------------------------------
# Match: ten 0.35 um units of 100 um, all oriented alike, with a dummy at each
# end, linked on metal1 at alternate ends. Both ends of the chain come out at
# the bottom and fall past the release stack to VDD and vddf in ch1. The
# dummies' ends are tied to the column's ring.

set res_l     100
set res_units 12
set res_pitch 0.83
set res_x [expr {$right + 3.0 + $res_units * $res_pitch / 2.0}]
set res_bottom [expr {$cap_foot + 3.0}]
set res_cy [expr {$res_bottom + $res_l / 2.0 + 1.0}]
place sky130_fd_pr__res_high_po_0p35 XRF $res_x $res_cy w 0.35 l $res_l nx $res_units viagt 100 viagb 100

proc unit_x {k} {
    global res_x res_units res_pitch
    return [expr {$res_x + ($k - ($res_units - 1) / 2.0) * $res_pitch}]
}

set res_bot_pad [expr {$res_cy - $res_l / 2.0 - 1.0}]
set res_top_pad [expr {$res_cy + $res_l / 2.0 + 1.0}]
set res_ring [expr {$res_l / 2.0 + 2.645}]
for {set k 1} {$k < $res_units - 2} {incr k} {
    hwire m1 [unit_x $k] [unit_x [expr {$k + 1}]] [expr {$k % 2 ? $res_top_pad : $res_bot_pad}] 0.6
}
to ch1 VDD  [list [unit_x 1] $res_bot_pad]
to ch1 vddf [list [unit_x [expr {$res_units - 2}]] $res_bot_pad]
foreach k [list 0 [expr {$res_units - 1}]] {
    set xd [unit_x $k]
    vwire m1 $xd $res_top_pad [expr {$res_cy + $res_ring}] 0.4
    vwire m1 $xd $res_bot_pad [expr {$res_cy - $res_ring}] 0.4
}
to ch1 VSS [list [unit_x 0] [expr {$res_cy - $res_ring}]]
set ring_right [expr {$res_x + $res_units * $res_pitch / 2.0 + 3.0}]
set ring_top [expr {max($ring_top, $res_cy + $res_ring + 2.0)}]

# ------------------------------------------------------------------------------
# Guard ring around every row, tied to VSS
# ------------------------------------------------------------------------------
# The generator's ring alone gives thick-oxide marker under 0.6 um (hvi.1), so
# its diffusion is widened first.

foreach {xa ya xb yb} [list $ring_left $ring_bottom $ring_right $ring_bottom \
                            $ring_left $ring_top $ring_right $ring_top \
                            $ring_left $ring_bottom $ring_left $ring_top \
                            $ring_right $ring_bottom $ring_right $ring_top] {
    rect mvpsd [expr {$xa - 0.35}] [expr {$ya - 0.35}] [expr {$xb + 0.35}] [expr {$yb + 0.35}]
}
box [grid $ring_left]um [grid $ring_bottom]um [grid $ring_right]um [grid $ring_top]um
sky130::mvsubconn_guard_draw
mcon $ring_left [tracky ch1 VSS]

# ------------------------------------------------------------------------------
# Shield
# ------------------------------------------------------------------------------
# The VSS track of ch0 runs as far as the node tracks, between them and the pin

set far 0
foreach key [array names span] {
    if {[lindex $key 0] eq "ch0"} { set far [expr {max($far, [lindex $span($key) 1])}] }
}
set span([list ch0 VSS]) [list $far $far]

# ------------------------------------------------------------------------------
# Tracks, spines and ports
# ------------------------------------------------------------------------------

array set low_y {}
array set high_y {}
array set channels {}
array set segments {}
foreach key [array names span] {
    lassign $key chan net
    lassign $span($key) lo hi
    set ty [tracky $chan $net]
    lappend channels($net) $chan
    if {[info exists spine_x($net)]} {
        set lo $spine_x($net)
        via1 $lo $ty
        if {![info exists low_y($net)] || $ty < $low_y($net)}   { set low_y($net) $ty }
        if {![info exists high_y($net)] || $ty > $high_y($net)} { set high_y($net) $ty }
    } elseif {$lo == $hi && ![info exists risen($net)]} {
        error "net $net has a single drop in $chan"
    }
    foreach other [array names segments [list $chan $ty *]] {
        lassign $segments($other) olo ohi onet
        if {$lo < $ohi + 1.0 && $hi > $olo - 1.0} {
            error "tracks of $net and $onet meet in $chan"
        }
    }
    set segments([list $chan $ty $net]) [list $lo $hi $net]
    hwire m1 $lo $hi $ty 0.4
}
foreach net [array names channels] {
    if {[llength $channels($net)] < 2 || [info exists spine_x($net)]} { continue }
    foreach chan $channels($net) {
        if {![info exists risen($net)] || [lsearch -exact $risen($net) $chan] < 0} {
            error "net $net runs in $channels($net) and has no spine"
        }
    }
}

foreach net $spines {
    if {![info exists high_y($net)]} { error "spine $net meets no track" }
    set bottom [expr {[lsearch -exact $ports $net] >= 0 ? 0 : $low_y($net) - 0.3}]
    vwire m2 $spine_x($net) $bottom [expr {$high_y($net) + 0.3}] 0.4
}

foreach net $ports {
    edge_port $net $spine_x($net)
}

finish nanbgr_testmux
