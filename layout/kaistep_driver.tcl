source layout/paint.tcl
source layout/matrix.tcl

proc chain {type x y width pitch reach items} {
    # Devices on one diffusion, gates reaching down to their contacts
    set places {}
    foreach item $items {
        if {[llength $item] == 2} {
            set half [expr {[lindex $item 1] / 2}]
            fet $type $x [expr {$y + $width / 2}] $width [lindex $item 1] $pitch
            rect poly [expr {$x - $half}] $reach [expr {$x + $half}] [expr {$y - 0.10}]
        }
        lappend places $x
        set x [expr {$x + $pitch}]
    }
    return $places
}

proc drop {x y} {
    # Both via pads stretch along x, so that drops stack 0.42 um apart.
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.13
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    square via2 $x $y 0.14
    square metal3 $x $y 0.205
}

# LOGIC COLUMNS
# Gate matrix, left to right. A contact column names its net on the NMOS and PMOS rows (- for
# none), a gate column its net with L and W for NMOS then PMOS, and break ends the diffusions.
# Transistors of different W never share a contact, because the kit draws each contact to its
# own W and the two cut arrays would not line up.
set columns {
    {c ref_p_gate VDDA}
    {g up_late 0.15 0.84 0.25 1.68}
    {c - ref_p_gate}
    {g hiz_b 0.15 0.84 0.25 1.68}
    {c VSSA VDDA}
    break
    {c VSSA VDDA}
    {g up_d2 0.15 0.42 0.25 0.84}
    {c up_late up_late}
    break
    {c up_d2 up_d2}
    {g up_d1 0.5 0.42 0.6 0.84}
    {c VSSA VDDA}
    {g up_b 0.5 0.42 0.6 0.84}
    {c up_d1 up_d1}
    break
    {c up_b up_b}
    {g UP 0.15 0.42 0.25 0.84}
    {c VSSA VDDA}
    {g HIZ 0.15 0.42 0.25 0.84}
    {c hiz_b hiz_b}
    break
    {c vcm_off vcm_off}
    {g up_b 0.15 1.26 0.25 0.84}
    {c - VDDA}
    {g dn_b 0.15 1.26 0.25 0.84}
    {c - vcm_off}
    {g hiz_b 0.15 1.26 0.25 0.84}
    {c VSSA VDDA}
    break
    {c VSSA VDDA}
    {g vcm_off 0.15 0.42 0.25 0.84}
    {c vcm_on vcm_on}
    break
    {c hiz_on hiz_on}
    {g hiz_b 0.15 0.42 0.25 0.84}
    {c VSSA VDDA}
    {g DN 0.15 0.42 0.25 0.84}
    {c dn_b dn_b}
    break
    {c dn_d1 dn_d1}
    {g dn_b 0.5 0.42 0.6 0.84}
    {c VSSA VDDA}
    {g dn_d1 0.5 0.42 0.6 0.84}
    {c dn_late_b dn_late_b}
    break
    {c VSSA VDDA}
    {g dn_late_b 0.15 0.42 0.25 1.68}
    {c ref_n_gate -}
    {g hiz_on 0.15 0.42 0.25 1.68}
    {c VSSA ref_n_gate}
}

# GEOMETRY
set pitch 0.34                  ;# contact to gate, clear of a poly contact's li beside a column's li
set vdd_rail {0.10 0.58}        ;# met1
set vdd_tap {0.20 0.48}
set vss_tap {5.38 5.66}
set vss_rail {5.28 5.76}
set well_top 3.10
set top 13.60
set chain_x 9.30                ;# switch chain, first contact
set chain_pitch 0.45            ;# wide enough for a met2 drop from every column
set mrp_x 13.72

# Channel tracks, bottom (T1) to top. vcm_off reaches on to the riser for XM1 and ref_p_gate
# to the one for MRP.
set tracks [list \
    up_late 2.76 up_d1 2.76 vcm_off [list 2.76 [expr {$chain_x + $chain_pitch}]] hiz_on 2.76 \
    up_d2 3.16 up_b 3.16 dn_b 3.16 dn_late_b 3.16 \
    hiz_b 3.56 dn_d1 3.56 ref_n_gate 3.56 \
    ref_p_gate [list 3.96 [expr {$mrp_x + 2 * $pitch}]]]
set pads {UP 2.76 HIZ 2.76 DN 3.56}

drc off
undo disable
load kaistep_driver -force

