Kaistep driver: settling of every group to 0.25 LSB, and power-down leakage

* UNIT CAPACITORS
* Each group is built from separate 2.21 um x 2.21 um kit units, as in the array. The top plates are
* grounded, which loads each driver with its whole group and so overstates the array's load
* (there the group sits in series with the rest of the side).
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
* HIZ is high for one tracking phase, which must fill the empty bootstrap capacitors. Every
* group then steps from VCM to VREFP, back to VCM, and from VCM to VREFM.
.param ttrack=343.75n tedge=0.3n tup=450n tdn=650n twidth=100n
.param lsb=0.001953125 tolerance={lsb/4}

* SUPPLY AND REFERENCES
* Each driver has its own references through 10 ohm, because in the converter only one group
* switches at a time.
vvdda vdda_s 0 {vdd}
rvdda vdda_s vdda 10
vvrefp8 vrefp8_s 0 {vrefp}
rvrefp8 vrefp8_s vrefp8 10
vvrefm8 vrefm8_s 0 {vrefm}
rvrefm8 vrefm8_s vrefm8 10
vvcm8 vcm8_s 0 {vcm}
rvcm8 vcm8_s vcm8 10
vvrefp7 vrefp7_s 0 {vrefp}
rvrefp7 vrefp7_s vrefp7 10
vvrefm7 vrefm7_s 0 {vrefm}
rvrefm7 vrefm7_s vrefm7 10
vvcm7 vcm7_s 0 {vcm}
rvcm7 vcm7_s vcm7 10
vvrefp6 vrefp6_s 0 {vrefp}
rvrefp6 vrefp6_s vrefp6 10
vvrefm6 vrefm6_s 0 {vrefm}
rvrefm6 vrefm6_s vrefm6 10
vvcm6 vcm6_s 0 {vcm}
rvcm6 vcm6_s vcm6 10
vvrefp5 vrefp5_s 0 {vrefp}
rvrefp5 vrefp5_s vrefp5 10
vvrefm5 vrefm5_s 0 {vrefm}
rvrefm5 vrefm5_s vrefm5 10
vvcm5 vcm5_s 0 {vcm}
rvcm5 vcm5_s vcm5 10
vvrefp4 vrefp4_s 0 {vrefp}
rvrefp4 vrefp4_s vrefp4 10
vvrefm4 vrefm4_s 0 {vrefm}
rvrefm4 vrefm4_s vrefm4 10
vvcm4 vcm4_s 0 {vcm}
rvcm4 vcm4_s vcm4 10
vvrefp3 vrefp3_s 0 {vrefp}
rvrefp3 vrefp3_s vrefp3 10
vvrefm3 vrefm3_s 0 {vrefm}
rvrefm3 vrefm3_s vrefm3 10
vvcm3 vcm3_s 0 {vcm}
rvcm3 vcm3_s vcm3 10
vvrefp2 vrefp2_s 0 {vrefp}
rvrefp2 vrefp2_s vrefp2 10
vvrefm2 vrefm2_s 0 {vrefm}
rvrefm2 vrefm2_s vrefm2 10
vvcm2 vcm2_s 0 {vcm}
rvcm2 vcm2_s vcm2 10
vvrefp1 vrefp1_s 0 {vrefp}
rvrefp1 vrefp1_s vrefp1 10
vvrefm1 vrefm1_s 0 {vrefm}
rvrefm1 vrefm1_s vrefm1 10
vvcm1 vcm1_s 0 {vcm}
rvcm1 vcm1_s vcm1 10
vvrefp0 vrefp0_s 0 {vrefp}
rvrefp0 vrefp0_s vrefp0 10
vvrefm0 vrefm0_s 0 {vrefm}
rvrefm0 vrefm0_s vrefm0 10
vvcm0 vcm0_s 0 {vcm}
rvcm0 vcm0_s vcm0 10

* CONTROLS
vhiz hiz 0 pwl(0 {vdd} {ttrack} {vdd} {ttrack+tedge} 0)
vup up 0 pwl(0 0 {tup} 0 {tup+tedge} {vdd} {tup+twidth} {vdd} {tup+twidth+tedge} 0)
vdn dn 0 pwl(0 0 {tdn} 0 {tdn+tedge} {vdd} {tdn+twidth} {vdd} {tdn+twidth+tedge} 0)

