# PLACEMENT
# One row a line, top row first, for the P side. Character j is P column 2j of the 32 x 32 array,
# and the N side mirrors it (column 31 - 2j). Digits are the group bits (8 is the 256-unit group,
# 0 the single unit), d is the dummy. Each group is made of point-symmetric pairs about the
# centre, so its centroid lies on the side's centroid; group 0 and the dummy form the centre pair.
set placement {
    8784878687858786
    7868785878687838
    8587868784878687
    6878287868785878
    8786878587868784
    7858786878387868
    8687848786878587
    1878687858786878
    8785878687848786
    7868783878687858
    8487868785878687
    6878587868782878
    8786878487868785
    7838786878587868
    8687858786878487
    58786878d8786878
    8786878087868785
    7848786878587868
    8687858786878387
    5878687848786878
    8782878687858786
    7868785878687848
    8587868783878687
    6878487868785878
    8786878587868781
    7858786878487868
    8687838786878587
    4878687858786878
    8785878687828786
    7868784878687858
    8387868785878687
    6878587868784878
}
set groups {8 7 6 5 4 3 2 1 0 d}

# GEOMETRY
# Lengths in um, from the lower left corner of a unit's capm.
set unit 2.21                   ;# capm side, the schematic's W = L
set enclose 0.14                ;# capm.3, met3 around capm
set tab_top 0.41                ;# met3 tab right of capm: via2 0.10 off capm (capm.8) plus its cut and met3 overlap
set tab_y 0.915                 ;# tab centred on the unit side
set tab_height 0.38             ;# via3 with its met3 overlap, for the ring's own short
set track_first 0.52            ;# first track 0.14 clear of the via2 landing pad
set track_width 0.26            ;# a via1 cut with its met2 overlap
set track_pitch 0.40            ;# met2 spacing 0.14
set tracks 6                    ;# most groups in one column
set strap_left 0.94             ;# met4 top-plate strap one mimcc wide, centred on capm
set strap_right 1.27
set shield_left -0.54           ;# met4 VSSA screen over a channel, 0.4 um clear of each strap (met4.5b)
set shield_right 0.54
set bus_reach 10.0              ;# met4 screen past each met5 bus, beyond the bottom-plate buses
set guard_width 0.40            ;# met2 guard under each column's left plate edge, 0.14 from the last track
set guard_reach 1.44            ;# guard tie beyond the ring rows, clear of the ring's capm (capm.11)

# Rows: 1.2 um between bottom plates (capm.2b) and capm.3 on both, 3.69 um.
set ypitch [expr {$unit + 1.2 + 2 * $enclose}]

# Columns: the last track ends at the neighbour's met3 edge. This is wider than the
# 3.96 um that the tab and capm.11 (1.34 um from capm to unrelated met3) would allow.
set xpitch [expr {$unit + $track_first + $tracks * $track_pitch - $track_pitch + $track_width + $enclose}]

set size 34                     ;# 32 x 32 active units and the ring

source layout/paint.tcl

# TABLE TO POSITIONS
# Physical column and row count the ring as 0 and 33.
set rows [lreverse $placement]
foreach side {p n} { set units($side) {} }
for {set row 0} {$row < 32} {incr row} {
    set line [lindex $rows $row]
    for {set j 0} {$j < 16} {incr j} {
        set group [string index $line $j]
        lappend units(p) [list [expr {2 * $j + 1}] [expr {$row + 1}] $group]
        lappend units(n) [list [expr {32 - 2 * $j}] [expr {$row + 1}] $group]
    }
}

# CENTROID AND COUNT CHECK
foreach side {p n} {
    set sum_x 0.0; set sum_y 0.0
    foreach group $groups { set count($group) 0; set gx($group) 0.0; set gy($group) 0.0 }
    foreach place $units($side) {
        lassign $place column row group
        set x [expr {$column * $xpitch}]
        set y [expr {$row * $ypitch}]
        set sum_x [expr {$sum_x + $x}]; set sum_y [expr {$sum_y + $y}]
        incr count($group)
        set gx($group) [expr {$gx($group) + $x}]
        set gy($group) [expr {$gy($group) + $y}]
    }
    set cx [expr {$sum_x / 512}]; set cy [expr {$sum_y / 512}]
    foreach group $groups {
        set want [expr {$group eq "d" ? 1 : 1 << $group}]
        if {$count($group) != $want} {
            puts stderr "kaistep_dac: side $side group $group has $count($group) units, not $want"
            exit 1
        }
        if {$want < 2} continue
        set miss [expr {hypot($gx($group) / $want - $cx, $gy($group) / $want - $cy)}]
        if {$miss > 0.5 * min($xpitch, $ypitch)} {
            puts stderr "kaistep_dac: side $side group $group centroid is [format %.3f $miss] um off"
            exit 1
        }
    }
}

drc off
undo disable
load kaistep_dac -force

