package require fileutil

namespace eval luzag::graphs {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # The 13 KCL graphs of figure 3-15 by their names in appendix A. Node 1 is the top of the source.
    # Its lower end is the datum node 0 where the source shares a subgraph with the load, and sref where
    # it does not. The free positions p, q, r and t take the other node numbers in every order. Each
    # i-branch carries its current from its first end to its second, and the load's first end is the
    # output terminal that Iout leaves by. A separated i-branch ends at "any", which is tied to node 0.
    variable templates {
        s+i+l+i       {source connected free {p q}   i1 {top p}   i2 {q bottom} load {p q}}
        s+i+i+l       {source connected free {p q}   i1 {top p}   i2 {p q}      load {q bottom}}
        s+(i//i)+l    {source connected free {p}     i1 {top p}   i2 {top p}    load {p bottom}}
        s+i+(i//l)    {source connected free {p}     i1 {top p}   i2 {p bottom} load {p bottom}}
        s//(i+i)//l   {source connected free {p}     i1 {top p}   i2 {p bottom} load {top bottom}}
        s//i//(i+l)   {source connected free {p}     i1 {top bottom} i2 {top p} load {p bottom}}
        s//i//i//l    {source connected free {}      i1 {top bottom} i2 {top bottom} load {top bottom}}
        (s//i)(i//l)  {source separated free {p q}   i1 {top sref} i2 {p q}     load {p q}}
        (s)(i//i//l)  {source separated free {p q}   i1 {p q}     i2 {p q}      load {p q}}
        (s)(i+i+l)    {source separated free {p q r} i1 {p r}     i2 {r q}      load {p q}}
        (s)(i//l)(i)  {source separated free {p q t} i1 {p q}     i2 {t any}    load {p q}}
        (s+i+l)(i)    {source connected free {p t}   i1 {top p}   i2 {t any}    load {p bottom}}
        (s//i//l)(i)  {source connected free {t}     i1 {top bottom} i2 {t any} load {top bottom}}
    }

    # the proof's values, unequal so that a swapped ga and gb shows
    variable ga 1.3e-3
    variable gb 0.7e-3

    # a second pair for the inference only, so that no row is kept on a chance equality at one pair
    variable second {0.45e-3 1.9e-3}

    variable relative 1e-6
    variable floor 1e-9
    variable pivot 1e-9

    variable parameters {A B C D}
    variable fixture_columns {case line input graph va vb sref A B C D source}
    variable abcd_columns {case line input graph va vb sref numbering ga_s gb_s A B C D A_expected B_expected C_expected D_expected status reason}
}

# both spellings of appendix A reach the same graph, with outer brackets around a whole connected graph dropped
proc luzag::graphs::canonical {name} {
    variable templates
    set name [regsub -all {\s+} $name ""]
    if {[dict exists $templates $name]} {
        return $name
    }
    if {[string index $name 0] eq "(" && [string index $name end] eq ")"} {
        set inner [string range $name 1 end-1]
        if {[balanced $inner] && [dict exists $templates $inner]} {
            return $inner
        }
    }
    error "graph '$name' is none of the 13 KCL graphs of figure 3-15"
}

proc luzag::graphs::balanced {text} {
    set depth 0
    foreach character [split $text ""] {
        if {$character eq "("} {
            incr depth
        } elseif {$character eq ")"} {
            incr depth -1
            if {$depth < 0} {
                return 0
            }
        }
    }
    return [expr {$depth == 0}]
}

proc luzag::graphs::template {name} {
    variable templates
    return [dict get $templates [canonical $name]]
}

# node count of the KCL graph, with the next number for a floating source's sref
proc luzag::graphs::node_count {template} {
    set count [expr {1 + [llength [dict get $template free]]}]
    if {[dict get $template source] eq "connected"} {
        incr count
    }
    return $count
}

proc luzag::graphs::free_numbers {template} {
    set count [node_count $template]
    if {[dict get $template source] eq "connected"} {
        set numbers {}
    } else {
        set numbers {0}
    }
    for {set number 2} {$number < $count} {incr number} {
        lappend numbers $number
    }
    return $numbers
}

proc luzag::graphs::permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set answer {}
    foreach item $items {
        set rest [lsearch -all -inline -exact -not $items $item]
        foreach tail [permutations $rest] {
            lappend answer [list $item {*}$tail]
        }
    }
    return $answer
}

# every numbering of a graph, lowest first, each giving node numbers of the free positions, then which
# i-branch is VCCSa, then the orientation of VCCSa and of VCCSb
proc luzag::graphs::numberings {name} {
    set template [template $name]
    set answer {}
    foreach numbers [lsort -dictionary [permutations [free_numbers $template]]] {
        foreach swap {0 1} {
            foreach flip_a {0 1} {
                foreach flip_b {0 1} {
                    lappend answer [dict create numbers $numbers swap $swap flip_a $flip_a flip_b $flip_b]
                }
            }
        }
    }
    return $answer
}

proc luzag::graphs::numbering_text {name numbering} {
    set template [template $name]
    set parts {}
    foreach position [dict get $template free] number [dict get $numbering numbers] {
        lappend parts $position=$number
    }
    set a [expr {[dict get $numbering swap] ? "i2" : "i1"}]
    lappend parts a=$a
    lappend parts flip_a=[dict get $numbering flip_a] flip_b=[dict get $numbering flip_b]
    return [join $parts " "]
}

proc luzag::graphs::numbering_parse {name text} {
    set template [template $name]
    set numbers {}
    set fields [split $text " "]
    set free [dict get $template free]
    if {[llength $fields] != [llength $free] + 3} {
        error "numbering '$text' does not fit graph $name"
    }
    foreach position $free field [lrange $fields 0 end-3] {
        if {![regexp "^$position=(\\d+)\$" $field -> number]} {
            error "numbering '$text' does not fit graph $name"
        }
        lappend numbers $number
    }
    if {[lsort -integer $numbers] ne [lsort -integer [free_numbers $template]]} {
        error "numbering '$text' does not give graph $name each of its node numbers once"
    }
    lassign [lrange $fields end-2 end] a flip_a flip_b
    if {![regexp {^a=(i1|i2)$} $a -> branch] || ![regexp {^flip_a=([01])$} $flip_a -> flip_a]
            || ![regexp {^flip_b=([01])$} $flip_b -> flip_b]} {
        error "numbering '$text' does not fit graph $name"
    }
    return [dict create numbers $numbers swap [expr {$branch eq "i2"}] flip_a $flip_a flip_b $flip_b]
}

# a control voltage such as v3-v1 or -v2+v3 as a dict of node number and coefficient
proc luzag::graphs::voltage {text} {
    set text [regsub -all {\s+} $text ""]
    set terms [regexp -all -inline {[-+]?v\d+} $text]
    if {$terms eq {} || [join $terms ""] ne $text || [string index $text 0] eq "+"} {
        error "control voltage '$text' is not a sum of node voltages such as v3-v1"
    }
    set answer {}
    foreach term $terms {
        regexp {^([-+]?)v(\d+)$} $term -> sign node
        set node [scan $node %d]
        set coefficient [expr {$sign eq "-" ? -1 : 1}]
        dict incr answer $node $coefficient
    }
    return $answer
}

# sref of a row, which is "-" where the appendix names none and otherwise the node it is joined to
proc luzag::graphs::sref_node {text} {
    if {$text eq "-"} {
        return -
    }
    if {$text eq "0"} {
        return 0
    }
    if {[regexp {^v(\d+)$} $text -> node]} {
        return [scan $node %d]
    }
    error "sref '$text' is neither 0 nor a node voltage"
}

# The circuit of one row under one numbering holds node numbers of the source, load and both VCCS
# branches, the control voltage of each VCCS and the node held by the source's lower end.
proc luzag::graphs::circuit {name numbering row} {
    set template [template $name]
    set count [node_count $template]
    set places [dict create top 1 any 0]
    if {[dict get $template source] eq "connected"} {
        dict set places bottom 0
    }
    foreach position [dict get $template free] number [dict get $numbering numbers] {
        dict set places $position $number
    }

    set floating [expr {[dict get $row input] eq "floating"}]
    set sref [sref_node [dict get $row sref]]
    if {[dict get $template source] eq "separated"} {
        if {$floating} {
            if {$sref ne "-"} {
                error "a floating row of $name names sref [dict get $row sref]"
            }
            set sref $count
            incr count
        } elseif {$sref eq "-"} {
            error "a row of $name, whose source is separated, names no sref"
        } elseif {$sref == 1 || $sref >= $count} {
            error "sref [dict get $row sref] is not a node of $name other than node 1"
        }
        dict set places sref $sref
    } else {
        if {$floating} {
            error "graph $name has its source in a subgraph with the load and has no floating input"
        }
        if {$sref ne "-"} {
            error "graph $name has no sref, but the row names [dict get $row sref]"
        }
    }

    set branches {}
    foreach branch {i1 i2} {
        set ends [lmap end [dict get $template $branch] {dict get $places $end}]
        dict set branches $branch $ends
    }
    if {[dict get $numbering swap]} {
        lassign [list [dict get $branches i2] [dict get $branches i1]] a b
    } else {
        lassign [list [dict get $branches i1] [dict get $branches i2]] a b
    }
    if {[dict get $numbering flip_a]} {
        set a [lreverse $a]
    }
    if {[dict get $numbering flip_b]} {
        set b [lreverse $b]
    }

    set va [voltage [dict get $row va]]
    set vb [voltage [dict get $row vb]]
    foreach node [concat [dict keys $va] [dict keys $vb]] {
        if {$node >= $count} {
            error "control voltage names v$node, but $name has nodes 0 to [expr {$count - 1}] only"
        }
    }

    set source [list 1 [dict get $places [expr {[dict get $template source] eq "connected" ? "bottom" : "sref"}]]]
    set load [lmap end [dict get $template load] {dict get $places $end}]
    return [dict create nodes $count source $source load $load a $a b $b va $va vb $vb floating $floating]
}

# Gaussian elimination with rows scaled to unit largest entry and partial pivoting. An empty answer
# means no unique solution.
proc luzag::graphs::solve {matrix vector} {
    variable pivot
    set size [llength $vector]
    set rows {}
    foreach row $matrix value $vector {
        set largest 0.0
        foreach entry $row {
            set largest [expr {max($largest, abs($entry))}]
        }
        if {$largest == 0.0} {
            return {}
        }
        lappend rows [concat [lmap entry $row {expr {$entry / $largest}}] [expr {$value / $largest}]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set best $column
        for {set index $column} {$index < $size} {incr index} {
            if {abs([lindex $rows $index $column]) > abs([lindex $rows $best $column])} {
                set best $index
            }
        }
        if {abs([lindex $rows $best $column]) < $pivot} {
            return {}
        }
        set held [lindex $rows $column]
        lset rows $column [lindex $rows $best]
        lset rows $best $held
        set top [lindex $rows $column]
        for {set index [expr {$column + 1}]} {$index < $size} {incr index} {
            set row [lindex $rows $index]
            set factor [expr {[lindex $row $column] / [lindex $top $column]}]
            if {$factor == 0.0} continue
            for {set entry $column} {$entry <= $size} {incr entry} {
                lset row $entry [expr {[lindex $row $entry] - $factor * [lindex $top $entry]}]
            }
            lset rows $index $row
        }
    }
    set answer [lrepeat $size 0.0]
    for {set index [expr {$size - 1}]} {$index >= 0} {incr index -1} {
        set row [lindex $rows $index]
        set sum [lindex $row $size]
        for {set entry [expr {$index + 1}]} {$entry < $size} {incr entry} {
            set sum [expr {$sum - [lindex $row $entry] * [lindex $answer $entry]}]
        }
        lset answer $index [expr {$sum / [lindex $row $index]}]
    }
    return $answer
}

# a KCL row term for a current leaving node that is value times the voltage of another node
proc luzag::graphs::stamp_voltage {system node voltage value} {
    upvar $system equations
    if {![dict exists $equations rows $node]} {
        return
    }
    if {[dict exists $equations held $voltage]} {
        set constant [dict get $equations constants $node]
        dict set equations constants $node [expr {$constant - $value * [dict get $equations held $voltage]}]
    } else {
        stamp_column equations $node [dict get $equations columns $voltage] $value
    }
}

proc luzag::graphs::stamp_column {system node column value} {
    upvar $system equations
    if {![dict exists $equations rows $node]} {
        return
    }
    set row [dict get $equations rows $node]
    lset row $column [expr {[lindex $row $column] + $value}]
    dict set equations rows $node $row
}

# The KCL equations with the output port set to Vout and Iout and sref held at a given voltage. The
# unknowns are the node voltages other than the datum's and a floating sref's, then Iin and Iout. The
# answer is the list Vin Iin, or empty where the equations have no unique solution.
proc luzag::graphs::port {circuit ga gb vout iout {vsref 0.0}} {
    # Currents are solved in units of the larger conductance times 1 V, so that the pivot limit means
    # the same at any ga and gb.
    set unit [expr {max($ga, $gb)}]
    set ga [expr {$ga / $unit}]
    set gb [expr {$gb / $unit}]
    set iout [expr {$iout / $unit}]

    lassign [dict get $circuit source] top bottom
    lassign [dict get $circuit load] plus minus
    set held [dict create 0 0.0]
    if {[dict get $circuit floating]} {
        dict set held $bottom $vsref
    }

    set columns {}
    for {set node 1} {$node < [dict get $circuit nodes]} {incr node} {
        if {![dict exists $held $node]} {
            dict set columns $node [dict size $columns]
        }
    }
    set iin [dict size $columns]
    set size [expr {$iin + 2}]
    set equations [dict create held $held columns $columns rows {} constants {}]
    dict for {node column} $columns {
        dict set equations rows $node [lrepeat $size 0.0]
        dict set equations constants $node 0.0
    }

    # currents leaving each node
    stamp_column equations $top $iin -1.0
    stamp_column equations $bottom $iin 1.0
    stamp_column equations $plus [expr {$iin + 1}] 1.0
    stamp_column equations $minus [expr {$iin + 1}] -1.0
    foreach branch {a b} conductance [list $ga $gb] control {va vb} {
        lassign [dict get $circuit $branch] from to
        dict for {voltage coefficient} [dict get $circuit $control] {
            stamp_voltage equations $from $voltage [expr {$conductance * $coefficient}]
            stamp_voltage equations $to $voltage [expr {-$conductance * $coefficient}]
        }
    }
    set matrix [dict values [dict get $equations rows]]
    set vector [dict values [dict get $equations constants]]

    # output port conditions
    set row [lrepeat $size 0.0]
    set right $vout
    foreach node [list $plus $minus] sign {1.0 -1.0} {
        if {[dict exists $held $node]} {
            set right [expr {$right - $sign * [dict get $held $node]}]
        } else {
            set column [dict get $columns $node]
            lset row $column [expr {[lindex $row $column] + $sign}]
        }
    }
    lappend matrix $row
    lappend vector $right
    set row [lrepeat $size 0.0]
    lset row end 1.0
    lappend matrix $row
    lappend vector $iout

    set solution [solve $matrix $vector]
    if {$solution eq {}} {
        return {}
    }
    set voltages $held
    dict for {node column} $columns {
        dict set voltages $node [lindex $solution $column]
    }
    set vin [expr {[dict get $voltages $top] - [dict get $voltages $bottom]}]
    return [list $vin [expr {[lindex $solution $iin] * $unit}]]
}

# A, B, C and D with the convention of section 2.4.2, Vin = A Vout + B Iout and Iin = C Vout + D Iout,
# from the port set once to Vout = 1, Iout = 0 and once to Vout = 0, Iout = 1
proc luzag::graphs::transmission {circuit ga gb} {
    set open [port $circuit $ga $gb 1.0 0.0]
    set short [port $circuit $ga $gb 0.0 1.0]
    if {$open eq {} || $short eq {}} {
        return {}
    }
    lassign $open a c
    lassign $short b d
    return [dict create A $a B $b C $c D $d]
}

# a floating input leaves every port quantity alone when sref moves
proc luzag::graphs::floats {circuit ga gb} {
    variable floor
    set moved [port $circuit $ga $gb 0.0 0.0 1.0]
    if {$moved eq {}} {
        return 0
    }
    lassign $moved vin iin
    return [expr {abs($vin) <= $floor && abs($iin) <= $floor}]
}

# an appendix expression such as (-1/gb/ga*(ga+gb)) at given ga and gb. Only numbers, ga, gb,
# brackets and the four operations are read.
proc luzag::graphs::expression {text ga gb} {
    set number {[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
    set tokens [regexp -all -inline "ga|gb|$number|\[-+*/()\]" $text]
    if {$text eq "" || [join $tokens ""] ne $text || ![balanced $text]} {
        error "expression '$text' is not made of numbers, ga, gb, brackets and + - * /"
    }
    set terms {}
    foreach token $tokens {
        switch -regexp -- $token {
            {^ga$} {lappend terms [format %.17g $ga]}
            {^gb$} {lappend terms [format %.17g $gb]}
            {^[0-9]} {lappend terms "double($token)"}
            default {lappend terms $token}
        }
    }
    if {[catch {expr [join $terms ""]} value]} {
        error "expression '$text' cannot be evaluated at ga = $ga, gb = $gb: $value"
    }
    if {![luzag::finite $value]} {
        error "expression '$text' is not finite at ga = $ga, gb = $gb"
    }
    return [expr {double($value)}]
}

proc luzag::graphs::read_lines {path what} {
    if {![file isfile $path]} {
        error "$what $path is missing"
    }
    if {[catch {fileutil::cat $path} text]} {
        error "$what $path cannot be read: $text"
    }
    return [split [string trimright $text \n] \n]
}

# Records of a tab-separated file under a comment line and a header, each record passed to check. A
# generated file must name its generator in the comment line. Any fault names the file and its line.
proc luzag::graphs::read_records {path what columns generated {check {}}} {
    set lines [read_lines $path $what]
    if {$generated && ![string match "# generated by *" [lindex $lines 0]]} {
        error "$what $path does not start with the line that names its generator"
    }
    if {[lindex $lines 1] ne [join $columns \t]} {
        error "$what $path line 2 is not the header '[join $columns {, }]'"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {[catch {
            set row [record $line $columns]
            if {$check ne {}} {
                {*}$check $row
            }
        } message]} {
            error "$what $path line $number: $message"
        }
        lappend rows $row
    }
    return $rows
}

# rows of the appendix fixture, each checked field by field
proc luzag::graphs::read_fixture {path} {
    variable fixture_columns
    set rows [read_records $path "appendix fixture" $fixture_columns 1 luzag::graphs::check_row]
    if {[llength $rows] == 0} {
        error "appendix fixture $path holds no rows"
    }
    return $rows
}

# one tab-separated line as a dict over its columns
proc luzag::graphs::record {line columns} {
    set fields [split $line \t]
    if {[llength $fields] != [llength $columns]} {
        error "[llength $fields] fields where [llength $columns] are due"
    }
    set row {}
    foreach column $columns field $fields {
        dict set row $column $field
    }
    return $row
}

proc luzag::graphs::check_row {row} {
    variable parameters
    foreach column {case line} {
        if {![string is integer -strict [dict get $row $column]] || [dict get $row $column] < 1} {
            error "$column '[dict get $row $column]' is not a whole number of at least 1"
        }
    }
    if {[dict get $row input] ni {nonfloating floating}} {
        error "input '[dict get $row input]' is neither nonfloating nor floating"
    }
    if {![regexp {^[sil+/()]+$} [dict get $row graph]] || ![balanced [dict get $row graph]]} {
        error "graph '[dict get $row graph]' is not a graph name"
    }
    voltage [dict get $row va]
    voltage [dict get $row vb]
    sref_node [dict get $row sref]
    foreach parameter $parameters {
        expression [dict get $row $parameter] 1.3e-3 0.7e-3
    }
    return $row
}

# unparsed cases of the appendix, which the extraction script lists beside the fixture
proc luzag::graphs::read_unparsed {path} {
    return [read_records $path "list of unparsed appendix cases" {case line reason source} 1 luzag::graphs::check_unparsed]
}

proc luzag::graphs::check_unparsed {row} {
    foreach column {case line} {
        if {![string is integer -strict [dict get $row $column]]} {
            error "$column '[dict get $row $column]' is not a whole number"
        }
    }
}

proc luzag::graphs::agrees {value expected} {
    variable relative
    variable floor
    return [expr {abs($value - $expected) <= $relative * abs($expected) + $floor}]
}

proc luzag::graphs::expected {row ga gb} {
    variable parameters
    set answer {}
    foreach parameter $parameters {
        dict set answer $parameter [expression [dict get $row $parameter] $ga $gb]
    }
    return $answer
}

# Tool values of one row under one numbering at ga and gb, with the parameters that disagree with the
# appendix. A circuit that cannot be built or solved gives its reason and no values.
proc luzag::graphs::evaluate {row numbering ga gb} {
    variable parameters
    if {[catch {circuit [dict get $row graph] $numbering $row} circuit]} {
        return [dict create values {} reason $circuit]
    }
    set values [transmission $circuit $ga $gb]
    if {$values eq {}} {
        return [dict create values {} reason "the KCL equations have no unique solution"]
    }
    set expected [expected $row $ga $gb]
    set differ {}
    foreach parameter $parameters {
        set value [dict get $values $parameter]
        set due [dict get $expected $parameter]
        if {![agrees $value $due]} {
            lappend differ "$parameter is [number $value] against [number $due]"
        }
    }
    if {[dict get $circuit floating] && ![floats $circuit $ga $gb]} {
        lappend differ "the port quantities move with sref"
    }
    return [dict create values $values reason [join $differ ", "]]
}

proc luzag::graphs::number {value} {
    set text [format %.9g $value]
    if {$text eq "-0"} {
        return 0
    }
    return $text
}

# a row is reproduced where the tool agrees with the appendix at the proof's ga and gb and at the second pair
proc luzag::graphs::reproduces {row numbering ga gb} {
    variable second
    foreach pair [list [list $ga $gb] $second] {
        set result [evaluate $row $numbering {*}$pair]
        if {[dict get $result values] eq {} || [dict get $result reason] ne ""} {
            return 0
        }
    }
    return 1
}

# The numbering of each graph name is the one under which most of its rows reproduce, the lowest among
# equals. The answer maps each graph to its numbering, its count, and the numberings tied with it.
proc luzag::graphs::infer {rows ga gb} {
    variable templates
    set by_graph {}
    foreach row $rows {
        if {[catch {canonical [dict get $row graph]} name]} continue
        dict lappend by_graph $name $row
    }
    set answer {}
    foreach name [dict keys $templates] {
        if {![dict exists $by_graph $name]} continue
        set best -1
        set tied {}
        set kept {}
        foreach numbering [numberings $name] {
            set count 0
            foreach row [dict get $by_graph $name] {
                incr count [reproduces $row $numbering $ga $gb]
            }
            if {$count > $best} {
                set best $count
                set kept $numbering
                set tied {}
            } elseif {$count == $best} {
                lappend tied $numbering
            }
        }
        dict set answer $name [dict create numbering $kept count $best rows [llength [dict get $by_graph $name]] tied $tied]
    }
    return $answer
}

# every row with its graph's numbering, tool values, the appendix values and whether it reproduces
proc luzag::graphs::table {rows inferred ga gb} {
    variable parameters
    set answer {}
    foreach row $rows {
        set line [dict merge $row [dict create numbering - ga_s $ga gb_s $gb]]
        foreach parameter $parameters {
            dict set line $parameter -
            dict set line ${parameter}_expected [number [expression [dict get $row $parameter] $ga $gb]]
        }
        if {[catch {canonical [dict get $row graph]} name]} {
            dict set line status miss
            dict set line reason $name
            lappend answer $line
            continue
        }
        set numbering [dict get $inferred $name numbering]
        dict set line numbering [numbering_text $name $numbering]
        set result [evaluate $row $numbering $ga $gb]
        if {[dict get $result values] ne {}} {
            foreach parameter $parameters {
                dict set line $parameter [number [dict get $result values $parameter]]
            }
        }
        if {[reproduces $row $numbering $ga $gb]} {
            dict set line status reproduced
            dict set line reason -
        } else {
            set others 0
            foreach other [numberings $name] {
                incr others [reproduces $row $other $ga $gb]
            }
            set reason [dict get $result reason]
            if {$reason eq ""} {
                set reason "agrees at ga = $ga, gb = $gb but not at the second pair [join $::luzag::graphs::second {, }]"
            }
            if {$others == 0} {
                dict set line reason "reproduced under no numbering; under the kept one $reason"
            } else {
                dict set line reason "reproduced under $others other numberings, not under the kept one; $reason"
            }
            dict set line status miss
        }
        lappend answer $line
    }
    return $answer
}

proc luzag::graphs::write_tsv {path columns rows first} {
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts $channel $first
    puts $channel [join $columns \t]
    foreach row $rows {
        puts $channel [join [lmap column $columns {dict get $row $column}] \t]
    }
    close $channel
    file rename -force $path.part $path
}

proc luzag::graphs::write_numbering {path inferred} {
    set rows {}
    dict for {name entry} $inferred {
        set tied [lmap numbering [dict get $entry tied] {numbering_text $name $numbering}]
        lappend rows [dict create graph $name rows [dict get $entry rows] reproduced [dict get $entry count] \
            numbering [numbering_text $name [dict get $entry numbering]] ties [llength $tied] \
            tied [expr {$tied eq {} ? "-" : [join $tied "; "]}]]
    }
    write_tsv $path {graph rows reproduced numbering ties tied} $rows "# written by luzag graphs"
}

proc luzag::graphs::main {arguments} {
    variable root
    variable ga
    variable gb
    variable abcd_columns
    set options [luzag::options [dict create \
        -fixture [file join $root tests fixtures appendix_a.tsv] \
        -unparsed [file join $root tests fixtures appendix_a.misses.tsv] \
        -ga $ga -gb $gb -out [file join $root build graphs]] $arguments]
    foreach name {-ga -gb} {
        set value [dict get $options $name]
        if {![luzag::finite $value] || $value <= 0} {
            error "[string range $name 1 end] '$value' is not a positive conductance in S"
        }
    }
    set ga_value [expr {double([dict get $options -ga])}]
    set gb_value [expr {double([dict get $options -gb])}]
    if {$ga_value == $gb_value} {
        error "ga and gb are equal ($ga_value S), so a swapped pair would not show"
    }

    set rows [read_fixture [dict get $options -fixture]]
    set unparsed [read_unparsed [dict get $options -unparsed]]
    set inferred [infer $rows $ga_value $gb_value]
    set table [table $rows $inferred $ga_value $gb_value]

    set out [dict get $options -out]
    write_tsv [file join $out abcd.tsv] $abcd_columns $table \
        "# written by luzag graphs from [file tail [dict get $options -fixture]]"
    write_numbering [file join $out numbering.tsv] $inferred

    dict for {name entry} $inferred {
        set text "$name: [dict get $entry count] of [dict get $entry rows] rows under [numbering_text $name [dict get $entry numbering]]"
        if {[llength [dict get $entry tied]] > 0} {
            append text ", tied with [llength [dict get $entry tied]] higher numberings"
        }
        puts $text
    }
    set reproduced [llength [lsearch -all -exact [lmap row $table {dict get $row status}] reproduced]]
    set listed [expr {[llength $table] - $reproduced}]
    foreach row $table {
        if {[dict get $row status] eq "miss"} {
            puts "listed: case [dict get $row case] (line [dict get $row line]) [dict get $row graph] \[[dict get $row va], [dict get $row vb], [dict get $row sref]\]: [dict get $row reason]"
        }
    }
    foreach row $unparsed {
        puts "unparsed: case [dict get $row case] (line [dict get $row line]): [dict get $row reason]"
    }
    puts "graphs: [expr {[llength $table] + [llength $unparsed]}] appendix cases, $reproduced reproduced, $listed listed, [llength $unparsed] unparsed"
    return [list [file join $out abcd.tsv] [file join $out numbering.tsv]]
}
