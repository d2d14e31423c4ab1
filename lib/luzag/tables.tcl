namespace eval luzag::tables {
    # Rows of each group of (finger width, L, VDS, VSB) are kept in the order of VGS, with the current as
    # its log and every other quantity divided by the current, since those ratios move little between two
    # rows where g1 and Sid themselves change by a third in weak inversion. gds is kept as its log, since
    # near the saturation edge it fell threefold between the former VDS grid points of 0.3 and 0.6 V, and a
    # straight line between them read it 2.4 times too large (the device check of S1P1 at 0.39 V, in a
    # drawing since mended). The capacitances are kept per finger.
    variable stride 11
    variable hint_step 0.1
    variable threshold_current 100e-9

    variable grids
    variable groups
    variable hints
    variable thresholds
    variable bases
    variable loaded {}
}

proc luzag::tables::model {kind} {
    return [dict get {nmos sg13_hv_nmos pmos sg13_hv_pmos} $kind]
}

# One corner's tables of both devices at the given finger widths, indexed once. The answer names the
# corner's tables in every later read.
proc luzag::tables::load {folder corner fingers} {
    variable loaded
    set folder [file normalize $folder]
    foreach kind {nmos pmos} {
        foreach finger $fingers {
            set table [list $folder $corner $kind [format %g $finger]]
            if {$table in $loaded} continue
            index $table [luzag::characterise::read_table \
                [luzag::characterise::table_path $folder [model $kind] $corner $finger]]
            lappend loaded $table
        }
    }
    return [list $folder $corner]
}

proc luzag::tables::index {table rows} {
    variable grids
    variable groups
    variable hints
    variable thresholds
    variable threshold_current
    lassign $table folder corner kind finger
    set sorted {}
    set lengths {}
    foreach row $rows {
        set key [lmap column {l_um vds_v vsb_v} {format %g [dict get $row $column]}]
        dict lappend sorted $key [list [dict get $row vgs_v] $row]
        dict lappend lengths [lindex $key 0] [lindex $key 1] [lindex $key 2]
    }
    dict for {length values} $lengths {
        set vds_grid [lsort -real -unique [lmap {d s} $values {set d}]]
        set vsb_grid [lsort -real -unique [lmap {d s} $values {set s}]]
        set base "$folder,$corner,$kind,$finger,$length"
        set grids($base) [list $vds_grid $vsb_grid]
        set di 0
        foreach vds $vds_grid {
            set si 0
            foreach vsb $vsb_grid {
                set where "in the table of $kind in $finger um fingers at $corner, L $length um, VDS $vds V, VSB $vsb V"
                if {![dict exists $sorted [list $length $vds $vsb]]} {
                    error "no rows $where"
                }
                set flat {}
                set previous -inf
                foreach member [lsort -real -index 0 [dict get $sorted [list $length $vds $vsb]]] {
                    set row [lindex $member 1]
                    set current [dict get $row id_a]
                    # leakage near VGS = 0 can fall as VGS rises, so a group starts above the last such row
                    if {$current <= 0 || log($current) <= $previous} {
                        set flat {}
                        set previous -inf
                        if {$current <= 0} continue
                    }
                    if {[dict get $row gds_s] <= 0} {
                        error "gds is not positive at VGS [dict get $row vgs_v] V $where"
                    }
                    set previous [expr {log($current)}]
                    lappend flat [dict get $row vgs_v] $previous \
                        [expr {[dict get $row g1_s] / $current}] [expr {log([dict get $row gds_s] / $current)}] \
                        [expr {[dict get $row sid_a2_hz] / $current}] [dict get $row cgg_f] \
                        [expr {[dict get $row g2_a_v2] / $current}] [expr {[dict get $row g3_a_v3] / $current}] \
                        [dict get $row cgd_f] [dict get $row cdg_f] [dict get $row cjd_f]
                }
                if {[llength $flat] < 22} {
                    error "fewer than two rows $where"
                }
                set groups($base,$di,$si) $flat
                set hints($base,$di,$si) [hint $flat]
                set thresholds($base,$di,$si) [threshold $flat [expr {log($threshold_current * $finger / $length)}] $where]
                incr si
            }
            incr di
        }
    }
}

