* Typed out by scripts/gen_recharge.py; edit the script, not this file.
* Charge of each bootstrap capacitor when the second conversion's tracking starts, as a share
* of its charge at the same instant of the fourth conversion, when it has settled. Comparing
* the same instant keeps each bootstrap in the same phase, because a capacitor that is across
* its switch's gate has shared charge with it. Each plate is measured on its own: a par()
* expression would need a vector that the deck's .save lines leave out.
.save v(xcore.xanalog.xbootp.cap_top) v(xcore.xanalog.xbootp.cap_bot)
.save v(xcore.xanalog.xbootn.cap_top) v(xcore.xanalog.xbootn.cap_bot)
.save v(xcore.xanalog.xtop.cap_top) v(xcore.xanalog.xtop.cap_bot)
.save v(xcore.xanalog.xdrvp8.cap_top) v(xcore.xanalog.xdrvp8.cap_bot)
.save v(xcore.xanalog.xdrvp7.cap_top) v(xcore.xanalog.xdrvp7.cap_bot)
.save v(xcore.xanalog.xdrvp6.cap_top) v(xcore.xanalog.xdrvp6.cap_bot)
.save v(xcore.xanalog.xdrvp5.cap_top) v(xcore.xanalog.xdrvp5.cap_bot)
.save v(xcore.xanalog.xdrvp4.cap_top) v(xcore.xanalog.xdrvp4.cap_bot)
.save v(xcore.xanalog.xdrvp3.cap_top) v(xcore.xanalog.xdrvp3.cap_bot)
.save v(xcore.xanalog.xdrvp2.cap_top) v(xcore.xanalog.xdrvp2.cap_bot)
.save v(xcore.xanalog.xdrvp1.cap_top) v(xcore.xanalog.xdrvp1.cap_bot)
.save v(xcore.xanalog.xdrvp0.cap_top) v(xcore.xanalog.xdrvp0.cap_bot)
.save v(xcore.xanalog.xdrvpd.cap_top) v(xcore.xanalog.xdrvpd.cap_bot)
.save v(xcore.xanalog.xdrvn8.cap_top) v(xcore.xanalog.xdrvn8.cap_bot)
.save v(xcore.xanalog.xdrvn7.cap_top) v(xcore.xanalog.xdrvn7.cap_bot)
.save v(xcore.xanalog.xdrvn6.cap_top) v(xcore.xanalog.xdrvn6.cap_bot)
.save v(xcore.xanalog.xdrvn5.cap_top) v(xcore.xanalog.xdrvn5.cap_bot)
.save v(xcore.xanalog.xdrvn4.cap_top) v(xcore.xanalog.xdrvn4.cap_bot)
.save v(xcore.xanalog.xdrvn3.cap_top) v(xcore.xanalog.xdrvn3.cap_bot)
.save v(xcore.xanalog.xdrvn2.cap_top) v(xcore.xanalog.xdrvn2.cap_bot)
.save v(xcore.xanalog.xdrvn1.cap_top) v(xcore.xanalog.xdrvn1.cap_bot)
.save v(xcore.xanalog.xdrvn0.cap_top) v(xcore.xanalog.xdrvn0.cap_bot)
.save v(xcore.xanalog.xdrvnd.cap_top) v(xcore.xanalog.xdrvnd.cap_bot)

.meas tran top_bootp find v(xcore.xanalog.xbootp.cap_top) at={tstart+tconv-tclk}
.meas tran bot_bootp find v(xcore.xanalog.xbootp.cap_bot) at={tstart+tconv-tclk}
.meas tran settled_top_bootp find v(xcore.xanalog.xbootp.cap_top) at={tstart+3*tconv-tclk}
.meas tran settled_bot_bootp find v(xcore.xanalog.xbootp.cap_bot) at={tstart+3*tconv-tclk}
.meas tran boot_bootp_pct param='100*(top_bootp-bot_bootp)/(settled_top_bootp-settled_bot_bootp)'

