Kaistep sampling front end: start from empty bootstrap capacitors, tracking error and power-down current

* UNIT CAPACITORS
* Each group is built from separate 2.21 um x 2.21 um kit units, as in the array.
.subckt units1 top bot
xc top bot sky130_fd_pr__cap_mim_m3_1 w=2.21 l=2.21
.ends
.subckt units2 top bot
x1 top bot units1
x2 top bot units1
.ends
.subckt units4 top bot
x1 top bot units2
x2 top bot units2
.ends
.subckt units8 top bot
x1 top bot units4
x2 top bot units4
.ends
.subckt units16 top bot
x1 top bot units8
x2 top bot units8
.ends
.subckt units32 top bot
x1 top bot units16
x2 top bot units16
.ends
.subckt units64 top bot
x1 top bot units32
x2 top bot units32
.ends
.subckt units128 top bot
x1 top bot units64
x2 top bot units64
.ends
.subckt units256 top bot
x1 top bot units128
x2 top bot units128
.ends

* TIMING
* Power-down until tcharge, then one hold phase with CHGEN high before the first tracking
* phase at ttrack1. Tracking lasts 5.5 cycles and the top switch opens one half-cycle before
* the input switches. Power-down returns during the third hold phase, at tpd.
.param tclk=62.5n tconv={16*tclk} tedge=0.3n
.param tcharge=200n thold={10.5*tclk} ttrack={5.5*tclk} tsample={5*tclk}
.param ttrack1={tcharge+thold} tpd={ttrack1+2*tconv+ttrack+400n} tend={tpd+1u}

* SUPPLY AND COMMON MODE
vvdda vdda_s 0 {vdd}
rvdda vdda_s vdda 10
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 10

* INPUTS
* A full 1 V step on each side before each measured tracking phase: 0.3 V to 1.3 V on the
* P side for the second phase, and back for the third.
vinp in_p 0 pwl(0 {vrefm} {ttrack1+tconv-100n} {vrefm} {ttrack1+tconv-98n} {vrefp} {ttrack1+2*tconv-100n} {vrefp} {ttrack1+2*tconv-98n} {vrefm})
vinn in_n 0 pwl(0 {vrefp} {ttrack1+tconv-100n} {vrefp} {ttrack1+tconv-98n} {vrefm} {ttrack1+2*tconv-100n} {vrefm} {ttrack1+2*tconv-98n} {vrefp})
rinp in_p inp 1k
rinn in_n inn 1k

* CONTROLS
vchgen chgen 0 pwl(0 0 {tcharge} 0 {tcharge+tedge} {vdd} {tpd} {vdd} {tpd+tedge} 0)
vtrack track 0 pwl(0 0
+ {ttrack1} 0 {ttrack1+tedge} {vdd} {ttrack1+ttrack} {vdd} {ttrack1+ttrack+tedge} 0
+ {ttrack1+tconv} 0 {ttrack1+tconv+tedge} {vdd} {ttrack1+tconv+ttrack} {vdd} {ttrack1+tconv+ttrack+tedge} 0
+ {ttrack1+2*tconv} 0 {ttrack1+2*tconv+tedge} {vdd} {ttrack1+2*tconv+ttrack} {vdd} {ttrack1+2*tconv+ttrack+tedge} 0)
vtopsw topsw 0 pwl(0 0
+ {ttrack1} 0 {ttrack1+tedge} {vdd} {ttrack1+tsample} {vdd} {ttrack1+tsample+tedge} 0
+ {ttrack1+tconv} 0 {ttrack1+tconv+tedge} {vdd} {ttrack1+tconv+tsample} {vdd} {ttrack1+tconv+tsample+tedge} 0
+ {ttrack1+2*tconv} 0 {ttrack1+2*tconv+tedge} {vdd} {ttrack1+2*tconv+tsample} {vdd} {ttrack1+2*tconv+tsample+tedge} 0)

* BOOTSTRAPS AND SWITCHES
xbootp vdda 0 inp track chgen gatep kaistep_bootstrap
xbootn vdda 0 inn track chgen gaten kaistep_bootstrap
xtop vdda 0 vcm topp topn topsw chgen kaistep_top_switch
xinp8 inp bp8 gatep 0 kaistep_input_switch
xinp7 inp bp7 gatep 0 kaistep_input_switch
xinp6 inp bp6 gatep 0 kaistep_input_switch
xinp5 inp bp5 gatep 0 kaistep_input_switch
xinp4 inp bp4 gatep 0 kaistep_input_switch
xinp3 inp bp3 gatep 0 kaistep_input_switch
xinp2 inp bp2 gatep 0 kaistep_input_switch
xinp1 inp bp1 gatep 0 kaistep_input_switch
xinp0 inp bp0 gatep 0 kaistep_input_switch
xinpd inp bpd gatep 0 kaistep_input_switch
xinn8 inn bn8 gaten 0 kaistep_input_switch
xinn7 inn bn7 gaten 0 kaistep_input_switch
xinn6 inn bn6 gaten 0 kaistep_input_switch
xinn5 inn bn5 gaten 0 kaistep_input_switch
xinn4 inn bn4 gaten 0 kaistep_input_switch
xinn3 inn bn3 gaten 0 kaistep_input_switch
xinn2 inn bn2 gaten 0 kaistep_input_switch
xinn1 inn bn1 gaten 0 kaistep_input_switch
xinn0 inn bn0 gaten 0 kaistep_input_switch
xinnd inn bnd gaten 0 kaistep_input_switch