# For each step of the log of the current, the last row at or below it, so a read starts next to its row.
# The steps are counted by the division a read makes to find its step. A running sum of the step drifts
# by some 1e-14 over 40 steps, and where it passed a top row that the division still put in the last
# step, a read at that row found no hint (tests/cases/tables_hint.tcl writes that case).
proc luzag::tables::hint {flat} {
    variable stride
    variable hint_step
    set first [lindex $flat 1]
    set last [lindex $flat end-[expr {$stride - 2}]]
    set answer [list $first]
    set row 0
    set count [expr {[llength $flat] / $stride}]
    set steps [expr {int(($last - $first) / $hint_step)}]
    for {set step 0} {$step <= $steps} {incr step} {
        set level [expr {$first + $step * $hint_step}]
        while {$row + 1 < $count && [lindex $flat [expr {($row + 1) * $stride + 1}]] <= $level} {
            incr row
        }
        lappend answer $row
    }
    return $answer
}

# the VGS at which a group carries the threshold current, its log given
proc luzag::tables::threshold {flat level where} {
    variable stride
    if {$level < [lindex $flat 1]} {
        error "the first row $where already carries more than the threshold current"
    }
    for {set row 0} {($row + 1) * $stride < [llength $flat]} {incr row} {
        set next [expr {($row + 1) * $stride}]
        if {[lindex $flat $next+1] >= $level} {
            lassign [lrange $flat [expr {$row * $stride}] [expr {$row * $stride + 1}]] vgs low
            set high [lindex $flat $next+1]
            return [expr {$vgs + ([lindex $flat $next] - $vgs) * ($level - $low) / ($high - $low)}]
        }
    }
    error "no row $where reaches the threshold current"
}

# the key of one device's tables, found once for each spelling of its arguments
proc luzag::tables::base {tables kind finger length} {
    variable grids
    variable bases
    if {[info exists bases($tables,$kind,$finger,$length)]} {
        return $bases($tables,$kind,$finger,$length)
    }
    set base "[join $tables ,],$kind,[format %g $finger],[format %g $length]"
    if {![info exists grids($base)]} {
        error "no table of $kind in [format %g $finger] um fingers at L [format %g $length] um is loaded for [lindex $tables 1]"
    }
    set bases($tables,$kind,$finger,$length) $base
    return $base
}

# a value past either end of a grid, or a grid of one value, is refused
proc luzag::tables::within {values value what} {
    if {$value < [lindex $values 0] - 1e-9 || $value > [lindex $values end] + 1e-9} {
        error "$what of [format %.4g $value] V lies outside the table's range [lindex $values 0] to [lindex $values end] V"
    }
    if {[llength $values] < 2} {
        error "the table's $what grid holds one value, [lindex $values 0] V, and a device between grid values needs two"
    }
}

# The place of a value in a grid as the lower grid point's index, the spacing to the next and the share
# of the way to it, the last cell taking a value at the top.
proc luzag::tables::cell {grid value} {
    set index 0
    while {$index < [llength $grid] - 2 && $value > [lindex $grid $index+1]} {
        incr index
    }
    set low [lindex $grid $index]
    set spacing [expr {[lindex $grid $index+1] - $low}]
    return [list $index $spacing [expr {($value - $low) / $spacing}]]
}