# LOGIC
set logic [matrix $columns 0.40 $pitch 0.56 {p 0.75 VDDA 0.255} {n 5.11 VSSA 5.605} $tracks $pads]
set width [expr {[lindex $logic end 0] + 0.40}]

# Inputs from the bottom edge
foreach net {UP HIZ DN} {
    set x [column_of $logic $net]
    set y [dict get $pads $net]
    via1 $x $y
    rect metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] [expr {$y + 0.16}]
    set input($net) $x
}

# LOGIC RAILS
rect nwell 0 0 $width $well_top
rect nsd 0.20 [lindex $vdd_tap 0] [expr {$width - 0.20}] [lindex $vdd_tap 1]
rect psd 0.20 [lindex $vss_tap 0] [expr {$width - 0.20}] [lindex $vss_tap 1]
foreach {type tap} [list nsc $vdd_tap psc $vss_tap] {
    set low [expr {[lindex $tap 0] + 0.055}]
    set high [expr {[lindex $tap 1] - 0.055}]
    rect $type 0.40 $low [expr {$width - 0.40}] $high
    rect li 0.32 $low [expr {$width - 0.32}] $high
    rect mcon 0.50 $low [expr {$width - 0.50}] $high
}
rect metal1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]
rect metal1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]

# REFERENCE RAILS
# Met3, so that the bootstrap and the switches below them keep met2 for their wiring.
set rails {VCM {12.70 13.60} VREFM {11.50 12.40} VREFP {10.30 11.20}}
dict for {net span} $rails { rect metal3 0 [lindex $span 0] $width [lindex $span 1] }

# SWITCHES
# XM1, XM4, MRC and MRN share one diffusion. MRC and MRN drain into BOT in its middle, and
# XM4 and MRC share the VCM source. The gate contacts sit below, on a wider pitch so that
# each can drop on met2.
set chain_y 11.40
set contact_y 11.02
set switches [chain n $chain_x $chain_y 2.0 $chain_pitch [expr {$contact_y - 0.165}] {VSSA {vcm_off 0.15} cap_bot {vcm_gate 0.15} VCM {vcm_gate 0.15} BOT {ref_n_gate 0.15} VREFM}]
lassign $switches vss_x vcm_off_x cap_bot_x xm4_x vcm_x mrc_x bot_x ref_n_x vrefm_x

# Gate contacts below the chain
rect poly [expr {$xm4_x - 0.075}] [expr {$contact_y - 0.165}] [expr {$mrc_x + 0.075}] [expr {$chain_y - 0.13}]
foreach x [list $vcm_off_x $vcm_x $ref_n_x] {
    poly_contact $x $contact_y
    mcon $x $contact_y
    via1 $x $contact_y
}

# Drops onto the rails and the BOT strap
set low [expr {$chain_y + 0.06}]
set high [expr {$chain_y + 1.94}]
foreach x [list $vcm_x $bot_x $vrefm_x] { strap $x $low $high }
foreach y {12.93 13.35} { drop $vcm_x $y }
foreach y {11.72 12.14} { drop $vrefm_x $y }
foreach y {12.95 13.27} { via1 $bot_x $y }

# VSSA and cap_bot leave the chain on li, clear of the gate contacts, and drop on met2.
set leave 10.61
foreach x [list $vss_x $cap_bot_x] {
    rect li [expr {$x - 0.085}] [expr {$leave - 0.085}] [expr {$x + 0.085}] $chain_y
    mcon $x $leave
    via1 $x $leave
}

# VREFP switch
set mrp_y 7.29
set mrp_contact 6.91
lassign [lmap step {0 1 2 3 4} {expr {$mrp_x + $step * $pitch}}] vrefp_left mrp_gate_left mrp_bot mrp_gate_right vrefp_right
fet p $mrp_bot [expr {$mrp_y + 3.0}] 6.0 0.15 $pitch 2
rect poly [expr {$mrp_gate_left - 0.075}] [expr {$mrp_contact - 0.165}] [expr {$mrp_gate_right + 0.075}] [expr {$mrp_y - 0.13}]
foreach x [list $mrp_gate_left $mrp_gate_right] {
    rect poly [expr {$x - 0.075}] [expr {$mrp_y - 0.13}] [expr {$x + 0.075}] [expr {$mrp_y - 0.10}]
}
poly_contact $mrp_bot $mrp_contact
mcon $mrp_bot $mrp_contact
via1 $mrp_bot $mrp_contact

