# Magic script of the amplifier core: magic -dnull -noconsole -rcfile RC layout/thz_amplifier.tcl
# It writes thz_amplifier.gds into $env(LAYOUT_OUT).

set out [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out
foreach stale [glob -nocomplain *.mag *.ext *.gds] {file delete $stale}
load thz_amplifier -silent
snap internal
units microns
drc off

# PRIMITIVES

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {layer x y {wx 0.2} {wy 0.2}} {
    rect $layer [expr {$x - $wx/2.0}] [expr {$y - $wy/2.0}] [expr {$x + $wx/2.0}] [expr {$y + $wy/2.0}]
}

# Vias from metal $from up to metal $to, with a pad of minimum area on each metal between.
proc stack {x y from to} {
    for {set i $from} {$i < $to} {incr i} {
        via via$i $x $y
        if {$i > $from} {
            rect m$i [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
        }
    }
}

proc vwire {layer x y0 y1 {width 0.2}} {
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    rect $layer [expr {$x - $width/2.0}] [expr {$y0 - 0.15}] [expr {$x + $width/2.0}] [expr {$y1 + 0.15}]
}

proc hwire {layer y x0 x1 {width 0.3}} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    rect $layer [expr {$x0 - 0.15}] [expr {$y - $width/2.0}] [expr {$x1 + 0.15}] [expr {$y + $width/2.0}]
}

proc port_label {name layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# DEVICES
# Kit MOS cells with all gates joined on metal1. Each finger's source or drain is
# a metal2 stripe; stripe k sits at (k - nf/2) pitches from the centre, even k
# being drains. A mirrored device takes its terminals from the other end, so a
# pair's wiring is the mirror image of itself about the core's axis.

proc mos_size {type w l nf} {
    set edge [expr {[string match *pmos $type] ? 0.92 : 0.30}]
    return [list [expr {$nf*($l + 0.38) + $edge}] [expr {$w + 0.74}]]
}

proc mos {name type w l nf x y} {
    box values $x $y $x $y
    magic::gencell sg13g2::$type $name w $w l $l nf $nf conn_gates 1 viagate 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {$nf == 1} {
        # The lone bottom gate contact is under metal1's minimum area.
        set cx [expr {($x1 + $x2)/2.0}]
        set yb [expr {($y1 + $y2 - $w)/2.0 - 0.22}]
        rect m1 [expr {$cx - 0.15}] [expr {$yb - 0.5}] [expr {$cx + 0.15}] $yb
    }
    lassign [mos_size $type $w $l $nf] width height
    if {abs(($x2 - $x1) - $width) > 0.01 || abs(($y2 - $y1) - $height) > 0.01} {
        error "$name: drawn [expr {$x2 - $x1}] x [expr {$y2 - $y1}], expected $width x $height"
    }
    set cx [expr {($x1 + $x2)/2.0}]
    set cy [expr {($y1 + $y2)/2.0}]
    set pitch [expr {$l + 0.38}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$cx + ($k - $nf/2.0)*$pitch}]
    }
    return [dict create type $type w $w l $l nf $nf x1 $x1 y1 $y1 x2 $x2 y2 $y2 cx $cx cy $cy \
        stripes $stripes pitch $pitch gy [expr {$cy + $w/2.0 + 0.67}] mirrored 0]
}

# TERMINALS
# Every terminal ends in a via3 at an access point, from which a metal4 riser
# runs to its net's metal3 track in the channel above the row. Sources and
# drains of a multi-finger device are first joined by a metal3 strap, sources
# above the centre line and drains below it. Short-gate devices jog their
# source and drain outward, because three risers do not fit in one pitch.