* ARRAY, 512 UNITS A SIDE
xcp8 topp bp8 units256
xcp7 topp bp7 units128
xcp6 topp bp6 units64
xcp5 topp bp5 units32
xcp4 topp bp4 units16
xcp3 topp bp3 units8
xcp2 topp bp2 units4
xcp1 topp bp1 units2
xcp0 topp bp0 units1
xcpd topp bpd units1
xcn8 topn bn8 units256
xcn7 topn bn7 units128
xcn6 topn bn6 units64
xcn5 topn bn5 units32
xcn4 topn bn4 units16
xcn3 topn bn3 units8
xcn2 topn bn2 units4
xcn1 topn bn1 units2
xcn0 topn bn0 units1
xcnd topn bnd units1

* wire loads as in the array: top-plate grid, and 5 fF per group plus 0.5 fF per unit
ctopp topp 0 200f
ctopn topn 0 200f
cwp8 bp8 0 133f
cwp7 bp7 0 69f
cwp6 bp6 0 37f
cwp5 bp5 0 21f
cwp4 bp4 0 13f
cwp3 bp3 0 9f
cwp2 bp2 0 7f
cwp1 bp1 0 6f
cwp0 bp0 0 5.5f
cwpd bpd 0 5.5f
cwn8 bn8 0 133f
cwn7 bn7 0 69f
cwn6 bn6 0 37f
cwn5 bn5 0 21f
cwn4 bn4 0 13f
cwn3 bn3 0 9f
cwn2 bn2 0 7f
cwn1 bn1 0 6f
cwn0 bn0 0 5.5f
cwnd bnd 0 5.5f

* EMPTY BOOTSTRAPS
.ic v(xbootp.cap_top)=0 v(xbootp.cap_bot)=0 v(xbootp.pass_gate)=0 v(gatep)=0
.ic v(xbootn.cap_top)=0 v(xbootn.cap_bot)=0 v(xbootn.pass_gate)=0 v(gaten)=0
.ic v(xtop.cap_top)=0 v(xtop.cap_bot)=0 v(xtop.pass_gate)=0 v(xtop.gate)=0

* CAPACITOR VOLTAGE AFTER THE FIRST HOLD PHASE
.meas tran boot_p find par('v(xbootp.cap_top)-v(xbootp.cap_bot)') at={ttrack1-1n}
.meas tran boot_n find par('v(xbootn.cap_top)-v(xbootn.cap_bot)') at={ttrack1-1n}
.meas tran boot_top find par('v(xtop.cap_top)-v(xtop.cap_bot)') at={ttrack1-1n}
.meas tran boot_v_first param='min(min(boot_p,boot_n),boot_top)'

* TRACKING ERROR AT THE SAMPLING INSTANT
* The group of 256 is the slowest. Errors are taken against the ideal source, at the 50%
* point of the falling TOPSW edge.
.param tsample2={ttrack1+tconv+tsample+tedge/2} tsample3={ttrack1+2*tconv+tsample+tedge/2}
.meas tran error_p2 find par('v(bp8)-v(in_p)') at={tsample2}
.meas tran error_n2 find par('v(bn8)-v(in_n)') at={tsample2}
.meas tran error_p3 find par('v(bp8)-v(in_p)') at={tsample3}
.meas tran error_n3 find par('v(bn8)-v(in_n)') at={tsample3}
.meas tran track_error_mv param='1e3*max(max(abs(error_p2),abs(error_n2)),max(abs(error_p3),abs(error_n3)))'
.meas tran top_p find par('v(topp)-v(vcm)') at={tsample2-1n}
.meas tran top_n find par('v(topn)-v(vcm)') at={tsample2-1n}
.meas tran top_error_mv param='1e3*max(abs(top_p),abs(top_n))'

* GATE FALL
* From the 50% point of TRACK to the P-side gate 0.2 V above ground, with VIN at 1.3 V.
.meas tran track_fall when v(track)={vdd/2} fall=2
.meas tran gate_low when v(gatep)=0.2 fall=2
.meas tran gate_fall_ns param='1e9*(gate_low-track_fall)'

* POWER-DOWN CURRENT
* CHGEN falls 400 ns into the third hold phase, after the capacitors have recharged.
.meas tran i_vdda avg i(vvdda) from={tpd+500n} to={tend}
.meas tran i_vcm avg i(vvcm) from={tpd+500n} to={tend}
.meas tran leak_na param='1e9*(abs(i_vdda)+abs(i_vcm))'
.meas tran boot_v_pd find par('v(xbootp.cap_top)-v(xbootp.cap_bot)') at={tend}

.tran 0.2n {tend}
.end
