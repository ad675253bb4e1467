source layout/paint.tcl
source layout/matrix.tcl

# Tap strip along x at height y, of p (VSSA) or n (well) type, with li, mcon and met1.
proc tap_rail {type x0 x1 y} {
    set diff [dict get {p psd n nsd} $type]
    set cut [dict get {p psc n nsc} $type]
    rect $diff $x0 [expr {$y - 0.17}] $x1 [expr {$y + 0.17}]
    rect $cut [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    rect li [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
    rect mcon [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
}

# GEOMETRY
# Lengths in um. MSP and MSN are mirror images about x = 0, with MSH on the axis.
set left -7.5
set right 6.9
set top 18.26
set pitch 0.45
set gap 0.56
set vcm_bar {3.25 3.55}
set boot_rail 3.97               ;# VSSA tap under the bootstrap's NMOS row
set cap_rail 10.77               ;# cap_top tap over its PMOS row
set vdd_rail 12.80
set vss_rail 17.81
set boot_x -3.6
set logic_x -4.5
set mim_x 0.8
set mim_y 11.9
set landing_x -6.8               ;# cap_top landing, 1.34 um clear of capm
set vss_riser 4.0

drc off
undo disable
load kaistep_top_switch -force

# TOP-PLATE SWITCHES
# One diffusion, VCM | MSP | TOPP | MSH | TOPN | MSN | VCM, 0.5 um from each gate to its contacts.
# The three gates join in a poly bar above it, contacted on the axis, where gate comes down.
set switch_y 0.6
set switch_w 2.0
set switch_top [expr {$switch_y + $switch_w}]
foreach x {-1.0 0.0 1.0} {
    fet n $x [expr {$switch_y + $switch_w / 2}] $switch_w 0.15 0.5
}
set bar_y [expr {$switch_top + 0.30}]
rect poly -1.075 [expr {$switch_top + 0.10}] 1.075 [expr {$bar_y + 0.165}]
poly_contact 0 $bar_y
mcon 0 $bar_y
via1 0 $bar_y

# TOPP and TOPN straight down to their pins
foreach x {-0.5 0.5} {
    strap $x [expr {$switch_y + 0.1}] [expr {$switch_top - 0.1}]
    rect metal1 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] [expr {$switch_top - 0.04}]
}

# VCM up to its bar, which runs the width of the cell
lassign $vcm_bar vcm_low vcm_high
set vcm_y [expr {($vcm_low + $vcm_high) / 2}]
foreach x {-1.5 1.5} {
    rect li [expr {$x - 0.085}] [expr {$switch_top - 0.1}] [expr {$x + 0.085}] $vcm_high
    strap $x [expr {$switch_y + 0.1}] [expr {$switch_top - 0.1}]
    rect metal1 [expr {$x - 0.16}] [expr {$switch_y + 0.04}] [expr {$x + 0.16}] $vcm_high
    mcon $x $vcm_y
}
rect metal1 $left $vcm_low $right $vcm_high

# Substrate taps either side, their li running up under the VCM bar to the bootstrap's rail
foreach x {-2.085 2.085} {
    rect psd [expr {$x - 0.17}] $switch_y [expr {$x + 0.17}] $switch_top
    rect psc [expr {$x - 0.085}] [expr {$switch_y + 0.12}] [expr {$x + 0.085}] [expr {$switch_top - 0.12}]
    rect li [expr {$x - 0.085}] [expr {$switch_y + 0.04}] [expr {$x + 0.085}] $boot_rail
}

# BOOTSTRAP
# NMOS chain VCM | M4 | cap_bot | M1 | VSSA | MD | pull_mid | MC | gate, then M5 apart. Above,
# in the cap_top well, M2 and M6 on one diffusion and M3 beside them, its drain on gate over MC's.
set boot_columns {
    {c VCM VDDA}
    {g gate 0.15 2.0 0.25 1.0}
    {c cap_bot cap_top}
    {g charge 0.15 2.0 gate 0.25 1.0}
    {c VSSA pass_gate}
    {g topsw_off 0.15 2.0 - 0 0}
    {c - cap_top}
    {g VDDA 0.15 2.0 pass_gate 0.25 2.0}
    {c gate gate}
    break
    {c cap_bot -}
    {g topsw_on 0.15 1.0 - 0 0}
    {c pass_gate -}
}
set boot_n 4.44
set boot_p 10.29
set pad_y 6.74
set mim_bottom_x [expr {$mim_x + 4.75}]     ;# under the kit's bottom plate, clear of capm
set boot_tracks [list cap_bot [list 7.14 $mim_bottom_x] gate 7.54 pass_gate 7.94]
set boot_pads [list charge $pad_y topsw_off $pad_y VDDA $pad_y topsw_on $pad_y]
set boot [matrix $boot_columns $boot_x $pitch $gap \
    [list n $boot_n VSSA $boot_rail] [list p $boot_p cap_top $cap_rail] $boot_tracks $boot_pads]

# pull_mid has no strap of its own, only the kit's li between MD and MC
set pull_x [column_of $boot - c]
rect li [expr {$pull_x - 0.085}] [expr {$boot_n + 0.06}] [expr {$pull_x + 0.085}] [expr {$boot_n + 1.94}]
note pull_mid li [expr {$pull_x - 0.085}] [expr {$boot_n + 0.9}] [expr {$pull_x + 0.085}] [expr {$boot_n + 1.1}]

# VSSA rail, the bootstrap's cap_top tap and well
set boot_left [expr {$boot_x - 0.4}]
set boot_right 2.4
tap_rail p $boot_left $boot_right $boot_rail
rect metal1 $left [expr {$boot_rail - 0.25}] [expr {$vss_riser + 0.2}] [expr {$boot_rail + 0.25}]
set well_right [expr {[column_of $boot gate c] + 0.4}]
tap_rail n $boot_left $well_right $cap_rail
rect metal1 [expr {$landing_x - 0.5}] [expr {$cap_rail - 0.25}] $well_right [expr {$cap_rail + 0.25}]
note cap_top metal1 [expr {$boot_left + 0.1}] [expr {$cap_rail - 0.25}] [expr {$boot_left + 0.4}] [expr {$cap_rail + 0.25}]
rect nwell [expr {$boot_left - 0.18}] [expr {$boot_p - 2.0 - 0.18}] [expr {$well_right + 0.18}] [expr {$cap_rail + 0.35}]

# gate down the axis to the switches
set gate_x [column_of $boot gate c]
via1 $gate_x 7.54
riser $gate_x $bar_y 7.54

# VCM from the bar to M4, VDDA to M2 and to MC's gate
set vcm_x [column_of $boot VCM c]
via1 $vcm_x $vcm_y
mcon $vcm_x [expr {$boot_n + 1.0}]
via1 $vcm_x [expr {$boot_n + 1.0}]
riser $vcm_x $vcm_y [expr {$boot_n + 1.0}]
set m2_y [expr {$boot_p - 0.5}]
mcon $vcm_x $m2_y
via1 $vcm_x $m2_y
via1 $vcm_x $vdd_rail
riser $vcm_x $m2_y $vdd_rail
set mc_x [column_of $boot VDDA]
via1 $mc_x $pad_y
via1 $mc_x $vdd_rail
riser $mc_x $pad_y $vdd_rail

# LOGIC
# PMOS below on VDDA, NMOS above on VSSA: TOPSW through three inverters to topsw_b, topsw_on and
# topsw_off, CHGEN to chgen_b, and charge = !topsw_on & !chgen_b from the NOR.
set logic_columns {
    {c VSSA VDDA}
    {g TOPSW 0.15 0.42 0.25 0.84}
    {c topsw_b topsw_b}
    break
    {c VSSA VDDA}
    {g topsw_b 0.15 0.84 0.25 1.68}
    {c topsw_on topsw_on}
    break
    {c topsw_off topsw_off}
    {g topsw_on 0.15 1.0 0.25 1.0}
    {c VSSA VDDA}
    break
    {c VSSA VDDA}
    {g topsw_on 0.15 0.42 0.25 1.68}
    {c charge nor_mid}
    {g chgen_b 0.15 0.42 0.25 1.68}
    {c VSSA charge}
    break
    {c chgen_b chgen_b}
    {g CHGEN 0.15 0.42 0.25 0.84}
    {c VSSA VDDA}
}
set logic_p 13.24
set logic_n 17.37
set level_a 15.27
set level_b 15.67
set level_c 16.07
set charge_x [column_of $boot charge]
set off_x [column_of $boot topsw_off]
set on_x [column_of $boot topsw_on]
set logic_tracks [list topsw_b $level_a topsw_off [list $level_a $off_x] chgen_b $level_a \
    topsw_on [list $level_b $on_x] charge [list $level_c $charge_x]]
set logic_pads [list TOPSW $level_a CHGEN $level_a]
set logic [matrix $logic_columns $logic_x $pitch $gap \
    [list p $logic_p VDDA $vdd_rail] [list n $logic_n VSSA $vss_rail] $logic_tracks $logic_pads]

set nor_x [column_of $logic nor_mid c]
note nor_mid li [expr {$nor_x - 0.085}] [expr {$logic_p + 0.7}] [expr {$nor_x + 0.085}] [expr {$logic_p + 0.9}]

# Logic rails and well
set logic_left [expr {$logic_x - 0.4}]
set logic_right [expr {[lindex $logic end 0] + 0.4}]
tap_rail n $logic_left $logic_right $vdd_rail
tap_rail p $logic_left $logic_right $vss_rail
rect metal1 $left [expr {$vdd_rail - 0.24}] $logic_right [expr {$vdd_rail + 0.24}]
rect metal1 $left [expr {$vss_rail - 0.24}] [expr {$vss_riser + 0.2}] [expr {$vss_rail + 0.24}]
rect nwell [expr {$logic_left - 0.18}] [expr {$vdd_rail - 0.35}] [expr {$logic_right + 0.18}] [expr {$logic_p + 1.68 + 0.34}]

# Controls down to the bootstrap
foreach {x y} [list $charge_x $level_c $off_x $level_a $on_x $level_b] {
    via1 $x $y
    via1 $x $pad_y
    riser $x $pad_y $y
}

# Inputs up to the top edge
foreach net {TOPSW CHGEN} {
    set x [column_of $logic $net]
    via1 $x $level_a
    riser $x $level_a $top
    set input($net) $x
}

# VSSA between the rails
via1 $vss_riser $boot_rail
via1 $vss_riser $vss_rail
riser $vss_riser $boot_rail $vss_rail

# MIM CAPACITOR
# CB lies over the bootstrap and the logic. Its bottom plate is reached from the cap_bot track
# through a via2 beside capm, and its top plate by a met4 strap out to a landing on the cap_top
# rail, 1.34 um clear of capm (capm.11). The kit's fixed boundary is cleared, as in the comparator.
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 10 l 10]
cellname property $mim FIXED_BBOX ""
box values 0 0 0 0
getcell $mim child 0 0 parent [um $mim_x] [um $mim_y]
via1 $mim_bottom_x 7.14
via2 $mim_bottom_x 7.14

rect metal3 [expr {$landing_x - 0.7}] [expr {$cap_rail - 0.3}] [expr {$landing_x + 0.3}] [expr {$cap_rail + 0.3}]
square via3 $landing_x $cap_rail 0.16
via2 [expr {$landing_x - 0.45}] $cap_rail
rect metal2 [expr {$landing_x - 0.59}] [expr {$cap_rail - 0.16}] [expr {$landing_x + 0.13}] [expr {$cap_rail + 0.16}]
via1 $landing_x $cap_rail
rect metal4 [expr {$landing_x - 0.2}] [expr {$cap_rail - 0.3}] [expr {$mim_x - 5.3}] [expr {$cap_rail + 0.3}]

# PORTS
tag TOPP metal1 -0.66 0 -0.34 0.3
tag TOPN metal1 0.34 0 0.66 0.3
tag VCM metal1 $left $vcm_low [expr {$left + 0.6}] $vcm_high
tag VSSA metal1 $left [expr {$boot_rail - 0.25}] [expr {$left + 0.6}] [expr {$boot_rail + 0.25}]
tag VDDA metal1 $left [expr {$vdd_rail - 0.24}] [expr {$left + 0.6}] [expr {$vdd_rail + 0.24}]
foreach net {TOPSW CHGEN} {
    set x $input($net)
    tag $net metal2 [expr {$x - 0.13}] [expr {$top - 0.3}] [expr {$x + 0.13}] $top
}

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/kaistep_top_switch.gds
puts "kaistep_top_switch: [format %.2f [expr {$right - $left}]] x [format %.2f $top] um"
quit -noprompt
