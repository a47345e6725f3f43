# ------------------------------------------------------------------------------
# nanbgr_testmux.tcl: Magic script that draws the test mux
# ------------------------------------------------------------------------------
# Run it from the output folder, because writeall puts the generated device
# cells in the current folder.

load nanbgr_testmux -silent
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# MOS units
# ------------------------------------------------------------------------------
# Every unit has its own guard ring. A PMOS ring carries metal1 on its top side
# and is tied there to the left strip, which is the unit's source and body,
# unless the unit names a well of its own. A stack is drawn as fingers whose
# inner strips stay open and whose gates are joined along the bottom
# contacts; a series unit is fingers with open inner strips and a gate each.

array set device {}



proc define {name kind w l cx cy nf style} {
    global device
    set gate [expr {$kind eq "p" ? 0.32 : 0.275}]
    set device($name) [list $cx $cy $w $l $nf $gate $style $kind]
}

# A fingered unit is given its total width; each finger takes a share, its
# gates join on the side its drops leave and its strips join on metal2 on the
# other side
proc finger_style {style ways} {
    if {$style ne "fingers"} { return $style }
    return [expr {[string index $ways 0] eq "u" ? "fingers_u" : "fingers_d"}]
}

proc mos {name kind w l cx cy nf style tie} {
    global device
    if {$kind eq "p"} {
        place sky130_fd_pr__pfet_g5v0d10v5 $name $cx $cy w $w l $l nf $nf viagt 100
    } else {
        place sky130_fd_pr__nfet_g5v0d10v5 $name $cx $cy w $w l $l nf $nf
    }
    define $name $kind $w $l $cx $cy $nf $style
    lassign $device($name) - - - - - gate
    set top [expr {$cy + $w / 2.0}]

    if {$kind eq "p" && $tie} {
        set edge [expr {[strip $name 0] + 0.145}]
        set low [expr {max($top - 1.0, $cy - $w / 2.0)}]
        rect m1 [expr {$edge - 0.6}] $low [expr {$edge - 0.03}] $top
        rect m1 [expr {$edge - 0.6}] $low [expr {$edge - 0.3}] [expr {$top + 1.01}]
    }
    if {$style eq "stack"} {
        set gy [expr {$cy - $w / 2.0 - $gate}]
        rect m1 [expr {[strip $name 0] + 0.2}] [expr {$gy - 0.115}] [expr {[strip $name $nf] - 0.2}] [expr {$gy + 0.115}]
    }
    if {[string match fingers* $style]} {
        set sign [expr {$style eq "fingers_u" ? 1.0 : -1.0}]
        set gy [expr {$cy + $sign * ($w / 2.0 + $gate)}]
        rect m1 [expr {[strip $name 0] + 0.2}] [expr {$gy - 0.115}] [expr {[strip $name $nf] - 0.2}] [expr {$gy + 0.115}]
        foreach first {0 1} out {0.6 1.6} {
            set y [expr {$cy - $sign * ($w / 2.0 - $out)}]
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

proc strip_point {name k} {
    global device
    lassign $device($name) cx cy w l nf gate style
    switch $style {
        fingers_u { set y [expr {$cy + $w / 2.0 - 0.6}] }
        fingers_d { set y [expr {$cy - $w / 2.0 + 0.6}] }
        default   { set y $cy }
    }
    set point [list [strip $name $k] $y]
    if {$w < 1} { lappend point thin }
    return $point
}

# ------------------------------------------------------------------------------
# Channels, tracks and spines
# ------------------------------------------------------------------------------
# Every net runs on metal1 tracks in the channels between the rows and reaches
# a terminal by a metal2 drop. Nets whose spans never meet may share a track.
# A net in more than one channel has a metal2 spine on the left that joins its
# tracks, or a riser of its own between two channels; every port has a spine
# that runs down to the bottom edge. VSS separates the spines of the logic
# and the rails from those of the pin, the buffer's inputs and the nodes,
# which stand at the right, so that no track of another net crosses a node
# spine. Nets whose spines never meet in height share a column; the node and
# buffer-input columns carry sequencing nets only far above the node channel.

set nodes {vref vreg vbe vptat}
set ports {VDD VDDL tsel0 tsel1 tsel2 tsel3 VSS vtest vreg vref vbe vptat}
set spines {
    VDD vddf VDDL tsel0 tsel1 tsel2 tsel3
    ownerb_vref ownerb_vreg ownerb_vbe ownerb_vptat owner_vreg
    closeb sensingb sensing {active ramp_hold} pbias bias2 drive_on drive_onb
    VSS {vtest senseb} {drive close} {sense_high release} {sense_low sense}
    {vreg ramp_sense holdb} {vref activeb idle} {vbe owner_vbe} {vptat owner_vptat}
}
set pitch 0.8
array set spine_x {}
set i 0
foreach column $spines {
    foreach net $column { set spine_x($net) [expr {0.5 + $i * $pitch}] }
    incr i
}
set ring_left [expr {0.5 + [llength $spines] * $pitch + 1.5}]
set x0 [expr {$ring_left + 2.5}]

array set channel {}
array set span {}
array set risen {}
array set extent {}
set drops {}
set small_caps {}

proc channel {name tracks y} {
    global channel pitch
    set channel($name) [list $y $tracks]
    return [expr {$y + ([llength $tracks] + 1) * $pitch}]
}

proc tracky {chan net} {
    global channel pitch
    lassign $channel($chan) base tracks
    set index 0
    foreach track $tracks {
        if {[lsearch -exact $track $net] >= 0} { return [expr {$base + ($index + 1) * $pitch}] }
        incr index
    }
    error "net $net has no track in channel $chan"
}

# Metal2 line from (x, y1) to (x, y2), checked against every other. Lines of
# one net that come closer than the spacing are filled in between. Lines
# 0.64 um apart or more keep the metal2 spacing wherever their pads lie.
proc meets {net x y1 y2} {
    global drops
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    foreach other $drops {
        lassign $other ox oy1 oy2 onet
        if {$onet ne $net && abs($ox - $x) < 0.635 && $lo < $oy2 + 0.6 && $hi > $oy1 - 0.6} {
            return "metal2 of $net at x $x, y $lo to $hi, meets that of $onet at x $ox, y $oy1 to $oy2"
        }
    }
    return ""
}

proc claim {net x y1 y2} {
    global drops
    set clash [meets $net $x $y1 $y2]
    if {$clash ne ""} { error $clash }
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    foreach other $drops {
        lassign $other ox oy1 oy2 onet
        if {$onet eq $net && abs($ox - $x) < 0.635 && $lo < $oy2 + 0.6 && $hi > $oy1 - 0.6} {
            rect m2 [expr {min($x, $ox) - 0.2}] [expr {max($lo, $oy1) - 0.25}] \
                    [expr {max($x, $ox) + 0.2}] [expr {min($hi, $oy2) + 0.25}]
            foreach y [list $lo $hi] {
                if {abs($y - $oy1) < 0.01 || abs($y - $oy2) < 0.01} {
                    rect m1 [expr {min($x, $ox) - 0.25}] [expr {$y - 0.25}] [expr {max($x, $ox) + 0.25}] [expr {$y + 0.25}]
                }
            }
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

# Drop from a terminal to a track: via, metal2 and via. A drop that lands
# beside one of its own net on the track takes that one's via.
proc to {chan net point} {
    global drops
    lassign $point x y pad
    set ty [tracky $chan $net]
    switch $pad {
        thin    { via1_thin $x $y }
        none    {}
        default { via1 $x $y }
    }
    set shared 0
    foreach other $drops {
        lassign $other ox oy1 oy2 onet
        if {$onet eq $net && abs($ox - $x) < 0.635 && (abs($oy1 - $ty) < 0.01 || abs($oy2 - $ty) < 0.01)} {
            set shared 1
        }
    }
    claim $net $x $y $ty
    if {!$shared} { via1 $x $ty }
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

# A spine also reaches every via stack that lands on it
proc land {net y} {
    global extent
    lappend extent($net) $y
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# A row is a list of units placed left to right. Each unit gives its name,
# kind, width, length, finger count and style, its nets and the way each one
# leaves: u to the channel above, d to the one below. The nets are source,
# gate and drain (single), VDD end, gate and other end (stack), or source,
# each finger's gate and other end (series). A gate that leaves on the side of
# a strip drop close to it moves sideways, past the strips. A PMOS whose body
# is not its source names its well last, with its way; the ring's top side
# then reaches past the unit's right side and drops there. Other entries: a
# MIM unit (cap: name, size, top and bottom nets, way of its stubs), a riser
# of a net from the channel below to the one above, and a slot (at) that the
# next unit may not start before. Each unit slides right until none of its
# drops meets a line already drawn, so rows placed later give way.

proc row {cy below above units} {
    global x0

    # Each entry with the slot it may not start before
    set blocks {}
    set slot 0.0
    foreach unit $units {
        if {[lindex $unit 0] eq "at"} {
            set slot [lindex $unit 1]
        } else {
            lappend blocks [list $slot [list $unit]]
        }
    }

    set x $x0
    set last_kind ""
    foreach entry $blocks {
        lassign $entry start block
        set first [lindex $block 0]
        switch [lindex $first 0] {
            cap     { set kind c }
            riser   { set kind r }
            default { set kind [lindex $first 1] }
        }
        if {$last_kind ne ""} {
            if {$kind eq "r" || $last_kind eq "r"} {
                set space 1.0
            } elseif {$kind eq "c" || $last_kind eq "c"} {
                set space 1.5
            } else {
                set space [expr {$kind eq "n" && $last_kind eq "n" ? 2.0 : 3.0}]
            }
            set x [expr {$x + $space}]
        }
        set x [expr {max($x, $x0 + $start)}]

        # Slide right until no drop meets a line already drawn
        for {set step 0} {1} {incr step} {
            set plans [place_block $block $x $cy $below $above]
            set clash [crowd $block $x $cy]
            foreach drop [lindex $plans 0] {
                if {$clash ne ""} { break }
                lassign $drop chan net point
                set clash [meets $net {*}[lrange $point 0 1] [tracky $chan $net]]
            }
            if {$clash eq ""} { break }
            if {$step >= 200} { error "block [lindex $first 1]: $clash" }
            set x [expr {$x + 0.25}]
        }

        # Draw it
        set ux $x
        foreach unit $block {
            if {[lindex $unit 0] eq "riser"} {
                riser [lindex $unit 1] $below $above $ux
                continue
            }
            if {[lindex $unit 0] eq "cap"} {
                lassign $unit - name size top bottom way
                set cx [expr {$ux + 0.2 + $size / 2.0}]
                small_cap $name $size $cx $cy [expr {$way eq "u" ? $above : $below}] $top $bottom $way
                set ux [expr {$ux + $size + 1.86}]
                continue
            }
            lassign $unit name kind w l nf style nets ways well
            set style [finger_style $style $ways]
            if {[string match fingers* $style]} { set w [expr {$w / double($nf)}] }
            set width [unit_width $l $nf]
            set cx [expr {$ux + $width / 2.0}]
            define $name $kind $w $l $cx $cy $nf $style
            set plan [plan $name $style $nets $ways $below $above $well $ux $width]
            mos $name $kind $w $l $cx $cy $nf $style [expr {$well eq ""}]
            foreach drop $plan {
                lassign $drop chan net point from
                if {$from ne ""} {
                    lassign $point px py
                    hwire m1 [lindex $from 0] $px $py [lindex $from 1]
                }
                to $chan $net $point
            }
            set ux [expr {$ux + $width}]
        }
        set x [lindex $plans 1]
        set last_kind [expr {$kind eq "c" || $kind eq "r" ? $kind : [lindex [lindex $block end] 1]}]
    }
    return $x
}

# A MIM unit of the block too close to one already placed (capm.2a, capm.11)
proc crowd {block x cy} {
    global small_caps
    foreach unit $block {
        if {[lindex $unit 0] ne "cap"} { return "" }
        lassign $unit - name size
        set xa $x
        set xb [expr {$x + $size + 1.86}]
        set ya [expr {$cy - $size / 2.0 - 0.2}]
        set yb [expr {$cy + $size / 2.0 + 0.2}]
        foreach item $small_caps {
            lassign $item other oxa oya oxb oyb
            if {$xa < $oxb + 1.4 && $xb > $oxa - 1.4 && $ya < $oyb + 1.4 && $yb > $oya - 1.4} {
                return "$name meets $other"
            }
        }
    }
    return ""
}

# Drops of an entry placed from x, and its right end, without drawing
proc place_block {block x cy below above} {
    set all {}
    foreach unit $block {
        if {[lindex $unit 0] eq "riser"} {
            set net [lindex $unit 1]
            lappend all [list $below $net [list $x [tracky $above $net]]]
            continue
        }
        if {[lindex $unit 0] eq "cap"} {
            lassign $unit - name size top bottom way
            set cx [expr {$x + 0.2 + $size / 2.0}]
            set all [concat $all [cap_plan $size $cx $cy [expr {$way eq "u" ? $above : $below}] $top $bottom $way]]
            set x [expr {$x + $size + 1.86}]
            continue
        }
        lassign $unit name kind w l nf style nets ways well
        set style [finger_style $style $ways]
        if {[string match fingers* $style]} { set w [expr {$w / double($nf)}] }
        set width [unit_width $l $nf]
        define $name $kind $w $l [expr {$x + $width / 2.0}] $cy $nf $style
        set all [concat $all [plan $name $style $nets $ways $below $above $well $x $width]]
        set x [expr {$x + $width}]
    }
    return [list $all $x]
}

# Every drop of a unit as channel, net, point and, for a pad moved sideways on
# metal1, the x it starts from and the width of that metal1
proc plan {name style nets ways below above well x width} {
    global device
    lassign $device($name) cx cy w l nf
    switch $style {
        series  {
            set terms s
            for {set k 1} {$k <= $nf} {incr k} { lappend terms g$k }
            lappend terms e
        }
        stack   { set terms {s g e} }
        default { set terms {s g d} }
    }
    if {[llength $nets] != [llength $terms] || [string length $ways] < [llength $terms]} {
        error "unit $name needs nets and ways for $terms"
    }
    set plan {}
    set strips {}
    foreach term $terms net $nets way [split [string range $ways 0 [expr {[llength $terms] - 1}]] ""] {
        if {[string index $term 0] eq "g"} { continue }
        set k [expr {$term eq "s" ? 0 : ($term eq "d" ? 1 : $nf)}]
        lappend strips [list [strip $name $k] $way]
        lappend plan [list [expr {$way eq "u" ? $above : $below}] $net [strip_point $name $k]]
    }
    foreach term $terms net $nets way [split [string range $ways 0 [expr {[llength $terms] - 1}]] ""] {
        if {[string index $term 0] ne "g"} { continue }
        set side [expr {$way eq "u" && $style ne "stack" ? "t" : "b"}]
        if {[string match fingers* $style]} { set side [expr {$style eq "fingers_u" ? "t" : "b"}] }
        set finger [expr {$term eq "g" ? ($nf + 1) / 2 : [string range $term 1 end]}]
        set point [gate_point $name $finger $side]
        lassign $point gx gy
        set from ""
        foreach item $strips {
            lassign $item sx sway
            if {$sway eq $way && abs($sx - $gx) < 0.635} {
                set jx [expr {$term eq "g1" && $nf > 1 ? [strip $name 0] - 0.7 : [strip $name $nf] + 0.8}]
                set point [list $jx $gy]
                set from [list $gx 0.3]
            }
        }
        lappend plan [list [expr {$way eq "u" ? $above : $below}] $net $point $from]
    }
    if {$well ne ""} {
        set way [string index $ways end]
        set ring [expr {$cy + $w / 2.0 + 1.01}]
        set tie [expr {$x + $width + 1.0}]
        lappend plan [list [expr {$way eq "u" ? $above : $below}] $well [list $tie $ring] \
                          [list [expr {$x + $width - 0.5}] 0.23]]
    }
    return $plan
}

# Half height of a row: its tallest unit, its ring and a margin to the tracks
proc half {units} {
    set tallest 0.42
    foreach unit $units {
        if {[lsearch -exact {riser cap at} [lindex $unit 0]] >= 0} { continue }
        lassign $unit name kind w l nf style
        set finger [expr {$style eq "fingers" ? $w / double($nf) : $w}]
        set tallest [expr {max($tallest, $finger)}]
    }
    return [expr {$tallest / 2.0 + 2.4}]
}

# Width of a row entry
proc entry_width {unit} {
    if {[lindex $unit 0] eq "cap"} { return [expr {[lindex $unit 2] + 1.86}] }
    lassign $unit name kind w l nf
    return [unit_width $l $nf]
}

# ------------------------------------------------------------------------------
# Small capacitors
# ------------------------------------------------------------------------------
# A MIM unit in a row, its top plate on metal4 and its bottom plate on metal3,
# each brought past the unit's edge to a via stack that drops to the channel
# on the given side.

proc cap_plan {size cx cy chan top bottom way} {
    set sign [expr {$way eq "u" ? 1.0 : -1.0}]
    set edge [expr {$cy + $sign * $size / 2.0}]
    return [list \
        [list $chan $top    [list [expr {$cx - $size / 2.0 + 0.8}] [expr {$edge + $sign * 1.8}] none]] \
        [list $chan $bottom [list [expr {$cx + $size / 2.0 - 0.4}] [expr {$edge + $sign * 0.45}] none]]]
}

proc small_cap {name size cx cy chan top bottom way} {
    global small_caps
    place sky130_fd_pr__cap_mim_m3_1 $name $cx $cy w $size l $size
    lappend small_caps [list $name [expr {$cx - $size / 2.0 - 0.2}] [expr {$cy - $size / 2.0 - 0.2}] \
                                  [expr {$cx + $size / 2.0 + 1.7}] [expr {$cy + $size / 2.0 + 0.2}]]
    lassign [cap_plan $size $cx $cy $chan $top $bottom $way] upper lower
    lassign [lindex $upper 2] xt yt
    vwire m4 $xt $cy $yt 1.0
    via3 $xt $yt
    via2 $xt $yt
    to $chan $top [lindex $upper 2]
    lassign [lindex $lower 2] xb yb
    vwire m3 $xb $cy $yb 0.6
    via2 $xb $yb
    to $chan $bottom [lindex $lower 2]
}

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

# Gate and sense drives, one group a node facing the drive channel, each
# group's selects rising from the select channel below by risers of their own
proc drive_groups {node} {
    set sense [expr {$node eq "vreg" ? "sense_vregb" : "sense_$node"}]
    set low [list \
        [list XNGE1_$node n 0.42 0.5 1 single [list VSS closeb en_$node] uuu] \
        [list XNGE2_$node n 0.42 0.5 1 single [list VSS ownerb_$node en_$node] uuu] \
        [list XNGB_$node  n 0.42 0.5 1 single [list VSS en_$node enb_$node] uuu]]
    set high [list \
        [list XPGE_$node p 0.42 0.5 2 series [list VDD closeb ownerb_$node en_$node] dddd] \
        [list XPGB_$node p 0.42 0.5 1 single [list vddf en_$node enb_$node] ddd]]
    if {$node eq "vreg"} {
        lappend low  {XNSE_vreg n 0.42 0.5 2 series {VSS owner_vreg sensing sense_vregb} uuuu}
        lappend high {XPSE1_vreg p 0.42 0.5 1 single {VDD sensing sense_vregb} ddd} \
                     {XPSE2_vreg p 0.42 0.5 1 single {VDD owner_vreg sense_vregb} ddd}
    } else {
        lappend low \
            [list XNSE1_$node n 0.42 0.5 1 single [list VSS sensingb sense_$node] uuu] \
            [list XNSE2_$node n 0.42 0.5 1 single [list VSS ownerb_$node sense_$node] uuu]
        lappend high [list XPSE_$node p 0.42 0.5 2 series [list VDD sensingb ownerb_$node sense_$node] dddd]
    }
    lappend low [list riser en_$node] [list riser enb_$node] [list riser $sense]
    lappend high [list cap XCE_$node 4 VDD enb_$node d]
    return [list $low $high]
}

# Width of a list of row entries, with the gaps that row puts between them
proc row_width {entries} {
    set x 0.0
    set last ""
    foreach unit $entries {
        switch [lindex $unit 0] {
            cap     { set kind c }
            riser   { set kind r }
            default { set kind [lindex $unit 1] }
        }
        if {$last ne ""} {
            if {$kind eq "r" || $last eq "r"} {
                set x [expr {$x + 1.0}]
            } elseif {$kind eq "c" || $last eq "c"} {
                set x [expr {$x + 1.5}]
            } else {
                set x [expr {$x + ($kind eq "n" && $last eq "n" ? 2.0 : 3.0)}]
            }
        }
        if {$kind ne "r"} { set x [expr {$x + [entry_width $unit]}] }
        set last $kind
    }
    return $x
}

# Match: the eight transmission gates in one row, each an NMOS and a PMOS of
# minimum size side by side, all four pairs alike and oriented alike, each
# with its node's sense switch beside it and below its drive group. Their
# strips fall to the node channel, their gates rise to the select channel.
# The buffer's output switch closes the row.
set gates {}
set drive_low {}
set drive_high {}
set slot 0.0
foreach node $nodes {
    lassign [drive_groups $node] group_low group_high
    lappend drive_low  [list at $slot] {*}$group_low
    lappend drive_high [list at $slot] {*}$group_high
    lappend gates [list at $slot]
    lappend gates [list XNG_$node n 0.42 0.5 1 single [list $node en_$node vtest] dud]
    lappend gates [list XPG_$node p 0.42 0.5 1 single [list $node enb_$node vtest] dudu vddf]
    if {$node eq "vreg"} {
        lappend gates {XPS_vreg p 0.42 0.5 1 single {vreg sense_vregb sense_high} dudu VDD}
    } else {
        lappend gates [list XNS_$node n 0.42 0.5 1 single [list $node sense_$node sense_low] dud]
    }
    set slot [expr {$slot + max([row_width $group_low], [row_width $group_high]) + 2.0}]
}
lappend gates {XNO n 1 0.5 1 single {drive drive_on vtest} dud}
lappend gates {XPO p 1 0.5 1 single {drive drive_onb vtest} dudu vddf}

# Precharge buffer. Match: both input pairs (XPL1 with XPL2, XNH1 with XNH2)
# split in halves and drawn ABBA with a dummy at each end; each mirror as two
# fingered units side by side.
set buffer_low {
    {XNBE   n 0.42 0.5 1  single  {VSS active bias2}                 uuu}
    {XNBD   n 1.2  1   1  single  {VSS nbias nbias}                  uuu}
    {XNBX   n 0.42 0.5 1  single  {VSS activeb nbias}                uuu}
    {XNBW   n 80   0.5 16 fingers {lowered nbias nbias}              uuu}
    {XNBV   n 4    0.5 1  single  {VSS owner_vbe lowered}            uuu}
    {XNBP   n 4    0.5 1  single  {VSS owner_vptat lowered}          uuu}
    {XNPL   n 0.42 0.5 1  single  {nbias senseb sense_low}           uuu}
    {XNLD   n 0.42 0.5 1  single  {VSS owner_vreg mirror_low}        uuu}
    {XNL3   n 8    2   2  fingers {VSS mirror_low mirror_low}        uuu}
    {XNL4   n 8    2   2  fingers {VSS mirror_low drive}             uuu}
    {XNHT   n 2    1   1  single  {VSS nbias tail_high1}             uuu}
    {XNHU   n 2    0.5 1  single  {tail_high1 owner_vreg tail_high}  uuu}
    {DH1    n 2    2   1  single  {VSS VSS VSS}                      uuu}
    {XNH1_a n 2    2   1  single  {tail_high sense_high mirror_high} uuu}
    {XNH2_a n 2    2   1  single  {tail_high drive drive}            uuu}
    {XNH2_b n 2    2   1  single  {drive drive tail_high}            uuu}
    {XNH1_b n 2    2   1  single  {mirror_high sense_high tail_high} uuu}
    {DH2    n 2    2   1  single  {VSS VSS VSS}                      uuu}
}
set buffer_high {
    {XPBB   p 2    2   1  single  {VDD pbias pbias}                  ddd}
    {XPBN   p 2    2   1  single  {VDD pbias nbias}                  ddd}
    {XPPH   p 0.42 0.5 1  single  {pbias sense sense_high}           dddd VDD}
    {XPLT   p 6    2   2  fingers {VDD pbias tail_low1}              ddd}
    {XPLU   p 2    0.5 1  single  {tail_low1 owner_vreg tail_low}    dddd VDD}
    {DL1    p 4    2   1  single  {tail_low1 tail_low1 tail_low1}    ddd}
    {XPL1_a p 4    2   1  single  {tail_low sense_low mirror_low}    dddd tail_low1}
    {XPL2_a p 4    2   1  single  {tail_low drive drive}             dddd tail_low1}
    {XPL2_b p 4    2   1  single  {tail_low drive drive}             dddd tail_low1}
    {XPL1_b p 4    2   1  single  {tail_low sense_low mirror_low}    dddd tail_low1}
    {DL2    p 4    2   1  single  {tail_low1 tail_low1 tail_low1}    ddd}
    {XPH3   p 8    4   2  fingers {VDD mirror_high mirror_high}      ddd}
    {XPH4   p 8    4   2  fingers {VDD mirror_high drive}            ddd}
    {XPHU   p 0.42 0.5 1  single  {VDD owner_vreg mirror_high}       ddd}
}

# Sequencing: the active and idle gates, the buffer's output drive and the
# first two timer stages face one channel; the last two stages, the sense
# window and the ramp bypass face the next.
set logic_low {
    {XNAC   n 0.84 0.5 4 series {VSS ownerb_vptat ownerb_vbe ownerb_vreg ownerb_vref active} uuuuuu}
    {XNAB   n 0.42 0.5 1 single {VSS active activeb}         uuu}
    {XNID1  n 0.42 0.5 1 single {VSS active idle}            uuu}
    {XNID2  n 0.42 0.5 1 single {VSS sense idle}             uuu}
    {XNID3  n 0.42 0.5 1 single {VSS close idle}             uuu}
    {XNID4  n 0.84 0.5 1 single {VSS ramp_sense idle}        uuu}
    {XNTS   n 0.42 0.5 1 single {VSS activeb ramp_sense}     uuu}
    {XNS1   n 0.42 4   1 single {VSS ramp_sense senseb}      uuu}
    {XNS2   n 0.42 4   1 single {VSS senseb sense}           uuu}
    {XNTH   n 0.42 0.5 1 single {VSS senseb ramp_hold}       uuu}
    {XNH1   n 0.42 4   1 single {VSS ramp_hold holdb}        uuu}
    {XNH2   n 0.42 4   1 single {VSS holdb hold}             uuu}
    {XNDO1  n 0.42 0.5 1 single {VSS activeb drive_on}       uuu}
    {XNDO2  n 0.42 0.5 1 single {VSS hold drive_on}          uuu}
    {XNDB   n 0.42 0.5 1 single {VSS drive_on drive_onb}     uuu}
    {cap XCDB 4 VDD drive_onb u}
    {XPBU   p 0.42 4   1 single {VDD active pbias}           uuu}
}
set logic_high {
    {XPAC1  p 0.42 0.5 1 single {VDD ownerb_vref active}     ddd}
    {XPAC2  p 0.42 0.5 1 single {VDD ownerb_vreg active}     ddd}
    {XPAC3  p 0.42 0.5 1 single {VDD ownerb_vbe active}      ddd}
    {XPAC4  p 0.42 0.5 1 single {VDD ownerb_vptat active}    ddd}
    {XPAB   p 0.42 0.5 1 single {VDD active activeb}         ddd}
    {XPID   p 0.84 0.5 4 series {VDD active sense close ramp_sense idle} dddddd}
    {XPTS   p 0.42 8   1 single {VDD pbias ramp_sense}       ddd}
    {XPS1   p 0.42 4   1 single {VDD ramp_sense senseb}      ddd}
    {XPS2   p 0.42 4   1 single {VDD senseb sense}           ddd}
    {XPTH   p 0.42 8   1 single {VDD pbias ramp_hold}        ddd}
    {XPH1   p 0.42 4   1 single {VDD ramp_hold holdb}        ddd}
    {XPH2   p 0.42 4   1 single {VDD holdb hold}             ddd}
    {XPDO   p 0.42 0.5 2 series {VDD activeb hold drive_on}  dddd}
    {XPDB   p 0.42 0.5 1 single {vddf drive_on drive_onb}    ddd}
}
set timer_low {
    {XPTC   p 0.42 8   1 single {VDD pbias ramp_close}       uuu}
    {XPC1   p 0.42 4   1 single {VDD ramp_close closeb}      uuu}
    {XPC2   p 0.42 4   1 single {VDD closeb close}           uuu}
    {XPTD   p 0.42 8   1 single {VDD pbias ramp_done}        uuu}
    {XPD1   p 0.42 4   1 single {VDD ramp_done doneb}        uuu}
    {XPD2   p 0.42 4   1 single {VDD doneb done}             uuu}
    {XNTC   n 0.42 0.5 1 single {VSS holdb ramp_close}       uuu}
    {XNC1   n 0.42 4   1 single {VSS ramp_close closeb}      uuu}
    {XNC2   n 0.42 4   1 single {VSS closeb close}           uuu}
    {XNTD   n 0.42 0.5 1 single {VSS closeb ramp_done}       uuu}
    {XND1   n 0.42 4   1 single {VSS ramp_done doneb}        uuu}
    {XND2   n 0.42 4   1 single {VSS doneb done}             uuu}
}
set timer_high {
    {XPR    p 0.42 20  3 stack  {VDD VSS release}            ddd}
    {XPB    p 2    0.5 1 single {VDD release vddf}           ddd}
    {XPC    p 0.42 0.5 1 single {VDD vddf vddf}              ddd}
    {XPSW1  p 0.42 0.5 1 single {VDD sense sensingb}         ddd}
    {XPSW2  p 0.42 0.5 1 single {VDD doneb sensingb}         ddd}
    {XPSWB  p 0.42 0.5 1 single {VDD sensingb sensing}       ddd}
    {XNSW   n 0.42 0.5 2 series {VSS doneb sense sensingb}   dddd}
    {XNSWB  n 0.42 0.5 1 single {VSS sensingb sensing}       ddd}
}

# The last two ramps stand over the lower timer row, right of the array,
# their plates dropping to the timer channel as a row's units do
set timer_caps {
    {at 56.0}
    {cap XCTC 7 ramp_close VSS u}
    {cap XCTD 7 ramp_done VSS u}
}

# Match: the four select shifters identical and oriented alike, one above
# another. The load stack stands below, the pull-down, the inverters and the
# node's owner latch above, both facing the channel between them.
proc shifter_low {node} {
    return [list \
        [list XPL_$node p 0.42 20 3 stack [list VDD VSS x_$node] uuu] \
        [list cap XCO_$node 5 VDD ownerb_$node u]]
}

proc shifter_high {node tsel} {
    return [list \
        [list XNE_$node  n 2    0.5 1 single [list VSS VDDL foot_$node]                ddd] \
        [list XNI_$node  n 2    0.5 1 single [list foot_$node $tsel x_$node]           ddd] \
        [list XN1_$node  n 1    0.5 1 single [list VSS x_$node request_$node]          ddd] \
        [list XN2_$node  n 0.42 0.5 1 single [list VSS request_$node requestb_$node]   ddd] \
        [list XP2_$node  p 0.42 0.5 1 single [list vddf request_$node requestb_$node]  ddd] \
        [list XP1_$node  p 0.42 2   1 single [list VDD x_$node request_$node]          ddd] \
        [list XNOS_$node n 0.42 0.5 1 single [list VSS request_$node latch_down_$node] ddd] \
        [list XNOO_$node n 0.42 0.5 1 single [list latch_down_$node owner_$node ownerb_$node] ddd] \
        [list XNOI_$node n 0.42 0.5 1 single [list latch_down_$node idle ownerb_$node] ddd] \
        [list XNOV_$node n 0.42 0.5 1 single [list VSS ownerb_$node owner_$node]       ddd] \
        [list XPOS_$node p 0.42 0.5 1 single [list VDD request_$node ownerb_$node]     ddd] \
        [list XPO_$node  p 0.42 0.5 2 series [list VDD owner_$node idle ownerb_$node] dddd] \
        [list XPOV_$node p 0.42 0.5 1 single [list VDD ownerb_$node owner_$node]       ddd] \
        [list cap XCU_$node 5 VDD x_$node d] \
        [list cap XCB_$node 4 VDD requestb_$node d]]
}

# ------------------------------------------------------------------------------
# Floor plan, bottom to top
# ------------------------------------------------------------------------------

# The selects of all four nodes share three tracks
set selects {}
foreach prefix {en enb sense} {
    set track {}
    foreach node $nodes {
        lappend track [expr {$prefix eq "sense" && $node eq "vreg" ? "sense_vregb" : "${prefix}_$node"}]
    }
    lappend selects $track
}

# Rows back to back stand this far apart, so that their wells keep 2 um
# (nwell.8); shifter rows also keep their MIM units 1.4 um apart (capm.11)
set spacer 0.6
set tile_spacer 0.9

set ring_bottom 1.5
set y [expr {$ring_bottom + 1.2}]
set y [channel ch0 {vptat vbe vref vreg VSS sense_low sense_high drive vtest} $y]
foreach {name below above tracks} [list \
    gates       ch0  ch1  [concat vddf VDD $selects drive_on drive_onb] \
    drive_low   ch1  chD  [concat VSS closeb sensingb sensing owner_vreg \
                              ownerb_vref ownerb_vreg ownerb_vbe ownerb_vptat $selects VDD vddf] \
    drive_high  chD  -    {} \
    buffer_low  -    chB  {VSS active bias2 {lowered activeb} owner_vbe owner_vptat nbias senseb sense_low owner_vreg \
                              mirror_low drive tail_high1 tail_high sense_high mirror_high \
                              VDD pbias tail_low1 sense tail_low vddf} \
    buffer_high chB  -    {} \
    logic_low   -    chL  {VSS ownerb_vptat ownerb_vbe ownerb_vreg ownerb_vref active activeb \
                              sense close idle ramp_sense senseb ramp_hold holdb hold drive_on drive_onb \
                              VDD pbias vddf} \
    logic_high  chL  -    {} \
    timer_low   -    chM  {VSS VDD pbias holdb ramp_close closeb close ramp_done doneb done \
                              sense sensingb sensing release vddf} \
    timer_high  chM  -    {} \
] {
    set units [set $name]
    set h [half $units]
    set center($name) [expr {$y + $h}]
    set y [expr {$y + 2 * $h}]
    if {[llength $tracks]} {
        set y [channel $above $tracks $y]
    } else {
        set y [expr {$y + $spacer}]
    }
    set faces($name) [list $below $above]
}

set k 0
foreach node $nodes {
    set low($node)  [shifter_low $node]
    set high($node) [shifter_high $node tsel$k]
    set h [half $low($node)]
    set center(low_$node) [expr {$y + $h}]
    set y [expr {$y + 2 * $h}]
    set y [channel chT_$node [list VSS VDD vddf VDDL tsel$k [list foot_$node latch_down_$node] x_$node \
                                   request_$node requestb_$node ownerb_$node owner_$node idle] $y]
    set h [half $high($node)]
    set center(high_$node) [expr {$y + $h}]
    set y [expr {$y + 2 * $h + $tile_spacer}]
    incr k
}
set tiles_top $y
set y [channel chTop {VDD vddf pbias bias2} [expr {$y + 1.5}]]
set ring_top [expr {$y + 1.0}]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# The buffer's lower row is placed before its upper one, which has the room
# to give way, so that neither ends past the resistor column
set right 0
foreach name {drive_low drive_high gates buffer_low buffer_high logic_high logic_low timer_low timer_high} {
    lassign $faces($name) below above
    set end($name) [row $center($name) $below $above [set $name]]
    set right [expr {max($right, $end($name))}]
}
set right [expr {max($right, [row $center(timer_low) - chM $timer_caps])}]
set tiles_right 0
foreach node $nodes {
    set tiles_right [expr {max($tiles_right, [row $center(low_$node) - chT_$node $low($node)])}]
    set tiles_right [expr {max($tiles_right, [row $center(high_$node) chT_$node - $high($node)])}]
}

# ------------------------------------------------------------------------------
# Filter, release and timer capacitors
# ------------------------------------------------------------------------------
# Match: the eight filter units in one array of equal pitch with the two
# release units and the first two timer ramps, right of the spines and over
# the shifters. Every bottom plate is on VSS, so the array shields the rows
# below it. In each column the bottom plates join on a metal3 strip and the
# two columns on metal3 over the whole gap between them; a metal3 strap takes
# VSS to its spine. The top plates join on metal4 strips, and each net's
# strap runs left to its spine, past the first column through the gaps
# between rows.

set cap_pitch 27.0
set cap_left  [expr {$ring_left + 1.7}]
set columns {
    {XCR1 XCR2 XCF1 XCF2 XCF3 XCF4}
    {XCTS XCTH XCF5 XCF6 XCF7 XCF8}
}
array set cap_size {XCR1 22.6 XCR2 22.6 XCTS 22 XCTH 22}
set cap_rows 6

proc cap_x {col} {
    global cap_left cap_pitch
    return [expr {$cap_left + 12.7 + $col * $cap_pitch}]
}
proc cap_y {row} {
    global tiles_top cap_pitch cap_rows
    return [expr {$tiles_top - 13.2 - ($cap_rows - 1 - $row) * $cap_pitch}]
}
proc size_of {name} {
    global cap_size
    return [expr {[info exists cap_size($name)] ? $cap_size($name) : 25.0}]
}

# Centre of the gap above row r, between the metal4 of both rows
proc gap_y {r} {
    global columns
    set lower 0
    set upper 99
    foreach names $columns {
        set lower [expr {max($lower, [size_of [lindex $names $r]])}]
        set upper [expr {min($upper, [size_of [lindex $names [expr {$r + 1}]]])}]
    }
    return [expr {([cap_y $r] + $lower / 2.0 + [cap_y [expr {$r + 1}]] - $upper / 2.0) / 2.0}]
}

# Strap from a column's metal4 at (x, y) to a net's spine
proc strap {net x y} {
    global spine_x
    set sx $spine_x($net)
    hwire m4 $sx $x $y 1.0
    via3 $sx $y
    via2 $sx $y
    land $net $y
}

set col 0
foreach names $columns {
    set row 0
    foreach name $names {
        set size [size_of $name]
        place sky130_fd_pr__cap_mim_m3_1 $name [cap_x $col] [cap_y $row] w $size l $size
        incr row
    }
    vwire m3 [expr {[cap_x $col] + 4.0}] [cap_y 0] [cap_y [expr {$cap_rows - 1}]] 2.0
    incr col
}
rect m3 [expr {[cap_x 0] + 14.0}] [expr {[cap_y 0] - 12.7}] \
        [expr {[cap_x 1] - 12.5}] [expr {[cap_y [expr {$cap_rows - 1}]] + 12.7}]
hwire m3 $spine_x(VSS) [cap_x 0] [cap_y 3] 2.0
via2 $spine_x(VSS) [cap_y 3]
land VSS [cap_y 3]

set x0t [expr {[cap_x 0] - 6.0}]
set x1t [expr {[cap_x 1] - 6.0}]
strap release $x0t [cap_y 0]
strap release $x0t [cap_y 1]
vwire m4 $x0t [gap_y 1] [cap_y 5] 1.0
vwire m4 $x1t [gap_y 1] [cap_y 5] 1.0
strap vddf $x1t [gap_y 1]
set below_array [expr {[cap_y 0] - 13.0}]
vwire m4 $x1t $below_array [cap_y 0] 1.0
strap ramp_sense $x1t $below_array
vwire m4 [expr {$x1t + 2.0}] [gap_y 0] [cap_y 1] 1.0
strap ramp_hold [expr {$x1t + 2.0}] [gap_y 0]

set array_box [list $cap_left [expr {$below_array - 1.0}] [expr {[cap_x 1] + 14.2}] $tiles_top]
foreach item $small_caps {
    lassign $item name xa ya xb yb
    lassign $array_box ax1 ay1 ax2 ay2
    if {$xa < $ax2 + 1.4 && $xb > $ax1 - 1.4 && $ya < $ay2 && $yb > $ay1} {
        error "$name lies under the capacitor array"
    }
}

# ------------------------------------------------------------------------------
# Filter and bias resistors, a column right of the shifters
# ------------------------------------------------------------------------------
# Match: the filter (XRF1, XRF2) and the buffer's bias resistor (XRB1, XRB2)
# as twelve 0.35 um units of 83.33 um each, all oriented alike, in one column
# with a dummy at each end, each chain linked on metal1 at alternate ends. The four
# ends of the chains come out at the top and meet VDD, vddf, pbias and bias2
# in chTop. The dummies' ends are tied to the column's ring.

set res_l     83.33
set res_units 26
set res_pitch 0.83
set res_x [expr {$tiles_right + 3.0 + $res_units * $res_pitch / 2.0}]
set res_top_pad [expr {[lindex $channel(chTop) 0] - 2.2}]
set res_cy [expr {$res_top_pad - $res_l / 2.0 - 1.0}]
set res_bot_pad [expr {$res_cy - $res_l / 2.0 - 1.0}]
set res_ring [expr {$res_l / 2.0 + 2.645}]
foreach name [array names end] {
    if {$end($name) > $tiles_right + 1.0 && $center($name) + 5.0 > $res_cy - $res_ring} {
        error "row $name reaches under the resistor column"
    }
}
place sky130_fd_pr__res_high_po_0p35 XRF $res_x $res_cy w 0.35 l $res_l nx $res_units viagt 100 viagb 100

proc unit_x {k} {
    global res_x res_units res_pitch
    return [expr {$res_x + ($k - ($res_units - 1) / 2.0) * $res_pitch}]
}

foreach {first last} {1 12 13 24} {
    for {set k $first} {$k < $last} {incr k} {
        set pad [expr {($k - $first) % 2 ? $res_top_pad : $res_bot_pad}]
        hwire m1 [unit_x $k] [unit_x [expr {$k + 1}]] $pad 0.6
    }
}
foreach k {1 12 13 24} net {VDD vddf pbias bias2} {
    to chTop $net [list [unit_x $k] $res_top_pad]
}
foreach k [list 0 [expr {$res_units - 1}]] {
    set xd [unit_x $k]
    vwire m1 $xd $res_top_pad [expr {$res_cy + $res_ring}] 0.4
    vwire m1 $xd $res_bot_pad [expr {$res_cy - $res_ring}] 0.4
}
set ring_right [expr {max($right, $res_x + $res_units * $res_pitch / 2.0 + 1.0) + 2.0}]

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
# Shield
# ------------------------------------------------------------------------------
# The VSS track of ch0 runs as far as the node tracks, between them and the
# buffer's inputs and the pin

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
foreach key [lsort [array names span]] {
    lassign $key chan net
    lassign $span($key) lo hi
    set ty [tracky $chan $net]
    lappend channels($net) $chan
    if {[info exists spine_x($net)]} {
        set lo $spine_x($net)
        via1 $lo $ty
        lappend extent($net) $ty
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

array set column_nets {}
foreach column $spines {
    set used {}
    foreach net $column {
        if {![info exists extent($net)]} { error "spine $net meets no track" }
        set bottom [expr {[lsearch -exact $ports $net] >= 0 ? 0 : [tcl::mathfunc::min {*}$extent($net)] - 0.3}]
        set top [expr {[tcl::mathfunc::max {*}$extent($net)] + 0.3}]
        foreach other $used {
            lassign $other onet ob ot
            if {$bottom < $ot + 1.0 && $top > $ob - 1.0} { error "spines $net and $onet share a column and meet" }
        }
        lappend used [list $net $bottom $top]
        vwire m2 $spine_x($net) $bottom $top 0.4
    }
}

foreach net $ports {
    edge_port $net $spine_x($net)
}

finish nanbgr_testmux
