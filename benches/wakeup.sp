Kaistep wake-up: PD high with every bootstrap capacitor empty, then four conversions
.include ../spice/kaistep_core.spice
.include fixture.spice

* TIMING
* PD falls at 500 ns, after a power-down long enough to have emptied the bootstrap capacitors.
* Conversion 1 starts at tstart; the second conversion's tracking starts one clock before
* tstart + tconv.
.param tclk=62.5n tconv={16*tclk} tstart=718.75n

* POWER-DOWN AND MODE
vpd pd_s 0 pwl(0 {vdd} 500n {vdd} 500.5n 0)
vtm tm_s 0 0
vforce9 force9_s 0 0
vforce8 force8_s 0 0
vforce7 force7_s 0 0
vforce6 force6_s 0 0
vforce5 force5_s 0 0
vforce4 force4_s 0 0
vforce3 force3_s 0 0
vforce2 force2_s 0 0
vforce1 force1_s 0 0
vforce0 force0_s 0 0

* DC INPUT AT THE MIDDLE OF CODE 900
* A high input asks the most of the bootstrapped input switches.
.param vd={388.5*2/1024}
vinp in_p 0 {vcm+vd/2}
vinn in_n 0 {vcm-vd/2}

* START EMPTY
.include empty.spice

* BOOTSTRAPS BEFORE THE SECOND TRACKING
.include recharge.spice

.include quiet_start.spice

* The whole run is at reltol 1e-4, because at the default 1e-3 the simulator's error on the top
* plates (about 1 mV) sets the decision on a residue within half an LSB of a transition. On the
* dc_codes deck at tt with the comparator and the driver extracted it costs 392 s of CPU time
* against 247 s (design notes, 'Codes near a transition were set by the simulator's tolerance').
.options reltol=1e-4

* Step: in two dc conversions at tt with the trapezoidal rule, 1 ns gave the codes of 0.2 ns
* (5 and 100) in a fifth of the time, and 2 ns missed both by 2 LSB (design notes, 'Converter
* decks cost six times the budget of a conversion'). With Gear at 1 ns the eight dc codes are
* each the ideal code; Gear was not run at 0.2 ns.
.tran 1n {tstart+4*tconv+100n}
.control
set wr_singlescale
set wr_vecnames
run
wrdata codes.txt v(xcore.topsw) v(done) v(in_p) v(in_n) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* Without quit, batch mode runs the .tran a second time after the control block.
quit
.endc
.end
