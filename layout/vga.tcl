# devices from the sizing file

proc read_sizes {root path} {
    global device unplaced vga_ports
    source [file join $root lib luzag netlist.tcl]
    set sizes [luzag::netlist::read_sizes $path]
    set vga_ports [dict get $sizes ports]
    foreach {name kind drain gate source bulk width length fingers} [dict get $sizes devices] {
        set supply [dict get {nmos vss pmos vdd} $kind]
        if {$bulk ne $supply} {
            error "$name has bulk $bulk, but a $kind here always sits on $supply"
        }
        set device($name) [dict create kind $kind d $drain g $gate s $source w $width l $length]
        set unplaced($name) $fingers
    }
}

proc finger {token} {
    global device
    if {[string match dummy/* $token]} {
        set twin $device([string range $token 6 end])
        set net [dict get {nmos vss pmos vdd} [dict get $twin kind]]
        return [dict merge $twin [dict create d $net g $net s $net]]
    }
    return $device($token)
}

proc take {name {count all}} {
    global unplaced
    switch -- $count {
        all {set count $unplaced($name)}
        half {set count [expr {($unplaced($name) + 1) / 2}]}
    }
    if {$count > $unplaced($name)} {
        error "$name has $unplaced($name) fingers left, not $count"
    }
    incr unplaced($name) -$count
    return [lrepeat $count $name]
}

proc dummy {twin} {
    return [list dummy/$twin]
}

# ABBA units, the pattern reversed on odd rows so that both devices share one centroid
proc abba {first second rows row unit} {
    global unplaced
    set per_row [expr {$unplaced($first) / ($rows - $row)}]
    if {$unplaced($second) != $unplaced($first)} {
        error "$first and $second must have the same number of fingers"
    }
    if {$per_row % $unit} {
        error "$first: $per_row fingers in a row do not make units of $unit"
    }
    set tokens {}
    for {set i 0} {$i < 2 * $per_row / $unit} {incr i} {
        set outer [expr {$i % 4 == 0 || $i % 4 == 3}]
        if {$row % 2} {set outer [expr {!$outer}]}
        lappend tokens {*}[take [expr {$outer ? $first : $second}] $unit]
    }
    return $tokens
}

# cut a row of fingers into PCells that share diffusion
#
# Each PCell carries one finger width and length. Neighbouring fingers share the
# diffusion between them, so a new PCell starts wherever the shared net would differ.

proc chain {fingers start left} {
    set first [finger [lindex $fingers $start]]
    set size [list [dict get $first kind] [dict get $first w] [dict get $first l]]
    set nets [list $left]
    for {set k $start} {$k < [llength $fingers]} {incr k} {
        set f [finger [lindex $fingers $k]]
        if {[list [dict get $f kind] [dict get $f w] [dict get $f l]] ne $size} break
        if {$left eq [dict get $f d]} {
            set left [dict get $f s]
        } elseif {$left eq [dict get $f s]} {
            set left [dict get $f d]
        } else {
            break
        }
        lappend nets $left
    }
    return $nets
}

proc segments {fingers} {
    set result {}
    set k 0
    while {$k < [llength $fingers]} {
        set f [finger [lindex $fingers $k]]
        set best {}
        foreach left [lsort -unique [list [dict get $f s] [dict get $f d]]] {
            set nets [chain $fingers $k $left]
            if {[llength $nets] > [llength $best]} {set best $nets}
        }
        set count [expr {[llength $best] - 1}]
        lappend result [list [lrange $fingers $k [expr {$k + $count - 1}]] $best]
        incr k $count
    }
    return $result
}

# drawing helpers, all in um on the 5 nm grid

proc snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc pcell {kind w l nf} {
    global pcells
    set key [list $kind $w $l $nf]
    if {![info exists pcells($key)]} {
        set pcells($key) [magic::gencell_makecell sg13g2::sg13_hv_$kind \
            w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 doports 0]
    }
    return $pcells($key)
}

# wiring sizes
#
# Widths allow 1 mA per um of Metal2 or Metal3. A supply column carries the
# whole 3.5 mA, a row's supply track at most the 1.1 mA of half a tail, and the
# tails carry up to 1.2 mA (tin) and 2.2 mA (tld). The rest is bias or signal.

set track_width [dict create vdd 1.6 vss 1.6 tin 1.2 tld 1.6]
set column_width [dict create vdd 4.0 vss 4.0 tin 2.0 tld 2.4]
set gate_track 0.5
set track_space 0.4
set segment_space 0.6

# Signal tracks keep a wider space from their neighbours, because the tracks run
# side by side over the whole row and that coupling loads the outputs.
set signals {inp inn outp outn}

proc space_between {a b} {
    global signals track_space
    if {$a in $signals || $b in $signals} {return 1.2}
    return $track_space
}

proc width_of {table net fallback} {
    if {[dict exists $table $net]} {return [dict get $table $net]}
    return $fallback
}

# The kit's MOS generator, with the gate contacted at the top only, puts contact
# centres 0.19 um from each gate and 0.15 um inside the diffusion ends, and
# centres the cell on its poly, 0.095 um above the middle of the device. Its
# Metal2 stripes stop 0.03 um inside the diffusion, and each gate's via pad is
# 0.22 um narrower than the gate and starts 0.075 um above the diffusion.
set gate_to_contact 0.19
set contact_end 0.15
set poly_offset 0.095
set stripe_inset 0.03
set pad_narrowing 0.22
set pad_rise 0.075

# one row of devices
#
# Gates are contacted at the top only and run on Metal2 stubs up to Metal3 gate
# tracks above the row. Source and drain stripes (Metal1 and Metal2 from the
# PCell) meet Metal3 tracks over and below the devices. A tie strip runs under
# the row. Each track goes on the rails list and is joined in the side channel.

proc draw_row {name kind fingers ytop} {
    global track_width gate_track track_space segment_space rails rows
    global gate_to_contact contact_end poly_offset stripe_inset pad_narrowing pad_rise

    set supply [dict get {nmos vss pmos vdd} $kind]
    set segs [segments $fingers]

    # gate tracks, ordered so that no input runs beside the output it drives
    set gate_nets {}
    foreach token $fingers {
        set net [dict get [finger $token] g]
        if {$net ni $gate_nets} {lappend gate_nets $net}
    }
    set ordered {}
    foreach net [list outn inn $supply inp outp] {
        if {$net in $gate_nets} {lappend ordered $net}
    }
    foreach net $gate_nets {
        if {$net ni $ordered} {lappend ordered $net}
    }
    set gate_nets $ordered
    set gate_top [dict create]
    set top $ytop
    set above ""
    foreach net $gate_nets {
        if {$above ne ""} {set top [expr {$top - [space_between $above $net]}]}
        dict set gate_top $net $top
        set top [expr {$top - $gate_track}]
        set above $net
    }
    set y0 [expr {$top - 0.6}]

    # place the PCells, top edges of the diffusion aligned at y0
    set stripes {}
    set stubs {}
    set x 0.0
    set wmax 0.0
    foreach seg $segs {
        lassign $seg tokens nets
        set f [finger [lindex $tokens 0]]
        set w [dict get $f w]
        set l [dict get $f l]
        set nf [llength $tokens]
        set pitch [expr {$l + 2 * $gate_to_contact}]
        set core [expr {$nf * $pitch + 2 * $contact_end}]
        set cell [pcell $kind $w $l $nf]
        box values 0 0 0 0
        getcell $cell child 0 0 parent [snap [expr {$x + $core / 2.0}]] \
            [snap [expr {$y0 - $w / 2.0 + $poly_offset}]]
        for {set k 0} {$k <= $nf} {incr k} {
            lappend stripes [list [lindex $nets $k] [expr {$x + $contact_end + $k * $pitch}] \
                [expr {$y0 - $w + $stripe_inset}]]
        }
        for {set k 0} {$k < $nf} {incr k} {
            set net [dict get [finger [lindex $tokens $k]] g]
            lappend stubs [list $net [expr {$x + $contact_end + ($k + 0.5) * $pitch}] \
                [expr {$l - $pad_narrowing}]]
        }
        set wmax [expr {max($wmax, $w)}]
        set x [expr {$x + $core + $segment_space}]
    }
    set xright [expr {$x - $segment_space}]

    # source and drain tracks, nets of short devices first
    #
    # outp and outn take the two ends of the stack, with the supply next to
    # outn, so that the differential outputs never run side by side.
    set lowest [dict create]
    foreach stripe $stripes {
        lassign $stripe net xc bottom
        if {![dict exists $lowest $net] || [dict get $lowest $net] < $bottom} {
            dict set lowest $net $bottom
        }
    }
    set sd_nets {}
    foreach pair [lsort -real -decreasing -index 1 [lmap net [dict keys $lowest] {list $net [dict get $lowest $net]}]] {
        if {[lindex $pair 0] ni [list $supply outn]} {lappend sd_nets [lindex $pair 0]}
    }
    if {[dict exists $lowest $supply]} {lappend sd_nets $supply}
    if {[dict exists $lowest outn]} {lappend sd_nets outn}
    set sd_top [dict create]
    set top [expr {$y0 - 0.2}]
    set above ""
    foreach net $sd_nets {
        if {$above ne ""} {set top [expr {$top - [space_between $above $net]}]}
        dict set sd_top $net $top
        set top [expr {$top - [width_of $track_width $net 0.6]}]
        set above $net
    }
    set tracks_bottom $top

    # tie strip under the tallest device
    set tie_top [expr {$y0 - $wmax - 0.7}]
    set tie_mid [expr {$tie_top - 0.3}]
    set tie_bottom [expr {$tie_top - 0.6}]
    set tie [dict get {nmos {hvpsd hvpsc} pmos {hvnsd hvnsc}} $kind]
    paint_box [lindex $tie 0] -0.3 $tie_bottom [expr {$xright + 0.3}] $tie_top
    paint_box [lindex $tie 1] -0.15 [expr {$tie_mid - 0.15}] [expr {$xright + 0.15}] [expr {$tie_mid + 0.15}]
    paint_box m1 -0.25 [expr {$tie_mid - 0.25}] [expr {$xright + 0.25}] [expr {$tie_mid + 0.25}]

    # stripes down to their tracks
    set reach [dict create]
    foreach stripe $stripes {
        lassign $stripe net xc bottom
        set t [dict get $sd_top $net]
        set b [expr {$t - [width_of $track_width $net 0.6]}]
        set low $b
        if {$net eq $supply} {set low [expr {min($b, $tie_bottom)}]}
        if {$low < $bottom} {
            paint_box m2 [expr {$xc - 0.1}] $low [expr {$xc + 0.1}] [expr {$bottom + 0.1}]
        }
        paint_box via2 [expr {$xc - 0.1}] [expr {$b + 0.05}] [expr {$xc + 0.1}] [expr {$t - 0.05}]
        if {$net eq $supply} {
            paint_box via1 [expr {$xc - 0.1}] [expr {$tie_mid - 0.15}] [expr {$xc + 0.1}] [expr {$tie_mid + 0.15}]
        }
        dict lappend reach $net $xc
    }

    # gate stubs up to their tracks
    set greach [dict create]
    foreach stub $stubs {
        lassign $stub net xf pad
        set t [dict get $gate_top $net]
        set b [expr {$t - $gate_track}]
        paint_box m2 [expr {$xf - $pad / 2.0}] [expr {$y0 + $pad_rise}] [expr {$xf + $pad / 2.0}] $t
        set half [expr {max(0.1, $pad / 2.0 - 0.05)}]
        paint_box via2 [expr {$xf - $half}] [expr {$b + 0.05}] [expr {$xf + $half}] [expr {$t - 0.05}]
        dict lappend greach $net $xf
    }

    # rails for the channel
    foreach net $sd_nets {
        set t [dict get $sd_top $net]
        set xs [dict get $reach $net]
        lappend rails [list $net [expr {min(0.0, [tcl::mathfunc::min {*}$xs] - 0.3)}] \
            [expr {$t - [width_of $track_width $net 0.6]}] $t [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
    }
    foreach net $gate_nets {
        set t [dict get $gate_top $net]
        set xs [dict get $greach $net]
        lappend rails [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] \
            [expr {$t - $gate_track}] $t [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]]
    }

    set bottom [expr {min($tie_bottom, $tracks_bottom)}]
    lappend rows [list $name $kind $ytop $bottom $xright $y0 $tie_bottom]
    return $bottom
}

# floor plan, top to bottom: PMOS rows in one NWell, then the input pair with
# the load pair and the common-mode sense beside it, then the NMOS mirrors

proc floor_plan {} {
    global unplaced
    set plan {}
    lappend plan p1 pmos [concat [dummy MP1] [abba MP1 MP2 2 0 2] [dummy MP1]]
    lappend plan p2 pmos [concat [dummy MP1] [abba MP1 MP2 2 1 2] [dummy MP1]]
    lappend plan p3 pmos [concat [dummy MPT1] [abba MPT1 MPT2 1 0 1] [dummy MPT1] \
        [take MPB] [take MPA] [take MPL] [take MPD] [take MPX] [take MPV]]
    lappend plan n1 nmos [concat [dummy MI1] [abba MI1 MI2 2 0 2] [dummy MI1] \
        [dummy ML1] [abba ML1 ML2 1 0 1] [dummy ML1]]
    lappend plan n2 nmos [concat [dummy MI1] [abba MI1 MI2 2 1 2] [dummy MI1] \
        [dummy MC1] [take MC1] [take MC3] [take MC4] [take MC2] [dummy MC1]]
    lappend plan m1 nmos [concat [take MTL half] [take MDL] [take MV1] [take MV2]]
    lappend plan m2 nmos [concat [take MTL] [take MCS] [take MCD]]
    lappend plan m3 nmos [concat [take MTI0] [take MTC] [take MREF] [take MNA] [take MNT] [take MNB]]

    foreach name [lsort [array names unplaced]] {
        if {$unplaced($name)} {error "$name has $unplaced($name) fingers that no row places"}
    }
    return $plan
}

proc draw_rows {plan} {
    global rails rows

    # every PCell exists before the top cell is opened
    foreach {name kind fingers} $plan {
        foreach seg [segments $fingers] {
            set f [finger [lindex $seg 0 0]]
            pcell $kind [dict get $f w] [dict get $f l] [llength [lindex $seg 0]]
        }
    }

    load vga
    set rails {}
    set rows {}
    set y 0.0
    set previous ""
    foreach {name kind fingers} $plan {
        if {$previous ne "" && $previous ne $kind} {
            set y [expr {$y - 2.0}]
        }
        set y [expr {[draw_row $name $kind $fingers $y] - 0.8}]
        set previous $kind
    }

    # NWell over the PMOS rows
    set wells {}
    foreach row $rows {
        lassign $row name kind top bottom xright y0 tie_bottom
        if {$kind eq "pmos"} {lappend wells $top $tie_bottom $xright}
    }
    set top [tcl::mathfunc::max {*}[lmap {t b x} $wells {set t}]]
    set bottom [tcl::mathfunc::min {*}[lmap {t b x} $wells {set b}]]
    set right [tcl::mathfunc::max {*}[lmap {t b x} $wells {set x}]]
    paint_box nwell -1.0 [expr {$bottom - 1.0}] [expr {$right + 1.0}] [expr {$top + 0.5}]
    return [expr {$top + 0.5}]
}

# side channel, guard ring and ports
#
# Every net that leaves its row, and every port, gets a Metal2 column right of
# the rows. Columns whose spans do not overlap share a lane. Ports run on to
# the nearer edge, vdd to the top and vss to the bottom.

proc draw_channel {well_top} {
    global rails rows column_width vga_ports

    set core_right [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 4}]]
    set ring_width 0.8
    set inner_left -2.0
    set inner_top [expr {max($well_top, 0.0) + 1.5}]
    set inner_bottom [expr {[lindex $rows end 3] - 1.0}]
    set outer_left [expr {$inner_left - $ring_width}]
    set outer_top [expr {$inner_top + $ring_width}]
    set outer_bottom [expr {$inner_bottom - $ring_width}]

    # column spans
    set span [dict create]
    foreach rail $rails {
        lassign $rail net x1 y1 y2 x2
        dict lappend span $net $y1 $y2
    }
    set column_nets {}
    foreach net [concat {outp tin outn inp inn tld} [dict keys $span] $vga_ports] {
        if {$net in $column_nets || $net in {vdd vss}} continue
        if {![dict exists $span $net]} {error "port $net reaches no device"}
        if {$net in $vga_ports || [llength [dict get $span $net]] > 2} {lappend column_nets $net}
    }
    lappend column_nets vdd vss

    set edge [dict create]
    foreach net $column_nets {
        set ys [dict get $span $net]
        set bottom [tcl::mathfunc::min {*}$ys]
        set top [tcl::mathfunc::max {*}$ys]
        if {$net in $vga_ports} {
            switch -- $net {
                vdd {set side top}
                vss {set side bottom}
                default {set side [expr {$outer_top - $top < $bottom - $outer_bottom ? "top" : "bottom"}]}
            }
            dict set edge $net $side
            if {$side eq "top"} {set top $outer_top} else {set bottom $outer_bottom}
        }
        dict set span $net [list $bottom $top]
    }

    # lanes
    set lanes {}
    set lane_of [dict create]
    foreach net $column_nets {
        set w [width_of $column_width $net 0.8]
        lassign [dict get $span $net] bottom top
        set found -1
        for {set i 0} {$i < [llength $lanes]} {incr i} {
            lassign [lindex $lanes $i] lane_width taken
            if {$lane_width != $w} continue
            set free 1
            foreach {b t} $taken {
                if {$bottom < $t + 1.0 && $top > $b - 1.0} {set free 0}
            }
            if {$free} {set found $i; break}
        }
        if {$found < 0} {
            lappend lanes [list $w {}]
            set found [expr {[llength $lanes] - 1}]
        }
        lset lanes $found 1 [concat [lindex $lanes $found 1] $bottom $top]
        dict set lane_of $net $found
    }
    set lane_nets [dict create]
    dict for {net lane} $lane_of {dict lappend lane_nets $lane $net}
    set x [expr {$core_right + 1.5}]
    set lane_x {}
    set previous {}
    for {set i 0} {$i < [llength $lanes]} {incr i} {
        set nets [dict get $lane_nets $i]
        if {$i > 0} {
            set gap 0.6
            foreach net [concat $previous $nets] {
                if {$net in {outp outn}} {set gap 1.2}
            }
            set x [expr {$x + $gap}]
        }
        lappend lane_x $x
        set x [expr {$x + [lindex $lanes $i 0]}]
        set previous $nets
    }
    set inner_right [expr {$x + 1.5}]
    set outer_right [expr {$inner_right + $ring_width}]

    # P+ guard ring round the core, tied to vss
    #
    # The contact strips stop short of the corners, so that no two of them
    # overlap where Magic cuts the contact squares.
    foreach {x1 y1 x2 y2} [list \
            $outer_left $outer_bottom $outer_right $inner_bottom \
            $outer_left $inner_top $outer_right $outer_top \
            $outer_left $inner_bottom $inner_left $inner_top \
            $inner_right $inner_bottom $outer_right $inner_top] {
        paint_box hvpsd $x1 $y1 $x2 $y2
        paint_box m1 [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    }
    set mid [expr {$ring_width / 2.0}]
    paint_box hvpsc [expr {$outer_left + 0.5}] [expr {$outer_bottom + $mid - 0.15}] \
        [expr {$outer_right - 0.5}] [expr {$outer_bottom + $mid + 0.15}]
    paint_box hvpsc [expr {$outer_left + 0.5}] [expr {$outer_top - $mid - 0.15}] \
        [expr {$outer_right - 0.5}] [expr {$outer_top - $mid + 0.15}]
    paint_box hvpsc [expr {$outer_left + $mid - 0.15}] [expr {$outer_bottom + 0.5}] \
        [expr {$outer_left + $mid + 0.15}] [expr {$outer_top - 0.5}]
    paint_box hvpsc [expr {$outer_right - $mid - 0.15}] [expr {$outer_bottom + 0.5}] \
        [expr {$outer_right - $mid + 0.15}] [expr {$outer_top - 0.5}]

    # columns and the rails into them
    set column [dict create]
    foreach net $column_nets {
        set cx1 [lindex $lane_x [dict get $lane_of $net]]
        set cx2 [expr {$cx1 + [width_of $column_width $net 0.8]}]
        dict set column $net [list $cx1 $cx2]
        lassign [dict get $span $net] bottom top
        paint_box m2 $cx1 $bottom $cx2 $top
        foreach rail $rails {
            lassign $rail rnet rx1 ry1 ry2 rx2
            if {$rnet ne $net} continue
            paint_box m3 $rx1 $ry1 $cx2 $ry2
            paint_box via2 [expr {$cx1 + 0.05}] [expr {$ry1 + 0.05}] [expr {$cx2 - 0.05}] [expr {$ry2 - 0.05}]
        }
    }
    lassign [dict get $column vss] cx1 cx2
    paint_box via1 [expr {$cx1 + 0.1}] [expr {$outer_bottom + $mid - 0.2}] \
        [expr {$cx2 - 0.1}] [expr {$outer_bottom + $mid + 0.2}]

    # rails of nets that stay in their row
    foreach rail $rails {
        lassign $rail net rx1 ry1 ry2 rx2
        if {$net ni $column_nets} {paint_box m3 $rx1 $ry1 $rx2 $ry2}
    }

    # every vss rail also drops onto the left side of the ring
    foreach rail $rails {
        lassign $rail net rx1 ry1 ry2 rx2
        if {$net ne "vss"} continue
        paint_box m3 [expr {$inner_left + 0.05}] $ry1 [expr {$rx1 + 0.5}] $ry2
        paint_box m1 [expr {$inner_left - 0.3}] $ry1 [expr {$inner_left + 1.0}] $ry2
        paint_box m2 [expr {$inner_left + 0.05}] $ry1 [expr {$inner_left + 0.95}] $ry2
        paint_box via1 [expr {$inner_left + 0.15}] [expr {$ry1 + 0.1}] [expr {$inner_left + 0.45}] [expr {$ry2 - 0.1}]
        paint_box via2 [expr {$inner_left + 0.55}] [expr {$ry1 + 0.1}] [expr {$inner_left + 0.85}] [expr {$ry2 - 0.1}]
    }

    # port labels where the columns meet the edge
    set index 0
    foreach net $vga_ports {
        lassign [dict get $column $net] cx1 cx2
        if {[dict get $edge $net] eq "top"} {
            set y1 [expr {$outer_top - 1.0}]
        } else {
            set y1 $outer_bottom
        }
        box values [snap $cx1]um [snap $y1]um [snap $cx2]um [snap [expr {$y1 + 1.0}]]um
        label $net c m2
        select area label
        port make [incr index]
        switch -- $net {
            vdd {port use power; port class bidirectional}
            vss {port use ground; port class bidirectional}
            outp - outn {port use signal; port class output}
            default {port use signal; port class input}
        }
        select clear
    }
}

proc build {root} {
    drc off
    units microns
    read_sizes $root [file join $root cells vga.sizes.tcl]
    set plan [floor_plan]
    set well_top [draw_rows $plan]
    draw_channel $well_top
    set path [file join $root build gds vga.gds]
    file mkdir [file dirname $path]
    gds write $path
}

set root [file dirname [file dirname [file normalize [info script]]]]
file delete -force [file join $root build gds vga.gds]
if {[catch {build $root} message]} {
    puts stderr "layout/vga.tcl: $message"
    exit 1
}
quit -noprompt
