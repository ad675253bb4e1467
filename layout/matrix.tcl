proc note {name layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mcon {x y} { square mcon $x $y 0.085 }

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.13
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    square via2 $x $y 0.14
    square metal3 $x $y 0.205
}

# Met1 over a diffusion contact column, stitched by mcon from low to high
proc strap {x low high} {
    rect mcon [expr {$x - 0.085}] $low [expr {$x + 0.085}] $high
    rect metal1 [expr {$x - 0.16}] [expr {$low - 0.06}] [expr {$x + 0.16}] [expr {$high + 0.06}]
}

# Met2 from y0 to y1 at x, either way up
proc riser {x y0 y1} {
    rect metal2 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]
}

proc poly_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    square pc $x $y 0.085
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# KIT DEVICES
# The kit's generator draws each transistor centred on (x, y), without guard ring, poly
# contacts or mcon. gate_to_diffcont is set so that the contacts land on the floorplan's
# pitch and neighbours share them. min_effl and min_allc are cleared so that short devices keep
# that pitch and their gates stay free of the alternating poly contacts the kit adds.
proc place {device x y parameters} {
    global generated
    set key [list $device {*}$parameters]
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::$device {*}$parameters]
    }
    box values 0 0 0 0
    getcell $generated($key) child 0 0 parent [um $x] [um $y]
    return $generated($key)
}

proc fet {type x y width length spacing {fingers 1}} {
    place sky130_fd_pr__[dict get {n nfet p pfet} $type]_01v8 $x $y [list \
        w $width l $length nf $fingers guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 \
        min_effl 0 min_allc 0 gate_to_diffcont [format %.3f [expr {$spacing - $length / 2}]]]
}

# GATE MATRIX
# Two rows of transistors on shared columns with a channel between them. Contact columns are
# {c nmos pmos}, gate columns {g net L W L W} or, when the rows differ, {g nmos L W pmos L W}.
# A row is {type edge rail rail_li}: the edge lies on the rail side, and contacts on the rail
# net run their li to rail_li. Nets in tracks get a met1 track, nets in pads only a gate contact.
# A gate shared by both rows changes from one row's length to the other's in the channel's middle,
# or with joint pad at its own contact, where a contact near the middle would leave a poly notch.
# Members of a net closer than mcon.2 allows share one mcon through an li bridge. Only internal
# (lower-case) tracks are labelled, because the cells tag their ports themselves.
proc step {left right pitch} {
    set long 0.15
    foreach item [list $left $right] {
        if {[lindex $item 0] eq "g"} { set long [expr {max([lindex $item 2], [lindex $item 5])}] }
    }
    return [expr {max($pitch, $long / 2 + 0.145)}]
}