.meas tran top_bootn find v(xcore.xanalog.xbootn.cap_top) at={tstart+tconv-tclk}
.meas tran bot_bootn find v(xcore.xanalog.xbootn.cap_bot) at={tstart+tconv-tclk}
.meas tran settled_top_bootn find v(xcore.xanalog.xbootn.cap_top) at={tstart+3*tconv-tclk}
.meas tran settled_bot_bootn find v(xcore.xanalog.xbootn.cap_bot) at={tstart+3*tconv-tclk}
.meas tran boot_bootn_pct param='100*(top_bootn-bot_bootn)/(settled_top_bootn-settled_bot_bootn)'

.meas tran top_top find v(xcore.xanalog.xtop.cap_top) at={tstart+tconv-tclk}
.meas tran bot_top find v(xcore.xanalog.xtop.cap_bot) at={tstart+tconv-tclk}
.meas tran settled_top_top find v(xcore.xanalog.xtop.cap_top) at={tstart+3*tconv-tclk}
.meas tran settled_bot_top find v(xcore.xanalog.xtop.cap_bot) at={tstart+3*tconv-tclk}
.meas tran boot_top_pct param='100*(top_top-bot_top)/(settled_top_top-settled_bot_top)'

.meas tran top_drvp8 find v(xcore.xanalog.xdrvp8.cap_top) at={tstart+tconv-tclk}
.meas tran bot_drvp8 find v(xcore.xanalog.xdrvp8.cap_bot) at={tstart+tconv-tclk}
.meas tran settled_top_drvp8 find v(xcore.xanalog.xdrvp8.cap_top) at={tstart+3*tconv-tclk}
.meas tran settled_bot_drvp8 find v(xcore.xanalog.xdrvp8.cap_bot) at={tstart+3*tconv-tclk}
.meas tran boot_drvp8_pct param='100*(top_drvp8-bot_drvp8)/(settled_top_drvp8-settled_bot_drvp8)'

.meas tran top_drvp7 find v(xcore.xanalog.xdrvp7.cap_top) at={tstart+tconv-tclk}
.meas tran bot_drvp7 find v(xcore.xanalog.xdrvp7.cap_bot) at={tstart+tconv-tclk}
.meas tran settled_top_drvp7 find v(xcore.xanalog.xdrvp7.cap_top) at={tstart+3*tconv-tclk}
.meas tran settled_bot_drvp7 find v(xcore.xanalog.xdrvp7.cap_bot) at={tstart+3*tconv-tclk}
.meas tran boot_drvp7_pct param='100*(top_drvp7-bot_drvp7)/(settled_top_drvp7-settled_bot_drvp7)'

.meas tran top_drvp6 find v(xcore.xanalog.xdrvp6.cap_top) at={tstart+tconv-tclk}
.meas tran bot_drvp6 find v(xcore.xanalog.xdrvp6.cap_bot) at={tstart+tconv-tclk}
.meas tran settled_top_drvp6 find v(xcore.xanalog.xdrvp6.cap_top) at={tstart+3*tconv-tclk}
.meas tran settled_bot_drvp6 find v(xcore.xanalog.xdrvp6.cap_bot) at={tstart+3*tconv-tclk}
.meas tran boot_drvp6_pct param='100*(top_drvp6-bot_drvp6)/(settled_top_drvp6-settled_bot_drvp6)'

.meas tran top_drvp5 find v(xcore.xanalog.xdrvp5.cap_top) at={tstart+tconv-tclk}
.meas tran bot_drvp5 find v(xcore.xanalog.xdrvp5.cap_bot) at={tstart+tconv-tclk}
.meas tran settled_top_drvp5 find v(xcore.xanalog.xdrvp5.cap_top) at={tstart+3*tconv-tclk}
.meas tran settled_bot_drvp5 find v(xcore.xanalog.xdrvp5.cap_bot) at={tstart+3*tconv-tclk}
.meas tran boot_drvp5_pct param='100*(top_drvp5-bot_drvp5)/(settled_top_drvp5-settled_bot_drvp5)'

