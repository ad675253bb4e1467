# GEOMETRY
# Lengths in um. The cell is mirrored about x = 0: the P half (intp, latp) is on the left.
set left -12.0                  ;# cell edges
set right 10.5
set height 24.0
set pair_y 5.2                  ;# input pair diffusion bottom
set pair_w 5.0                  ;# one finger of MINP or MINN

source layout/paint.tcl

# Draws in distances from the axis, on the left (side -1) or the right (side 1).
proc side_rect {side layer d0 y0 d1 y1} {
    if {$side > 0} {
        rect $layer $d0 $y0 $d1 $y1
    } else {
        rect $layer [expr {-$d1}] $y0 [expr {-$d0}] $y1
    }
}

# Via1 with both metals 0.03 past it left and right, centred on x y.
proc via1_at {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.145}] [expr {$x + 0.16}] [expr {$y + 0.145}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

proc name {net layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $net c $layer
}

# Kit device cells, one for each size, are drawn without guard ring, gate contacts or vias, which
# are painted with the wiring. Short gates get their diffusion contacts 0.25 from the gate centre,
# half the 0.5 um column pitch of the latch and logic rows.
proc fet {type w l} {
    global fets
    if {![info exists fets($type/$w/$l)]} {
        set options [list w $w l $l nf 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]
        if {$l < 0.25} {
            lappend options gate_to_diffcont [expr {0.25 - $l / 2}]
        }
        set fets($type/$w/$l) [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$options]
    }
    return $fets($type/$w/$l)
}

# Places a kit cell with its origin (the device centre) on x y.
proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

drc off
undo disable
load kaistep_comparator -force

# SUBSTRATE RAIL
proc ground_rail {y} {
    global left right
    rect psubdiff [expr {$left + 0.13}] [expr {$y + 0.13}] [expr {$right - 0.13}] [expr {$y + 0.47}]
    rect psubdiffcont [expr {$left + 0.26}] [expr {$y + 0.215}] [expr {$right - 0.26}] [expr {$y + 0.385}]
    rect locali $left [expr {$y + 0.1}] $right [expr {$y + 0.5}]
    rect viali [expr {$left + 0.2}] [expr {$y + 0.215}] [expr {$right - 0.2}] [expr {$y + 0.385}]
    rect metal1 $left $y $right [expr {$y + 0.6}]
}
ground_rail 0

# INPUT PAIR
# Every finger is a device with a diffusion of its own, so the drains of MINP and MINN see the
# same edges. The dummies have gate, source and drain on VSSA, which netgen drops.
set top [expr {$pair_y + $pair_w}]
foreach side {-1 1} half {left right} {
    foreach d {0.675 2.025 3.375} name {MINN MINP MDUMMY} {
        place [fet nfet_01v8_lvt $pair_w 0.5] ${name}_$half [expr {$side * $d}] [expr {$pair_y + $pair_w / 2}]
        side_rect $side poly [expr {$d - 0.25}] [expr {$pair_y - 1.28}] [expr {$d + 0.25}] [expr {$pair_y - 0.05}]
    }
}

# PAIR WIRING
# The drains of MINP face those of MINN across the gap between their fingers, so that intp and
# intn have the same neighbours. Sources go down to the tail strap and drains up to two tracks of
# equal length, each left at its own end, intp to the left and intn to the right.
set intn_y 10.6
set intp_y 11.2
set tail_y 3.65
foreach side {-1 1} {
    foreach {d way track} [list 0.675 1 $intn_y 2.025 -1 $intp_y] {
        set source [expr {$d - $way * 0.395}]
        set drain [expr {$d + $way * 0.395}]
        foreach c [list $source $drain] {
            side_rect $side viali [expr {$c - 0.085}] [expr {$pair_y + 0.06}] [expr {$c + 0.085}] [expr {$top - 0.06}]
        }
        side_rect $side metal1 [expr {$source - 0.13}] $tail_y [expr {$source + 0.13}] $top
        side_rect $side metal1 [expr {$drain - 0.13}] $pair_y [expr {$drain + 0.13}] [expr {$track + 0.31}]
        side_rect $side via1 [expr {$drain - 0.13}] [expr {$track + 0.02}] [expr {$drain + 0.13}] [expr {$track + 0.28}]
    }
}
foreach side {-1 1} {
    side_rect $side metal1 0.15 $tail_y 2.55 [expr {$tail_y + 0.4}]
    via1_at [expr {$side * 1.35}] 3.85
}
rect metal2 -2.58 $intn_y 5.05 [expr {$intn_y + 0.3}]
rect metal2 -5.05 $intp_y 2.58 [expr {$intp_y + 0.3}]

# PAIR GATES
# INN contacts sit above INP's on the same poly length, and each strap spans its own two gates.
# Both inputs leave to the right, so that clki, which comes down the left edge, crosses neither.
foreach side {-1 1} {
    foreach {d y} {0.675 4.6 2.025 4.0 3.375 4.6} {
        side_rect $side polycont [expr {$d - 0.085}] $y [expr {$d + 0.085}] [expr {$y + 0.17}]
    }
}
rect locali -3.3 3.92 3.3 4.25
rect locali -1.18 4.52 1.18 4.85
rect viali 3.03 4.0 3.2 4.17
via1_at 3.115 4.085
rect metal2 3.115 3.955 $right 4.215
rect viali 0.93 4.6 1.10 4.77
via1_at 1.015 4.685
rect metal2 1.015 4.555 $right 4.815

# PAIR TAPS AND DUMMIES
foreach side {-1 1} {
    side_rect $side psubdiff 4.3 0.47 4.6 18.73
    side_rect $side psubdiffcont 4.365 0.6 4.535 18.6
    side_rect $side locali 4.365 0.5 4.535 18.7
    side_rect $side viali 4.365 0.6 4.535 18.6
    side_rect $side metal1 4.32 0.6 4.58 18.6
    side_rect $side locali 2.895 4.52 4.535 4.85
    foreach c {2.98 3.77} {
        side_rect $side locali [expr {$c - 0.085}] 4.52 [expr {$c + 0.085}] $pair_y
    }
}

# TAIL
place [fet nfet_01v8 0.42 2] MTAIL 0 2.19 90
rect poly -0.95 1.99 -0.3 2.39
rect locali -0.165 0.5 0.165 1.13
rect viali -0.085 3.25 0.085 3.42
via1_at 0 3.33

# Each half of the tail strap is fed halfway between its MINP and MINN sources, and both feeds
# hang from one met2 bar over MTAIL, so every finger sees the same tail wiring.
rect metal2 -0.13 3.2 0.13 3.98
rect metal2 -1.51 3.72 1.51 3.98
rect polycont -0.86 2.105 -0.69 2.275
rect locali -0.94 2.105 -0.61 2.275
rect viali -0.86 2.105 -0.69 2.275
via1_at -0.775 2.19

# INTEGRATION CAPACITORS
# C1 and C2 share one met3 bottom plate on VSSA over the pair. Both are turned with the kit's
# bottom plate contact facing down, because a met4 strap from each top plate runs out sideways to
# the riser where its node turns up past the spare area. The kit also gives the capacitor cell a
# fixed boundary, which the flattened leaf would take for its own in sign-off, so it is cleared.
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 2 l 2 ccov 20]
cellname property $mim FIXED_BBOX ""
foreach side {-1 1} name {C1 C2} {
    place $mim $name [expr {$side * 1.42}] 9.67 90
    side_rect $side metal4 2.0 10.235 5.1 10.565
    side_rect $side metal4 4.7 10.235 5.1 11.1
    side_rect $side metal2 4.75 10.6 5.05 19.05
    side_rect $side metal3 4.65 10.65 5.15 11.15
    side_rect $side via2 4.76 10.76 5.04 11.04
    side_rect $side via3 4.74 10.74 5.06 11.06
    side_rect $side metal3 2.5 9.26 4.62 9.66
    side_rect $side via2 4.31 9.32 4.59 9.60
    side_rect $side metal2 4.265 9.30 4.635 9.62
    side_rect $side via1 4.32 9.33 4.58 9.59
}
rect metal3 -2.56 9.26 2.56 11.54