# UNITS
# Every unit, ring included, has the same plates and tab.
for {set column 0} {$column < $size} {incr column} {
    for {set row 0} {$row < $size} {incr row} {
        set x [expr {$column * $xpitch}]
        set y [expr {$row * $ypitch}]
        rect metal3 [expr {$x - $enclose}] [expr {$y - $enclose}] [expr {$x + $unit + $enclose}] [expr {$y + $unit + $enclose}]
        rect metal3 [expr {$x + $unit}] [expr {$y + $tab_y}] [expr {$x + $unit + $tab_top}] [expr {$y + $tab_y + $tab_height}]
        rect mimcap $x $y [expr {$x + $unit}] [expr {$y + $unit}]
        rect mimcc [expr {$x + $strap_left + 0.005}] [expr {$y + 0.08}] [expr {$x + $strap_right - 0.005}] [expr {$y + $unit - 0.08}]
    }
}

# RING
# Each edge unit shorts its bottom plate to its top through via3 on its tab, and a closed
# met4 ring ties them all to VSSA.
set far [expr {($size - 1) * $xpitch}]
set high [expr {($size - 1) * $ypitch}]
for {set index 0} {$index < $size} {incr index} {
    foreach {column row} [list $index 0 $index [expr {$size - 1}] 0 $index [expr {$size - 1}] $index] {
        set x [expr {$column * $xpitch}]
        set y [expr {$row * $ypitch}]
        rect via3 [expr {$x + $unit + 0.08}] [expr {$y + $tab_y + 0.03}] [expr {$x + $unit + 0.40}] [expr {$y + $tab_y + 0.35}]
    }
}
set bus_top [expr {$high + $unit + $enclose + 0.9}]
set bus_bottom [expr {-$enclose - 0.9}]

# The ring's top and bottom rows reach out under the met5 top-plate buses and over every
# bottom-plate bus beyond them. Magic couples a met5 edge to metal up to 8 um away, and a screen
# ending 0.5 um past the bus left 0.1 to 0.4 fF between each group and the other top plate.
rect metal4 0.075 [expr {$bus_bottom - $bus_reach}] [expr {$far + $unit + 0.405}] [expr {$unit - 0.075}]
rect metal4 0.075 [expr {$high + 0.075}] [expr {$far + $unit + 0.405}] [expr {$bus_top + $bus_reach}]
foreach x [list 0 $far] {
    rect metal4 [expr {$x + 0.075}] 0.075 [expr {$x + $unit + 0.405}] [expr {$high + $unit - 0.075}]
}
tag VSSA metal4 0.075 0.075 [expr {$unit + 0.405}] [expr {$high + $unit - 0.075}]

# CHANNEL SCREENS
# Every channel is covered by met4 on VSSA, joined to the ring at both ends. Without it each
# track couples to the straps beside it, which goes with the number of tracks and not of units,
# and an extraction without screens gave 0.55 LSB (P) and 0.70 LSB (N) of ratio error at tt.
for {set column 0} {$column < $size - 1} {incr column} {
    set x [expr {$column * $xpitch + $unit}]
    rect metal4 [expr {$x + $shield_left}] 0.075 [expr {$x + $xpitch - $unit + $shield_right}] [expr {$high + $unit - 0.075}]
}

# CHANNEL GUARDS
# The last track of a channel is 1.1 um from the next column's strap, which belongs to the other
# side, and coupled to it by about 0.5 aF/um, most for the long tracks of small groups. A met2
# line on VSSA under that column's plate edge screens it, tied to the ring's met4 past both ends.
for {set column 1} {$column <= 32} {incr column} {
    set x [expr {$column * $xpitch}]
    set low [expr {-$guard_reach - 0.9}]
    set top [expr {$high + $unit + $guard_reach + 0.9}]
    rect metal2 $x $low [expr {$x + $guard_width}] $top
    foreach y [list $low [expr {$top - 0.9}]] {
        rect metal3 $x $y [expr {$x + $guard_width}] [expr {$y + 0.9}]
        rect via2 [expr {$x + 0.06}] [expr {$y + 0.04}] [expr {$x + 0.34}] [expr {$y + 0.32}]
        rect via3 [expr {$x + 0.04}] [expr {$y + 0.54}] [expr {$x + 0.36}] [expr {$y + 0.86}]
    }
}

