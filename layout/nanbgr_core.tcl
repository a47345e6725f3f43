# ------------------------------------------------------------------------------
# nanbgr_core.tcl: Magic script that draws the nanbgr core
# ------------------------------------------------------------------------------
# Run it from the output folder, because writeall puts the generated device
# cells in the current folder.

load nanbgr_core -silent
source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# MOS units
# ------------------------------------------------------------------------------
# Every unit has its own guard ring. A PMOS ring carries metal1 on its top side
# and is tied there to the left (source) strip, because every PMOS body of the
# core sits on its own source. A fingered unit joins its gates on metal1 along
# the bottom contacts and its sources and drains on metal2 near the top, so
# its drops leave from the lower ends of the strips.

array set device {}


proc mos {name kind w l cx cy {nf 1} {buses 1}} {
    global device
    set w [expr {$w / double($nf)}]
    if {$kind eq "p"} {
        place sky130_fd_pr__pfet_g5v0d10v5 $name $cx $cy w $w l $l nf $nf viagt 100
        set gate 0.32
    } else {
        place sky130_fd_pr__nfet_g5v0d10v5 $name $cx $cy w $w l $l nf $nf
        set gate 0.275
    }
    set device($name) [list $cx $cy $w $l $nf $gate]
    set top [expr {$cy + $w / 2.0}]

    if {$kind eq "p"} {
        set edge [expr {[strip $name 0] + 0.145}]
        rect m1 [expr {$edge - 0.6}] [expr {$top - 1.0}] [expr {$edge - 0.03}] $top
        rect m1 [expr {$edge - 0.6}] [expr {$top - 1.0}] [expr {$edge - 0.3}] [expr {$top + 1.01}]
    }

    if {$nf > 1} {
        set gy [expr {$cy - $w / 2.0 - $gate}]
        rect m1 [expr {[strip $name 0] + 0.2}] [expr {$gy - 0.115}] [expr {[strip $name $nf] - 0.2}] [expr {$gy + 0.115}]
        if {$buses} {
            foreach first {0 1} y [list [expr {$top - 0.6}] [expr {$top - 1.6}]] {
                for {set k $first} {$k <= $nf} {incr k 2} { via1 [strip $name $k] $y }
                hwire m2 [strip $name $first] [strip $name [expr {$nf - ($nf - $first) % 2}]] $y 0.4
            }
        }
    }
}

# A fingered dummy strip: every source, drain and gate on one metal1 line
# along the lower ends, so that the drops of the row it shields pass over it
# on metal2. One drop takes it to its rail.
proc dummy_strip {name kind w l cx cy nf chan net} {
    global device
    mos $name $kind $w $l $cx $cy $nf 0
    lassign $device($name) cx cy w l nf gate
    lassign [pin $name s] x0 y
    set gy [expr {$cy - $w / 2.0 - $gate}]
    hwire m1 $x0 [strip $name $nf] $y 0.4
    rect m1 [expr {$x0 - 0.15}] [expr {$gy - 0.115}] [expr {$x0 + 0.25}] $y
    to $chan $net [list $x0 $y]
}

# Terminal point: s and d strips at mid height (lower end when fingered),
# gate contact of the middle finger at top or bottom
proc pin {name term} {
    global device
    lassign $device($name) cx cy w l nf gate
    set y [expr {$nf == 1 ? $cy : $cy - $w / 2.0 + 0.6}]
    set gx [expr {$cx + ($nf / 2 - ($nf - 1) / 2.0) * ($l + 0.29)}]
    switch $term {
        s  { return [list [strip $name 0] $y] }
        d  { return [list [strip $name 1] $y] }
        gt { return [list $gx [expr {$cy + $w / 2.0 + $gate}]] }
        gb { return [list $gx [expr {$cy - $w / 2.0 - $gate}]] }
    }
}

proc well_half {l {nf 1}} { return [expr {($nf * ($l + 0.29) + 0.29) / 2.0 + 1.0}] }

# ------------------------------------------------------------------------------
# Channels, tracks and spines
# ------------------------------------------------------------------------------

