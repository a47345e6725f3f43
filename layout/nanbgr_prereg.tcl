# ------------------------------------------------------------------------------
# nanbgr_prereg.tcl: Magic script that draws the pre-regulator
# ------------------------------------------------------------------------------
# Run it from the output folder, because writeall puts the generated device
# cells in the current folder.

load nanbgr_prereg -silent
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# MOS units
# ------------------------------------------------------------------------------
# Every unit has its own guard ring, and units of one row abut so that
# neighbours share a ring side. A PMOS ring carries metal1 on its top side.
# With tie set, that side is joined to the left (source) strip; the feed
# cascodes sit in VDD wells above their own sources, so their rings are tied
# to VDD through a dummy instead.

array set device {}


proc mos {name kind w l cx cy {tie 1}} {
    global device
    if {$kind eq "p"} {
        place sky130_fd_pr__pfet_g5v0d10v5 $name $cx $cy w $w l $l nf 1 viagt 100
        set gate 0.32
    } else {
        place sky130_fd_pr__nfet_g5v0d10v5 $name $cx $cy w $w l $l nf 1
        set gate 0.275
    }
    set device($name) [list $cx $cy $w $l 1 $gate]
    set top [expr {$cy + $w / 2.0}]

    if {$kind eq "p" && $tie} {
        set edge [expr {[strip $name 0] + 0.145}]
        rect m1 [expr {$edge - 0.6}] [expr {$top - 1.0}] [expr {$edge - 0.03}] $top
        rect m1 [expr {$edge - 0.6}] [expr {$top - 1.0}] [expr {$edge - 0.3}] [expr {$top + 1.01}]
    }
}

# Terminal point: source and drain strips at mid height, gate contact at top
# or bottom, PMOS ring (rt) and NMOS ring (rb) on the gate's line. On a
# 0.5 um gate the via pad is raised 0.1 um to clear the strip ends.
proc pin {name term} {
    global device
    lassign $device($name) cx cy w l nf gate
    switch $term {
        s  { return [list [strip $name 0] $cy] }
        d  { return [list [strip $name 1] $cy] }
        gt { return [list $cx [expr {$cy + $w / 2.0 + $gate + ($l < 1.0 ? 0.1 : 0.0)}]] }
        gb { return [list $cx [expr {$cy - $w / 2.0 - $gate}]] }
        rt { return [list $cx [expr {$cy + $w / 2.0 + 1.01}]] }
        rb { return [list $cx [expr {$cy - $w / 2.0 - 0.965}]] }
    }
}

# ------------------------------------------------------------------------------
# Channels, tracks and spines
# ------------------------------------------------------------------------------

set spines {VDD VSS VREG pgate sgate vtap nbias mirror_gate cascode_gate cascode_top feed_source bias_source sink_drain miller}
set spine_pitch 1.0
set spine_left  0.5
array set spine_x {}
set i 0
foreach net $spines {
    set spine_x($net) [expr {$spine_left + $i * $spine_pitch}]
    incr i
}
set x0 [expr {$spine_left + [llength $spines] * $spine_pitch + 3.0}]

