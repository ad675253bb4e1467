Kaistep comparator offset, one mismatch sample

.param mc_mm_switch=1
.param ramp_low=-104m
.param ramp_high=104m
.param decisions=300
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
* The ramp reaches each top plate through its side of the array (kaistep_dac, extracted, with
* every group's bottom plate on one driven node) and the drivers' 1 kohm. The plate follows the
* drivers by the array's divider ratio, 0.91 to 0.94 over the corners, so the drivers' end level
* assumes 0.9 to bring the plates past ramp_high. At 0.94 the 300 decisions step 0.72 mV. The
* 10 Gohm bleed only sets the operating point and moves the plate by less than 1 uV over the run.
.param ratio_least=0.9
.param ramp_end={ramp_low+(ramp_high-ramp_low)/ratio_least}
vrampp drvp 0 pwl(0 {vcm+ramp_low/2} {decisions*period} {vcm+ramp_end/2})
vrampn drvn 0 pwl(0 {vcm-ramp_low/2} {decisions*period} {vcm-ramp_end/2})
rdrvp drvp botp 1k
rdrvn drvn botn 1k
rbleedp botp topp 10g
rbleedn botn topn 10g

xdut vdda 0 clk en topp topn outp outn kaistep_comparator
cloadp outp 0 10f
cloadn outn 0 10f

* The array follows the comparator, so that its 1,024 MIM draws do not shift the comparator's
* mismatch draws of a sample (design notes).
xdac 0 topp topn botp botp botp botp botp botp botp botp botp botp botn botn botn botn botn botn botn botn botn botn kaistep_dac
.ic v(outp)=0 v(outn)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* decisions x period
tran 31.25n 18750n 0 1n
let vin = v(topp) - v(topn)
let vout = v(outp) - v(outn)
linearize v(clk) vin vout
wrdata comparator_offset.txt v(clk) vin vout
.endc
.end