set spines {VREG VSS pgate ngate ota_out vref vbe vptat pcas nbias pbias nb_top vbg e2 tail dp}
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
# meet end to end on one line.
proc drop {chan net point} {
    global drops
    lassign $point x y
    set ty [tracky $chan $net]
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
# The R5 column on the right sets the cell's height, so ch6 is raised to clear
# its top.

set short_l 13.1
set long_l  231.7
set res_pitch 1.17

# A channel lists its tracks. A row gives the height of its centre above the
# channel below and the height of its top above the centre.
set y 1.0
foreach {name size} {
    ch0   {R2L R3L RPL e2 vref VSS}
    row1  {19.5 19.5}
    ch1   {R2L R3L RPL nb_top e1 vbg vptat e2 vbe nbias pcas pbias VREG VSS}
    rownb {5.0 4.5}
    rown  {8.0 7.5}
    rownt {5.0 4.5}
    ch2   {ls1 dps ops ngate pgate dp ota_out ls3 VSS VREG pbias tail nb_top vbe}
    rowqb {5.0 5.0}
    rowp2 {12.0 12.0}
    ch3   {VREG pbias tail dp ota_out vbe nb_top}
    rowp1 {12.0 12.0}
    rowqt {5.0 5.5}
    ch4   {tail ngate VSS VREG pgate}
    rowm  {10.0 10.0}
    ch5   {sa sb sc1 sc2 sd nbias pgate VREG}
    rowc  {10.0 10.0}
} {
    if {[string match ch* $name]} {
        set y [channel $name $size $y]
    } else {
        set $name [expr {$y + [lindex $size 0]}]
        set y [expr {$y + [lindex $size 0] + [lindex $size 1]}]
    }
}
set y [channel ch6 {pcas vbe nb_top vbg vptat VREG vref VSS} [expr {max($y, $long_l + 7.0)}]]

# ------------------------------------------------------------------------------
# Mirror row and cascode row
# ------------------------------------------------------------------------------
# Matches: the branch units A, B, C1, C2, D, the bias copy E and the diode PD
# are each split into two 15/20 halves, placed in one row mirrored about its
# centre, so that the centroids of all seven devices coincide there (A with B,
# C1 and C2 with PD, D with E). A and B take the four middle places. Each
# cascode half (15/4) stands above its own mirror half, a dummy above each
# half of PD and E. Dummies close both rows.
# Every mirror well is on VREG, so the units stand at the pitch of their guard
# rings and neighbours share one ring side.

set mirror_pitch 21.63
set mirror_w 15
set half_order {C1 D E PD C2 A B}
set mirror_order [concat DM $half_order [lreverse $half_order] DM]
array set mirror_drain   {DM VREG C1 sc1 C2 sc2 D sd E nbias PD pgate A sa B sb}
array set cascode_drain  {C1 vbg C2 vbg D vptat A vbe B nb_top}
set mirror_count [llength $mirror_order]
array set seen {}
set dm 0
set dc 0

for {set i 0} {$i < $mirror_count} {incr i} {
    set cx [expr {$x0 + 0.5 + [well_half 20] + $i * $mirror_pitch}]
    set unit [lindex $mirror_order $i]
    set drain $mirror_drain($unit)
    if {$unit eq "DM"} {
        set name DM[incr dm]
        set gate VREG
    } else {
        set seen($unit) [expr {[info exists seen($unit)] ? 2 : 1}]
        set name XM${unit}_$seen($unit)
        set gate pgate
    }
    mos $name p $mirror_w 20 $cx $rowm
    hook $name gb {ch4 VREG} [list ch4 $gate] [list ch5 $drain]

    if {[info exists cascode_drain($unit)]} {
        set name XM${unit}C_$seen($unit)
        set source $drain
        set gate pcas
        set drain $cascode_drain($unit)
    } else {
        set name DC[incr dc]
        set source VREG
        set gate VREG
        set drain VREG
    }
    mos $name p $mirror_w 4 $cx $rowc
    hook $name gt [list ch5 $source] [list ch6 $gate] [list ch6 $drain]
}
set mirror_right [expr {$x0 + 0.5 + $mirror_count * $mirror_pitch}]

# The shared ring sides leave 0.05 um gaps in the top ring metal, so one strip
# runs over the whole row.
set ring_y [expr {$rowm + $mirror_w / 2.0 + 1.01}]
hwire m1 [expr {$x0 + 0.5}] $mirror_right $ring_y 0.23

# ------------------------------------------------------------------------------
# OTA and level shift
# ------------------------------------------------------------------------------
# Matches: the input pair as a cross-quad (XM1A and XM1B on one diagonal, XM2A
# and XM2B on the other), with a one-finger dummy of the same finger at both
# ends of each row and a tail unit at the left of each row, the load as
# XM3A XM4A XM4B XM3B in one row below with a dummy at both ends, and the
# pbias diode XMPB, the same device as a tail unit, closing the upper row. The
# dummies are tied off on their source rail (tail for the quad, VSS for the
# load), so LVS drops them. All of it sits in one ring. The level shift stands
# left of the ring as a 2x2.

foreach lower {XMLS1 XMLS2} upper {XMLS3 XMLS4} i {0 1} {
    set x [expr {$x0 + 12.14 + $i * 24.78}]
    mos $lower n 10 20 $x $rown
    mos $upper n 10 20 $x $rowp2
}
set ota_left [expr {$x + 11.14 + 5.5}]

hook XMLS1 gt {ch2 ls1} {ch2 ngate} {ch2 pgate}
hook XMLS2 gt {ch1 VSS} {ch2 ngate} {ch2 ls1}
hook XMLS3 gb {ch2 ls3} {ch2 ngate} {ch2 pgate}
hook XMLS4 gb {ch2 VSS} {ch2 ngate} {ch2 ls3}

# tails, input quad with its dummies and pbias diode, each in fingers
set tail_half  [well_half 4 5]
set input_half [well_half 10 4]
set dummy_half [well_half 10 1]
set gap 2.0
set xt  [expr {$ota_left + $gap + $tail_half}]
set xd1 [expr {$xt + $tail_half + $gap + $dummy_half}]
set xq1 [expr {$xd1 + $dummy_half + $gap + $input_half}]
set xq2 [expr {$xq1 + 2 * $input_half + $gap}]
set xd2 [expr {$xq2 + $input_half + $gap + $dummy_half}]
set xpb [expr {$xd2 + $dummy_half + $gap + $tail_half}]
set ota_right [expr {$xpb + $tail_half + $gap}]

mos XMT2 p 100 4  $xt  $rowp2 5
mos DQ1  p 20  10 $xd1 $rowp2
mos XM2B p 80  10 $xq1 $rowp2 4
mos XM1B p 80  10 $xq2 $rowp2 4
mos DQ2  p 20  10 $xd2 $rowp2
mos XMT1 p 100 4  $xt  $rowp1 5
mos DQ3  p 20  10 $xd1 $rowp1
mos XM1A p 80  10 $xq1 $rowp1 4
mos XM2A p 80  10 $xq2 $rowp1 4
mos DQ4  p 20  10 $xd2 $rowp1
mos XMPB p 100 4  $xpb $rowp1 5

hook XMT2 gb {ch2 VREG} {ch2 pbias}  {ch2 tail}
hook DQ1  gb {ch2 tail} {ch2 tail}   {ch2 tail}
hook XM2B gb {ch2 tail} {ch2 nb_top} {ch2 ota_out}
hook XM1B gb {ch2 tail} {ch2 vbe}    {ch2 dp}
hook DQ2  gb {ch2 tail} {ch2 tail}   {ch2 tail}
hook XMT1 gb {ch3 VREG} {ch3 pbias}  {ch3 tail}
hook DQ3  gb {ch3 tail} {ch3 tail}   {ch3 tail}
hook XM1A gb {ch3 tail} {ch3 vbe}    {ch3 dp}
hook XM2A gb {ch3 tail} {ch3 nb_top} {ch3 ota_out}
hook DQ4  gb {ch3 tail} {ch3 tail}   {ch3 tail}
hook XMPB gb {ch3 VREG} {ch3 pbias}  {ch3 pbias}

# load, under the centre of the quad, moved 1 um right so that its gate drops
# miss the quad's drain drops in ch2
set load_pitch 24.78
set x [expr {($xq1 + $xq2) / 2.0 - 2.5 * $load_pitch + 1.0}]
foreach name {DL1 XM3A XM4A XM4B XM3B DL2} {
    mos $name n 10 20 $x $rown
    set x [expr {$x + $load_pitch}]
}

hook DL1  gt {ch1 VSS} {ch2 VSS} {ch1 VSS}
hook XM3A gt {ch2 dps} {ch2 dp} {ch2 dp}
hook XM4A gt {ch2 ops} {ch2 dp} {ch2 ota_out}
hook XM4B gt {ch1 VSS} {ch2 dp} {ch2 ops}
hook XM3B gt {ch1 VSS} {ch2 dp} {ch2 dps}
hook DL2  gt {ch1 VSS} {ch2 VSS} {ch1 VSS}

# dummy strips of the same finger length above and below the quad and the
# load, each as wide as its rows: the quad's on tail, the load's on VSS
set xqc [expr {($xq1 + $xq2) / 2.0}]
dummy_strip DQB p 44 10 $xqc $rowqb 11 ch2 tail
dummy_strip DQT p 44 10 $xqc $rowqt 11 ch4 tail
dummy_strip DLB n 28 20 [expr {$xqc + 1.0}] $rownb 7 ch1 VSS
dummy_strip DLT n 28 20 [expr {$xqc + 1.0}] $rownt 7 ch2 VSS

# OTA guard ring, tied to VSS in ch1
set ring_bottom [expr {$rownb - 4.5}]
set ring_top    [expr {$rowqt + 4.5}]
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
mcon [expr {$ota_right - 2.0}] $ring_bottom
to ch1 VSS [list [expr {$ota_right - 2.0}] $ring_bottom]

# ------------------------------------------------------------------------------
# PNP array
# ------------------------------------------------------------------------------
# Match: Q0 in the centre of a 3x3 with the eight Q1 units around it, Q2 and
# dummy units in the ring of the 5x5 array. Every base is tied to the
# collector ring (VSS); a dummy also has its emitter tied to it.

set pnp_pitch 6.44
set res_width [expr {66 * $res_pitch + 2.0}]
set pnp_x [expr {$x0 + $res_width + 6.0}]
set pnp_y [expr {$row1 - 2.5 * $pnp_pitch - 0.13}]
box [grid $pnp_x]um [grid $pnp_y]um [grid $pnp_x]um [grid $pnp_y]um
magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 pnp nx 5 ny 5

proc emitter {i j} {
    global pnp_x pnp_y pnp_pitch
    return [list [expr {$pnp_x + $i * $pnp_pitch + 3.35}] [expr {$pnp_y + $j * $pnp_pitch + 3.35}]]
}

for {set i 0} {$i < 5} {incr i} {
    for {set j 0} {$j < 5} {incr j} {
        set ux [expr {$pnp_x + $i * $pnp_pitch}]
        set uy [expr {$pnp_y + $j * $pnp_pitch}]
        set inner [expr {$i >= 1 && $i <= 3 && $j >= 1 && $j <= 3}]
        set stub [expr {$inner || ($i == 4 && $j == 2) ? 1.2 : 2.0}]
        rect li [expr {$ux + 3.0}] [expr {$uy + 0.3}] [expr {$ux + 3.7}] [expr {$uy + $stub}]
    }
}

# Q1 ring on metal2
foreach {i j} {1 1 2 1 3 1 1 2 3 2 1 3 2 3 3 3} {
    lassign [emitter $i $j] ex ey
    via1 $ex $ey
}
lassign [emitter 1 1] ax ay
lassign [emitter 3 3] bx by
hwire m2 $ax $bx $ay 0.5
hwire m2 $ax $bx $by 0.5
vwire m2 $ax $ay $by 0.5
vwire m2 $bx $ay $by 0.5
to ch1 e1 [emitter 1 3]

# Q2 on metal2, Q0 out on metal3 over the Q1 ring
to ch1 e2 [emitter 4 2]
lassign [emitter 2 2] qx qy
set vbe_y [tracky ch1 vbe]
via1 $qx $qy
via2 $qx $qy
vwire m3 $qx $qy $vbe_y 0.6
via2 $qx $vbe_y
via1 $qx $vbe_y
set span(ch1\ vbe) [list $qx $qx]

# PNP guard ring, tied to the collector ring and to VSS in ch1
set g0x [expr {$pnp_x - 1.5}]
set g0y [expr {$pnp_y - 1.5}]
set g1x [expr {$pnp_x + 4 * $pnp_pitch + 6.7 + 1.5}]
set g1y [expr {$pnp_y + 4 * $pnp_pitch + 6.7 + 1.5}]
box [grid $g0x]um [grid $g0y]um [grid $g1x]um [grid $g1y]um
sky130::subconn_guard_draw
rect li [expr {$g0x}] [expr {$pnp_y + 3.0}] [expr {$pnp_x + 0.5}] [expr {$pnp_y + 3.7}]
mcon [expr {$g1x - 2.0}] $g1y
to ch1 VSS [list [expr {$g1x - 2.0}] $g1y]

# ------------------------------------------------------------------------------
# Bias, right of the PNP array
# ------------------------------------------------------------------------------

set x [expr {$g1x + 4.0 + [well_half 20]}]
mos XMPC p 4 20 $x $row1
set x [expr {$x + [well_half 20] + 3.0}]
foreach {name w} {XMNB 4 XMNC 2 XMNP 2} {
    set x [expr {$x + 5.14}]
    mos $name n $w 8 $x $row1
    set x [expr {$x + 5.14 + 2.5}]
}

hook XMPC gt {ch1 VREG} {ch1 pcas} {ch1 pcas}
foreach name {XMNB XMNC XMNP} drain {nbias pcas pbias} {
    hook $name gt {ch1 VSS} {ch1 nbias} [list ch1 $drain]
}

# ------------------------------------------------------------------------------
# Short resistor row
# ------------------------------------------------------------------------------
# Match: R2, R3, R4 and R_ptat interleaved in one row of 13.1 um units, the
# pattern mirrored about the centre so that R2, R3 and R_ptat share a
# centroid (R4 and one R3 unit form the centre pair). A dummy closes each end.
# A chain alternates its links between the bottom and the top ends.

set pattern DP3PP3PP2P3PP3PP3PP3PP3P2PP3PP3P43P3PP3PP2P3PP3PP3PP3PP3P2PP3PP3PD
set units [string length $pattern]
set res_cx [expr {$x0 + $res_width / 2.0}]
place sky130_fd_pr__res_high_po_0p69 rshort $res_cx $row1 w 0.69 l $short_l nx $units viagl 100

proc unit_x {cx count k} {
    global res_pitch
    return [expr {$cx + ($k - ($count - 1) / 2.0) * $res_pitch}]
}

set short_top [expr {$row1 + $short_l / 2.0 + 1.0}]
set short_bot [expr {$row1 - $short_l / 2.0 - 1.0}]

array set chain {2 {R2L nb_top e1} 3 {R3L vbg e2} 4 {- vbg vref} P {RPL vptat VSS}}
foreach letter {2 3 4 P} {
    lassign $chain($letter) link first last
    set slots {}
    for {set k 0} {$k < $units} {incr k} {
        if {[string index $pattern $k] eq $letter} { lappend slots $k }
    }
    set count [llength $slots]
    to ch1 $first [list [unit_x $res_cx $units [lindex $slots 0]] $short_top]
    for {set n 0} {$n < $count - 1} {incr n} {
        set xa [unit_x $res_cx $units [lindex $slots $n]]
        set xb [unit_x $res_cx $units [lindex $slots [expr {$n + 1}]]]
        if {$n % 2 == 0} {
            link ch0 $link $xa $xb $short_bot
        } else {
            link ch1 $link $xa $xb $short_top
        }
    }
    set xl [unit_x $res_cx $units [lindex $slots end]]
    if {$count % 2 == 1} {
        to ch0 $last [list $xl $short_bot]
    } else {
        to ch1 $last [list $xl $short_top]
    }
}
foreach k [list 0 [expr {$units - 1}]] {
    to ch0 VSS [list [unit_x $res_cx $units $k] $short_bot]
    to ch1 VSS [list [unit_x $res_cx $units $k] $short_top]
}
set ring_x [expr {$res_cx - ($units - 1) / 2.0 * $res_pitch - 0.91}]
to ch1 VSS [list $ring_x [expr {$row1 + 5.0}]]

# ------------------------------------------------------------------------------
# MIM capacitors, right of the OTA
# ------------------------------------------------------------------------------
# The MIM units stay off the mirror and cascode rows. The four XCPG units
# (pgate on top, VREG below) stand in one column beside the OTA ring, the nine
# XCNG units (ngate on top, VSS below) in three columns of three right of it,
# their top rows level. In each column the top plates join on metal4 and the
# bottom plates on metal3, and both come up to their tracks in ch4.

set cap_pitch 30.0
set cap_half 14.3
set cap_x [expr {$ota_right + 2.0 + $cap_half}]
set cap_stack [expr {[lindex $channel(ch4) 0] - 1.5}]
set cap_top [expr {$cap_stack - 16.0}]
set n 0
for {set col 0} {$col < 4} {incr col} {
    set cx [expr {$cap_x + $col * $cap_pitch}]
    if {$col == 0} {
        lassign {4 22.5 pgate VREG} rows size top bottom
    } else {
        lassign {3 26.67 ngate VSS} rows size top bottom
    }
    for {set row 0} {$row < $rows} {incr row} {
        set name [expr {$col == 0 ? "XCPG[expr {$row + 1}]" : "XCNG[incr n]"}]
        place sky130_fd_pr__cap_mim_m3_1 $name $cx [expr {$cap_top - $row * $cap_pitch}] w $size l $size
    }
    set low [expr {$cap_top - ($rows - 1) * $cap_pitch}]
    set xt [expr {$cx - 0.73}]
    vwire m4 $xt $low $cap_stack 2.0
    via3 $xt $cap_stack
    via2 $xt $cap_stack
    to ch4 $top [list $xt $cap_stack]
    set xb [expr {$cx + 4.0}]
    vwire m3 $xb $low $cap_stack 2.0
    via2 $xb $cap_stack
    to ch4 $bottom [list $xb $cap_stack]
}
set cap_right [expr {$cap_x + 3 * $cap_pitch + $cap_half}]

# ------------------------------------------------------------------------------
# R5 column
# ------------------------------------------------------------------------------
# 48 long units in series with a dummy at each end, linked on metal1 at
# alternate ends. Both ends of the chain come out at the top and meet vref and
# VSS in ch6.

set long_units 50
set long_x [expr {max($cap_right, $mirror_right) + 2.0 + $long_units * $res_pitch / 2.0}]
set long_top_pad [expr {[lindex $channel(ch6) 0] - 2.0}]
set long_cy [expr {$long_top_pad - $long_l / 2.0 - 1.0}]
place sky130_fd_pr__res_high_po_0p69 rlong $long_x $long_cy w 0.69 l $long_l nx $long_units viagt 100 viagb 100
set long_bot_pad [expr {$long_cy - $long_l / 2.0 - 1.0}]
set long_ring [expr {$long_l / 2.0 + 2.645}]

for {set k 1} {$k < $long_units - 2} {incr k} {
    set xa [unit_x $long_x $long_units $k]
    set xb [unit_x $long_x $long_units [expr {$k + 1}]]
    hwire m1 $xa $xb [expr {$k % 2 ? $long_bot_pad : $long_top_pad}] 0.6
}
to ch6 vref [list [unit_x $long_x $long_units 1] $long_top_pad]
to ch6 VSS  [list [unit_x $long_x $long_units [expr {$long_units - 2}]] $long_top_pad]
foreach k [list 0 [expr {$long_units - 1}]] {
    set xd [unit_x $long_x $long_units $k]
    vwire m1 $xd $long_top_pad [expr {$long_cy + $long_ring}] 0.4
    vwire m1 $xd $long_bot_pad [expr {$long_cy - $long_ring}] 0.4
}
to ch6 VSS [list [unit_x $long_x $long_units 0] [expr {$long_cy + $long_ring}]]

# ------------------------------------------------------------------------------
# Tracks, spines and ports
# ------------------------------------------------------------------------------

foreach key [array names span] {
    lassign $key chan net
    lassign $span($key) lo hi
    set ty [tracky $chan $net]
    if {[info exists spine_x($net)]} {
        set lo $spine_x($net)
        via1 $lo $ty
        if {![info exists reach($net)] || $reach($net) < $ty} { set reach($net) $ty }
    }
    hwire m1 $lo $hi $ty 0.4
}
foreach net $spines {
    if {![info exists reach($net)]} { error "spine $net meets no track" }
    vwire m2 $spine_x($net) 0 [expr {$reach($net) + 0.3}] 0.4
}

foreach net {VREG VSS pgate ngate ota_out vref vbe vptat dp} {
    set sx $spine_x($net)
    edge_port $net $sx
}

finish nanbgr_core
