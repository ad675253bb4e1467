Kaistep input switch: on-resistance over the input range

* The gate is held 1.2 V above the VIN terminal, the least drive of the bootstrap,
* and BOT 5 mV above the source side of the pin resistor. The input sweeps VREFM to VREFP.
.param step=5m drive=1.2

vsource in_s 0 {vrefm}
rpin in_s vin 1k
vbot bot in_s {step}
vgate gate vin {drive}
xswitch vin bot gate 0 kaistep_input_switch

.control
set num_threads=1
dc vsource 0.3 1.3 0.01
let ron = (v(bot) - v(vin)) / (-i(vbot))
let ron_max_ohm = vecmax(ron)
let ron_min_ohm = vecmin(ron)
let ron_ratio = ron_max_ohm / ron_min_ohm
print ron_max_ohm ron_min_ohm ron_ratio
.endc
.end
