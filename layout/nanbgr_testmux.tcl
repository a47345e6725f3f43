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
# and is tied there to the left strip, the source, except in the transmission
# gates, whose wells sit on the filtered rail and are tied by a drop of their
# own. A series stack is drawn as fingers whose inner strips stay open: strip
# 0 is its VDD end and the last strip (e) its other end, and its gates are
# joined along the bottom contacts.

array set device {}

# Centre of source or drain strip k, counted from the left
proc strip {name k} {
    global device
    lassign $device($name) cx cy w l nf
    return [expr {$cx + ($k - $nf / 2.0) * ($l + 0.29)}]
}

proc unit_width {l nf} { return [expr {$nf * ($l + 0.29) + 1.34}] }

proc mos {name kind w l cx cy nf tie} {
    global device
    if {$kind eq "p"} {
        place sky130_fd_pr__pfet_g5v0d10v5 $name $cx $cy w $w l $l nf $nf viagt 100
        set gate 0.32
    } else {
        place sky130_fd_pr__nfet_g5v0d10v5 $name $cx $cy w $w l $l nf $nf
        set gate 0.275
    }
    set device($name) [list $cx $cy $w $l $nf $gate]
    set top [expr {$cy + $w / 2.0}]

    if {$kind eq "p" && $tie} {
        set edge [expr {[strip $name 0] + 0.145}]
        set low [expr {max($top - 1.0, $cy - $w / 2.0)}]
        rect m1 [expr {$edge - 0.6}] $low [expr {$edge - 0.03}] $top
        rect m1 [expr {$edge - 0.6}] $low [expr {$edge - 0.3}] [expr {$top + 1.01}]
    }
    if {$nf > 1} {
        set gy [expr {$cy - $w / 2.0 - $gate}]
        rect m1 [expr {[strip $name 0] + 0.2}] [expr {$gy - 0.115}] [expr {[strip $name $nf] - 0.2}] [expr {$gy + 0.115}]
    }
}

# Terminal point: s, d and e strips at mid height, the gate contact of the
# middle finger at top or bottom, and the PMOS ring's top side right of the
# gate. On a 0.5 um gate the via pad moves out to clear the strips and their
# pads, at least 0.65 um from the centre.
proc pin {name term} {
    global device
    lassign $device($name) cx cy w l nf gate
    set gx [expr {$cx + ($nf / 2 - ($nf - 1) / 2.0) * ($l + 0.29)}]
    set out [expr {$w / 2.0 + $gate}]
    if {$l < 1.0} { set out [expr {max($w / 2.0 + 0.42, 0.65)}] }
    switch $term {
        s  { return [list [strip $name 0] $cy] }
        d  { return [list [strip $name 1] $cy] }
        e  { return [list [strip $name $nf] $cy] }
        gt { return [list $gx [expr {$cy + $out}]] }
        gb { return [list $gx [expr {$cy - $out}]] }
        rt { return [list [expr {$cx + 0.75}] [expr {$cy + $w / 2.0 + 1.01}]] }
    }
}

# ------------------------------------------------------------------------------
# Channels, tracks and spines
# ------------------------------------------------------------------------------
# Every net runs on metal1 tracks in the channels between the rows and reaches
# a terminal by a metal2 drop. A net in more than one channel, and every port,
# has a metal2 spine on the left that joins its tracks. The port spines run
# down to the bottom edge. VSS separates the spines of the selects and the
# rails from those of the pin and the nodes, which stand at the right, so
# that no track of another net crosses a node spine.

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
set drops {}

proc channel {name nets y} {
    global channel
    set channel($name) [list $y $nets]
    return [expr {$y + [llength $nets] + 1.0}]
}

proc tracky {chan net} {
    global channel
    lassign $channel($chan) base nets
    set index [lsearch -exact $nets $net]
    if {$index < 0} { error "net $net has no track in channel $chan" }
    return [expr {$base + 1.0 + $index}]
}