# MRP's well and its tap on VREFP
set tap_x [expr {$vrefp_right + 0.555}]
rect nsd [expr {$tap_x - 0.14}] $mrp_y [expr {$tap_x + 0.14}] [expr {$mrp_y + 6.0}]
rect nsc [expr {$tap_x - 0.085}] [expr {$mrp_y + 0.12}] [expr {$tap_x + 0.085}] [expr {$mrp_y + 5.88}]
rect li [expr {$tap_x - 0.085}] [expr {$mrp_y + 0.04}] [expr {$tap_x + 0.085}] [expr {$mrp_y + 5.96}]
set low [expr {$mrp_y + 0.06}]
set high [expr {$mrp_y + 5.94}]
foreach x [list $vrefp_left $mrp_bot $vrefp_right $tap_x] { strap $x $low $high }
foreach x [list $vrefp_left $vrefp_right $tap_x] {
    foreach y {10.53 10.95} { drop $x $y }
}
foreach y {12.95 13.27} { via1 $mrp_bot $y }

# The well runs to the cell edge, where a mirrored neighbour's merges with it. The kit's own
# well reaches 0.18 um past the gate poly, so MRP sits low enough to keep it inside the cell.
rect nwell [expr {$vrefp_left - 0.325}] [expr {$mrp_y - 0.31}] $width [expr {$mrp_y + 6.31}]

# BOT strap at the top edge
set bot_strap [list [expr {$bot_x - 0.20}] 12.75 [expr {$mrp_bot + 0.20}] $top]
rect metal2 {*}$bot_strap

# BOOTSTRAP
# XM5, XMD and XMC below, XM2, XM6 and XM3 above in their own well on cap_top. The columns
# line up under the chain, so that VSSA, vcm_off, cap_bot and vcm_gate come straight down.
set bootstrap_columns {
    {c pass_gate VDDA}
    {g vcm_on 0.15 1.0 vcm_gate 0.25 1.0}
    {c cap_bot cap_top}
    break
    {c VSSA pass_gate}
    {g vcm_off 0.15 1.0 vcm_gate 0.25 1.0}
    {c - cap_top}
    {g VDDA 0.15 1.0 pass_gate 0.25 1.0}
    {c vcm_gate vcm_gate}
}
set bootstrap_x [expr {$chain_x - 4 * $chain_pitch}]
set tab_x [expr {$bootstrap_x + 3 * $chain_pitch}]     ;# the empty column between XM5 and XMD
set pad_y 7.25
set bootstrap_tracks [list cap_bot [list 7.65 $tab_x $cap_bot_x] pass_gate 8.05 vcm_gate 8.45]
set bootstrap_pads [list vcm_on $pad_y vcm_off $pad_y VDDA $pad_y]
set cap_tap {10.07 10.35}
set bootstrap [matrix $bootstrap_columns $bootstrap_x $chain_pitch [expr {2 * $chain_pitch}] \
    {n 5.95 VSSA 5.52} [list p 9.80 cap_top [expr {[lindex $cap_tap 1] - 0.055}]] \
    $bootstrap_tracks $bootstrap_pads]

# cap_top well and tap
set tap_right 11.85
rect nsd [expr {$bootstrap_x - 0.10}] [lindex $cap_tap 0] $tap_right [lindex $cap_tap 1]
set low [expr {[lindex $cap_tap 0] + 0.055}]
set high [expr {[lindex $cap_tap 1] - 0.055}]
rect nsc [expr {$bootstrap_x + 0.10}] $low [expr {$tap_right - 0.20}] $high
rect li [expr {$bootstrap_x + 0.02}] $low [expr {$tap_right - 0.12}] $high
rect mcon [expr {$bootstrap_x + 0.20}] $low [expr {$tap_right - 0.30}] $high
rect metal1 [expr {$bootstrap_x - 0.10}] [expr {$low - 0.03}] $tap_right [expr {$high + 0.03}]
note cap_top metal1 [expr {$bootstrap_x - 0.10}] [expr {$low - 0.03}] [expr {$bootstrap_x + 0.30}] [expr {$high + 0.03}]
rect nwell [expr {$bootstrap_x - 0.325}] 8.49 [expr {$tap_right + 0.18}] [expr {[lindex $cap_tap 1] + 0.18}]

# MIM CAPACITOR
# XCB sits left of the bootstrap and over the logic, 1.34 um below the rails because capm keeps
# that much from other met3. The kit brings the bottom plate up on a via3 column at its right
# side, under the cap_bot drop at tab_x. The top plate leaves on met4 above that column, 0.3 um
# clear of it, for a landing beside the cap_top tap.
place sky130_fd_pr__cap_mim_m3_1 4.67 5.46 {w 7 l 7}  ;# capm at 0.44 to 7.44, 1.96 to 8.96
via2 $tab_x 7.65
via1 $tab_x 7.65