proc access {dev term} {
    dict with dev {}
    set end [expr {$mirrored ? -1 : 1}]
    if {$term eq "G"} {
        set x [expr {$cx - $end*($nf/2.0 - 0.5)*$pitch}]
        rect m1 [expr {$x - 0.15}] [expr {$cy + $w/2.0 + 0.12}] [expr {$x + 0.15}] [expr {$gy + 0.25}]
        stack $x $gy 1 4
        return [list $x $gy]
    }
    set picked {}
    for {set k [expr {$term eq "D" ? 0 : 1}]} {$k <= $nf} {incr k 2} {
        lappend picked [lindex $stripes [expr {$mirrored ? $nf - $k : $k}]]
    }
    set y [expr {$nf == 1 ? $cy : ($term eq "D" ? $cy - $w/4.0 : $cy + $w/4.0)}]
    foreach x $picked {
        via via2 $x $y
        if {$w < 1.0} {rect m2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]}
    }
    set x [lindex $picked 0]
    if {[llength $picked] > 1} {
        hwire m3 $y [lindex $picked 0] [lindex $picked end]
    } else {
        rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
    if {$pitch < 0.82} {
        set outward [expr {($term eq "D" ? -0.6 : 0.6)*$end}]
        hwire m3 $y $x [expr {$x + $outward}] 0.5
        set x [expr {$x + $outward}]
    }
    via via3 $x $y
    return [list $x $y]
}

# CHANNELS
# Channel c lies above row c. Its tracks are listed from the bottom; a track
# "a|b" carries net a on the left half of the core and its mirror net b on the
# right half, so both see the same neighbours.

set risers {}
set tracks {}

proc track_index {channel net} {
    global channel_tracks
    set index 0
    foreach entry [dict get $channel_tracks $channel] {
        set halves [split $entry |]
        set side [lsearch -exact $halves $net]
        if {$side >= 0} {return [list $index [expr {[llength $halves] == 1 ? "full" : ($side ? "right" : "left")}]]}
        incr index
    }
    error "net $net has no track in channel $channel"
}

proc track_y {channel net} {
    global channel_base
    return [expr {[dict get $channel_base $channel] + 0.8 + 0.8*[lindex [track_index $channel $net] 0]}]
}

proc riser {net x y channel} {
    global risers tracks
    lassign [track_index $channel $net] index side
    if {$side eq "left" && $x > 0 || $side eq "right" && $x < 0} {
        error "$net reaches its half track in channel $channel from the wrong side"
    }
    set yt [track_y $channel $net]
    foreach other $risers {
        lassign $other rx ry0 ry1 rnet
        if {$rnet ne $net && abs($rx - $x) < 0.41 && $y < $ry1 + 0.4 && $yt > $ry0 - 0.4} {
            error "riser of $net at $x collides with $rnet"
        }
    }
    lappend risers [list $x $y $yt $net]
    vwire m4 $x $y $yt
    via via3 $x $yt
    dict lappend tracks "$channel $net" $x
}

proc hook {dev term net channel} {
    lassign [access $dev $term] x y
    riser $net $x $y $channel
}

# ROWS
# A row is a list of devices placed outward from the centre line: a centre
# device, or a mirrored pair whose right half takes the nets after the bar.
# Each entry: names, type, w (per finger), l, fingers, D G S nets.

proc place_row {entries y {cursor 1.5}} {
    set placed {}
    foreach entry $entries {
        lassign $entry names type w l nf nets
        lassign [mos_size $type $w $l $nf] width
        set halves [split $names /]
        set netsets [split $nets /]
        if {[llength $halves] == 1} {
            set dev [mos $names $type $w $l $nf [expr {-$width/2.0}] $y]
            lappend placed [list $dev [lindex $netsets 0]]
            set cursor [expr {$width/2.0 + 0.5}]
            continue
        }
        # short gates jog their source and drain risers outward
        set gap [expr {$l < 0.5 ? 2.4 : 1.0}]
        set cursor [expr {$cursor + $gap - 1.0}]
        set left [mos [lindex $halves 0] $type $w $l $nf [expr {-$cursor - $width}] $y]
        set right [mos [lindex $halves 1] $type $w $l $nf $cursor $y]
        dict set right mirrored 1
        lappend placed [list $left [lindex $netsets 0]] [list $right [lindex $netsets 1]]
        set cursor [expr {$cursor + $width + $gap}]
    }
    return $placed
}