# SPARE AREA
# x -4.1 to 4.1, y 11.9 to 18.3 holds nothing, for a second pair with its own tail.

# SUBSTRATE AND WELL RAILS
ground_rail 18.6
rect nwell $left 21.2 $right $height
rect nsubdiff [expr {$left + 0.18}] 23.42 [expr {$right - 0.18}] 23.78
rect nsubdiffcont [expr {$left + 0.32}] 23.515 [expr {$right - 0.32}] 23.685
rect locali $left 23.4 $right 23.8
rect viali [expr {$left + 0.2}] 23.515 [expr {$right - 0.2}] 23.685
rect metal1 $left 23.3 $right 23.9

# LATCH
# Each half has an inverter (MCN under MCP) with its output strip next to the axis, the two
# reset devices and the set inverter. Both halves are mirror images, with the latch gates
# contacted on the upper track between the rows and every other latch connection on the lower.
set n_top 20.5
set p_bottom 21.58
set track_low 20.77
set track_high 21.14
foreach side {-1 1} half {P N} {
    place [fet nfet_01v8 1 0.15] MCN$half [expr {$side * 0.6}] 20.0
    place [fet pfet_01v8 1 0.2] MCP$half [expr {$side * 0.6}] 22.08
    side_rect $side poly 0.525 20.55 0.675 21.45
    side_rect $side poly 0.5 21.0 0.7 21.53
    side_rect $side locali 0.265 19.48 0.435 22.60
    side_rect $side viali 0.265 20.74 0.435 20.91
    side_rect $side locali 0.765 21.56 0.935 23.4
    side_rect $side viali 0.765 19.56 0.935 20.44
    side_rect $side metal1 0.72 19.5 0.98 20.5
    via1_at [expr {$side * 0.85}] 19.9
    side_rect $side metal2 0.7 18.75 1.0 20.03
    side_rect $side polycont 0.82 $track_high 0.99 [expr {$track_high + 0.17}]
    side_rect $side poly 0.5 [expr {$track_high - 0.08}] 1.07 [expr {$track_high + 0.25}]
    side_rect $side locali 0.82 [expr {$track_high - 0.08}] 0.99 [expr {$track_high + 0.25}]
    side_rect $side viali 0.82 $track_high 0.99 [expr {$track_high + 0.17}]
    side_rect $side metal1 0.235 20.68 3.83 20.97
    side_rect $side metal1 0.745 21.11 1.065 21.37
    side_rect $side via1 0.395 20.71 0.655 20.97
    side_rect $side via1 0.775 21.11 1.035 21.37

    # resets
    place [fet pfet_01v8 0.42 0.2] MRL$half [expr {$side * 1.7}] 21.79
    place [fet pfet_01v8 0.42 0.2] MRI$half [expr {$side * 2.2}] 21.79
    foreach {c low high} {1.7 1.445 1.8 2.2 2.1 2.455} {
        side_rect $side poly [expr {$c - 0.1}] 22.05 [expr {$c + 0.1}] 23.0
        side_rect $side poly $low 22.67 $high 23.0
    }
    foreach c {1.61 2.29} {
        side_rect $side polycont [expr {$c - 0.085}] 22.75 [expr {$c + 0.085}] 22.92
        side_rect $side locali [expr {$c - 0.085}] 22.67 [expr {$c + 0.085}] 23.0
        side_rect $side viali [expr {$c - 0.085}] 22.75 [expr {$c + 0.085}] 22.92
    }
    side_rect $side locali 1.365 [expr {$track_low - 0.08}] 1.535 22.02
    side_rect $side viali 1.365 $track_low 1.535 [expr {$track_low + 0.17}]
    side_rect $side locali 1.865 21.56 2.035 23.4
    side_rect $side locali 2.365 19.74 2.535 22.02
    side_rect $side viali 2.365 19.82 2.535 19.99
    via1_at [expr {$side * 2.45}] 19.9
    side_rect $side metal2 2.3 18.75 2.6 20.03
    side_rect $side metal2 0.7 18.75 5.05 19.05

    # set inverter
    place [fet nfet_01v8 0.42 0.15] MS${half}N [expr {$side * 3.3}] 20.29
    place [fet pfet_01v8 0.42 0.2] MS${half}P [expr {$side * 3.3}] 21.79
    side_rect $side poly 3.225 20.55 3.375 21.45
    side_rect $side poly 3.2 21.0 3.4 21.53
    side_rect $side locali 2.965 20.06 3.135 22.02
    side_rect $side locali 3.465 19.1 3.635 20.52
    side_rect $side locali 3.465 21.56 3.635 23.4
    side_rect $side polycont 3.6 $track_low 3.77 [expr {$track_low + 0.17}]
    side_rect $side poly 3.2 [expr {$track_low - 0.08}] 3.85 [expr {$track_low + 0.25}]
    side_rect $side locali 3.6 [expr {$track_low - 0.08}] 3.77 [expr {$track_low + 0.25}]
    side_rect $side viali 3.6 $track_low 3.77 [expr {$track_low + 0.17}]
    side_rect $side viali 2.965 21.64 3.135 21.94
    via1_at [expr {$side * 3.05}] 21.79
    side_rect $side metal2 2.9 21.66 3.2 23.75

    # A VSSA column on each side keeps the clki driver on the left and OUTN on the right from
    # coupling into one latch half only.
    side_rect $side locali 4.365 19.1 4.535 23.23
    side_rect $side viali 4.365 19.2 4.535 22.55
    side_rect $side metal1 4.32 19.2 4.58 22.58
}

