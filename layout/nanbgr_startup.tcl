# ------------------------------------------------------------------------------
# nanbgr_startup.tcl: Magic script that draws the start-up
# ------------------------------------------------------------------------------
# Run it from the output folder, because writeall puts the generated device
# cells in the current folder.

load nanbgr_startup -silent
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# MOS units
# ------------------------------------------------------------------------------
# Every unit has its own guard ring. A PMOS ring carries metal1 on its top side
# and is tied there to the left strip, which is the source of every PMOS, so
# each well sits on its own source (VDD, or VREG for XMS, XMOP and XMOIP).
# A fingered unit joins its gates on metal1 along the bottom contacts and its
# sources and drains on metal2 near the top, so its drops leave downwards from
# the lower ends of the strips. A series stack is drawn as fingers whose inner
# strips stay open: strip 0 is its VDD end and the last strip (e) its other end.

array set device {}



proc mos {name kind w l cx cy {nf 1} {style single}} {
    global device
    set w [expr {$style eq "fingers" ? $w / double($nf) : $w}]
    if {$kind eq "p"} {
        place sky130_fd_pr__pfet_g5v0d10v5 $name $cx $cy w $w l $l nf $nf viagt 100
        set gate 0.32
    } else {
        place sky130_fd_pr__nfet_g5v0d10v5 $name $cx $cy w $w l $l nf $nf
        set gate 0.275
    }
    set device($name) [list $cx $cy $w $l $nf $gate $style]
    set top [expr {$cy + $w / 2.0}]

    if {$kind eq "p"} {
        set edge [expr {[strip $name 0] + 0.145}]
        set low [expr {max($top - 1.0, $cy - $w / 2.0)}]
        rect m1 [expr {$edge - 0.6}] $low [expr {$edge - 0.03}] $top
        rect m1 [expr {$edge - 0.6}] $low [expr {$edge - 0.3}] [expr {$top + 1.01}]
    }

    if {$nf > 1} {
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

# Terminal point: s, d (and e of a stack) strips at mid height, or at the lower
# end when fingered, and the gate contact of the middle finger at top or bottom
proc pin {name term} {
    global device
    lassign $device($name) cx cy w l nf gate style
    set y [expr {$style eq "fingers" ? $cy - $w / 2.0 + 0.6 : $cy}]
    set gx [expr {$cx + ($nf / 2 - ($nf - 1) / 2.0) * ($l + 0.29)}]
    switch $term {
        s  { return [list [strip $name 0] $y] }
        d  { return [list [strip $name 1] $y] }
        e  { return [list [strip $name $nf] $y] }
        gt { return [list $gx [expr {$cy + $w / 2.0 + $gate}]] }
        gb { return [list $gx [expr {$cy - $w / 2.0 - $gate}]] }
    }
}

# ------------------------------------------------------------------------------
# Channels, tracks and spines
# ------------------------------------------------------------------------------
# Every net runs on metal1 tracks in the channels between the rows and reaches
# a terminal by a metal2 drop. A net in more than one channel, and every port,
# has a metal2 spine on the left that joins its tracks. The port spines run
# down to the bottom edge.

set ports   {VDD VSS VREG vtap vref pgate ngate sgate dp}
set spines  [concat $ports {en enb hold holdb holdd na sd lowreg clamp ok}]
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
# pads lie, as the gate and strips of a 1 um unit do.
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
    if {$pad eq "thin"} { via1_thin $x $y } else { via1 $x $y }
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
# width, length, finger count and style (single, fingers or stack), then three
# nets (source, gate, drain, or for a stack its VDD end, gate and other end)
# and the way each one leaves: u to the channel above, d to the one below. A
# gate that leaves upwards uses the top contact, except in a stack, whose gates
# are joined along the bottom. In a unit of 1 um length the
# gate and the strips lie too close for drops on one side, so they leave on
# opposite sides. A dummy has all three nets on its rail, so LVS drops it.

set gap(n) 2.0
set gap(p) 3.0

proc row {kind cy below above units} {
    global x0 gap
    set x $x0
    foreach unit $units {
        lassign $unit name w l nf style s g d ways
        set width [unit_width $l $nf]
        set cx [expr {$x + $width / 2.0}]
        mos $name $kind $w $l $cx $cy $nf $style
        set last [expr {$style eq "stack" ? "e" : "d"}]
        foreach term [list s g $last] net [list $s $g $d] way [split $ways ""] {
            set chan [expr {$way eq "u" ? $above : $below}]
            if {$term eq "g"} {
                set point [pin $name [expr {$way eq "u" && $style ne "stack" ? "gt" : "gb"}]]
            } else {
                set point [pin $name $term]
                if {$w < 1} { lappend point thin }
            }
            to $chan $net $point
        }
        set x [expr {$x + $width + $gap($kind)}]
    }
    return $x
}

# Half height of a row: its tallest unit, its ring and a margin to the tracks
proc half {units} {
    set tallest 0.42
    foreach unit $units {
        lassign $unit name w l nf style
        set finger [expr {$style eq "fingers" ? $w / double($nf) : $w}]
        set tallest [expr {max($tallest, $finger)}]
    }
    return [expr {$tallest / 2.0 + 3.0}]
}

# ------------------------------------------------------------------------------
# Units, bottom row first
# ------------------------------------------------------------------------------

# Match: PTAT bias, XMN1 in the centre of the eight XMN2 units, all oriented
# alike, with a dummy at each end. The kick and the switches follow.
set row1 {
    {DN1     4     2   1  single   VSS    VSS     VSS     ddd}
    {XMN2A   4     2   1  single   ns     na      pb      duu}
    {XMN2B   4     2   1  single   ns     na      pb      duu}
    {XMN2C   4     2   1  single   ns     na      pb      duu}
    {XMN2D   4     2   1  single   ns     na      pb      duu}
    {XMN1    4     2   1  single   VSS    na      na      duu}
    {XMN2E   4     2   1  single   ns     na      pb      duu}
    {XMN2F   4     2   1  single   ns     na      pb      duu}
    {XMN2G   4     2   1  single   ns     na      pb      duu}
    {XMN2H   4     2   1  single   ns     na      pb      duu}
    {DN2     4     2   1  single   VSS    VSS     VSS     ddd}
    {XMQS    32    2   4  fingers  VSS    na      sd      ddd}
    {XMQI    0.42  4   1  single   VSS    sd      pb      ddu}
    {XMNO    0.42  1   1  single   VSS    holdd   na      dud}
    {XMSO    0.42  1   1  single   VSS    holdd   sd      dud}
}

# Match: the PTAT mirror XMP1 and XMP2 side by side, the hold current XMHM and
# the replica bias XMRI beside them, above the XMN array. The hold inverters'
# PMOS follow.
set row2 {
    {XMHM    1     8   1  single   VDD    pb      hold    ddu}
    {XMP1    2     8   1  single   VDD    pb      pb      ddd}
    {XMP2    2     8   1  single   VDD    pb      na      ddd}
    {XMRI    2.2   8   1  single   VDD    pb      clamp   ddu}
    {XMPO    0.42  1   1  single   VDD    holdn   pb      dud}
    {XMF     1     4   1  single   VDD    holdd   VREG    ddd}
    {XMJP    0.42  10  1  single   VDD    hold    holdb   duu}
    {XMHF    0.42  1   1  single   VDD    holdb   hold    dud}
    {XMLP    0.42  1   1  single   VDD    holdb   holdd   dud}
    {XMMP    0.42  1   1  single   VDD    holdd   holdn   udu}
}

# Match: the replica XMFR, XMRA and XMRB beside the follower XMFO and the sink
# XMSK that copy it onto ngate, all oriented alike. The hold inverters' NMOS,
# the lowreg sense and the hold pull-downs follow.
set row3 {
    {XMCL    0.42  1   1  single   VSS    holdd   clamp   dud}
    {XMFR    2     1   1  single   rep    clamp   clamp   dud}
    {XMFO    12    1   1  single   ngate  clamp   VDD     dud}
    {XMRA    10    20  1  single   r1     rep     rep     udd}
    {XMRB    10    20  1  single   VSS    rep     r1      ddu}
    {XMSK    15    10  1  single   ks     rep     ngate   udd}
    {XMSW    4     1   1  single   VSS    holdb   ks      udu}
    {XMRL    0.42  1   1  single   VSS    holdd   rep     dud}
    {XMJN    0.42  10  1  single   VSS    hold    holdb   ddd}
    {XMLN    0.42  1   1  single   VSS    holdb   holdd   udu}
    {XMMN    0.42  1   1  single   VSS    holdd   holdn   dud}
    {XMHN    2     1   1  single   VSS    en      hold    dud}
    {XMHR    2     1   1  single   VSS    lowreg  hold    dud}
    {XMRN    32    4   4  fingers  VSS    sgate   lowreg  ddd}
}

# Long pull-ups, each series stack as one row of fingers. The rows stand in
# pairs back to back, the lower one wired to the channel below and the upper
# one to the channel above.
set row4a {
    {XMRP    0.42  20  4  stack    VDD    VSS     lowreg  ddd}
}
set row4b {
    {XMW     0.42  20  6  stack    VDD    VSS     en      uuu}
}
set row5a {
    {XMK     0.42  20  6  stack    VDD    enb     en      ddd}
}
set row5b {
    {XMQ     0.42  20  4  stack    VDD    holdd   sd      uuu}
}

# Match: XMDV as two 10/2 halves with a dummy at each end, drawn as the shunt
# OTA's input pair. XMOA and XMOB, the copy of the core OTA's load, are
# oriented as that load.
set row6 {
    {DV1     10    2   1  single   VSS    VSS     VSS     ddd}
    {XMDV_a  10    2   1  single   dv     vtap    en      uud}
    {XMDV_b  10    2   1  single   en     vtap    dv      duu}
    {DV2     10    2   1  single   VSS    VSS     VSS     ddd}
    {XMD     8     8   1  single   dd     sn      dv      uuu}
    {XMDR    16    1   1  single   dk     vref    dd      udu}
    {XMDK    4     1   1  single   VSS    ok      dk      udu}
    {XMDH    4     1   1  single   VSS    holdb   dk      udu}
    {XMNS    2     8   1  single   VSS    sn      sn      uuu}
    {XMOA    2.5   20  1  single   oks    dp      okn     ddu}
    {XMOB    2.5   20  1  single   VSS    dp      oks     ddd}
    {XMOIN   0.42  1   1  single   VSS    okn     ok      dud}
    {XMIN    0.42  1   1  single   VSS    en      enb     udu}
    {XMSG    1     1   1  single   VSS    en      sgate   udu}
}

# The wells of XMS, XMOP and XMOIP are on VREG, that of XMIP on VDD
set row7 {
    {XMS     15    20  1  single   VREG   pgate   sn      ddd}
    {XMOP    0.5   20  1  single   VREG   pgate   okn     ddd}
    {XMOIP   0.42  1   1  single   VREG   okn     ok      udu}
    {XMIP    0.42  1   1  single   VDD    en      enb     dud}
}

# ------------------------------------------------------------------------------
# Floor plan, bottom to top
# ------------------------------------------------------------------------------

set ring_bottom 1.5
set y [expr {$ring_bottom + 1.5}]
foreach {name tracks} {
    ch0   {VSS ns na sd hold}
    row1  {}
    ch1   {na pb holdd VDD VREG hold}
    row2  {}
    ch2   {hold clamp holdn holdb VDD VSS rep ngate lowreg sgate}
    row3  {}
    ch3   {holdd clamp r1 ks en VSS lowreg VDD}
    row4a {}
    row4b {}
    ch4   {VDD VSS en enb}
    row5a {}
    row5b {}
    ch5   {VDD holdd sd VSS en vref ok holdb oks dp}
    row6  {}
    ch6   {dv vtap dd dk VSS sgate sn okn enb VDD VREG pgate}
    row7  {}
    ch7   {VREG ok en}
} {
    if {[string match ch* $name]} {
        set y [channel $name $tracks $y]
    } else {
        set h [half [set $name]]
        set center($name) [expr {$y + $h}]
        set y [expr {$y + 2 * $h}]
    }
}
set ring_top [expr {$y + 1.0}]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

set right 0
foreach {name below above kind} {
    row1  ch0 ch1 n
    row2  ch1 ch2 p
    row3  ch2 ch3 n
    row4a ch3 ch4 p
    row4b ch3 ch4 p
    row5a ch4 ch5 p
    row5b ch4 ch5 p
    row6  ch5 ch6 n
    row7  ch6 ch7 p
} {
    set end($name) [row $kind $center($name) $below $above [set $name]]
    set right [expr {max($right, $end($name))}]
}

# ------------------------------------------------------------------------------
# XCH1, right of the lowest row
# ------------------------------------------------------------------------------
# One 30 by 30 um unit, hold on top. Its plates come down to ch0 on metal4
# (top) and metal3 (bottom).

set cap_half 15.2
set cap_stack [expr {[lindex $channel(ch0) 0] + [llength [lindex $channel(ch0) 1]] + 2.5}]
set cap_x [expr {max($end(row1), $end(row2)) + 2.0 + $cap_half}]
set cap_y [expr {$cap_stack + 17.5}]
place sky130_fd_pr__cap_mim_m3_1 XCH1 $cap_x $cap_y w 30 l 30
set xt [expr {$cap_x - 0.73}]
vwire m4 $xt $cap_stack $cap_y 2.0
via3 $xt $cap_stack
via2 $xt $cap_stack
to ch0 hold [list $xt $cap_stack]
set xb [expr {$cap_x + 4.0}]
vwire m3 $xb $cap_stack $cap_y 2.0
via2 $xb $cap_stack
to ch0 VSS [list $xb $cap_stack]
set right [expr {max($right, $cap_x + $cap_half)}]

# ------------------------------------------------------------------------------
# XRB, a column right of every row
# ------------------------------------------------------------------------------
# One 0.35 um unit, its lower end on ns in ch0 and its upper end tied to the
# guard ring (VSS).

set res_l 100
set res_x [expr {$right + 3.0}]
set res_bottom [expr {[lindex $channel(ch0) 0] + [llength [lindex $channel(ch0) 1]] + 2.0}]
set res_y [expr {$res_bottom + $res_l / 2.0 + 1.0}]
place sky130_fd_pr__res_high_po_0p35 XRB $res_x $res_y w 0.35 l $res_l viagt 100 viagb 100
set ring_right [expr {$res_x + 4.0}]
to ch0 ns [list $res_x [expr {$res_y - $res_l / 2.0 - 1.0}]]
set res_top [expr {$res_y + $res_l / 2.0 + 1.0}]
hwire m1 $res_x $ring_right $res_top 0.4
mcon $ring_right $res_top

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
mcon $ring_left [tracky ch0 VSS]

# ------------------------------------------------------------------------------
# Tracks, spines and ports
# ------------------------------------------------------------------------------

array set low {}
array set high {}
array set channels {}
foreach key [array names span] {
    lassign $key chan net
    lassign $span($key) lo hi
    set ty [tracky $chan $net]
    lappend channels($net) $chan
    if {[info exists spine_x($net)]} {
        set lo $spine_x($net)
        via1 $lo $ty
        if {![info exists low($net)] || $ty < $low($net)}  { set low($net) $ty }
        if {![info exists high($net)] || $ty > $high($net)} { set high($net) $ty }
    }
    hwire m1 $lo $hi $ty 0.4
}
foreach net [array names channels] {
    if {[llength $channels($net)] > 1 && ![info exists spine_x($net)]} {
        error "net $net runs in $channels($net) and has no spine"
    }
}

foreach net $spines {
    if {![info exists high($net)]} { error "spine $net meets no track" }
    set bottom [expr {[lsearch -exact $ports $net] >= 0 ? 0 : $low($net) - 0.3}]
    vwire m2 $spine_x($net) $bottom [expr {$high($net) + 0.3}] 0.4
}

foreach net $ports {
    set sx $spine_x($net)
    edge_port $net $sx
}

finish nanbgr_startup