# Matched pairs: units placed left to right in a common-centroid sequence
# with a dummy at each end, centred on the core's axis. Units right of the
# axis are mirrored, so the row is its own mirror image with the pair's nets
# exchanged. The row's entry is
# {sequence PATTERN {LETTER {type w l fingers nets} ...}}.
proc place_sequence {row pattern units y} {
    set widths {}
    foreach letter [split $pattern ""] {
        lassign [dict get $units $letter] type w l nf
        lappend widths [lindex [mos_size $type $w $l $nf] 0]
    }
    set x [expr {-([tcl::mathop::+ {*}$widths] + ([llength $widths] - 1)*0.5)/2.0}]
    set placed {}
    set index 0
    foreach letter [split $pattern ""] width $widths {
        lassign [dict get $units $letter] type w l nf nets
        set dev [mos "X$row$index$letter" $type $w $l $nf $x $y]
        if {[dict get $dev cx] > 0} {dict set dev mirrored 1}
        lappend placed [list $dev $nets]
        set x [expr {$x + $width + 0.5}]
        incr index
    }
    return $placed
}

# TAPS AND WELLS
# A tap strip runs under each row (ptap to vss, or ntap in the row's well) and
# its metal1 continues to the spine of its net.

proc tap_strip {kind net x1 x2 y {local 0}} {
    global taps
    if {$kind eq "n"} {
        rect psd $x1 $y $x2 [expr {$y + 0.6}]
        rect psc [expr {$x1 + 0.2}] [expr {$y + 0.17}] [expr {$x2 - 0.2}] [expr {$y + 0.43}]
    } else {
        rect nsd $x1 $y $x2 [expr {$y + 0.6}]
        rect nsc [expr {$x1 + 0.2}] [expr {$y + 0.17}] [expr {$x2 - 0.2}] [expr {$y + 0.43}]
    }
    if {!$local} {lappend taps [list $net $x1 $x2 [expr {$y + 0.3}]]}
}

# DESIGN
# Sizes follow cells/thz_ota.sp, cells/thz_cmfb.sp, cells/thz_pseudo_resistor.sp
# and cells/thz_amplifier.sp; widths are per finger. The left half of the core
# carries the gatep side (gatep, foldn, driven, outn) and the right half its
# mirror. Devices whose current is set elsewhere (the input pair, the cascodes,
# the CMFB pairs, the CMFB diode and its steered sinks) are drawn as few wide
# fingers. Mirrors of the bias block keep its 2 um finger width, because the
# kit's current per um depends on finger width and a wider finger would move
# the mirror ratio. The folding sinks (XMFP, XMFP2 and partners, 20 fingers
# each) are therefore still interdigitated two-finger units.
# The input pair is one row of four two-finger units a side in the order
# ABBABAAB, whose A and B centroids both lie on the axis while the row is the
# mirror image of itself with gatep and gaten exchanged. The CMFB pairs sit
# beyond it in the same row to save a channel of height.
# The reset inverter is split into mirrored halves: a 0.1 fF difference in
# rstb's coupling to gatep and gaten already moves the output by 1.5 mV at
# release.
# Each row lists its devices, then its channel's tracks from the bottom. A gate
# track never lies next to an output track, whose coupling would add to Cf.