.meas tran top_drvp4 find v(xcore.xanalog.xdrvp4.cap_top) at={tstart+tconv-tclk}
.meas tran bot_drvp4 find v(xcore.xanalog.xdrvp4.cap_bot) at={tstart+tconv-tclk}
.meas tran settled_top_drvp4 find v(xcore.xanalog.xdrvp4.cap_top) at={tstart+3*tconv-tclk}
.meas tran settled_bot_drvp4 find v(xcore.xanalog.xdrvp4.cap_bot) at={tstart+3*tconv-tclk}
.meas tran boot_drvp4_pct param='100*(top_drvp4-bot_drvp4)/(settled_top_drvp4-settled_bot_drvp4)'

.meas tran top_drvp3 find v(xcore.xanalog.xdrvp3.cap_top) at={tstart+tconv-tclk}
.meas tran bot_drvp3 find v(xcore.xanalog.xdrvp3.cap_bot) at={tstart+tconv-tclk}
.meas tran settled_top_drvp3 find v(xcore.xanalog.xdrvp3.cap_top) at={tstart+3*tconv-tclk}
.meas tran settled_bot_drvp3 find v(xcore.xanalog.xdrvp3.cap_bot) at={tstart+3*tconv-tclk}
.meas tran boot_drvp3_pct param='100*(top_drvp3-bot_drvp3)/(settled_top_drvp3-settled_bot_drvp3)'

.meas tran top_drvp2 find v(xcore.xanalog.xdrvp2.cap_top) at={tstart+tconv-tclk}
.meas tran bot_drvp2 find v(xcore.xanalog.xdrvp2.cap_bot) at={tstart+tconv-tclk}
.meas tran settled_top_drvp2 find v(xcore.xanalog.xdrvp2.cap_top) at={tstart+3*tconv-tclk}
.meas tran settled_bot_drvp2 find v(xcore.xanalog.xdrvp2.cap_bot) at={tstart+3*tconv-tclk}
.meas tran boot_drvp2_pct param='100*(top_drvp2-bot_drvp2)/(settled_top_drvp2-settled_bot_drvp2)'

.meas tran top_drvp1 find v(xcore.xanalog.xdrvp1.cap_top) at={tstart+tconv-tclk}
.meas tran bot_drvp1 find v(xcore.xanalog.xdrvp1.cap_bot) at={tstart+tconv-tclk}
.meas tran settled_top_drvp1 find v(xcore.xanalog.xdrvp1.cap_top) at={tstart+3*tconv-tclk}
.meas tran settled_bot_drvp1 find v(xcore.xanalog.xdrvp1.cap_bot) at={tstart+3*tconv-tclk}
.meas tran boot_drvp1_pct param='100*(top_drvp1-bot_drvp1)/(settled_top_drvp1-settled_bot_drvp1)'

.meas tran top_drvp0 find v(xcore.xanalog.xdrvp0.cap_top) at={tstart+tconv-tclk}
.meas tran bot_drvp0 find v(xcore.xanalog.xdrvp0.cap_bot) at={tstart+tconv-tclk}
.meas tran settled_top_drvp0 find v(xcore.xanalog.xdrvp0.cap_top) at={tstart+3*tconv-tclk}
.meas tran settled_bot_drvp0 find v(xcore.xanalog.xdrvp0.cap_bot) at={tstart+3*tconv-tclk}
.meas tran boot_drvp0_pct param='100*(top_drvp0-bot_drvp0)/(settled_top_drvp0-settled_bot_drvp0)'

.meas tran top_drvpd find v(xcore.xanalog.xdrvpd.cap_top) at={tstart+tconv-tclk}
.meas tran bot_drvpd find v(xcore.xanalog.xdrvpd.cap_bot) at={tstart+tconv-tclk}
.meas tran settled_top_drvpd find v(xcore.xanalog.xdrvpd.cap_top) at={tstart+3*tconv-tclk}
.meas tran settled_bot_drvpd find v(xcore.xanalog.xdrvpd.cap_bot) at={tstart+3*tconv-tclk}
.meas tran boot_drvpd_pct param='100*(top_drvpd-bot_drvpd)/(settled_top_drvpd-settled_bot_drvpd)'