array set channel {}
array set span {}
array set reach {}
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
# meet end to end on one line. The 0.35 um resistors and the short cascodes
# put drops 0.79 um apart, which leaves 0.29 um between the via pads.
proc drop {chan net point} {
    global drops
    lassign $point x y
    set ty [tracky $chan $net]
    foreach other $drops {
        lassign $other ox oy1 oy2 onet
        if {abs($ox - $x) < 0.75 && min($y, $ty) < $oy2 + 0.6 && max($y, $ty) > $oy1 - 0.6
            && !($onet eq $net && $ox == $x)} {
            error "drop of $net at ($x, $y) meets the drop at x $ox"
        }
    }
    lappend drops [list $x [expr {min($y, $ty)}] [expr {max($y, $ty)}] $net]
    via1 $x $y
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

# Drops of one unit: source, gate (gt or gb) and drain, each as channel and net
proc hook {name side s g d} {
    foreach term [list s $side d] target [list $s $g $d] {
        to {*}$target [pin $name $term]
    }
}

# A link joins two resistor ends on its own piece of track
proc link {chan track xa xb y} {
    drop $chan $track [list $xa $y]
    set ty [drop $chan $track [list $xb $y]]
    hwire m1 $xa $xb $ty 0.4
}

# ------------------------------------------------------------------------------
# Floor plan, bottom to top
# ------------------------------------------------------------------------------
# In ch1 the NMOS drops rise to the lower four tracks and the feed drops fall
# to the upper five, so drops of the two rows never meet. ch3 is raised to
# clear the resistor columns.

set unit_pitch 3.63
set res_pitch  0.83
set tap_l      100
set casc_l     108
set null_l     40

set y 1.0
foreach {name size} {
    ch0  {VSS sgate cascode_gate UB DB CB}
    rown {8.5 8.5}
    ch1  {nbias sink_drain cascode_gate VREG VDD mirror_gate cascode_top feed_source bias_source}
    rowf {13.5 13.5}
    ch2  {feed_source VREG bias_source mirror_gate VDD}
    rowc {11.0 11.0}
} {
    if {[string match ch* $name]} {
        set y [channel $name $size $y]
    } else {
        set $name [expr {$y + [lindex $size 0]}]
        set y [expr {$y + [lindex $size 0] + [lindex $size 1]}]
    }
}
set res_bottom [expr {[lindex $channel(ch0) 0] + [llength [lindex $channel(ch0) 1]] + 3.0}]
set res_top    [expr {$res_bottom + $casc_l + 2.0 + 1.645}]
set y [channel ch3 {cascode_gate VDD nbias VREG pgate vtap VSS UT DT CT cascode_top miller} \
           [expr {max($y, $res_top + 1.5)}]]
set cap_base $y

proc slot_x {k} {
    global x0 unit_pitch
    return [expr {$x0 + 0.5 + $unit_pitch / 2.0 + $k * $unit_pitch}]
}

# ------------------------------------------------------------------------------
# Feed mirror row
# ------------------------------------------------------------------------------
# Match: the 15 feed units F, the feed bias unit B (XMbias1) and the cascode
# bias unit C (XMcasc), all 20/2, in one row with a dummy at each end. B
# stands at the centre with seven F units on its left and eight on its
# right; C takes the eighth place on the left, so the feed centroid lies
# 1/15 of a pitch from B. All of it sits in one VDD well.

set feed_pattern DFFFFFFFCBFFFFFFFFD
set feed_index 0
for {set k 0} {$k < [string length $feed_pattern]} {incr k} {
    set cx [slot_x $k]
    switch [string index $feed_pattern $k] {
        D {
            set name DF$k
            mos $name p 20 2 $cx $rowf
            hook $name gb {ch1 VDD} {ch1 VDD} {ch1 VDD}
        }
        F {
            incr feed_index
            set name XMfeed1_$feed_index
            mos $name p 20 2 $cx $rowf
            hook $name gb {ch1 VDD} {ch1 mirror_gate} {ch1 feed_source}
        }
        B {
            mos XMbias1 p 20 2 $cx $rowf
            hook XMbias1 gb {ch1 VDD} {ch1 mirror_gate} {ch1 bias_source}
        }
        C {
            mos XMcasc p 20 2 $cx $rowf
            hook XMcasc gb {ch1 VDD} {ch1 cascode_top} {ch1 cascode_top}
        }
    }
}
set feed_end [expr {[slot_x [string length $feed_pattern]] - $unit_pitch / 2.0}]

# The shared ring sides leave 0.05 um gaps in the top ring metal, so one strip
# runs over the whole row.
hwire m1 [expr {$x0 + 0.5}] $feed_end [expr {$rowf + 10.0 + 1.01}] 0.23

# ------------------------------------------------------------------------------
# Feed cascode row
# ------------------------------------------------------------------------------
# Match: the 15 cascode units and XMbias2, all 10/0.5, in the order of the
# mirror row below (B2 at the centre, a dummy in the place of C), closed by
# a dummy at each end. Sources and drains fall to ch2 and gates rise to ch3,
# because the strips of a 0.5 um device lie too close to its gate for both
# to leave on one side. The dummy gates tie the row's ring to VDD.

set cascode_pitch 2.13
set cascode_pattern DFFFFFFFdBFFFFFFFFD
set cascode_left [expr {$x0 + 0.5 + $cascode_pitch / 2.0}]
set feed_index 0
set ring_y [expr {$rowc + 5.0 + 1.01}]
for {set k 0} {$k < [string length $cascode_pattern]} {incr k} {
    set cx [expr {$cascode_left + $k * $cascode_pitch}]
    switch [string index $cascode_pattern $k] {
        D - d {
            set name DC$k
            mos $name p 10 0.5 $cx $rowc 0
            hook $name gt {ch2 VDD} {ch3 VDD} {ch2 VDD}
            lassign [pin $name gt] gx gy
            lassign [pin $name rt] rx ry
            via1 $rx $ry
            vwire m1 $gx $gy $ry 0.5
            vwire m2 $gx $gy $ry 0.5
        }
        F {
            incr feed_index
            set name XMfeed2_$feed_index
            mos $name p 10 0.5 $cx $rowc 0
            hook $name gt {ch2 feed_source} {ch3 cascode_gate} {ch2 VREG}
        }
        B {
            mos XMbias2 p 10 0.5 $cx $rowc 0
            hook XMbias2 gt {ch2 bias_source} {ch3 cascode_gate} {ch2 mirror_gate}
        }
    }
}
set cascode_end [expr {$cascode_left + ([string length $cascode_pattern] - 0.5) * $cascode_pitch}]
hwire m1 [expr {$x0 + 0.5}] $cascode_end $ring_y 0.23

# Core current copy, in a VREG well of its own
set x [expr {$cascode_end + 4.0 + 10.815}]
mos XMcopy p 15 20 $x $rowc
hook XMcopy gt {ch2 VREG} {ch3 pgate} {ch3 nbias}

# ------------------------------------------------------------------------------
# nbias row
# ------------------------------------------------------------------------------
# Match: the nbias diode, the two diode sinks and the cascode-gate sink as
# 10/2 units, the 20 um devices split in halves, symmetric about XMsinkr at
# the centre, with a dummy at each end. The dummies tie the substrate to VSS.
# Abutted NMOS rings bring the n+ implants of neighbours closer than
# hvntm.2 allows, so the units stand 2 um apart.

set nbias_pattern {D XMsink1_1 XMsink2_1 XMnbias_1 XMsinkr XMnbias_2 XMsink2_2 XMsink1_2 D}
set nbias_pitch [expr {$unit_pitch + 2.0}]
set k 0
foreach name $nbias_pattern {
    set cx [expr {$x0 + 0.5 + $nbias_pitch / 2.0 + $k * $nbias_pitch}]
    if {$name eq "D"} {
        set name DN$k
        mos $name n 10 2 $cx $rown
        hook $name gb {ch0 VSS} {ch0 VSS} {ch0 VSS}
        set ring [pin $name rb]
        mcon {*}$ring
        via1 {*}$ring
    } else {
        mos $name n 10 2 $cx $rown
        switch -glob $name {
            XMnbias* { set drain nbias }
            XMsinkr  { set drain cascode_gate }
            default  { set drain sink_drain }
        }
        hook $name gt {ch0 VSS} {ch1 nbias} [list ch1 $drain]
    }
    incr k
}

# Diode cascode and shunt, right of the feed row
set x [expr {$feed_end + 3.0 + 1.815}]
mos XMsinkc n 4 2 $x $rown
hook XMsinkc gt {ch1 sink_drain} {ch1 VREG} {ch1 mirror_gate}
set x [expr {$x + 1.815 + 3.0 + 2.815}]
mos XMshunt n 4 4 $x $rown
hook XMshunt gb {ch0 VSS} {ch0 sgate} {ch1 VREG}
set shunt_end [expr {$x + 2.815}]

# ------------------------------------------------------------------------------
# Resistor columns
# ------------------------------------------------------------------------------
# Every resistor is built from 0.35 um units in one orientation, with a
# dummy at each end of its column. A dummy has both ends on VSS and its drop
# to ch3 also ties the column's ring. Chains alternate their links between
# the bottom ends (ch0) and the top ends (ch3).

proc unit_x {cx count k} {
    global res_pitch
    return [expr {$cx + ($k - ($count - 1) / 2.0) * $res_pitch}]
}

proc column {name cx l units} {
    global res_bottom
    set cy [expr {$res_bottom + $l / 2.0 + 1.0}]
    place sky130_fd_pr__res_high_po_0p35 $name $cx $cy w 0.35 l $l nx $units viagt 100 viagb 100
    set bottom [expr {$cy - $l / 2.0 - 1.0}]
    set top    [expr {$cy + $l / 2.0 + 1.0}]
    foreach k [list 0 [expr {$units - 1}]] {
        set xd [unit_x $cx $units $k]
        to ch0 VSS [list $xd $bottom]
        to ch3 VSS [list $xd $top]
        via1 $xd [expr {$cy + $l / 2.0 + 2.645}]
    }
    return [list $bottom $top]
}

# Chain through the given slots, first end at the top
proc chain {cx units slots first last bottom_link top_link} {
    global column_ends
    lassign $column_ends bottom top
    to ch3 $first [list [unit_x $cx $units [lindex $slots 0]] $top]
    set count [llength $slots]
    for {set n 0} {$n < $count - 1} {incr n} {
        set xa [unit_x $cx $units [lindex $slots $n]]
        set xb [unit_x $cx $units [lindex $slots [expr {$n + 1}]]]
        if {$n % 2 == 0} {
            link ch0 $bottom_link $xa $xb $bottom
        } else {
            link ch3 $top_link $xa $xb $top
        }
    }
    set xl [unit_x $cx $units [lindex $slots end]]
    if {$count % 2 == 1} {
        to ch0 $last [list $xl $bottom]
    } else {
        to ch3 $last [list $xl $top]
    }
}

# Match: the VREG/2 tap, XRup1..6 (U) against XRdown1..6 (D), interleaved as
# UDDUUDDUUDDU so that both halves share a centroid
set tap_units 14
set tap_cx [expr {$shunt_end + 4.0 + $tap_units * $res_pitch / 2.0}]
set column_ends [column rtap $tap_cx $tap_l $tap_units]
chain $tap_cx $tap_units {1 4 5 8 9 12} VREG vtap UB UT
chain $tap_cx $tap_units {2 3 6 7 10 11} vtap VSS DB DT

# Cascode-gate string, XRcasc1..5 in a column of their own
set casc_units 7
set casc_cx [expr {$tap_cx + $tap_units * $res_pitch / 2.0 + 3.0 + $casc_units * $res_pitch / 2.0}]
set column_ends [column rcasc $casc_cx $casc_l $casc_units]
chain $casc_cx $casc_units {1 2 3 4 5} cascode_top cascode_gate CB CT

# Miller zero resistor XRnull
set null_units 3
set null_cx [expr {$casc_cx + $casc_units * $res_pitch / 2.0 + 3.0 + $null_units * $res_pitch / 2.0}]
set column_ends [column rnull $null_cx $null_l $null_units]
chain $null_cx $null_units {1} miller sgate - -

# ------------------------------------------------------------------------------
# Tracks and spines below the capacitors
# ------------------------------------------------------------------------------

foreach key [array names span] {
    lassign $key chan net
    lassign $span($key) lo hi
    set ty [tracky $chan $net]
    set lo $spine_x($net)
    via1 $lo $ty
    if {![info exists reach($net)] || $reach($net) < $ty} { set reach($net) $ty }
    hwire m1 $lo $hi $ty 0.4
}

# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------
# Two rows of units of at most 30 um. The lower row holds Ccasc and Cmirror
# (feed gates to VDD), the two decoupling units and the bridge; the upper
# row holds the four Miller units. Each plate leaves on a stub, top plates
# up on metal4 and bottom plates down on metal3, to a bus that runs left to
# its spine. A bus ends at its last unit, and the buses are stacked in that
# order, so no stub crosses a bus of another net.
# A metal3 bus under a unit counts as unrelated metal3 to its top plate, so
# the first bus stands 3 um below the row (capm.11).

set cap_pitch  33.5
set cap_left   [expr {$x0 + 16.0}]
set bus_pitch  3.0
set miller_top VREG

proc bus {net layer y x2} {
    global spine_x reach
    set sx $spine_x($net)
    hwire $layer $sx $x2 $y 2.0
    if {$layer eq "m4"} { via3 $sx $y }
    via2 $sx $y
    if {![info exists reach($net)] || $reach($net) < $y} { set reach($net) $y }
}

# Place a unit and run its stubs: top plate to ytop, bottom plate to ybottom
proc cap {name size cx cy top_y bottom_y} {
    place sky130_fd_pr__cap_mim_m3_1 $name $cx $cy w $size l $size
    vwire m4 $cx $cy $top_y 2.0
    vwire m3 [expr {$cx + 0.73}] $cy $bottom_y 2.0
}

# lower row
set lower_y [expr {$cap_base + 3 * $bus_pitch + 2.0 + 15.2}]
set lower_top    [expr {$lower_y + 15.2}]
set lower_bottom [expr {$lower_y - 15.2}]
set i 0
foreach {name size top bottom} {
    XCcasc   30 cascode_gate VDD
    XCmirror 30 mirror_gate  VDD
    XCdec1   30 VREG         VSS
    XCdec2   30 VREG         VSS
    XCbridge 10 VREG         vtap
} {
    set level_top    [lsearch -exact {cascode_gate mirror_gate VREG} $top]
    set level_bottom [lsearch -exact {VDD VSS vtap} $bottom]
    set top_y    [expr {$lower_top + 2.0 + $level_top * $bus_pitch}]
    set bottom_y [expr {$lower_bottom - 3.0 - $level_bottom * $bus_pitch}]
    set cx [expr {$cap_left + $i * $cap_pitch - ($size < 30 ? 10.0 : 0.0)}]
    cap $name $size $cx $lower_y $top_y $bottom_y
    set last_top($top) [list $top_y $cx]
    set last_bottom($bottom) [list $bottom_y [expr {$cx + 0.73}]]
    incr i
}
foreach net {cascode_gate mirror_gate VREG} {
    bus $net m4 {*}$last_top($net)
}
foreach net {VDD VSS vtap} {
    bus $net m3 {*}$last_bottom($net)
}

# upper row: the Miller units, VREG to miller
set miller_bus [expr {$lower_top + 2.0 + 3 * $bus_pitch}]
set upper_y [expr {$miller_bus + 2.0 + 15.2}]
set upper_top [expr {$upper_y + 15.2}]
set miller_units {XCmiller1 XCmiller2 XCmiller3 XCmiller4}
set i 0
foreach name $miller_units {
    set cx [expr {$cap_left + $i * $cap_pitch}]
    cap $name 27.5 $cx $upper_y [expr {$upper_top + 2.0}] [expr {$upper_y - 13.95}]
    vwire m3 [expr {$cx + 0.73}] [expr {$upper_y - 13.95}] $miller_bus 2.0
    set miller_end $cx
    incr i
}
bus miller     m3 $miller_bus [expr {$miller_end + 0.73}]
bus $miller_top m4 [expr {$upper_top + 2.0}] $miller_end

# ------------------------------------------------------------------------------
# Spines and ports
# ------------------------------------------------------------------------------

foreach net $spines {
    if {![info exists reach($net)]} { error "spine $net meets no track" }
    vwire m2 $spine_x($net) 0 [expr {$reach($net) + 0.3}] 0.4
}

foreach net {VDD VSS VREG pgate sgate vtap nbias} {
    set sx $spine_x($net)
    edge_port $net $sx
}

finish nanbgr_prereg
