source layout/paint.tcl
source layout/matrix.tcl

proc tap {type contact x0 x1 y0 y1} {
    set low [expr {$y0 + 0.055}]
    set high [expr {$y1 - 0.055}]
    rect $type $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.20}] $low [expr {$x1 - 0.20}] $high
    rect li [expr {$x0 + 0.12}] $low [expr {$x1 - 0.12}] $high
    rect mcon [expr {$x0 + 0.30}] $low [expr {$x1 - 0.30}] $high
}

# GEOMETRY
# Both rows share one channel of five levels. Its height comes from the core, where a gate
# column holds an NMOS and a PMOS on different nets, whose contacts must sit two levels apart
# to keep their polys 0.21 um clear.
set pitch 0.34
set gap 0.56
lassign {5.08 5.48 5.88 6.28 6.68} l1 l2 l3 l4 l5
set n_edge 0.75
set p_edge 10.01
set vss_rail {0.10 0.58}
set vss_tap {0.20 0.48}
set top_tap {10.28 10.56}
set top_li 10.42
set top_rail {10.18 10.66}
set vdd_line {10.86 11.26}      ;# VDDA across the core, above the cap_top tap
set route_y 11.59               ;# track_off to MD, above everything else
set core_x 7.00
set width 23.86                 ;# the MIM's met3 plate

drc off
undo disable
load kaistep_bootstrap -force

# LOGIC
# Input inverters and the charge NOR, NMOS below on VSSA and PMOS above on VDDA. TRACK and CHGEN
# come in on met1 at the left edge, track_on and charge run on into the core.
set logic_columns {
    {c chgen_b chgen_b}
    {g CHGEN 0.15 0.42 0.25 0.84}
    {c VSSA VDDA}
    {g TRACK 0.15 0.42 0.25 0.84}
    {c track_b track_b}
    break
    {c VSSA VDDA}
    {g track_b 0.15 0.84 0.25 1.68}
    {c track_on track_on}
    break
    {c track_off track_off}
    {g track_on 0.15 2 0.25 2}
    {c VSSA VDDA}
    break
    {c VSSA charge}
    {g chgen_b 0.15 0.42 0.25 1.68}
    {c charge nor_mid}
    {g track_on 0.15 0.42 0.25 1.68}
    {c VSSA VDDA}
}

# CORE
# M1, then M5 under M6, M4 under M3 and MC under M2, then MD, one group each. The PMOS sit in
# their own well on cap_top. GATE stays on one short level-3 track from M6 to M2 and no other
# net runs along it: track_on and charge stop before it, track_off reaches MD from above and
# VDDA reaches MC and M2 on level 1 from the right.
set core_groups {
    {{c VSSA -} {g charge 0.15 2 - 0.25 0} {c cap_bot -}}
    {{c cap_bot cap_top} {g track_on 0.15 1 GATE 0.25 1} {c pass_gate pass_gate}}
    {{c cap_bot cap_top} {g GATE 0.15 2 pass_gate 0.25 3} {c VIN GATE}}
    {{c GATE cap_top} {g VDDA 0.15 4 GATE 0.25 1} {c pull_mid VDDA} {g track_off 0.15 4 - 0.25 0} {c VSSA -}}
}

# The gap before M5 keeps the two wells 1.27 um apart, and the one before MC leaves room for
# the GATE drop beside VIN.
set core_starts {}
set x $core_x
foreach group $core_groups space {0.82 0.56 1.00 0} {
    lappend core_starts $x
    set x [expr {$x + ([llength $group] - 1) * $pitch + $space}]
}
lassign $core_starts m1_x m5_x m4_x mc_x
set m1_gate [expr {$m1_x + $pitch}]
set m5_gate [expr {$m5_x + $pitch}]
set gate_x [expr {$m4_x + 2 * $pitch + 0.50}]
set vin_x [expr {$m4_x + 2 * $pitch}]
set md_gate [expr {$mc_x + 3 * $pitch}]
set vdd_riser [expr {$mc_x + 4 * $pitch + 0.42}]

# MATRICES
set logic [matrix $logic_columns 0.40 $pitch $gap \
    [list n $n_edge VSSA 0.34] [list p $p_edge VDDA $top_li] \
    [list TRACK [list $l1 0.145] track_on [list $l1 $m5_gate] chgen_b $l2 \
        CHGEN [list $l3 0.145] track_b $l3 charge [list $l4 $m1_gate]] {} pad]
set logic_end [expr {[lindex $logic end 0] + 0.145}]

set core_tracks [list \
    cap_bot [list $l2 [expr {$m1_x + 2 * $pitch}] $m4_x] \
    GATE [list $l3 $m5_gate [expr {$mc_x + $pitch}]] \
    pass_gate [list $l5 [expr {$m5_x + 2 * $pitch}] [expr {$m4_x + $pitch}]] \
    VDDA [list $l1 $vdd_riser]]
foreach group $core_groups x $core_starts {
    matrix $group $x $pitch $gap [list n $n_edge VSSA 0.34] [list p $p_edge cap_top $top_li] \
        $core_tracks [list track_on $l1 charge $l4 track_off $l2] pad
}
set well_left [expr {$m5_x - 0.45}]
set well_right [expr {$mc_x + 2 * $pitch + 0.45}]

# RAILS AND TAPS
tap psd psc 0.20 [expr {$width - 0.20}] {*}$vss_tap
rect metal1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]