# The four grid groups of one cell of VDS and VSB read at one current per finger, each by a straight line
# between its two rows around that current in the log of the current. Each answer is the list vgs, g1,
# log gds and Sid per ampere, cgg, g2 and g3 per ampere, the threshold, and cgd, cdg and cjd. The body is
# written out for speed, since the sizing search reads the tables some million times.
proc luzag::tables::corners {base d0 s0 current fingers} {
    variable groups
    variable hints
    variable thresholds
    variable hint_step
    variable grids
    set level [expr {log($current / $fingers)}]
    set answer {}
    foreach d [list $d0 $d0 [expr {$d0 + 1}] [expr {$d0 + 1}]] s [list $s0 [expr {$s0 + 1}] $s0 [expr {$s0 + 1}]] {
        set key $base,$d,$s
        set flat $groups($key)
        set hint $hints($key)
        set first [lindex $hint 0]
        set count [expr {[llength $flat] / 11}]
        if {$level < $first || $level > [lindex $flat end-9]} {
            lassign [split $base ,] - - kind finger length
            lassign $grids($base) vds_grid vsb_grid
            error "a drain current of [format %.4g $current] A in [format %g $fingers] fingers lies outside the\
                table's range of $kind in $finger um fingers at L $length um, VDS [lindex $vds_grid $d] V, VSB\
                [lindex $vsb_grid $s] V"
        }
        set row [lindex $hint [expr {int(($level - $first) / $hint_step) + 1}]]
        while {$row + 2 < $count && [lindex $flat [expr {$row * 11 + 12}]] < $level} {
            incr row
        }
        if {$row + 1 >= $count} {
            set row [expr {$count - 2}]
        }
        set at [expr {$row * 11}]
        lassign [lrange $flat $at [expr {$at + 21}]] v0 l0 a0 b0 c0 e0 f0 h0 i0 j0 k0 v1 l1 a1 b1 c1 e1 f1 h1 i1 j1 k1
        set t [expr {($level - $l0) / ($l1 - $l0)}]
        lappend answer [list [expr {$v0 + $t * ($v1 - $v0)}] [expr {$a0 + $t * ($a1 - $a0)}] \
            [expr {$b0 + $t * ($b1 - $b0)}] [expr {$c0 + $t * ($c1 - $c0)}] [expr {$e0 + $t * ($e1 - $e0)}] \
            [expr {$f0 + $t * ($f1 - $f0)}] [expr {$h0 + $t * ($h1 - $h0)}] $thresholds($key) \
            [expr {$i0 + $t * ($i1 - $i0)}] [expr {$j0 + $t * ($j1 - $j0)}] [expr {$k0 + $t * ($k1 - $k0)}]]
    }
    return $answer
}

# The four corners weighted bilinearly at shares u of VDS and w of VSB, giving the list vgs g1 gds sid
# cgg g2 g3 vt dvgs/dvsb dvgs/dvds cgd cdg cjd for the whole device.
proc luzag::tables::combine {corners u w vds_spacing vsb_spacing current fingers} {
    lassign $corners p00 p01 p10 p11
    set a [expr {(1 - $u) * (1 - $w)}]
    set b [expr {(1 - $u) * $w}]
    set c [expr {$u * (1 - $w)}]
    set d [expr {$u * $w}]
    set answer [lmap x $p00 y $p01 z $p10 v $p11 {expr {$a * $x + $b * $y + $c * $z + $d * $v}}]
    lassign $answer vgs g1 gds sid cgg g2 g3 vt cgd cdg cjd
    set v00 [lindex $p00 0]
    set v01 [lindex $p01 0]
    set v10 [lindex $p10 0]
    set v11 [lindex $p11 0]
    return [list $vgs [expr {$g1 * $current}] [expr {exp($gds) * $current}] [expr {$sid * $current}] \
        [expr {$cgg * $fingers}] [expr {$g2 * $current}] [expr {$g3 * $current}] $vt \
        [expr {((1 - $u) * ($v01 - $v00) + $u * ($v11 - $v10)) / $vsb_spacing}] \
        [expr {((1 - $w) * ($v10 - $v00) + $w * ($v11 - $v01)) / $vds_spacing}] \
        [expr {$cgd * $fingers}] [expr {$cdg * $fingers}] [expr {$cjd * $fingers}]]
}

# A device of a number of fingers of one width at its drain current, VDS and VSB, read in the four grid
# groups around VDS and VSB at the same current per finger. The answer is the list vgs g1 gds sid cgg g2
# g3 vt dvgs/dvsb dvgs/dvds cgd cdg cjd, every quantity for the whole device.
proc luzag::tables::device {tables kind finger length fingers current vds vsb} {
    variable grids
    set base [base $tables $kind $finger $length]
    lassign $grids($base) vds_grid vsb_grid
    within $vds_grid $vds VDS
    within $vsb_grid $vsb VSB
    lassign [cell $vds_grid $vds] d0 dd u
    lassign [cell $vsb_grid $vsb] s0 ds w
    return [combine [corners $base $d0 $s0 $current $fingers] $u $w $dd $ds $current $fingers]
}