set rows {
    {reset_n n vss {
        {XMIN1/XMIN2 sg13_lv_nmos 0.5 0.13 1 {rstb rst vss/rstb rst vss}}
        {XMRP/XMRN sg13_lv_nmos 2 0.13 2 {gatep rst outn/gaten rst outp}}
    } {gatep|gaten vss outn|outp rst rstb}}
    {reset_p p vdda {
        {XMIP1/XMIP2 sg13_lv_pmos 2 0.13 1 {rstb rst vdda/rstb rst vdda}}
        {XMQP/XMQN sg13_lv_pmos 2 0.13 2 {gatep rstb outn/gaten rstb outp}}
    } {gatep|gaten vdda outn|outp rst rstb}}
    {cascodes n vss {
        {XMD sg13_lv_nmos 8 4 1 {vcmc vcmc vss}}
        {XMSTN/XMSTP sg13_lv_nmos 8 4 1 {foldn vcmc vss/foldp vcmc vss}}
        {XMKN/XMKP sg13_lv_nmos 8 4 3 {driven vbnc foldn/drivep vbnc foldp}}
    } {vss vcmc foldn|foldp vbnc driven|drivep}}
    {sinks n vss {sequence DABBAABBAABBAABBAABBAD {
        A {sg13_lv_nmos 2.12 4 2 {foldn vbn sfn}}
        B {sg13_lv_nmos 2.12 4 2 {foldp vbn sfp}}
        D {sg13_lv_nmos 2.12 4 1 {vss vss vss}}
    }} {vss foldn sfn vbn sfp foldp vss}}
    {sinks_lower n vss {sequence DABBAABBAABBAABBAABBAD {
        A {sg13_lv_nmos 2.12 4 2 {sfn vbn vss}}
        B {sg13_lv_nmos 2.12 4 2 {sfp vbn vss}}
        D {sg13_lv_nmos 2.12 4 1 {vss vss vss}}
    }} {vss sfn vbn sfp vss}}
    {sources p vdda {
        {XMT sg13_lv_pmos 2 1 16 {tail vbp vdda}}
        {XMSN/XMSP sg13_lv_pmos 2 1 6 {srcn vbp vdda/srcp vbp vdda}}
        {XMCN/XMCP sg13_lv_pmos 6 0.5 2 {driven vbpc srcn/drivep vbpc srcp}}
        {XMTB/XMTA sg13_lv_pmos 2 1 4 {tailb vbp vdda/taila vbp vdda}}
    } {vdda vbp tail srcn|srcp vbpc driven|drivep tailb|taila}}
    {pair p tail {sequence DABBABAABD {
        A {sg13_lv_pmos 17.5 1 2 {foldn gatep tail}}
        B {sg13_lv_pmos 17.5 1 2 {foldp gaten tail}}
        D {sg13_lv_pmos 17.5 1 1 {tail tail tail}}
    }} {tailb|taila outn|outp vss vcm vcmc foldn gatep tail gaten foldp} {{tailb taila} {
        {XMBO/XMAO sg13_lv_pmos 4 1 2 {vss outn tailb/vss outp taila}}
        {XMBR/XMAR sg13_lv_pmos 4 1 2 {vcmc vcm tailb/vcmc vcm taila}}
    }}}
    {pseudo p vcm {
        {XRP1/XRN1 sg13_lv_pmos 0.5 8 1 {gatep vpr midp/gaten vpr midn}}
        {XRP2/XRN2 sg13_lv_pmos 0.5 8 1 {midp vpr outn/midn vpr outp}}
    } {midp|midn gatep|gaten vpr outn|outp}}
}

# Spine slots, from the core outward. "a|b" puts a on the left and b on the
# right, a lone net gets a spine on each side, and "<" or ">" keeps it to one.
# A lone net's track then reaches across the whole core, so a gate track
# beside it sees the same neighbour on both halves. The gate spines sit
# between the two supplies, and the reset lines outermost.
set spines {
    vss gatep|gaten vdda outn|outp driven|drivep foldn|foldp sfn|sfp inp|inn
    tailb|taila tail vcmc vcm vpr vbn vbnc vbp vbpc rst rstb
}

set ports {vdda vss inp inn outp outn drivep driven rst vcm vbp vbpc vbnc vbn vpr}

# ROW GEOMETRY
# Row r has its tap strip at its bottom, the devices 1.2 um above it, and its
# channel of metal3 tracks above the tallest device.

proc row_entries {entries} {
    if {[lindex $entries 0] ne "sequence"} {return $entries}
    set list {}
    dict for {letter unit} [lindex $entries 2] {
        lassign $unit type w l nf nets
        lappend list [list $letter $type $w $l $nf $nets]
    }
    return $list
}

