# ------------------------------------------------------------------------------
# nanbgr_shunt_ota.tcl: Magic script that draws the VREG shunt OTA
# ------------------------------------------------------------------------------
# Run it from the output folder, because writeall puts the generated device
# cells in the current folder.

load nanbgr_shunt_ota -silent
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# MOS units
# ------------------------------------------------------------------------------
# Every unit has its own guard ring. A PMOS ring carries metal1 on its top side
# and is tied there to the left (source) strip, because every PMOS body sits on
# VREG, the source of every PMOS unit.

array set device {}

proc mos {name kind w l cx cy} {
    global device
    if {$kind eq "p"} {
        place sky130_fd_pr__pfet_g5v0d10v5 $name $cx $cy w $w l $l nf 1 viagt 100
        set gate 0.32
    } else {
        place sky130_fd_pr__nfet_g5v0d10v5 $name $cx $cy w $w l $l nf 1
        set gate 0.275
    }
    set device($name) [list $cx $cy $w $l 1 $gate]

    if {$kind eq "p"} {
        set top [expr {$cy + $w / 2.0}]
        set edge [expr {[strip $name 0] + 0.145}]
        rect m1 [expr {$edge - 0.6}] [expr {$top - 1.0}] [expr {$edge - 0.03}] $top
        rect m1 [expr {$edge - 0.6}] [expr {$top - 1.0}] [expr {$edge - 0.3}] [expr {$top + 1.01}]
    }
}

# Terminal point: s and d strips at mid height, gate contact at top or bottom
proc pin {name term} {
    global device
    lassign $device($name) cx cy w l nf gate
    switch $term {
        s  { return [list [strip $name 0] $cy] }
        d  { return [list [strip $name 1] $cy] }
        gt { return [list $cx [expr {$cy + $w / 2.0 + $gate}]] }
        gb { return [list $cx [expr {$cy - $w / 2.0 - $gate}]] }
    }
}

# ------------------------------------------------------------------------------
# Channel, tracks and spines
# ------------------------------------------------------------------------------
# One channel between the NMOS and PMOS rows carries every net on metal1. The
# ports leave it on metal2 spines that run down the left side to the bottom
# edge.

set spines {VREG VSS vtap vref sgate nbias}
set spine_pitch 1.0
set spine_left  0.5
array set spine_x {}
set i 0
foreach net $spines {
    set spine_x($net) [expr {$spine_left + $i * $spine_pitch}]
    incr i
}
set x0 [expr {$spine_left + [llength $spines] * $spine_pitch + 3.0}]

array set span {}
set drops {}

# Tracks from the bottom: nets of the NMOS row, shared nets, then VREG, so
# that drops from the two rows never overlap
set tracks {VSS nbias vtap vref tail mirror sgate VREG}

proc tracky {net} {
    global channel_y tracks
    set index [lsearch -exact $tracks $net]
    if {$index < 0} { error "net $net has no track" }
    return [expr {$channel_y + 1.0 + $index}]
}

# Drop from a terminal to a track: via, metal2 and via. Drops of one net may
# meet end to end on one line.
proc drop {net point} {
    global drops
    lassign $point x y
    set ty [tracky $net]
    foreach other $drops {
        lassign $other ox oy1 oy2 onet
        if {abs($ox - $x) < 0.9 && min($y, $ty) < $oy2 + 0.6 && max($y, $ty) > $oy1 - 0.6
            && !($onet eq $net && $ox == $x)} {
            error "drop of $net at ($x, $y) meets the drop at x $ox"
        }
    }
    lappend drops [list $x [expr {min($y, $ty)}] [expr {max($y, $ty)}] $net]
    via1 $x $y
    via1 $x $ty
    vwire m2 $x $y $ty 0.4
}