# A device whose source sits one VGS below its gate, as in a pair or a diode on a tail, with its drain at
# a fixed voltage or on its gate. The four corners of one grid cell do not depend on the source voltage,
# so the source is solved inside the cell by Newton steps on the bilinear VGS, and the cell is read again
# only where the answer leaves it, at most six cells. A diode above the top of the VDS grid is read at the
# top. The answer is the list of device followed by the source voltage and the VDS read.
proc luzag::tables::tailed {tables kind finger length fingers current gate drain diode source} {
    variable grids
    set base [base $tables $kind $finger $length]
    lassign $grids($base) vds_grid vsb_grid
    set bottom [lindex $vds_grid 0]
    set top [lindex $vds_grid end]
    set lowest [lindex $vsb_grid 0]
    set highest [lindex $vsb_grid end]
    for {set move 0} {$move < 6} {incr move} {
        set source [expr {min(max($source, $lowest), $highest)}]
        set vds [expr {$diode ? $gate - $source : $drain - $source}]
        set read [expr {min(max($vds, $bottom), $top)}]
        lassign [cell $vds_grid $read] d0 dd u
        lassign [cell $vsb_grid $source] s0 ds w
        set corners [corners $base $d0 $s0 $current $fingers]
        set v00 [lindex $corners 0 0]
        set v01 [lindex $corners 1 0]
        set v10 [lindex $corners 2 0]
        set v11 [lindex $corners 3 0]
        set low_vds [lindex $vds_grid $d0]
        set low_vsb [lindex $vsb_grid $s0]

        # In the cell u and w are straight lines in the source voltage, so the bilinear VGS is a quadratic
        # in it and source + VGS = gate is solved in closed form, the root taken by the form that stays
        # accurate when the quadratic term is small. A diode that crosses the top of the grid inside the
        # cell is solved once more with its VDS held there.
        set cross [expr {$v11 - $v10 - $v01 + $v00}]
        set along_vds [expr {$v10 - $v00}]
        set along_vsb [expr {$v01 - $v00}]
        set held [expr {$diode && $vds > $top}]
        for {set pass 0} {$pass < 2} {incr pass} {
            if {$held} {
                set pu [expr {($top - $low_vds) / $dd}]
                set qu 0.0
            } else {
                set pu [expr {(($diode ? $gate : $drain) - $low_vds) / $dd}]
                set qu [expr {-1.0 / $dd}]
            }
            set pw [expr {-$low_vsb / $ds}]
            set qw [expr {1.0 / $ds}]
            set c0 [expr {$v00 + $along_vds * $pu + $along_vsb * $pw + $cross * $pu * $pw - $gate}]
            set c1 [expr {1 + $along_vds * $qu + $along_vsb * $qw + $cross * ($pu * $qw + $qu * $pw)}]
            set c2 [expr {$cross * $qu * $qw}]
            set discriminant [expr {$c1 * $c1 - 4 * $c2 * $c0}]
            if {$discriminant < 0} {
                set source inf
                break
            }
            set source [expr {-2 * $c0 / ($c1 + ($c1 < 0 ? -1 : 1) * sqrt($discriminant))}]
            set vds [expr {$diode ? $gate - $source : $drain - $source}]
            if {!$diode || $held == ($vds > $top)} {
                break
            }
            set held [expr {$vds > $top}]
        }
        if {$source == inf} continue
        set u [expr {$pu + $qu * $source}]
        set w [expr {$pw + $qw * $source}]
        set miss [expr {$source + (1 - $u) * (1 - $w) * $v00 + (1 - $u) * $w * $v01 + $u * (1 - $w) * $v10 \
            + $u * $w * $v11 - $gate}]
        if {abs($miss) < 1e-6 && $w >= -1e-9 && $w <= 1 + 1e-9 && $u >= -1e-9 && $u <= 1 + 1e-9} {
            set read [expr {min(max($vds, $bottom), $top)}]
            return [list {*}[combine $corners $u $w $dd $ds $current $fingers] $source $read]
        }
    }
    error "no source voltage of the $kind in [format %g $finger] um fingers at [format %.4g $current] A settles\
        inside the table's VSB range $lowest to $highest V and VDS range $bottom to $top V"
}

# the ends of the VDS grid of one device, finger width and length
proc luzag::tables::vds_range {tables kind finger length} {
    return [grid_range $tables $kind $finger $length 0]
}

# the ends of the VSB grid of one device, finger width and length
proc luzag::tables::vsb_range {tables kind finger length} {
    return [grid_range $tables $kind $finger $length 1]
}

# the ends of one of the two grids, 0 for VDS and 1 for VSB
proc luzag::tables::grid_range {tables kind finger length axis} {
    variable grids
    set grid [lindex $grids([base $tables $kind $finger $length]) $axis]
    return [list [lindex $grid 0] [lindex $grid end]]
}