* DRIVERS AND GROUPS
xd8 vdda 0 vrefp8 vrefm8 vcm8 up dn hiz b8 kaistep_driver
xd7 vdda 0 vrefp7 vrefm7 vcm7 up dn hiz b7 kaistep_driver
xd6 vdda 0 vrefp6 vrefm6 vcm6 up dn hiz b6 kaistep_driver
xd5 vdda 0 vrefp5 vrefm5 vcm5 up dn hiz b5 kaistep_driver
xd4 vdda 0 vrefp4 vrefm4 vcm4 up dn hiz b4 kaistep_driver
xd3 vdda 0 vrefp3 vrefm3 vcm3 up dn hiz b3 kaistep_driver
xd2 vdda 0 vrefp2 vrefm2 vcm2 up dn hiz b2 kaistep_driver
xd1 vdda 0 vrefp1 vrefm1 vcm1 up dn hiz b1 kaistep_driver
xd0 vdda 0 vrefp0 vrefm0 vcm0 up dn hiz b0 kaistep_driver
xc8 0 b8 units256
xc7 0 b7 units128
xc6 0 b6 units64
xc5 0 b5 units32
xc4 0 b4 units16
xc3 0 b3 units8
xc2 0 b2 units4
xc1 0 b1 units2
xc0 0 b0 units1

* bottom-plate wire loads, 5 fF per group and 0.5 fF per unit
cw8 b8 0 133f
cw7 b7 0 69f
cw6 b6 0 37f
cw5 b5 0 21f
cw4 b4 0 13f
cw3 b3 0 9f
cw2 b2 0 7f
cw1 b1 0 6f
cw0 b0 0 5.5f

* EMPTY BOOTSTRAPS
.ic v(xd8.cap_top)=0 v(xd8.cap_bot)=0 v(xd8.vcm_gate)=0 v(xd8.pass_gate)=0
.ic v(xd7.cap_top)=0 v(xd7.cap_bot)=0 v(xd7.vcm_gate)=0 v(xd7.pass_gate)=0
.ic v(xd6.cap_top)=0 v(xd6.cap_bot)=0 v(xd6.vcm_gate)=0 v(xd6.pass_gate)=0
.ic v(xd5.cap_top)=0 v(xd5.cap_bot)=0 v(xd5.vcm_gate)=0 v(xd5.pass_gate)=0
.ic v(xd4.cap_top)=0 v(xd4.cap_bot)=0 v(xd4.vcm_gate)=0 v(xd4.pass_gate)=0
.ic v(xd3.cap_top)=0 v(xd3.cap_bot)=0 v(xd3.vcm_gate)=0 v(xd3.pass_gate)=0
.ic v(xd2.cap_top)=0 v(xd2.cap_bot)=0 v(xd2.vcm_gate)=0 v(xd2.pass_gate)=0
.ic v(xd1.cap_top)=0 v(xd1.cap_bot)=0 v(xd1.vcm_gate)=0 v(xd1.pass_gate)=0
.ic v(xd0.cap_top)=0 v(xd0.cap_bot)=0 v(xd0.vcm_gate)=0 v(xd0.pass_gate)=0

* POWER-DOWN DRIVER
* Its own ideal sources, all controls low and BOT at VCM. The bootstrap starts charged and in
* its on-phase, as a tracking phase leaves it before power-down.
vlvdda lvdda 0 {vdd}
vlvrefp lvrefp 0 {vrefp}
vlvrefm lvrefm 0 {vrefm}
vlvcm lvcm 0 {vcm}
xdl lvdda 0 lvrefp lvrefm lvcm 0 0 0 bl kaistep_driver
xcl 0 bl units256
.ic v(xdl.cap_top)={vcm+vdd} v(xdl.cap_bot)={vcm} v(xdl.vcm_gate)={vcm+vdd} v(xdl.pass_gate)={vcm}
.ic v(bl)={vcm}