# LATCH CROSSING
# latp crosses in met1 and latn in met2, right on the axis. Each net also runs in met2 on the
# lower track of its own half and the upper track of the other, so that both carry the same met2.
rect metal1 -0.235 20.68 0.095 20.97
rect metal1 -0.095 20.68 0.095 21.37
rect metal1 -0.095 21.11 0.745 21.37
rect metal1 -0.745 21.11 -0.235 21.37
rect metal2 -1.065 21.11 0.13 21.37
rect metal2 -0.13 20.71 0.13 21.37
rect metal2 -0.13 20.71 0.685 20.97
rect metal2 0.27 21.11 1.065 21.37
rect metal2 -0.685 20.71 -0.27 20.97

# LOGIC CELLS
# N tops and P bottoms line up with the latch. Inputs reach the gate contacts in local
# interconnect along one of two tracks between the rows, and outputs leave in met1.
set lower 20.69
set upper 21.03

# One column a gate, each with its nfet under its pfet, neighbours sharing diffusion contacts.
proc gate_group {x0 wn wp names} {
    global n_top p_bottom
    foreach {n p} $names {
        place [fet nfet_01v8 $wn 0.15] $n $x0 [expr {$n_top - $wn / 2}]
        place [fet pfet_01v8 $wp 0.2] $p $x0 [expr {$p_bottom + $wp / 2}]
        rect poly [expr {$x0 - 0.075}] [expr {$n_top + 0.05}] [expr {$x0 + 0.075}] 21.3
        rect poly [expr {$x0 - 0.1}] 21.25 [expr {$x0 + 0.1}] [expr {$p_bottom - 0.05}]
        set x0 [expr {$x0 + 0.5}]
    }
}