set channel_base {}
set channel_tracks {}
set row_y {}
set y 0.0
set index 0
foreach row $rows {
    lassign $row name kind bulks entries channel outer
    set height 0.0
    foreach entry [concat [row_entries $entries] [lindex $outer 1]] {
        set height [expr {max($height, [lindex $entry 2] + 0.74)}]
    }
    dict set row_y $index $y
    set base [expr {$y + 1.2 + $height + 0.5}]
    dict set channel_base $index $base
    dict set channel_tracks $index $channel
    set y [expr {$base + 0.8*([llength $channel] + 1) + 0.6}]
    incr index
}
set rows_top $y

# ROWS
# A row may end in an outer part, {bulks entries}, whose mirrored pairs sit
# beyond the main part in wells of their own. The main part's tap then reaches
# its net's track through a riser at each end, because a metal1 line to the
# spines would cross the outer taps.

# One well for each bulk net; a second one takes the right half of the group.
proc wells {kind bulks placed y top index local} {
    foreach bulk $bulks side [expr {[llength $bulks] == 1 ? "all" : "left right"}] {
        set x1 1e9
        set x2 -1e9
        foreach item $placed {
            set dev [lindex $item 0]
            set cx [dict get $dev cx]
            if {$side eq "left" && $cx > 0 || $side eq "right" && $cx < 0} continue
            set x1 [expr {min($x1, [dict get $dev x1])}]
            set x2 [expr {max($x2, [dict get $dev x2])}]
        }
        tap_strip $kind $bulk [expr {$x1 - 0.5}] [expr {$x2 + 0.5}] $y $local
        if {$local} {
            hwire m1 [expr {$y + 0.3}] [expr {$x1 - 0.3}] [expr {$x2 + 0.3}] 0.4
            foreach x [list [expr {$x1 - 0.3}] [expr {$x2 + 0.3}]] {
                stack $x [expr {$y + 0.3}] 1 4
                riser $bulk $x [expr {$y + 0.3}] $index
            }
        }
        if {$kind eq "p"} {
            rect nwell [expr {$x1 - 0.8}] [expr {$y - 0.4}] [expr {$x2 + 0.8}] [expr {$top + 0.3}]
        }
    }
}

set taps {}
set index 0
foreach row $rows {
    lassign $row name kind bulks entries channel outer
    set y [dict get $row_y $index]
    if {[lindex $entries 0] eq "sequence"} {
        set placed [place_sequence $index [lindex $entries 1] [lindex $entries 2] [expr {$y + 1.2}]]
    } else {
        set placed [place_row $entries [expr {$y + 1.2}]]
    }
    set groups [list [list $bulks $placed [expr {$outer ne ""}]]]
    if {$outer ne ""} {
        set half 0.0
        foreach item $placed {
            set dev [lindex $item 0]
            set half [expr {max($half, abs([dict get $dev x1]), abs([dict get $dev x2]))}]
        }
        set outer_placed [place_row [lindex $outer 1] [expr {$y + 1.2}] [expr {$half + 4.0}]]
        lappend groups [list [lindex $outer 0] $outer_placed 0]
        set placed [concat $placed $outer_placed]
    }
    set top $y
    foreach item $placed {
        lassign $item dev nets
        foreach term {D G S} net $nets {hook $dev $term $net $index}
        set top [expr {max($top, [dict get $dev y2])}]
    }

    # wells and taps
    foreach group $groups {
        lassign $group group_bulks group_placed local
        wells $kind $group_bulks $group_placed $y $top $index $local
    }
    incr index
}

# SPINES AND TRACKS
# Spines are vertical metal4 beside the rows and the array, at slots that are
# the same distance from the axis on both sides.