proc matrix {columns x pitch gap lower upper tracks pads {joint middle}} {
    set entries {}
    set last {}
    foreach column $columns {
        if {$column eq "break"} {
            set x [expr {$x + $gap}]
            set last {}
            continue
        }
        if {[lindex $column 0] eq "g" && [llength $column] == 6} {
            set column [linsert $column 4 [lindex $column 1]]
        }
        if {$last ne ""} { set x [expr {$x + [step $last $column $pitch]}] }
        lappend entries [list $x $column]
        set last $column
    }
    set count [llength $entries]
    set level [dict merge $pads [dict map {net spec} $tracks {lindex $spec 0}]]
    set rows [list [list {*}$lower 1] [list {*}$upper -1]]
    foreach row $rows {
        lassign $row type edge rail rail_li side
        set index($type) [dict get {n 1 p 2} $type]
    }
    set inner_lower [lindex $lower 1]
    set inner_upper [lindex $upper 1]

    # Transistors and gates
    set members {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $entries $i] x column
        if {[lindex $column 0] ne "g"} continue
        set left [lindex $entries $i-1 0]
        set present {}
        foreach row $rows {
            lassign $row type edge rail rail_li side
            set k [expr {$index($type) == 1 ? 1 : 4}]
            lassign [lrange $column $k [expr {$k + 2}]] net length width
            if {$width == 0} continue
            set far [expr {$edge + $side * $width}]
            fet $type $x [expr {$edge + $side * $width / 2.0}] $width $length [expr {$x - $left}]
            lappend present [list $side $net $length $far $width]
            if {$side > 0} { set inner_lower [expr {max($inner_lower, $far)}] } else { set inner_upper [expr {min($inner_upper, $far)}] }
        }
        set nets [lsort -unique [lmap item $present {lindex $item 1}]]
        if {[llength $present] == 2 && [llength $nets] == 1} {
            set shared($i) 1
        }
        foreach item $present {
            lassign $item side net length far width
            set half [expr {$length / 2}]
            set start [expr {$far + $side * 0.10}]     ;# inside the kit gate's own end
            if {[info exists shared($i)] && $joint eq "middle"} {
                set inner middle
            } elseif {[info exists shared($i)]} {
                set inner [dict get $level $net]
            } else {
                set inner [expr {[dict get $level $net] + $side * 0.165}]
            }
            lappend poly($i) [list $half $start $inner]
            lappend members [list $net $x g]
        }
    }
    set middle [expr {($inner_lower + $inner_upper) / 2}]
    foreach i [array names poly] {
        set x [lindex $entries $i 0]
        foreach item $poly($i) {
            lassign $item half start inner
            if {$inner eq "middle"} { set inner $middle }
            rect poly [expr {$x - $half}] [expr {min($start, $inner)}] [expr {$x + $half}] [expr {max($start, $inner)}]
        }
    }

    # Contact straps
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $entries $i] x column
        if {[lindex $column 0] ne "c"} continue
        set spans {}
        foreach row $rows {
            lassign $row type edge rail rail_li side
            set net [lindex $column $index($type)]
            if {$net eq "-"} continue
            set width 9
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {$j < 0 || $j >= $count} continue
                set item [lindex $entries $j 1]
                if {[lindex $item 0] ne "g"} continue
                set w [lindex $item [expr {$index($type) == 1 ? 3 : 6}]]
                if {$w > 0} { set width [expr {min($width, $w)}] }
            }
            set near [expr {$edge + $side * 0.06}]
            set far [expr {$edge + $side * ($width - 0.06)}]
            set out [expr {$near - $side * 0.08}]
            set in [expr {$far + $side * 0.08}]
            if {$net eq $rail} { set out $rail_li }
            if {[dict exists $tracks $net]} {
                set y [lindex [dict get $tracks $net] 0]
                set in [expr {$side > 0 ? max($in, $y + 0.085) : min($in, $y - 0.085)}]
                lappend members [list $net $x c]
            }
            lappend spans [list $net $out $in]
        }
        if {[llength $spans] == 2 && [lindex $spans 0 0] eq [lindex $spans 1 0]} {
            set spans [list [list - [lindex $spans 0 1] [lindex $spans 1 1]]]
        }
        foreach span $spans {
            lassign $span net a b
            rect li [expr {$x - 0.085}] [expr {min($a, $b)}] [expr {$x + 0.085}] [expr {max($a, $b)}]
        }
    }

    # Gate contacts, tracks and pads
    foreach member [lsort -unique $members] {
        lassign $member net x kind
        set y [dict get $level $net]
        if {$kind eq "g"} { poly_contact $x $y }
        lappend along($net) $x
    }
    foreach net [array names along] {
        set y [dict get $level $net]
        set last -1
        foreach x [lsort -real $along($net)] {
            if {$last >= 0 && $x - $last < 0.36} {
                rect li [expr {$last - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
                continue
            }
            mcon $x $y
            set last $x
        }
    }
    foreach net [array names along] {
        set y [dict get $level $net]
        set xs $along($net)
        if {[dict exists $tracks $net]} { lappend xs {*}[lrange [dict get $tracks $net] 1 end] }
        set xs [lsort -real $xs]
        rect metal1 [expr {[lindex $xs 0] - 0.145}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.145}] [expr {$y + 0.13}]
        if {[dict exists $tracks $net] && [string is lower [string index $net 0]]} {
            note $net metal1 [expr {[lindex $xs 0] - 0.145}] [expr {$y - 0.13}] [expr {[lindex $xs 0] + 0.145}] [expr {$y + 0.13}]
        }
    }
    return $entries
}

proc column_of {entries net {kind g}} {
    foreach entry $entries {
        lassign $entry x column
        if {[lindex $column 0] eq $kind && $net in [lrange $column 1 end]} { return $x }
    }
    error "no $kind column for $net"
}
