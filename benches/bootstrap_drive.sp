Kaistep input bootstrap: boosted gate-source voltage at the end of tracking over the input range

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
* The capacitor starts empty and charges in a first hold phase of 10.5 cycles with CHGEN high,
* as after a wake-up. Three conversions follow, tracking VREFM, VCM and VREFP in turn, and the
* input steps 100 ns before each tracking phase.
.param tclk=62.5n tconv={16*tclk} tedge=0.3n
.param tcharge=20n thold={10.5*tclk} ttrack={5.5*tclk}
.param ttrack1={tcharge+thold} ttrack2={ttrack1+tconv} ttrack3={ttrack1+2*tconv}
.param tend={ttrack3+ttrack+50n}

* SUPPLY AND COMMON MODE
vvdda vdda_s 0 {vdd}
rvdda vdda_s vdda 10
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 10

* INPUT
vin in_s 0 pwl(0 {vrefm} {ttrack2-100n} {vrefm} {ttrack2-98n} {vcm} {ttrack3-100n} {vcm} {ttrack3-98n} {vrefp})
rin in_s in 1k

* CONTROLS
vchgen chgen_s 0 pwl(0 0 {tcharge} 0 {tcharge+tedge} {vdd})
rchgen chgen_s chgen 100
vtrack track_s 0 pwl(0 0
+ {ttrack1} 0 {ttrack1+tedge} {vdd} {ttrack1+ttrack} {vdd} {ttrack1+ttrack+tedge} 0
+ {ttrack2} 0 {ttrack2+tedge} {vdd} {ttrack2+ttrack} {vdd} {ttrack2+ttrack+tedge} 0
+ {ttrack3} 0 {ttrack3+tedge} {vdd} {ttrack3+ttrack} {vdd} {ttrack3+ttrack+tedge} 0)
rtrack track_s track 100

* BOOTSTRAP
xboot vdda 0 in track chgen gate kaistep_bootstrap

* INPUT SWITCHES AND GROUPS
* The side's ten switches as the kit transistor of kaistep_input_switch, sources on the input.
xs8 b8 gate in 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xs7 b7 gate in 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xs6 b6 gate in 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xs5 b5 gate in 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xs4 b4 gate in 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xs3 b3 gate in 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xs2 b2 gate in 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xs1 b1 gate in 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xs0 b0 gate in 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xsd bd gate in 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725
xc8 vcm b8 units256
xc7 vcm b7 units128
xc6 vcm b6 units64
xc5 vcm b5 units32
xc4 vcm b4 units16
xc3 vcm b3 units8
xc2 vcm b2 units4
xc1 vcm b1 units2
xc0 vcm b0 units1
xcd vcm bd units1

* EMPTY CAPACITOR
.ic v(xboot.cap_top)=0 v(xboot.cap_bot)=0 v(xboot.pass_gate)=0 v(gate)=0

* GATE DRIVE AT THE END OF TRACKING
* Taken 0.5 ns before each TRACK edge starts to fall. A failed measure voids the run.
.meas tran boot_v_first find par('v(xboot.cap_top)-v(xboot.cap_bot)') at={ttrack1-1n}
.meas tran vgs_vrefm_v find par('v(gate)-v(in)') at={ttrack1+ttrack-0.5n}
.meas tran vgs_vcm_v find par('v(gate)-v(in)') at={ttrack2+ttrack-0.5n}
.meas tran vgs_vrefp_v find par('v(gate)-v(in)') at={ttrack3+ttrack-0.5n}
.meas tran vgs_min_v param='min(min(vgs_vrefm_v, vgs_vcm_v), vgs_vrefp_v)'

.tran 0.2n {tend}

* No run command here: in batch mode the .tran card runs by itself, and a second run makes
* the param measure fail.
.control
set num_threads=1
.endc
.end
