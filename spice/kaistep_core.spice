.include kaistep_ctrl.spice
.include kaistep_analog.spice

.subckt kaistep_core VDDA VSSA VDDD VSSD VREFP VREFM VCM INP INN CLK PD TM
+ FORCE9 FORCE8 FORCE7 FORCE6 FORCE5 FORCE4 FORCE3 FORCE2 FORCE1 FORCE0
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE DEC

* CONTROLLER
xctrl VDDD VSSD CLK PD TM FORCE9 FORCE8 FORCE7 FORCE6 FORCE5 FORCE4 FORCE3 FORCE2 FORCE1 FORCE0 CMP
+ TRACK TOPSW HIZ CHGEN CMPEN UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0
+ DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE DEC kaistep_ctrl

* ANALOG
* The dummy groups' drivers hold their bottom plates at VCM, so their control lines are tied low.
xanalog VDDA VSSA VREFP VREFM VCM INP INN TOPP TOPN CLK
+ TRACK TOPSW HIZ CHGEN CMPEN UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 VSSA
+ DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 VSSA CMP kaistep_analog
.ends kaistep_core