set logic_well [expr {$logic_end + 0.30}]
tap nsd nsc 0.20 [expr {$logic_end + 0.10}] {*}$top_tap
rect metal1 0 [lindex $top_rail 0] $logic_well [lindex $vdd_line 1]
rect metal1 0 [lindex $vdd_line 0] [expr {$vdd_riser + 0.30}] [lindex $vdd_line 1]
rect nwell 0 [expr {$p_edge - 2.18}] $logic_well [expr {[lindex $top_tap 1] + 0.18}]

# cap_top well and tap
set tap_left [expr {$well_left + 0.18}]
set tap_right [expr {$well_right - 0.18}]
tap nsd nsc $tap_left $tap_right {*}$top_tap
rect metal1 [expr {$tap_left - 0.05}] [lindex $top_rail 0] [expr {$tap_right + 0.05}] [lindex $top_rail 1]
note cap_top metal1 [expr {$tap_left - 0.05}] [lindex $top_rail 0] [expr {$tap_left + 0.30}] [lindex $top_rail 1]
rect nwell $well_left [expr {$p_edge - 3.18}] $well_right [expr {[lindex $top_tap 1] + 0.18}]

# ROUTES
# track_off leaves INV3 upwards and runs above the rails to MD, clear of the channel.
set inv3_x [column_of $logic track_off c]
mcon $inv3_x 9.00
via1 $inv3_x 9.00
riser $inv3_x 9.00 $route_y
via1 $inv3_x $route_y
rect metal1 [expr {$inv3_x - 0.16}] [expr {$route_y - 0.13}] [expr {$md_gate + 0.16}] [expr {$route_y + 0.13}]
note track_off metal1 [expr {$inv3_x - 0.16}] [expr {$route_y - 0.13}] [expr {$inv3_x + 0.16}] [expr {$route_y + 0.13}]
via1 $md_gate $route_y
riser $md_gate $route_y $l2
via1 $md_gate $l2

# VDDA for MC's gate and M2's drain
set vdd_y [expr {([lindex $vdd_line 0] + [lindex $vdd_line 1]) / 2}]
via1 $vdd_riser $l1
riser $vdd_riser $l1 $vdd_y
via1 $vdd_riser $vdd_y

# Nets wired in li alone
set nor_mid_x [column_of $logic nor_mid c]
note nor_mid li [expr {$nor_mid_x - 0.085}] 9.00 [expr {$nor_mid_x + 0.085}] 9.30
set pull_mid_x [expr {$mc_x + 2 * $pitch}]
note pull_mid li [expr {$pull_mid_x - 0.085}] 2.00 [expr {$pull_mid_x + 0.085}] 2.30

# MIM CAPACITOR
# CB spans the cell above the rows. Its capm keeps 1.34 um from the cap_top landing (capm.11).
# The bottom plate comes down through a met3 tab of its own, the top plate on a met4 strap.
set capm_bottom 13.95
set mim [place sky130_fd_pr__cap_mim_m3_1 [expr {$width / 2}] [expr {$capm_bottom + 11.0}] {w 22 l 22}]
cellname property $mim FIXED_BBOX ""

set bot_x [expr {$m1_x + 2 * $pitch}]
set tab_y 13.25
rect metal3 [expr {$bot_x - 0.30}] 12.95 [expr {$bot_x + 0.30}] [expr {$capm_bottom - 0.10}]
via2 $bot_x $tab_y
via1 $bot_x $l2
riser $bot_x $l2 $tab_y

set top_x [expr {($m5_x + 2 * $pitch + $m4_x) / 2}]
set landing_y 12.25
via1 $top_x $top_li
riser $top_x $top_li $landing_y
via2 $top_x $landing_y
rect metal3 [expr {$top_x - 0.25}] 11.95 [expr {$top_x + 0.85}] 12.55
square via3 [expr {$top_x + 0.60}] $landing_y 0.16
rect metal4 [expr {$top_x + 0.35}] 11.95 [expr {$top_x + 0.85}] [expr {$capm_bottom + 0.45}]

# GATE SCREEN
# A met3 plate on VSSA over the core keeps lines that the level above runs across the cell off
# GATE, cap_top and pass_gate. It adds about 0.1 fF to GATE against the 1 pF of CB, and it stops
# 0.45 um short of the top-plate landing (met3.3d, wide metal) and 2.45 um short of capm.
set screen [list 8.30 0.10 12.30 11.50]
rect metal3 {*}$screen
set screen_x 8.50
via1 $screen_x 0.34
via2 $screen_x 0.34
note VSSA metal3 {*}$screen

# PORTS
tag VSSA metal1 0 [lindex $vss_rail 0] 1.0 [lindex $vss_rail 1]
tag VDDA metal1 0 [lindex $top_rail 0] 1.0 [lindex $top_rail 1]
tag TRACK metal1 0 [expr {$l1 - 0.13}] 0.29 [expr {$l1 + 0.13}]
tag CHGEN metal1 0 [expr {$l3 - 0.13}] 0.29 [expr {$l3 + 0.13}]

# GATE and VIN leave side by side at the bottom edge, toward the input switches.
via1 $gate_x $l3
riser $gate_x 0 $l3
tag GATE metal2 [expr {$gate_x - 0.13}] 0 [expr {$gate_x + 0.13}] 0.30
mcon $vin_x 1.10
via1 $vin_x 1.10
riser $vin_x 0 1.10
tag VIN metal2 [expr {$vin_x - 0.13}] 0 [expr {$vin_x + 0.13}] 0.30

# OUTPUT
set top [expr {$capm_bottom + 22.2}]
select top cell
file mkdir build/gds
gds write build/gds/kaistep_bootstrap.gds
puts "kaistep_bootstrap: [format %.2f $width] x [format %.2f $top] um"
quit -noprompt
