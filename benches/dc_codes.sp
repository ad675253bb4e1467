Kaistep dc codes: eight conversions of the whole converter at mid-code inputs
.include ../spice/kaistep_core.spice
.include fixture.spice

* TIMING
* PD falls at 90 ns, is released through two flops and tracking starts at the next edge;
* conversion 1 starts at tstart and each input changes just after the previous DONE.
.param tclk=62.5n tconv={16*tclk} tstart=281.25n tedge=2n

* POWER-DOWN AND MODE
vpd pd_s 0 pwl(0 {vdd} 90n {vdd} 90.5n 0)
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

* DC INPUTS AT MID-CODE
.param vd1=-506.5*0.001953125   $ code 5
.param vd2=-411.5*0.001953125   $ code 100
.param vd3=-211.5*0.001953125   $ code 300
.param vd4=-0.5*0.001953125   $ code 511
.param vd5=0.5*0.001953125   $ code 512
.param vd6=188.5*0.001953125   $ code 700
.param vd7=388.5*0.001953125   $ code 900
.param vd8=506.5*0.001953125   $ code 1018
vinp in_p 0 pwl(0 {vcm+vd1/2} {tstart+1*tconv-tclk+5n} {vcm+vd1/2} {tstart+1*tconv-tclk+5n+tedge} {vcm+vd2/2} {tstart+2*tconv-tclk+5n} {vcm+vd2/2} {tstart+2*tconv-tclk+5n+tedge} {vcm+vd3/2} {tstart+3*tconv-tclk+5n} {vcm+vd3/2} {tstart+3*tconv-tclk+5n+tedge} {vcm+vd4/2} {tstart+4*tconv-tclk+5n} {vcm+vd4/2} {tstart+4*tconv-tclk+5n+tedge} {vcm+vd5/2} {tstart+5*tconv-tclk+5n} {vcm+vd5/2} {tstart+5*tconv-tclk+5n+tedge} {vcm+vd6/2} {tstart+6*tconv-tclk+5n} {vcm+vd6/2} {tstart+6*tconv-tclk+5n+tedge} {vcm+vd7/2} {tstart+7*tconv-tclk+5n} {vcm+vd7/2} {tstart+7*tconv-tclk+5n+tedge} {vcm+vd8/2})
vinn in_n 0 pwl(0 {vcm-vd1/2} {tstart+1*tconv-tclk+5n} {vcm-vd1/2} {tstart+1*tconv-tclk+5n+tedge} {vcm-vd2/2} {tstart+2*tconv-tclk+5n} {vcm-vd2/2} {tstart+2*tconv-tclk+5n+tedge} {vcm-vd3/2} {tstart+3*tconv-tclk+5n} {vcm-vd3/2} {tstart+3*tconv-tclk+5n+tedge} {vcm-vd4/2} {tstart+4*tconv-tclk+5n} {vcm-vd4/2} {tstart+4*tconv-tclk+5n+tedge} {vcm-vd5/2} {tstart+5*tconv-tclk+5n} {vcm-vd5/2} {tstart+5*tconv-tclk+5n+tedge} {vcm-vd6/2} {tstart+6*tconv-tclk+5n} {vcm-vd6/2} {tstart+6*tconv-tclk+5n+tedge} {vcm-vd7/2} {tstart+7*tconv-tclk+5n} {vcm-vd7/2} {tstart+7*tconv-tclk+5n+tedge} {vcm-vd8/2})

* START PRECHARGED
.include precharge.spice

* POWER OVER SIX WHOLE CONVERSIONS
.param tfrom={tstart+tconv} tto={tstart+7*tconv}
.meas tran i_vdda avg i(vvdda) from={tfrom} to={tto}
.meas tran i_vrefp avg i(vvrefp) from={tfrom} to={tto}
.meas tran i_vrefm avg i(vvrefm) from={tfrom} to={tto}
.meas tran i_vcm avg i(vvcm) from={tfrom} to={tto}
.meas tran analog_power_uw param='1e6*(vdd*abs(i_vdda)+vrefp*abs(i_vrefp)+vrefm*abs(i_vrefm)+vcm*abs(i_vcm))'

* NO SWITCHING IN THE FIRST 100 NS
.include quiet_start.spice

* The whole run is at reltol 1e-4, because at the default 1e-3 the simulator's error on the top
* plates (about 1 mV) sets the decision on a residue within half an LSB of a transition. On this
* deck at tt with the comparator and the driver extracted it costs 392 s of CPU time against 247 s
* (design notes, 'Codes near a transition were set by the simulator's tolerance').
.options reltol=1e-4

* Step: in two dc conversions at tt with the trapezoidal rule, 1 ns gave the codes of 0.2 ns
* (5 and 100) in a fifth of the time, and 2 ns missed both by 2 LSB (design notes, 'Converter
* decks cost six times the budget of a conversion'). With Gear at 1 ns the eight dc codes are
* each the ideal code; Gear was not run at 0.2 ns.
.tran 1n {tstart+8*tconv+100n}
.control
set wr_singlescale
set wr_vecnames
run
wrdata codes.txt v(xcore.topsw) v(done) v(in_p) v(in_n) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* Without quit, batch mode runs the .tran a second time after the control block.
quit
.endc
.end