# Drop from a terminal to a track: via, metal2 and via. Drops of one net may
# overlap. Drops 0.64 um apart or more keep the metal2 spacing wherever their
# pads lie.
proc drop {chan net point} {
    global drops
    lassign $point x y pad
    set ty [tracky $chan $net]
    foreach other $drops {
        lassign $other ox oy1 oy2 onet
        if {abs($ox - $x) < 0.635 && min($y, $ty) < $oy2 + 0.6 && max($y, $ty) > $oy1 - 0.6
            && !($onet eq $net && abs($ox - $x) < 0.4)} {
            error "drop of $net at ($x, $y) meets the drop of $onet at x $ox"
        }
    }
    lappend drops [list $x [expr {min($y, $ty)}] [expr {max($y, $ty)}] $net]
    switch $pad {
        thin    { via1_thin $x $y }
        none    {}
        default { via1 $x $y }
    }
    via1 $x $ty
    vwire m2 $x $y $ty 0.4
    return $ty
}

# A net's track runs from its spine to its farthest drop
proc to {chan net point} {
    global span
    drop $chan $net $point
    set x [lindex $point 0]
    set key "$chan $net"
    if {[info exists span($key)]} {
        lassign $span($key) lo hi
        set span($key) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# A row is a list of units placed left to right. Each unit gives its name,
# kind, width, length, finger count and style (single or stack), then three
# nets (source, gate, drain, or for a stack its VDD end, gate and other end)
# and the way each one leaves: u to the channel above, d to the one below.
# On a 0.5 um unit the gate and the strips lie too close for drops on one
# side, so they leave on opposite sides. A sixth net, where given, is the
# well of a PMOS whose source is not its body; its ring leaves upwards.

proc row {cy below above units} {
    global x0
    set x $x0
    set last_kind ""
    foreach unit $units {
        lassign $unit name kind w l nf style s g d ways well
        if {$last_kind ne ""} {
            set x [expr {$x + ($kind eq "n" && $last_kind eq "n" ? 2.0 : 3.0)}]
        }
        set width [unit_width $l $nf]
        set cx [expr {$x + $width / 2.0}]
        mos $name $kind $w $l $cx $cy $nf [expr {$well eq ""}]
        set end [expr {$style eq "stack" ? "e" : "d"}]
        foreach term [list s g $end] net [list $s $g $d] way [split $ways ""] {
            set chan [expr {$way eq "u" ? $above : $below}]
            if {$term eq "g"} {
                set point [pin $name [expr {$way eq "u" && $style ne "stack" ? "gt" : "gb"}]]
            } else {
                set point [pin $name $term]
                if {$w < 1} { lappend point thin }
            }
            to $chan $net $point
        }
        if {$well ne ""} {
            to $above $well [pin $name rt]
        }
        set x [expr {$x + $width}]
        set last_kind $kind
    }
    return $x
}

# Half height of a row: its tallest unit, its ring and a margin to the tracks
proc half {units} {
    set tallest 0.42
    foreach unit $units {
        set tallest [expr {max($tallest, [lindex $unit 2])}]
    }
    return [expr {$tallest / 2.0 + 3.0}]
}

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

# Match: the eight transmission gates in one row, each an NMOS and a PMOS of
# minimum size side by side, all four pairs alike and oriented alike. The
# strips fall to the node channel and the gates rise to the select channel.
set gates {}
foreach node $nodes {
    lappend gates [list XNG_$node n 0.42 0.5 1 single $node en_$node  vtest dud]
    lappend gates [list XPG_$node p 0.42 0.5 1 single $node enb_$node vtest dud vddf]
}

# Ramp bypass: the slow release stack, then the filter's shunt and its diode.
# Every gate and the stack fall to the upper tracks of ch1, above those that
# the transmission gates reach, and the shunt's and the diode's strips rise to
# chR.
set bypass {
    {XPR   p  0.42  20   3  stack   VDD  VSS      release  ddd}
    {XPB   p  2     0.5  1  single  VDD  release  vddf     udu}
    {XPC   p  0.42  0.5  1  single  VDD  vddf     vddf     udu}
}

# Match: the four select shifters identical and oriented alike, one above
# another. The pull-down, the inverters and the gate drive stand in the lower
# row, the weak load stack above them.
proc shifter_low {node tsel} {
    return [list \
        [list XNE_$node n 2    0.5 1 single VSS      VDDL     foot_$node udu] \
        [list XNI_$node n 2    0.5 1 single foot_$node $tsel  x_$node    udu] \
        [list XN1_$node n 1    0.5 1 single VSS      x_$node  en_$node   dud] \
        [list XN2_$node n 0.42 0.5 1 single VSS      en_$node enb_$node  udu] \
        [list XP2_$node p 0.42 0.5 1 single vddf     en_$node enb_$node  udu] \
        [list XP1_$node p 0.42 2   1 single VDD      x_$node  en_$node   uuu]]
}

proc shifter_high {node} {
    return [list [list XPL_$node p 0.42 20 3 stack VDD VSS x_$node ddd]]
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
set y [channel chR {VDD vddf} $y]

set k 0
foreach node $nodes {
    set low($node)  [shifter_low $node tsel$k]
    set high($node) [shifter_high $node]
    set y [channel chA_$node [list VDDL tsel$k VSS en_$node] $y]
    set row_low($node) [expr {$y + [half $low($node)]}]
    set y [expr {$y + 2 * [half $low($node)]}]
    set y [channel chB_$node [list foot_$node VSS en_$node enb_$node vddf x_$node VDD] $y]
    set row_high($node) [expr {$y + [half $high($node)]}]
    set y [expr {$y + 2 * [half $high($node)]}]
    incr k
}
set ring_top [expr {$y + 1.0}]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

row $row_gates ch0 ch1 $gates
set bypass_end [row $row_bypass ch1 chR $bypass]
set right 0
foreach node $nodes {
    set low_end($node) [row $row_low($node) chA_$node chB_$node $low($node)]
    set right [expr {max($right, [row $row_high($node) chB_$node chB_$node $high($node)])}]
}

# ------------------------------------------------------------------------------
# Filter resistor, a column right of every row
# ------------------------------------------------------------------------------
# Match: ten 0.35 um units of 100 um, all oriented alike, with a dummy at each
# end, linked on metal1 at alternate ends. Both ends of the chain come out at
# the bottom and meet vddf and VDD in chR. The vddf end stands over XPB's
# drain, so that the two drops meet end to end, and the column clears the
# load stacks by more than 2 um. The dummies' ends are tied to the column's
# ring.

set res_l     100
set res_units 12
set res_pitch 0.83
set res_x [expr {[lindex [pin XPB d] 0] + ($res_units / 2.0 - 1.5) * $res_pitch}]
if {$res_x - $res_units * $res_pitch / 2.0 < $right + 2.0} { error "filter column meets the load stacks" }
set res_bottom [expr {[lindex $channel(chR) 0] + [llength [lindex $channel(chR) 1]] + 3.0}]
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
to chR vddf [list [unit_x 1] $res_bot_pad]
to chR VDD  [list [unit_x [expr {$res_units - 2}]] $res_bot_pad]
foreach k [list 0 [expr {$res_units - 1}]] {
    set xd [unit_x $k]
    vwire m1 $xd $res_top_pad [expr {$res_cy + $res_ring}] 0.4
    vwire m1 $xd $res_bot_pad [expr {$res_cy - $res_ring}] 0.4
}
set ring_right [expr {max($res_x + $res_units * $res_pitch / 2.0, $bypass_end) + 3.0}]
set ring_top [expr {max($ring_top, $res_cy + $res_ring + 2.0)}]

# ------------------------------------------------------------------------------
# Filter and release capacitors
# ------------------------------------------------------------------------------
# Match: the filter units and the release unit as one array of equal units
# over the spines and the shifters' lower rows. Every bottom plate is on VSS,
# so the array shields the rows below it. In each column the bottom plates
# join on a metal3 strip and the top plates on a metal4 strip, and both come
# down to ch1. XCR sits at the foot of the first column on a strip of its
# own; the filter units above it reach the second column's strip by a metal4
# bridge over the top of the array. The first column's stubs stand right of
# the spines.

set cap_size  28.87
set cap_pitch 30.5
set col_pitch 31.0
set cap_half  [expr {$cap_size / 2.0}]
set cap_stack [expr {$cap_foot + 1.0}]
set cap_low   [expr {$cap_stack + 1.7 + $cap_half}]
set cap_rows  4

proc cap_x {col} {
    global cap_half col_pitch
    return [expr {2.5 + $cap_half + $col * $col_pitch}]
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
    {XCR XCF1 XCF2 XCF3}
    {XCF4 XCF5 XCF6}
}
set col 0
foreach names $columns {
    set row 0
    foreach name $names {
        place sky130_fd_pr__cap_mim_m3_1 $name [cap_x $col] [cap_y $row] w $cap_size l $cap_size
        incr row
    }
    incr col
}

set bridge [expr {[cap_y [expr {$cap_rows - 1}]] + $cap_half + 1.5}]
set x [expr {[cap_x 0] + 8.0}]
stub m4 release $x [cap_y 0]
vwire m4 $x [cap_y 1] $bridge 2.0
stub m3 VSS [expr {[cap_x 0] + 12.0}] [cap_y 3]
set x [expr {[cap_x 1] - 0.73}]
stub m4 vddf $x $bridge
stub m3 VSS [expr {[cap_x 1] + 4.0}] [cap_y 2]
hwire m4 [expr {[cap_x 0] + 7.0}] [expr {$x + 1.0}] $bridge 2.0

# The bottom plates of the two columns join on metal3 over the whole gap, so
# that no edge of either faces a unit of the other (capm.11)
rect m3 [expr {[cap_x 0] + 16.0}] [expr {[cap_y 0] - $cap_half - 0.2}] \
        [expr {[cap_x 1] - $cap_half}] [expr {[cap_y [expr {$cap_rows - 1}]] + $cap_half + 0.2}]
set cap_right [expr {[cap_x 1] + 16.1}]
set ring_top [expr {max($ring_top, $bridge + 2.0)}]

# ------------------------------------------------------------------------------
# Shifter capacitors
# ------------------------------------------------------------------------------
# XCU (VDD to x) and XCB (VDD to enb) beside each lower row, under the load
# stack. Each top plate rises on metal4 and each bottom plate on metal3 to a
# via stack over the plate's edge, and both drop to their tracks.

proc small_cap {name size cx cy chan top bottom} {
    place sky130_fd_pr__cap_mim_m3_1 $name $cx $cy w $size l $size
    set edge [expr {$cy + $size / 2.0}]
    set xt [expr {$cx - $size / 2.0 + 0.8}]
    set yt [expr {$edge + 1.8}]
    vwire m4 $xt $cy $yt 1.0
    via3 $xt $yt
    via2 $xt $yt
    to $chan $top [list $xt $yt none]
    set xb [expr {$cx + $size / 2.0 - 0.4}]
    set yb [expr {$edge + 0.45}]
    vwire m3 $xb $cy $yb 0.6
    via2 $xb $yb
    to $chan $bottom [list $xb $yb none]
}

foreach node $nodes {
    set cx [expr {max($low_end($node) + 6.0, $cap_right + 4.0)}]
    small_cap XCU_$node 5 $cx $row_low($node) chB_$node VDD x_$node
    small_cap XCB_$node 4 [expr {$cx + 7.5}] $row_low($node) chB_$node VDD enb_$node
}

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
    }
    hwire m1 $lo $hi $ty 0.4
}
foreach net [array names channels] {
    if {[llength $channels($net)] > 1 && ![info exists spine_x($net)]} {
        error "net $net runs in $channels($net) and has no spine"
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