proc to_rails {x} {
    global n_top p_bottom
    rect locali [expr {$x - 0.085}] 19.1 [expr {$x + 0.085}] $n_top
    rect locali [expr {$x - 0.085}] $p_bottom [expr {$x + 0.085}] 23.4
}

proc n_output {x wn} {
    global n_top
    rect viali [expr {$x - 0.085}] [expr {$n_top - $wn + 0.06}] [expr {$x + 0.085}] [expr {$n_top - 0.06}]
}

proc p_output {x wp} {
    global p_bottom
    rect viali [expr {$x - 0.085}] [expr {$p_bottom + 0.06}] [expr {$x + 0.085}] [expr {$p_bottom + $wp - 0.06}]
}

# Gate contact on the column at x, jogged to the left (-1) or right (1), on track y.
proc gate_pad {x way y} {
    if {$way < 0} {
        set c0 [expr {$x - 0.335}]; set p0 [expr {$x - 0.415}]; set p1 $x
    } else {
        set c0 [expr {$x + 0.165}]; set p0 $x; set p1 [expr {$x + 0.415}]
    }
    rect polycont $c0 $y [expr {$c0 + 0.17}] [expr {$y + 0.17}]
    rect poly $p0 [expr {$y - 0.05}] $p1 [expr {$y + 0.22}]
    rect locali [expr {$c0 - 0.08}] $y [expr {$c0 + 0.25}] [expr {$y + 0.17}]
}

