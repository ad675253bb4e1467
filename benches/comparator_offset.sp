Kaistep comparator offset, one mismatch sample

.param mc_mm_switch=1
.param ramp_low=-104m
.param ramp_high=104m
.param decisions=288
.param c_array=5.70p
.param c_top=0.5p
.param period=62.5n
* At 1e-4 the decisions near the threshold went 0 1 0 1 1 at ff, 1.98 V and -20 C, where the
* integration nodes swing fastest; 1e-5 gives one clean step there for 1.7 times the time.
.options reltol=1e-5

vdda vdda 0 {vdd}

* CLOCK AND ENABLE
vclk clk_src 0 pulse({vdd} 0 {period/2} 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_src clk 50
ven en 0 {vdd}

* DAC TOP PLATES
* The ramp reaches each top plate through the drivers (about 1 kohm in parallel) and the
* array. c_array is the drawn MIM of 512 units of 2.21 um and c_top an estimate of the top
* plate's parasitic; the extracted array at tt has 5.82 pF a side and about 0.43 pF from each
* top plate to VSSA, about 2 % and 14 % from them. The 10 Gohm
* bleed only sets the operating point and moves the plate by less than 1 uV over the run.
* The top plates start at the drivers' first level and then follow them by the array's
* divider ratio, so the drivers' end level is scaled up to bring the plates to ramp_high.
.param ramp_end={ramp_low+(ramp_high-ramp_low)*(c_array+c_top)/c_array}
vrampp drvp 0 pwl(0 {vcm+ramp_low/2} {decisions*period} {vcm+ramp_end/2})
vrampn drvn 0 pwl(0 {vcm-ramp_low/2} {decisions*period} {vcm-ramp_end/2})
rdrvp drvp botp 1k
rdrvn drvn botn 1k
cdacp botp topp {c_array}
cdacn botn topn {c_array}
cparp topp 0 {c_top}
cparn topn 0 {c_top}
rbleedp botp topp 10g
rbleedn botn topn 10g

xdut vdda 0 clk en topp topn outp outn kaistep_comparator
cloadp outp 0 10f
cloadn outn 0 10f
.ic v(outp)=0 v(outn)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* decisions x period, 0.72 mV a decision
tran 31.25n 18000n 0 1n
let vin = v(topp) - v(topn)
let vout = v(outp) - v(outn)
linearize v(clk) vin vout
wrdata comparator_offset.txt v(clk) vin vout
.endc
.end