# TOP PLATES
# A met4 strap on each active column. P goes up and N goes down, each through via4 and met5 over
# the ring, which never touches the ring's plates. The via4 sits between the last row and the
# ring row, 0.4 um off the ring's met4, because a riser level with the last row coupled 0.012 fF
# to each of the other side's plates beside it.
set middle [expr {($strap_left + $strap_right) / 2}]
for {set column 1} {$column <= 32} {incr column} {
    set x [expr {$column * $xpitch}]
    set end [expr {$column % 2 ? 32 : 1}]
    set via [expr {$column % 2 ? $high + 0.075 - 0.4 - 1.18 : $unit - 0.075 + 0.4}]
    if {$column % 2} {
        rect metal5 [expr {$x + $middle - 0.8}] [expr {$via - 0.12}] [expr {$x + $middle + 0.8}] [expr {$bus_top + 1.6}]
    } else {
        rect metal5 [expr {$x + $middle - 0.8}] [expr {$bus_bottom - 1.6}] [expr {$x + $middle + 0.8}] [expr {$via + 1.3}]
    }
    # The screens stand 0.4 um off via4. The erase takes the unit's mimcc and strap too, so
    # both are painted again.
    box values [um [expr {$x + $middle - 0.99}]] [um [expr {$via - 0.4}]] [um [expr {$x + $middle + 0.99}]] [um [expr {$via + 1.58}]]
    erase metal4
    rect mimcc [expr {$x + $strap_left + 0.005}] [expr {$end * $ypitch + 0.08}] [expr {$x + $strap_right - 0.005}] [expr {$end * $ypitch + $unit - 0.08}]
    set low [expr {min($via, $ypitch + 0.075)}]
    set top [expr {max($via + 1.18, 32 * $ypitch + $unit - 0.075)}]
    rect metal4 [expr {$x + $strap_left}] $low [expr {$x + $strap_right}] $top
    rect via4 [expr {$x + $middle - 0.59}] $via [expr {$x + $middle + 0.59}] [expr {$via + 1.18}]
}
set left [expr {$xpitch + $middle - 0.8}]
set right [expr {32 * $xpitch + $middle + 0.8}]
rect metal5 $left $bus_top $right [expr {$bus_top + 1.6}]
rect metal5 $left [expr {$bus_bottom - 1.6}] $right $bus_bottom
tag TOPP metal5 $left $bus_top [expr {$left + 1.6}] [expr {$bus_top + 1.6}]
tag TOPN metal5 $left [expr {$bus_bottom - 1.6}] [expr {$left + 1.6}] $bus_bottom

# BOTTOM-PLATE BUSES
# One met1 bus a group and side. P tracks run down and N tracks up, so each side's tracks cross
# only the other side's top-plate bus.
set bus_width 0.32
set bus_pitch 0.60
set index 0
foreach group $groups {
    set bus(p$group) [expr {$bus_bottom - 2.5 - $index * $bus_pitch - $bus_width}]
    set bus(n$group) [expr {$bus_top + 4.1 + $index * $bus_pitch}]
    foreach side {p n} {
        set y $bus($side$group)
        rect metal1 0 $y [expr {$far + $unit}] [expr {$y + $bus_width}]
        tag [string toupper b$side$group] metal1 0 $y 1.0 [expr {$y + $bus_width}]
    }
    incr index
}

# BOTTOM PLATES
# Each unit lands via2 and a stacked via1 on its tab, and a met1 stub runs under the channel to
# its group's met2 track, so no bottom-plate wire passes under a top plate. Every stub spans the
# whole channel, so that each unit sees the same wiring whichever track it joins.
foreach side {p n} {
    foreach place $units($side) {
        lassign $place column row group
        lappend rows_of($side,$column,$group) $row
        if {![info exists order($side,$column)] || $group ni $order($side,$column)} {
            lappend order($side,$column) $group
        }
    }
}
set stub_end [expr {$unit + $track_first + ($tracks - 1) * $track_pitch + $track_width + 0.03}]
foreach key [array names rows_of] {
    lassign [split $key ,] side column group
    set track [lsearch $order($side,$column) $group]
    set x [expr {$column * $xpitch}]
    set track_x [expr {$x + $unit + $track_first + $track * $track_pitch}]
    set ends {}
    foreach row $rows_of($key) {
        set y [expr {$row * $ypitch + $tab_y}]
        rect via2 [expr {$x + $unit + 0.10}] [expr {$y + 0.05}] [expr {$x + $unit + 0.38}] [expr {$y + 0.33}]
        rect metal2 [expr {$x + $unit + 0.10}] [expr {$y + 0.005}] [expr {$x + $unit + 0.38}] [expr {$y + 0.375}]
        rect via1 [expr {$x + $unit + 0.11}] [expr {$y + 0.06}] [expr {$x + $unit + 0.37}] [expr {$y + 0.32}]
        rect metal1 [expr {$x + $unit + 0.08}] [expr {$y + 0.06}] [expr {$x + $stub_end}] [expr {$y + 0.32}]
        rect via1 $track_x [expr {$y + 0.06}] [expr {$track_x + $track_width}] [expr {$y + 0.32}]
        lappend ends [expr {$y + 0.03}] [expr {$y + 0.35}]
    }
    set base $bus($side$group)
    lappend ends $base [expr {$base + $bus_width}]
    set ends [lsort -real $ends]
    rect metal2 $track_x [lindex $ends 0] [expr {$track_x + $track_width}] [lindex $ends end]
    rect via1 $track_x [expr {$base + 0.03}] [expr {$track_x + $track_width}] [expr {$base + 0.29}]
}

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/kaistep_dac.gds
puts "kaistep_dac: pitch [format %.2f $xpitch] x [format %.2f $ypitch] um"
quit -noprompt