proc inverter {x wn wp track names} {
    global n_top p_bottom
    gate_group $x $wn $wp $names
    to_rails [expr {$x - 0.25}]
    n_output [expr {$x + 0.25}] $wn
    p_output [expr {$x + 0.25}] $wp
    rect metal1 [expr {$x + 0.135}] [expr {$n_top - $wn}] [expr {$x + 0.365}] [expr {$p_bottom + $wp}]
    gate_pad $x -1 $track
}

# Inputs a (left column, upper track) and b (right column, lower track).
proc nor2 {x names} {
    global n_top p_bottom upper lower
    gate_group $x 0.42 0.84 $names
    to_rails [expr {$x - 0.25}]
    rect locali [expr {$x + 0.665}] 19.1 [expr {$x + 0.835}] $n_top
    n_output [expr {$x + 0.25}] 0.42
    p_output [expr {$x + 0.75}] 0.84
    rect metal1 [expr {$x + 0.135}] [expr {$n_top - 0.42}] [expr {$x + 0.365}] 21.53
    rect metal1 [expr {$x + 0.135}] 21.3 [expr {$x + 0.865}] 21.53
    rect metal1 [expr {$x + 0.635}] 21.3 [expr {$x + 0.865}] [expr {$p_bottom + 0.84}]
    gate_pad $x -1 $upper
    gate_pad [expr {$x + 0.5}] 1 $lower
}

proc track {x0 x1 y} {
    rect locali $x0 $y $x1 [expr {$y + 0.17}]
}