proc place_spines {} {
    global spines spine_x tracks taps
    set half 0.0
    dict for {key xs} $tracks {
        foreach x $xs {set half [expr {max($half, abs($x))}]}
    }
    foreach tap $taps {
        lassign $tap net x1 x2
        set half [expr {max($half, abs($x1), abs($x2))}]
    }
    set spine_x {}
    set slot 0
    foreach entry $spines {
        set offset [expr {$half + 2.0 + 0.8*$slot}]
        if {[string match *|* $entry]} {
            lassign [split $entry |] left right
            dict set spine_x $left [list [expr {-$offset}]]
            dict set spine_x $right [list $offset]
        } elseif {[string index $entry end] eq "<"} {
            dict set spine_x [string range $entry 0 end-1] [list [expr {-$offset}]]
        } elseif {[string index $entry end] eq ">"} {
            dict set spine_x [string range $entry 0 end-1] [list $offset]
        } else {
            dict set spine_x $entry [list [expr {-$offset}] $offset]
        }
        incr slot
    }
}

# Each track runs from its risers to its net's spines. A listed track of a
# supply with no risers is drawn anyway, from spine to spine, as a shield.
proc draw_wiring {} {
    global tracks taps spine_x ports channel_tracks
    set spans {}
    dict for {channel entries} $channel_tracks {
        foreach entry $entries {
            foreach net [split $entry |] {
                set xs {}
                if {[dict exists $tracks "$channel $net"]} {set xs [dict get $tracks "$channel $net"]}
                set y [track_y $channel $net]
                if {[dict exists $spine_x $net]} {
                    foreach sx [dict get $spine_x $net] {
                        lappend xs $sx
                        via via3 $sx $y
                        dict lappend spans "$net $sx" $y
                    }
                }
                if {[llength $xs] < 2} {error "track of $net in channel $channel leads nowhere"}
                hwire m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
            }
        }
    }
    foreach tap $taps {
        lassign $tap net x1 x2 y
        set xs [list $x1 $x2 {*}[dict get $spine_x $net]]
        hwire m1 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.4
        foreach sx [dict get $spine_x $net] {
            stack $sx $y 1 4
            dict lappend spans "$net $sx" $y
        }
    }
    dict for {key ys} $spans {
        lassign $key net sx
        set y0 [tcl::mathfunc::min {*}$ys]
        set y1 [expr {max([tcl::mathfunc::max {*}$ys], $y0 + 1.0)}]
        vwire m4 $sx $y0 $y1
        if {[lsearch -exact $ports $net] >= 0 && $sx == [lindex [dict get $spine_x $net] 0]} {
            port_label $net m4 $sx $y1
        }
    }
}

# CAPACITOR ARRAY
# One 6.4 um cap_cmim unit on an 8 um pitch. The top plates face the OTA
# inputs and the bottom plates the driven side. A is Cin on gatep, B Cin on
# gaten, a and b the feedback units, D a dummy with its plates shorted and tied
# to vss. Rows hold one top-plate net each and the pattern is point-symmetric
# with A and B exchanged, so both pairs share one centroid. A ring of dummies
# surrounds the array, and six inner dummies put the centroids of the 36 A and
# 36 B units exactly on the array's centre.

set cap_pattern {
    DDDDDDDDDDDD
    DBBBBDBBBBBD
    DAAAAADAAAAD
    DAAAADAAAAAD
    DBBBBBbBBBBD
    DAAAAaAAAAAD
    DBBBBBDBBBBD
    DBBBBDBBBBBD
    DAAAAADAAAAD
    DDDDDDDDDDDD
}
set cap_nets {
    A {gatep inp} B {gaten inn} a {gatep outn} b {gaten outp} D {vss vss}
}

proc cap_unit {name x y} {
    box values [expr {$x - 3.8}] [expr {$y - 3.8}] [expr {$x - 3.8}] [expr {$y - 3.8}]
    magic::gencell sg13g2::cap_cmim $name w 6.4 l 6.4
}