* SETTLING ERRORS
be8 e8 0 v='max(abs(v(b8)-vrefp)*(time<tdn), abs(v(b8)-vrefm)*(time>=tdn))'
be7 e7 0 v='max(abs(v(b7)-vrefp)*(time<tdn), abs(v(b7)-vrefm)*(time>=tdn))'
be6 e6 0 v='max(abs(v(b6)-vrefp)*(time<tdn), abs(v(b6)-vrefm)*(time>=tdn))'
be5 e5 0 v='max(abs(v(b5)-vrefp)*(time<tdn), abs(v(b5)-vrefm)*(time>=tdn))'
be4 e4 0 v='max(abs(v(b4)-vrefp)*(time<tdn), abs(v(b4)-vrefm)*(time>=tdn))'
be3 e3 0 v='max(abs(v(b3)-vrefp)*(time<tdn), abs(v(b3)-vrefm)*(time>=tdn))'
be2 e2 0 v='max(abs(v(b2)-vrefp)*(time<tdn), abs(v(b2)-vrefm)*(time>=tdn))'
be1 e1 0 v='max(abs(v(b1)-vrefp)*(time<tdn), abs(v(b1)-vrefm)*(time>=tdn))'
be0 e0 0 v='max(abs(v(b0)-vrefp)*(time<tdn), abs(v(b0)-vrefm)*(time>=tdn))'