proc drop {x y} {
    rect viali [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
}

# CLOCK GATE
inverter -10.1 0.42 0.42 $lower {MENN MENP}
nor2 -9.0 {MGN1 MGP1 MGN2 MGP2}
inverter -7.4 0.42 0.84 $upper {MB1N MB1P}
inverter -6.3 0.75 1.5 $lower {MB2N MB2P}
track -11.785 -10.185 $lower
drop -11.7 $lower
rect metal1 $left 20.66 -11.555 20.89
track -11.285 -9.085 $upper
drop -11.2 $upper
via1_at -11.2 21.115
rect metal2 $left 20.985 -11.2 21.245
drop -9.85 $lower
track -9.935 -8.085 $lower
drop -8.75 $upper
track -8.835 -7.485 $upper
drop -7.15 $lower
track -7.235 -6.385 $lower

# CLKI
# The reset gates take clki from a strap under the VDDA rail. MTAIL takes it by met3 over the
# rail, down the left edge and along the VSSA rail, the side of the cell away from intp and intn.
# Over the latch crossing the strap is doubled in met2, because latp faces it in met1 there and
# latn in met2, and one layer alone couples it to one latch node more than the other.
rect metal1 -6.165 22.72 6.165 22.95
foreach side {-1 1} {
    side_rect $side metal1 1.08 22.72 1.4 22.98
    side_rect $side via1 1.11 22.72 1.37 22.98
}
rect metal2 -1.4 22.72 1.4 22.98
via1_at -6.05 22.2
rect metal2 -6.2 22.07 -5.9 23.75
via2_at -6.05 23.6
rect metal3 -11.9 23.45 -5.88 23.75
rect metal3 -11.9 0.13 -11.6 23.75
via2_at -11.75 0.3
rect metal2 -11.94 0.17 -0.625 0.43
rect metal2 -0.925 0.17 -0.625 2.32

# OUTPUT LATCH
nor2 6.6 {MOPN2 MOPP1 MOPN1 MOPP2}
nor2 8.7 {MONN2 MONP1 MONN1 MONP2}
via1_at 6.85 19.58
rect metal1 6.735 19.435 6.965 20.08
rect metal2 6.69 19.45 $right 19.71
drop 6.85 $upper
track 6.765 8.615 $upper
via1_at 8.95 20.2
rect metal2 5.74 20.07 $right 20.33
via1_at 5.9 20.2
drop 5.9 20.115
rect locali 5.815 20.1 5.985 21.2
track 5.815 6.515 $upper

# SET LINES
# setp crosses in met3 and setn in met2, both over the VDDA rail.
via2_at -3.05 23.6
rect metal3 -3.22 23.45 10.1 23.75
rect metal3 9.8 20.6 10.1 23.75
via2_at 9.95 20.775
via1_at 9.95 20.775
drop 9.95 $lower
track 9.285 10.035 $lower
rect metal2 2.9 23.45 8.0 23.75
rect metal2 7.7 20.63 8.0 23.75
via1_at 7.85 20.775
drop 7.85 $lower
track 7.185 7.935 $lower

# NET NAMES
name intp metal2 -5.05 15.0 -4.75 15.3
name intn metal2 4.75 15.0 5.05 15.3
name latp metal1 -3.0 20.74 -2.8 20.97
name latn metal1 1.8 20.74 2.0 20.97
name clki metal1 -5.0 22.72 -4.8 22.95
name tail metal1 -1.0 3.7 -0.8 4.0
name enb locali -9.0 20.69 -8.9 20.86
name clke locali -8.0 21.03 -7.9 21.2
name clkb locali -6.9 20.69 -6.8 20.86
name gate_mid locali -8.835 22.0 -8.665 22.1
name setp metal3 0.0 23.45 0.2 23.75
name setn metal2 5.0 23.45 5.2 23.75
name outp_mid locali 6.765 22.0 6.935 22.1
name outn_mid locali 8.865 22.0 9.035 22.1

# PORTS
tag VDDA metal1 $left 23.3 [expr {$left + 0.6}] 23.9
tag VSSA metal1 $left 0.0 [expr {$left + 0.6}] 0.6
tag CLK metal2 $left 20.985 [expr {$left + 0.4}] 21.245
tag EN metal1 $left 20.66 [expr {$left + 0.4}] 20.89
tag INP metal2 [expr {$right - 0.4}] 3.955 $right 4.215
tag INN metal2 [expr {$right - 0.4}] 4.555 $right 4.815
tag OUTP metal2 [expr {$right - 0.4}] 19.45 $right 19.71
tag OUTN metal2 [expr {$right - 0.4}] 20.07 $right 20.33

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/kaistep_comparator.gds
puts "kaistep_comparator: [format %.2f [expr {$right - $left}]] x [format %.2f $height] um"
quit -noprompt
