* Bootstrap capacitors charged and the comparator's output latch set, as after a burst.
* INPUT AND TOP-SWITCH BOOTSTRAPS (off phase)
.ic v(xcore.xanalog.xbootp.cap_top)={vdd} v(xcore.xanalog.xbootp.cap_bot)=0 v(xcore.xanalog.xbootp.pass_gate)={vdd}
.ic v(xcore.xanalog.xbootn.cap_top)={vdd} v(xcore.xanalog.xbootn.cap_bot)=0 v(xcore.xanalog.xbootn.pass_gate)={vdd}
.ic v(xcore.xanalog.xtop.cap_top)={vdd} v(xcore.xanalog.xtop.cap_bot)=0 v(xcore.xanalog.xtop.pass_gate)={vdd}
* DRIVER BOOTSTRAPS (VCM switch on)
.ic v(xcore.xanalog.xdrvp8.cap_top)={vcm+vdd} v(xcore.xanalog.xdrvp8.cap_bot)={vcm} v(xcore.xanalog.xdrvp8.vcm_gate)={vcm+vdd} v(xcore.xanalog.xdrvp8.pass_gate)={vcm}
.ic v(xcore.xanalog.xdrvp7.cap_top)={vcm+vdd} v(xcore.xanalog.xdrvp7.cap_bot)={vcm} v(xcore.xanalog.xdrvp7.vcm_gate)={vcm+vdd} v(xcore.xanalog.xdrvp7.pass_gate)={vcm}
.ic v(xcore.xanalog.xdrvp6.cap_top)={vcm+vdd} v(xcore.xanalog.xdrvp6.cap_bot)={vcm} v(xcore.xanalog.xdrvp6.vcm_gate)={vcm+vdd} v(xcore.xanalog.xdrvp6.pass_gate)={vcm}
.ic v(xcore.xanalog.xdrvp5.cap_top)={vcm+vdd} v(xcore.xanalog.xdrvp5.cap_bot)={vcm} v(xcore.xanalog.xdrvp5.vcm_gate)={vcm+vdd} v(xcore.xanalog.xdrvp5.pass_gate)={vcm}
.ic v(xcore.xanalog.xdrvp4.cap_top)={vcm+vdd} v(xcore.xanalog.xdrvp4.cap_bot)={vcm} v(xcore.xanalog.xdrvp4.vcm_gate)={vcm+vdd} v(xcore.xanalog.xdrvp4.pass_gate)={vcm}
.ic v(xcore.xanalog.xdrvp3.cap_top)={vcm+vdd} v(xcore.xanalog.xdrvp3.cap_bot)={vcm} v(xcore.xanalog.xdrvp3.vcm_gate)={vcm+vdd} v(xcore.xanalog.xdrvp3.pass_gate)={vcm}
.ic v(xcore.xanalog.xdrvp2.cap_top)={vcm+vdd} v(xcore.xanalog.xdrvp2.cap_bot)={vcm} v(xcore.xanalog.xdrvp2.vcm_gate)={vcm+vdd} v(xcore.xanalog.xdrvp2.pass_gate)={vcm}
.ic v(xcore.xanalog.xdrvp1.cap_top)={vcm+vdd} v(xcore.xanalog.xdrvp1.cap_bot)={vcm} v(xcore.xanalog.xdrvp1.vcm_gate)={vcm+vdd} v(xcore.xanalog.xdrvp1.pass_gate)={vcm}
.ic v(xcore.xanalog.xdrvp0.cap_top)={vcm+vdd} v(xcore.xanalog.xdrvp0.cap_bot)={vcm} v(xcore.xanalog.xdrvp0.vcm_gate)={vcm+vdd} v(xcore.xanalog.xdrvp0.pass_gate)={vcm}
.ic v(xcore.xanalog.xdrvpd.cap_top)={vcm+vdd} v(xcore.xanalog.xdrvpd.cap_bot)={vcm} v(xcore.xanalog.xdrvpd.vcm_gate)={vcm+vdd} v(xcore.xanalog.xdrvpd.pass_gate)={vcm}
.ic v(xcore.xanalog.xdrvn8.cap_top)={vcm+vdd} v(xcore.xanalog.xdrvn8.cap_bot)={vcm} v(xcore.xanalog.xdrvn8.vcm_gate)={vcm+vdd} v(xcore.xanalog.xdrvn8.pass_gate)={vcm}
.ic v(xcore.xanalog.xdrvn7.cap_top)={vcm+vdd} v(xcore.xanalog.xdrvn7.cap_bot)={vcm} v(xcore.xanalog.xdrvn7.vcm_gate)={vcm+vdd} v(xcore.xanalog.xdrvn7.pass_gate)={vcm}
.ic v(xcore.xanalog.xdrvn6.cap_top)={vcm+vdd} v(xcore.xanalog.xdrvn6.cap_bot)={vcm} v(xcore.xanalog.xdrvn6.vcm_gate)={vcm+vdd} v(xcore.xanalog.xdrvn6.pass_gate)={vcm}
.ic v(xcore.xanalog.xdrvn5.cap_top)={vcm+vdd} v(xcore.xanalog.xdrvn5.cap_bot)={vcm} v(xcore.xanalog.xdrvn5.vcm_gate)={vcm+vdd} v(xcore.xanalog.xdrvn5.pass_gate)={vcm}
.ic v(xcore.xanalog.xdrvn4.cap_top)={vcm+vdd} v(xcore.xanalog.xdrvn4.cap_bot)={vcm} v(xcore.xanalog.xdrvn4.vcm_gate)={vcm+vdd} v(xcore.xanalog.xdrvn4.pass_gate)={vcm}
.ic v(xcore.xanalog.xdrvn3.cap_top)={vcm+vdd} v(xcore.xanalog.xdrvn3.cap_bot)={vcm} v(xcore.xanalog.xdrvn3.vcm_gate)={vcm+vdd} v(xcore.xanalog.xdrvn3.pass_gate)={vcm}
.ic v(xcore.xanalog.xdrvn2.cap_top)={vcm+vdd} v(xcore.xanalog.xdrvn2.cap_bot)={vcm} v(xcore.xanalog.xdrvn2.vcm_gate)={vcm+vdd} v(xcore.xanalog.xdrvn2.pass_gate)={vcm}
.ic v(xcore.xanalog.xdrvn1.cap_top)={vcm+vdd} v(xcore.xanalog.xdrvn1.cap_bot)={vcm} v(xcore.xanalog.xdrvn1.vcm_gate)={vcm+vdd} v(xcore.xanalog.xdrvn1.pass_gate)={vcm}
.ic v(xcore.xanalog.xdrvn0.cap_top)={vcm+vdd} v(xcore.xanalog.xdrvn0.cap_bot)={vcm} v(xcore.xanalog.xdrvn0.vcm_gate)={vcm+vdd} v(xcore.xanalog.xdrvn0.pass_gate)={vcm}
.ic v(xcore.xanalog.xdrvnd.cap_top)={vcm+vdd} v(xcore.xanalog.xdrvnd.cap_bot)={vcm} v(xcore.xanalog.xdrvnd.vcm_gate)={vcm+vdd} v(xcore.xanalog.xdrvnd.pass_gate)={vcm}
* OUTPUT LATCH
.ic v(xcore.cmp)=0 v(xcore.xanalog.cmpb)={vdd}