# A net's track runs from its spine to its farthest drop
proc to {net point} {
    global span
    drop $net $point
    set x [lindex $point 0]
    if {[info exists span($net)]} {
        lassign $span($net) lo hi
        set span($net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

# Drops of one unit: source, gate (gt or gb) and drain
proc hook {name side s g d} {
    foreach term [list s $side d] net [list $s $g $d] {
        to $net [pin $name $term]
    }
}

# ------------------------------------------------------------------------------
# Floor plan, bottom to top
# ------------------------------------------------------------------------------

set n_pitch  5.60
set p_pitch  9.63
set p_units  6
set ring_gap 2.0

set ota_left  $x0
set ota_right [expr {$x0 + 2 * $ring_gap + $p_units * $p_pitch}]
set xc [expr {($ota_left + $ota_right) / 2.0}]

set rown        14.5
set ring_bottom [expr {$rown - 12.5}]
set channel_y   [expr {$rown + 13.5}]
set rowp        [expr {$channel_y + [llength $tracks] + 4.0}]
set ring_top    [expr {$rowp + 1.0 + 4.0}]

# ------------------------------------------------------------------------------
# NMOS row: tail units and input pair
# ------------------------------------------------------------------------------
# Match: the pair as ABBA (XMinp_a XMinn_a XMinn_b XMinp_b) with a dummy at
# each end, and a tail unit beside each dummy. The right half is the mirror
# image of the left, so its drains are the left strips, and the units stand
# apart so that no drop of the pair meets a drop of the load.

set n_names {XMtail1 DN1 XMinp_a XMinn_a XMinn_b XMinp_b DN2 XMtail2}
set n_nets {
    {VSS    nbias tail}
    {VSS    VSS   VSS}
    {tail   vtap  mirror}
    {tail   vref  sgate}
    {sgate  vref  tail}
    {mirror vtap  tail}
    {VSS    VSS   VSS}
    {tail   nbias VSS}
}

set count [llength $n_names]
for {set k 0} {$k < $count} {incr k} {
    set name [lindex $n_names $k]
    set cx [expr {$xc + ($k - ($count - 1) / 2.0) * $n_pitch}]
    set w [expr {[string match XMtail* $name] ? 20 : 10}]
    mos $name n $w 2 $cx $rown
    hook $name gt {*}[lindex $n_nets $k]
}

# ------------------------------------------------------------------------------
# PMOS row: mirror load
# ------------------------------------------------------------------------------
# Match: XMload and XMout as ABBA (XMload_a XMout_a XMout_b XMload_b) with a
# dummy at each end. The wells are on VREG and neighbours share one ring side.

set p_names {DP1 XMload_a XMout_a XMout_b XMload_b DP2}
set p_drain {VREG mirror sgate sgate mirror VREG}

for {set j 0} {$j < $p_units} {incr j} {
    set name [lindex $p_names $j]
    set drain [lindex $p_drain $j]
    set gate [expr {$drain eq "VREG" ? "VREG" : "mirror"}]
    set cx [expr {$xc + ($j - ($p_units - 1) / 2.0) * $p_pitch}]
    mos $name p 2 8 $cx $rowp
    hook $name gb VREG $gate $drain
}

# The shared ring sides leave 0.05 um gaps in the top ring metal, so one strip
# runs over the whole row.
set ring_y [expr {$rowp + 1.0 + 1.01}]
hwire m1 [expr {$xc - $p_units * $p_pitch / 2.0}] [expr {$xc + $p_units * $p_pitch / 2.0}] $ring_y 0.23

# ------------------------------------------------------------------------------
# Guard ring around both rows, tied to VSS
# ------------------------------------------------------------------------------
# The generator's ring alone gives thick-oxide marker under 0.6 um (hvi.1), so
# its diffusion is widened first.

foreach {xa ya xb yb} [list $ota_left $ring_bottom $ota_right $ring_bottom \
                            $ota_left $ring_top $ota_right $ring_top \
                            $ota_left $ring_bottom $ota_left $ring_top \
                            $ota_right $ring_bottom $ota_right $ring_top] {
    rect mvpsd [expr {$xa - 0.35}] [expr {$ya - 0.35}] [expr {$xb + 0.35}] [expr {$yb + 0.35}]
}
box [grid $ota_left]um [grid $ring_bottom]um [grid $ota_right]um [grid $ring_top]um
sky130::mvsubconn_guard_draw

# Tie on the right side, at the end of the VSS track
set tie_y [tracky VSS]
mcon $ota_right $tie_y
set span(VSS) [list [lindex $span(VSS) 0] $ota_right]

# ------------------------------------------------------------------------------
# Tracks, spines and ports
# ------------------------------------------------------------------------------

array set reach {}
foreach net [array names span] {
    lassign $span($net) lo hi
    set ty [tracky $net]
    if {[info exists spine_x($net)]} {
        set lo $spine_x($net)
        via1 $lo $ty
        set reach($net) $ty
    }
    hwire m1 $lo $hi $ty 0.4
}

foreach net $spines {
    if {![info exists reach($net)]} { error "spine $net meets no track" }
    set sx $spine_x($net)
    vwire m2 $sx 0 [expr {$reach($net) + 0.3}] 0.4
    edge_port $net $sx
}

finish nanbgr_shunt_ota
