* Every bootstrap capacitor empty, as after a power-down of milliseconds, and the
* comparator's output latch set.
.ic v(xcore.xanalog.xbootp.cap_top)=0 v(xcore.xanalog.xbootp.cap_bot)=0 v(xcore.xanalog.xbootp.pass_gate)=0
.ic v(xcore.xanalog.xbootn.cap_top)=0 v(xcore.xanalog.xbootn.cap_bot)=0 v(xcore.xanalog.xbootn.pass_gate)=0
.ic v(xcore.xanalog.xtop.cap_top)=0 v(xcore.xanalog.xtop.cap_bot)=0 v(xcore.xanalog.xtop.pass_gate)=0
.ic v(xcore.xanalog.xdrvp8.cap_top)=0 v(xcore.xanalog.xdrvp8.cap_bot)=0 v(xcore.xanalog.xdrvp8.vcm_gate)=0 v(xcore.xanalog.xdrvp8.pass_gate)=0
.ic v(xcore.xanalog.xdrvp7.cap_top)=0 v(xcore.xanalog.xdrvp7.cap_bot)=0 v(xcore.xanalog.xdrvp7.vcm_gate)=0 v(xcore.xanalog.xdrvp7.pass_gate)=0
.ic v(xcore.xanalog.xdrvp6.cap_top)=0 v(xcore.xanalog.xdrvp6.cap_bot)=0 v(xcore.xanalog.xdrvp6.vcm_gate)=0 v(xcore.xanalog.xdrvp6.pass_gate)=0
.ic v(xcore.xanalog.xdrvp5.cap_top)=0 v(xcore.xanalog.xdrvp5.cap_bot)=0 v(xcore.xanalog.xdrvp5.vcm_gate)=0 v(xcore.xanalog.xdrvp5.pass_gate)=0
.ic v(xcore.xanalog.xdrvp4.cap_top)=0 v(xcore.xanalog.xdrvp4.cap_bot)=0 v(xcore.xanalog.xdrvp4.vcm_gate)=0 v(xcore.xanalog.xdrvp4.pass_gate)=0
.ic v(xcore.xanalog.xdrvp3.cap_top)=0 v(xcore.xanalog.xdrvp3.cap_bot)=0 v(xcore.xanalog.xdrvp3.vcm_gate)=0 v(xcore.xanalog.xdrvp3.pass_gate)=0
.ic v(xcore.xanalog.xdrvp2.cap_top)=0 v(xcore.xanalog.xdrvp2.cap_bot)=0 v(xcore.xanalog.xdrvp2.vcm_gate)=0 v(xcore.xanalog.xdrvp2.pass_gate)=0
.ic v(xcore.xanalog.xdrvp1.cap_top)=0 v(xcore.xanalog.xdrvp1.cap_bot)=0 v(xcore.xanalog.xdrvp1.vcm_gate)=0 v(xcore.xanalog.xdrvp1.pass_gate)=0
.ic v(xcore.xanalog.xdrvp0.cap_top)=0 v(xcore.xanalog.xdrvp0.cap_bot)=0 v(xcore.xanalog.xdrvp0.vcm_gate)=0 v(xcore.xanalog.xdrvp0.pass_gate)=0
.ic v(xcore.xanalog.xdrvpd.cap_top)=0 v(xcore.xanalog.xdrvpd.cap_bot)=0 v(xcore.xanalog.xdrvpd.vcm_gate)=0 v(xcore.xanalog.xdrvpd.pass_gate)=0
.ic v(xcore.xanalog.xdrvn8.cap_top)=0 v(xcore.xanalog.xdrvn8.cap_bot)=0 v(xcore.xanalog.xdrvn8.vcm_gate)=0 v(xcore.xanalog.xdrvn8.pass_gate)=0
.ic v(xcore.xanalog.xdrvn7.cap_top)=0 v(xcore.xanalog.xdrvn7.cap_bot)=0 v(xcore.xanalog.xdrvn7.vcm_gate)=0 v(xcore.xanalog.xdrvn7.pass_gate)=0
.ic v(xcore.xanalog.xdrvn6.cap_top)=0 v(xcore.xanalog.xdrvn6.cap_bot)=0 v(xcore.xanalog.xdrvn6.vcm_gate)=0 v(xcore.xanalog.xdrvn6.pass_gate)=0
.ic v(xcore.xanalog.xdrvn5.cap_top)=0 v(xcore.xanalog.xdrvn5.cap_bot)=0 v(xcore.xanalog.xdrvn5.vcm_gate)=0 v(xcore.xanalog.xdrvn5.pass_gate)=0
.ic v(xcore.xanalog.xdrvn4.cap_top)=0 v(xcore.xanalog.xdrvn4.cap_bot)=0 v(xcore.xanalog.xdrvn4.vcm_gate)=0 v(xcore.xanalog.xdrvn4.pass_gate)=0
.ic v(xcore.xanalog.xdrvn3.cap_top)=0 v(xcore.xanalog.xdrvn3.cap_bot)=0 v(xcore.xanalog.xdrvn3.vcm_gate)=0 v(xcore.xanalog.xdrvn3.pass_gate)=0
.ic v(xcore.xanalog.xdrvn2.cap_top)=0 v(xcore.xanalog.xdrvn2.cap_bot)=0 v(xcore.xanalog.xdrvn2.vcm_gate)=0 v(xcore.xanalog.xdrvn2.pass_gate)=0
.ic v(xcore.xanalog.xdrvn1.cap_top)=0 v(xcore.xanalog.xdrvn1.cap_bot)=0 v(xcore.xanalog.xdrvn1.vcm_gate)=0 v(xcore.xanalog.xdrvn1.pass_gate)=0
.ic v(xcore.xanalog.xdrvn0.cap_top)=0 v(xcore.xanalog.xdrvn0.cap_bot)=0 v(xcore.xanalog.xdrvn0.vcm_gate)=0 v(xcore.xanalog.xdrvn0.pass_gate)=0
.ic v(xcore.xanalog.xdrvnd.cap_top)=0 v(xcore.xanalog.xdrvnd.cap_bot)=0 v(xcore.xanalog.xdrvnd.vcm_gate)=0 v(xcore.xanalog.xdrvnd.pass_gate)=0
.ic v(xcore.cmp)=0 v(xcore.xanalog.cmpb)={vdd}