.meas tran top_drvn8 find v(xcore.xanalog.xdrvn8.cap_top) at={tstart+tconv-tclk}
.meas tran bot_drvn8 find v(xcore.xanalog.xdrvn8.cap_bot) at={tstart+tconv-tclk}
.meas tran settled_top_drvn8 find v(xcore.xanalog.xdrvn8.cap_top) at={tstart+3*tconv-tclk}
.meas tran settled_bot_drvn8 find v(xcore.xanalog.xdrvn8.cap_bot) at={tstart+3*tconv-tclk}
.meas tran boot_drvn8_pct param='100*(top_drvn8-bot_drvn8)/(settled_top_drvn8-settled_bot_drvn8)'

.meas tran top_drvn7 find v(xcore.xanalog.xdrvn7.cap_top) at={tstart+tconv-tclk}
.meas tran bot_drvn7 find v(xcore.xanalog.xdrvn7.cap_bot) at={tstart+tconv-tclk}
.meas tran settled_top_drvn7 find v(xcore.xanalog.xdrvn7.cap_top) at={tstart+3*tconv-tclk}
.meas tran settled_bot_drvn7 find v(xcore.xanalog.xdrvn7.cap_bot) at={tstart+3*tconv-tclk}
.meas tran boot_drvn7_pct param='100*(top_drvn7-bot_drvn7)/(settled_top_drvn7-settled_bot_drvn7)'

.meas tran top_drvn6 find v(xcore.xanalog.xdrvn6.cap_top) at={tstart+tconv-tclk}
.meas tran bot_drvn6 find v(xcore.xanalog.xdrvn6.cap_bot) at={tstart+tconv-tclk}
.meas tran settled_top_drvn6 find v(xcore.xanalog.xdrvn6.cap_top) at={tstart+3*tconv-tclk}
.meas tran settled_bot_drvn6 find v(xcore.xanalog.xdrvn6.cap_bot) at={tstart+3*tconv-tclk}
.meas tran boot_drvn6_pct param='100*(top_drvn6-bot_drvn6)/(settled_top_drvn6-settled_bot_drvn6)'

.meas tran top_drvn5 find v(xcore.xanalog.xdrvn5.cap_top) at={tstart+tconv-tclk}
.meas tran bot_drvn5 find v(xcore.xanalog.xdrvn5.cap_bot) at={tstart+tconv-tclk}
.meas tran settled_top_drvn5 find v(xcore.xanalog.xdrvn5.cap_top) at={tstart+3*tconv-tclk}
.meas tran settled_bot_drvn5 find v(xcore.xanalog.xdrvn5.cap_bot) at={tstart+3*tconv-tclk}
.meas tran boot_drvn5_pct param='100*(top_drvn5-bot_drvn5)/(settled_top_drvn5-settled_bot_drvn5)'

.meas tran top_drvn4 find v(xcore.xanalog.xdrvn4.cap_top) at={tstart+tconv-tclk}
.meas tran bot_drvn4 find v(xcore.xanalog.xdrvn4.cap_bot) at={tstart+tconv-tclk}
.meas tran settled_top_drvn4 find v(xcore.xanalog.xdrvn4.cap_top) at={tstart+3*tconv-tclk}
.meas tran settled_bot_drvn4 find v(xcore.xanalog.xdrvn4.cap_bot) at={tstart+3*tconv-tclk}
.meas tran boot_drvn4_pct param='100*(top_drvn4-bot_drvn4)/(settled_top_drvn4-settled_bot_drvn4)'

