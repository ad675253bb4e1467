.subckt kaistep_analog VDDA VSSA VREFP VREFM VCM INP INN TOPP TOPN CLK
+ TRACK TOPSW HIZ CHGEN CMPEN UP8 UP7 UP6 UP5 UP4 UP3 UP2 UP1 UP0 UPD
+ DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 DND CMP

* SAMPLING
xbootp VDDA VSSA INP TRACK CHGEN GATEP kaistep_bootstrap
xbootn VDDA VSSA INN TRACK CHGEN GATEN kaistep_bootstrap
xinp8 INP BP8 GATEP VSSA kaistep_input_switch
xinp7 INP BP7 GATEP VSSA kaistep_input_switch
xinp6 INP BP6 GATEP VSSA kaistep_input_switch
xinp5 INP BP5 GATEP VSSA kaistep_input_switch
xinp4 INP BP4 GATEP VSSA kaistep_input_switch
xinp3 INP BP3 GATEP VSSA kaistep_input_switch
xinp2 INP BP2 GATEP VSSA kaistep_input_switch
xinp1 INP BP1 GATEP VSSA kaistep_input_switch
xinp0 INP BP0 GATEP VSSA kaistep_input_switch
xinpD INP BPD GATEP VSSA kaistep_input_switch
xinn8 INN BN8 GATEN VSSA kaistep_input_switch
xinn7 INN BN7 GATEN VSSA kaistep_input_switch
xinn6 INN BN6 GATEN VSSA kaistep_input_switch
xinn5 INN BN5 GATEN VSSA kaistep_input_switch
xinn4 INN BN4 GATEN VSSA kaistep_input_switch
xinn3 INN BN3 GATEN VSSA kaistep_input_switch
xinn2 INN BN2 GATEN VSSA kaistep_input_switch
xinn1 INN BN1 GATEN VSSA kaistep_input_switch
xinn0 INN BN0 GATEN VSSA kaistep_input_switch
xinnD INN BND GATEN VSSA kaistep_input_switch
xtop VDDA VSSA VCM TOPP TOPN TOPSW CHGEN kaistep_top_switch

* DAC AND DRIVERS
xdac VSSA TOPP TOPN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD
+ BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BND kaistep_dac
* The N side takes the complementary reference, so its UP and DN are swapped.
xdrvp8 VDDA VSSA VREFP VREFM VCM UP8 DN8 HIZ BP8 kaistep_driver
xdrvp7 VDDA VSSA VREFP VREFM VCM UP7 DN7 HIZ BP7 kaistep_driver
xdrvp6 VDDA VSSA VREFP VREFM VCM UP6 DN6 HIZ BP6 kaistep_driver
xdrvp5 VDDA VSSA VREFP VREFM VCM UP5 DN5 HIZ BP5 kaistep_driver
xdrvp4 VDDA VSSA VREFP VREFM VCM UP4 DN4 HIZ BP4 kaistep_driver
xdrvp3 VDDA VSSA VREFP VREFM VCM UP3 DN3 HIZ BP3 kaistep_driver
xdrvp2 VDDA VSSA VREFP VREFM VCM UP2 DN2 HIZ BP2 kaistep_driver
xdrvp1 VDDA VSSA VREFP VREFM VCM UP1 DN1 HIZ BP1 kaistep_driver
xdrvp0 VDDA VSSA VREFP VREFM VCM UP0 DN0 HIZ BP0 kaistep_driver
xdrvpd VDDA VSSA VREFP VREFM VCM UPD DND HIZ BPD kaistep_driver
xdrvn8 VDDA VSSA VREFP VREFM VCM DN8 UP8 HIZ BN8 kaistep_driver
xdrvn7 VDDA VSSA VREFP VREFM VCM DN7 UP7 HIZ BN7 kaistep_driver
xdrvn6 VDDA VSSA VREFP VREFM VCM DN6 UP6 HIZ BN6 kaistep_driver
xdrvn5 VDDA VSSA VREFP VREFM VCM DN5 UP5 HIZ BN5 kaistep_driver
xdrvn4 VDDA VSSA VREFP VREFM VCM DN4 UP4 HIZ BN4 kaistep_driver
xdrvn3 VDDA VSSA VREFP VREFM VCM DN3 UP3 HIZ BN3 kaistep_driver
xdrvn2 VDDA VSSA VREFP VREFM VCM DN2 UP2 HIZ BN2 kaistep_driver
xdrvn1 VDDA VSSA VREFP VREFM VCM DN1 UP1 HIZ BN1 kaistep_driver
xdrvn0 VDDA VSSA VREFP VREFM VCM DN0 UP0 HIZ BN0 kaistep_driver
xdrvnd VDDA VSSA VREFP VREFM VCM DND UPD HIZ BND kaistep_driver

* COMPARATOR
* The N-side top plate rises with the input, so it is the comparator's positive input.
xcmp VDDA VSSA CLK CMPEN TOPN TOPP CMP CMPB kaistep_comparator
.ends kaistep_analog
