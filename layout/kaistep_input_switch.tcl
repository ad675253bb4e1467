source layout/paint.tcl
source layout/matrix.tcl

# Met1 over the full length of a diffusion contact column, stitched by mcon all along it,
# because 2 um of li alone would add tens of ohms.
proc column_strap {x low high} {
    rect mcon [expr {$x - 0.085}] [expr {$low + 0.06}] [expr {$x + 0.085}] [expr {$high - 0.06}]
    rect metal1 [expr {$x - 0.115}] $low [expr {$x + 0.115}] $high
}

# GEOMETRY
set width 1.50
set height 3.60
set middle [expr {$width / 2}]
set finger 2.0                  ;# W of one finger
set length 0.15
set diff_low 1.05               ;# diffusion edges
set diff_high [expr {$diff_low + $finger}]
set outer 0.44                  ;# kit contact columns at middle +- outer
set vssa_rail {0 0.445}         ;# met1
set vin_rail {0.59 0.85}
set gate_y [expr {$diff_high + 0.31}]

drc off
undo disable
load kaistep_input_switch -force

# SWITCH
# Two fingers of the kit's device with its minimum diffusion. BOT takes the shared strip in the
# middle and VIN the two outer ones. min_allc is cleared so that the kit leaves the gates free of
# alternating poly contacts, and min_effl so that the middle strip keeps the 0.29 um of the
# schematic's ad.
set device [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $finger l $length nf 2 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 \
    min_effl 0 min_allc 0]
box values 0 0 0 0
getcell $device child 0 0 parent [um $middle] [um [expr {($diff_low + $diff_high) / 2}]]

# Gate contact
# Both fingers join above the diffusion in one poly contact, on the side away from VIN's rail.
set gate_half [expr {0.22 + $length / 2}]
rect poly [expr {$middle - $gate_half}] [expr {$diff_high + 0.10}] [expr {$middle + $gate_half}] [expr {$gate_y + 0.165}]
square pc $middle $gate_y 0.085
rect li [expr {$middle - 0.165}] [expr {$gate_y - 0.085}] [expr {$middle + 0.165}] [expr {$gate_y + 0.085}]
square mcon $middle $gate_y 0.085

# Source and drain straps
foreach x [list [expr {$middle - $outer}] $middle [expr {$middle + $outer}]] {
    column_strap $x $diff_low $diff_high
}
foreach x [list [expr {$middle - $outer}] [expr {$middle + $outer}]] {
    rect metal1 [expr {$x - 0.115}] [lindex $vin_rail 0] [expr {$x + 0.115}] $diff_low
}

# BOT leaves on met2 at the top of its strap and crosses the GATE rail to the top edge.
set bot_via [expr {$diff_high - 0.19}]
via1 $middle $bot_via
rect metal2 [expr {$middle - 0.13}] [expr {$bot_via - 0.16}] [expr {$middle + 0.13}] $height

# RAILS
# VSSA, VIN and GATE run from edge to edge, so that cells placed side by side join them.
rect metal1 0 [lindex $vin_rail 0] $width [lindex $vin_rail 1]
rect metal1 0 [expr {$gate_y - 0.145}] $width [expr {$gate_y + 0.145}]

# Substrate tap
# The tap keeps 0.14 um from each side edge and 0.135 um from the bottom, so that it stays clear
# of a neighbour's beside it and of a mirrored one below.
rect psubdiff 0.14 0.135 [expr {$width - 0.14}] 0.465
rect psubdiffcont 0.27 0.215 [expr {$width - 0.27}] 0.385
rect li 0.10 0.13 [expr {$width - 0.10}] 0.47
rect mcon 0.30 0.215 [expr {$width - 0.30}] 0.385
rect metal1 0 [lindex $vssa_rail 0] $width [lindex $vssa_rail 1]

# PORTS
tag VSSA metal1 0 [lindex $vssa_rail 0] 0.30 [lindex $vssa_rail 1]
tag VIN metal1 0 [lindex $vin_rail 0] 0.30 [lindex $vin_rail 1]
tag GATE metal1 0 [expr {$gate_y - 0.145}] 0.30 [expr {$gate_y + 0.145}]
tag BOT metal2 [expr {$middle - 0.13}] [expr {$height - 0.30}] [expr {$middle + 0.13}] $height

# OUTPUT
select top cell
file mkdir build/gds
gds write build/gds/kaistep_input_switch.gds
puts "kaistep_input_switch: [format %.2f $width] x [format %.2f $height] um"
quit -noprompt