* SETTLING TIMES
* A group that is still outside the tolerance at the end of its 100 ns window reads 1000 ns.
.meas tran up8_last when v(e8)={tolerance} cross=last from={tup} to={tup+twidth}
.meas tran up8_end find v(e8) at={tup+twidth-1n}
.meas tran settle_g256_up_ns param='up8_end < tolerance ? 1e9*(up8_last-tup-tedge/2) : 1000'
.meas tran dn8_last when v(e8)={tolerance} cross=last from={tdn} to={tdn+twidth}
.meas tran dn8_end find v(e8) at={tdn+twidth-1n}
.meas tran settle_g256_dn_ns param='dn8_end < tolerance ? 1e9*(dn8_last-tdn-tedge/2) : 1000'
.meas tran settle_g256_ns param='max(settle_g256_up_ns, settle_g256_dn_ns)'
.meas tran up7_last when v(e7)={tolerance} cross=last from={tup} to={tup+twidth}
.meas tran up7_end find v(e7) at={tup+twidth-1n}
.meas tran settle_g128_up_ns param='up7_end < tolerance ? 1e9*(up7_last-tup-tedge/2) : 1000'
.meas tran dn7_last when v(e7)={tolerance} cross=last from={tdn} to={tdn+twidth}
.meas tran dn7_end find v(e7) at={tdn+twidth-1n}
.meas tran settle_g128_dn_ns param='dn7_end < tolerance ? 1e9*(dn7_last-tdn-tedge/2) : 1000'
.meas tran up6_last when v(e6)={tolerance} cross=last from={tup} to={tup+twidth}
.meas tran up6_end find v(e6) at={tup+twidth-1n}
.meas tran settle_g64_up_ns param='up6_end < tolerance ? 1e9*(up6_last-tup-tedge/2) : 1000'
.meas tran dn6_last when v(e6)={tolerance} cross=last from={tdn} to={tdn+twidth}
.meas tran dn6_end find v(e6) at={tdn+twidth-1n}
.meas tran settle_g64_dn_ns param='dn6_end < tolerance ? 1e9*(dn6_last-tdn-tedge/2) : 1000'
.meas tran up5_last when v(e5)={tolerance} cross=last from={tup} to={tup+twidth}
.meas tran up5_end find v(e5) at={tup+twidth-1n}
.meas tran settle_g32_up_ns param='up5_end < tolerance ? 1e9*(up5_last-tup-tedge/2) : 1000'
.meas tran dn5_last when v(e5)={tolerance} cross=last from={tdn} to={tdn+twidth}
.meas tran dn5_end find v(e5) at={tdn+twidth-1n}
.meas tran settle_g32_dn_ns param='dn5_end < tolerance ? 1e9*(dn5_last-tdn-tedge/2) : 1000'
.meas tran up4_last when v(e4)={tolerance} cross=last from={tup} to={tup+twidth}
.meas tran up4_end find v(e4) at={tup+twidth-1n}
.meas tran settle_g16_up_ns param='up4_end < tolerance ? 1e9*(up4_last-tup-tedge/2) : 1000'
.meas tran dn4_last when v(e4)={tolerance} cross=last from={tdn} to={tdn+twidth}
.meas tran dn4_end find v(e4) at={tdn+twidth-1n}
.meas tran settle_g16_dn_ns param='dn4_end < tolerance ? 1e9*(dn4_last-tdn-tedge/2) : 1000'
.meas tran up3_last when v(e3)={tolerance} cross=last from={tup} to={tup+twidth}
.meas tran up3_end find v(e3) at={tup+twidth-1n}
.meas tran settle_g8_up_ns param='up3_end < tolerance ? 1e9*(up3_last-tup-tedge/2) : 1000'
.meas tran dn3_last when v(e3)={tolerance} cross=last from={tdn} to={tdn+twidth}
.meas tran dn3_end find v(e3) at={tdn+twidth-1n}
.meas tran settle_g8_dn_ns param='dn3_end < tolerance ? 1e9*(dn3_last-tdn-tedge/2) : 1000'
.meas tran up2_last when v(e2)={tolerance} cross=last from={tup} to={tup+twidth}
.meas tran up2_end find v(e2) at={tup+twidth-1n}
.meas tran settle_g4_up_ns param='up2_end < tolerance ? 1e9*(up2_last-tup-tedge/2) : 1000'
.meas tran dn2_last when v(e2)={tolerance} cross=last from={tdn} to={tdn+twidth}
.meas tran dn2_end find v(e2) at={tdn+twidth-1n}
.meas tran settle_g4_dn_ns param='dn2_end < tolerance ? 1e9*(dn2_last-tdn-tedge/2) : 1000'
.meas tran up1_last when v(e1)={tolerance} cross=last from={tup} to={tup+twidth}
.meas tran up1_end find v(e1) at={tup+twidth-1n}
.meas tran settle_g2_up_ns param='up1_end < tolerance ? 1e9*(up1_last-tup-tedge/2) : 1000'
.meas tran dn1_last when v(e1)={tolerance} cross=last from={tdn} to={tdn+twidth}
.meas tran dn1_end find v(e1) at={tdn+twidth-1n}
.meas tran settle_g2_dn_ns param='dn1_end < tolerance ? 1e9*(dn1_last-tdn-tedge/2) : 1000'
.meas tran up0_last when v(e0)={tolerance} cross=last from={tup} to={tup+twidth}
.meas tran up0_end find v(e0) at={tup+twidth-1n}
.meas tran settle_g1_up_ns param='up0_end < tolerance ? 1e9*(up0_last-tup-tedge/2) : 1000'
.meas tran dn0_last when v(e0)={tolerance} cross=last from={tdn} to={tdn+twidth}
.meas tran dn0_end find v(e0) at={tdn+twidth-1n}
.meas tran settle_g1_dn_ns param='dn0_end < tolerance ? 1e9*(dn0_last-tdn-tedge/2) : 1000'

* BOOTSTRAP AND GATE DRIVE
.meas tran boot_v_first find par('v(xd8.cap_top)-v(xd8.cap_bot)') at={ttrack}
.meas tran vcm_gate_drive_v find par('v(xd8.vcm_gate)-v(vcm8)') at={tup-1n}

* POWER-DOWN LEAKAGE
.meas tran i_vdda avg i(vlvdda) from=300n to=800n
.meas tran i_vrefp avg i(vlvrefp) from=300n to=800n
.meas tran i_vrefm avg i(vlvrefm) from=300n to=800n
.meas tran i_vcm avg i(vlvcm) from=300n to=800n
.meas tran leak_na param='1e9*(abs(i_vdda)+abs(i_vrefp)+abs(i_vrefm)+abs(i_vcm))'

.tran 0.1n 800n
.end