.meas tran top_drvn3 find v(xcore.xanalog.xdrvn3.cap_top) at={tstart+tconv-tclk}
.meas tran bot_drvn3 find v(xcore.xanalog.xdrvn3.cap_bot) at={tstart+tconv-tclk}
.meas tran settled_top_drvn3 find v(xcore.xanalog.xdrvn3.cap_top) at={tstart+3*tconv-tclk}
.meas tran settled_bot_drvn3 find v(xcore.xanalog.xdrvn3.cap_bot) at={tstart+3*tconv-tclk}
.meas tran boot_drvn3_pct param='100*(top_drvn3-bot_drvn3)/(settled_top_drvn3-settled_bot_drvn3)'

.meas tran top_drvn2 find v(xcore.xanalog.xdrvn2.cap_top) at={tstart+tconv-tclk}
.meas tran bot_drvn2 find v(xcore.xanalog.xdrvn2.cap_bot) at={tstart+tconv-tclk}
.meas tran settled_top_drvn2 find v(xcore.xanalog.xdrvn2.cap_top) at={tstart+3*tconv-tclk}
.meas tran settled_bot_drvn2 find v(xcore.xanalog.xdrvn2.cap_bot) at={tstart+3*tconv-tclk}
.meas tran boot_drvn2_pct param='100*(top_drvn2-bot_drvn2)/(settled_top_drvn2-settled_bot_drvn2)'

.meas tran top_drvn1 find v(xcore.xanalog.xdrvn1.cap_top) at={tstart+tconv-tclk}
.meas tran bot_drvn1 find v(xcore.xanalog.xdrvn1.cap_bot) at={tstart+tconv-tclk}
.meas tran settled_top_drvn1 find v(xcore.xanalog.xdrvn1.cap_top) at={tstart+3*tconv-tclk}
.meas tran settled_bot_drvn1 find v(xcore.xanalog.xdrvn1.cap_bot) at={tstart+3*tconv-tclk}
.meas tran boot_drvn1_pct param='100*(top_drvn1-bot_drvn1)/(settled_top_drvn1-settled_bot_drvn1)'

.meas tran top_drvn0 find v(xcore.xanalog.xdrvn0.cap_top) at={tstart+tconv-tclk}
.meas tran bot_drvn0 find v(xcore.xanalog.xdrvn0.cap_bot) at={tstart+tconv-tclk}
.meas tran settled_top_drvn0 find v(xcore.xanalog.xdrvn0.cap_top) at={tstart+3*tconv-tclk}
.meas tran settled_bot_drvn0 find v(xcore.xanalog.xdrvn0.cap_bot) at={tstart+3*tconv-tclk}
.meas tran boot_drvn0_pct param='100*(top_drvn0-bot_drvn0)/(settled_top_drvn0-settled_bot_drvn0)'

.meas tran top_drvnd find v(xcore.xanalog.xdrvnd.cap_top) at={tstart+tconv-tclk}
.meas tran bot_drvnd find v(xcore.xanalog.xdrvnd.cap_bot) at={tstart+tconv-tclk}
.meas tran settled_top_drvnd find v(xcore.xanalog.xdrvnd.cap_top) at={tstart+3*tconv-tclk}
.meas tran settled_bot_drvnd find v(xcore.xanalog.xdrvnd.cap_bot) at={tstart+3*tconv-tclk}
.meas tran boot_drvnd_pct param='100*(top_drvnd-bot_drvnd)/(settled_top_drvnd-settled_bot_drvnd)'

* LEAST CHARGED
.meas tran boot_charge_min_pct param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(boot_bootp_pct, boot_bootn_pct), boot_top_pct), boot_drvp8_pct), boot_drvp7_pct), boot_drvp6_pct), boot_drvp5_pct), boot_drvp4_pct), boot_drvp3_pct), boot_drvp2_pct), boot_drvp1_pct), boot_drvp0_pct), boot_drvpd_pct), boot_drvn8_pct), boot_drvn7_pct), boot_drvn6_pct), boot_drvn5_pct), boot_drvn4_pct), boot_drvn3_pct), boot_drvn2_pct), boot_drvn1_pct), boot_drvn0_pct), boot_drvnd_pct)'