# Top plate landing
set landing_x 11.55
rect metal3 11.35 9.37 12.15 9.97
via2 $landing_x 9.67
square via3 11.95 9.67 0.16
set tap_y [expr {([lindex $cap_tap 0] + [lindex $cap_tap 1]) / 2}]
rect metal2 [expr {$landing_x - 0.13}] 9.67 [expr {$landing_x + 0.13}] $tap_y
via1 $landing_x $tap_y
rect metal4 6.45 8.30 7.05 9.92
rect metal4 6.45 9.42 12.20 9.92

# CONNECTIONS
# Chain to bootstrap and logic
via1 $vss_x 6.45
mcon $vss_x 6.45
rect metal2 [expr {$vss_x - 0.13}] 6.45 [expr {$vss_x + 0.13}] $leave
rect metal2 [expr {$vcm_off_x - 0.13}] 2.76 [expr {$vcm_off_x + 0.13}] $contact_y
via1 $vcm_off_x 2.76
via1 $vcm_off_x $pad_y
rect metal2 [expr {$cap_bot_x - 0.13}] 7.65 [expr {$cap_bot_x + 0.13}] $leave
via1 $cap_bot_x 7.65
rect metal2 [expr {$vcm_x - 0.13}] 8.45 [expr {$vcm_x + 0.13}] $contact_y
via1 $vcm_x 8.45

# VDDA risers to XMC's gate and XM2's drain
set vdd_y [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2}]
foreach {x y} [list [column_of $bootstrap VDDA] $pad_y $bootstrap_x 9.30] {
    via1 $x $vdd_y
    via1 $x $y
    rect metal2 [expr {$x - 0.13}] $vdd_y [expr {$x + 0.13}] $y
}
mcon $bootstrap_x 9.30

# vcm_on over the NMOS row to XM5
set vcm_on_x [column_of $logic vcm_on c]
set vcm_on_riser [column_of $bootstrap vcm_on]
mcon $vcm_on_x 4.90
rect metal1 [expr {$vcm_on_riser - 0.16}] 4.77 [expr {$vcm_on_x + 0.16}] 5.03
note vcm_on metal1 [expr {$vcm_on_x - 0.16}] 4.77 [expr {$vcm_on_x + 0.16}] 5.03
via1 $vcm_on_riser 4.90
via1 $vcm_on_riser $pad_y
rect metal2 [expr {$vcm_on_riser - 0.13}] 4.90 [expr {$vcm_on_riser + 0.13}] $pad_y

# ref_p_gate up to MRP, ref_n_gate from its NOR over MRP to MRN
via1 $mrp_bot 3.96
rect metal2 [expr {$mrp_bot - 0.13}] 3.96 [expr {$mrp_bot + 0.13}] $mrp_contact
set ref_n_logic [column_of $logic ref_n_gate c]
set ref_n_y 7.60
mcon $ref_n_logic 4.90
via1 $ref_n_logic 4.90
rect metal2 [expr {$ref_n_x - 0.13}] [expr {$ref_n_y - 0.13}] [expr {$ref_n_x + 0.13}] $contact_y
rect metal2 [expr {$ref_n_x - 0.13}] [expr {$ref_n_y - 0.13}] [expr {$ref_n_logic + 0.13}] [expr {$ref_n_y + 0.13}]
rect metal2 [expr {$ref_n_logic - 0.13}] 4.90 [expr {$ref_n_logic + 0.13}] [expr {$ref_n_y + 0.13}]

# PORTS
tag VDDA metal1 0 [lindex $vdd_rail 0] 1.0 [lindex $vdd_rail 1]
tag VSSA metal1 0 [lindex $vss_rail 0] 1.0 [lindex $vss_rail 1]
foreach net {VREFP VREFM VCM} {
    lassign [dict get $rails $net] low high
    tag $net metal3 0 $low 1.0 $high
}
foreach net {UP DN HIZ} {
    set x $input($net)
    tag $net metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.30
}
lassign $bot_strap x0 y0 x1 y1
tag BOT metal2 $x0 [expr {$y1 - 0.30}] $x1 $y1

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/kaistep_driver.gds
puts "kaistep_driver: [format %.2f $width] x [format %.2f $top] um"
quit -noprompt