# Top plate down to metal4: a TopMetal1 tab, TopVia1 at least 1.17 um from the
# MIM contact, and via4 under it.
proc top_access {x y} {
    rect m6 [expr {$x - 0.82}] [expr {$y + 2.9}] [expr {$x + 0.82}] [expr {$y + 5.3}]
    via via5 $x [expr {$y + 4.5}] 0.62 0.62
    rect m5 [expr {$x - 0.41}] [expr {$y + 4.09}] [expr {$x + 0.41}] [expr {$y + 4.91}]
    via via4 $x [expr {$y + 4.5}]
    return [list $x [expr {$y + 4.5}]]
}

# Bottom plate down to metal4: a metal5 tab, via4 kept 0.81 um from the MIM.
proc bottom_access {x y} {
    rect m5 [expr {$x - 0.3}] [expr {$y + 3.7}] [expr {$x + 0.3}] [expr {$y + 4.8}]
    via via4 $x [expr {$y + 4.5}]
    return [list $x [expr {$y + 4.5}]]
}

proc draw_array {first_channel y0} {
    global cap_pattern cap_nets channel_base channel_tracks
    set rows [lreverse $cap_pattern]
    set columns [string length [lindex $rows 0]]
    set x0 [expr {-($columns - 1)*4.0}]

    # channel geometry first: the nets of each row, in order
    set y $y0
    set channel $first_channel
    foreach row $rows {
        set present [concat {*}[lmap letter [split $row ""] {dict get $cap_nets $letter}]]
        set nets [lmap net {inp inn gatep gaten vss outn outp} {
            expr {[lsearch -exact $present $net] >= 0 ? $net : [continue]}
        }]
        dict set channel_base $channel [expr {$y + 7.6 + 0.9}]
        dict set channel_tracks $channel $nets
        set y [expr {$y + 7.6 + 0.9 + 0.8*([llength $nets] + 1) + 1.7}]
        incr channel
    }

    # A row on gaten is drawn as the mirror image of one on gatep, walking
    # from the right and tapping to the right, so both sides see alike wiring.
    set y $y0
    set channel $first_channel
    foreach row $rows {
        set yc [expr {$y + 3.8}]
        set side [expr {[string first A $row] < 0 && [string first B $row] >= 0 ? -1 : 1}]
        set previous ""
        for {set step 0} {$step < $columns} {incr step} {
            set column [expr {$side > 0 ? $step : $columns - 1 - $step}]
            set letter [string index $row $column]
            set xc [expr {$x0 + 8.0*$column}]
            cap_unit "C$channel.$column" $xc $yc
            lassign [dict get $cap_nets $letter] top bottom
            if {$letter eq "D"} {
                set point [top_access $xc $yc]
                rect m5 [expr {$xc - 0.41}] [expr {$yc + 3.7}] [expr {$xc + 0.41}] [expr {$yc + 4.5}]
                riser vss {*}$point $channel
                set previous ""
                continue
            }
            lassign $previous ptop pbottom
            if {$previous ne "" && $top eq $ptop} {
                set edge [expr {$xc - 3.0*$side}]
                rect m6 [expr {min($edge, $edge - 2.0*$side)}] [expr {$yc - 1.0}] [expr {max($edge, $edge - 2.0*$side)}] [expr {$yc + 1.0}]
            } else {
                riser $top {*}[top_access $xc $yc] $channel
            }
            if {$previous ne "" && $bottom eq $pbottom} {
                set edge [expr {$xc - 3.8*$side}]
                rect m5 [expr {min($edge, $edge - 0.4*$side)}] [expr {$yc - 3.8}] [expr {max($edge, $edge - 0.4*$side)}] [expr {$yc + 3.8}]
            } else {
                riser $bottom {*}[bottom_access [expr {$xc - 2.5*$side}] $yc] $channel
            }
            set previous [list $top $bottom]
        }
        set y [expr {$y + 7.6 + 0.9 + 0.8*([llength [dict get $channel_tracks $channel]] + 1) + 1.7}]
        incr channel
    }
}

# BUILD
draw_array [llength $rows] [expr {$rows_top + 2.0}]
place_spines
draw_wiring

# OUTPUT
select top cell
gds write thz_amplifier.gds
quit -noprompt
