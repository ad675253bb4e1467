Kaistep comparator decision time at 0.5 mV differential on the array's top plates

* At the default 1e-3 the time is 0.07 ns longer than at 1e-4 and 1e-5, which agree.
.options reltol=1e-4
.param period=62.5n
.param differential=0.5m

vdda vdda 0 {vdd}

* CLOCK AND ENABLE
* The clock starts high, so the operating point is the reset state, and falls once at 10 ns.
vclk clk_src 0 pwl(0 {vdd} 10n {vdd} 10.5n 0 {10n+period/2} 0 {10.5n+period/2} {vdd})
rclk clk_src clk 50
ven en 0 {vdd}

* TOP PLATES ON THE EXTRACTED ARRAY
* Each comparator sees both sides of the drawn array, every bottom plate held at VCM by the
* drivers. The plates are set through 100 Mohm, so the kickback stays on the array as it does
* in the converter (600 us against one evaluation).
vbot bot 0 {vcm}
vplus plus 0 {vcm+differential/2}
vminus minus 0 {vcm-differential/2}
xdacup 0 topp_up topn_up bot bot bot bot bot bot bot bot bot bot bot bot bot bot bot bot bot bot bot bot kaistep_dac
rsetpup plus topp_up 100meg
rsetnup minus topn_up 100meg
xdacdn 0 topp_dn topn_dn bot bot bot bot bot bot bot bot bot bot bot bot bot bot bot bot bot bot bot bot kaistep_dac
rsetpdn minus topp_dn 100meg
rsetndn plus topn_dn 100meg

* ONE DECISION EACH WAY
* The output latch starts against the decision, so each copy's output must switch.
xup vdda 0 clk en topp_up topn_up outp_up outn_up kaistep_comparator
xdn vdda 0 clk en topp_dn topn_dn outp_dn outn_dn kaistep_comparator
cloadpup outp_up 0 10f
cloadnup outn_up 0 10f
cloadpdn outp_dn 0 10f
cloadndn outn_dn 0 10f
.ic v(outp_up)=0 v(outn_up)={vdd} v(outp_dn)={vdd} v(outn_dn)=0

.control
set num_threads=1
tran 10p 45n 0 10p
let half = v(vdda)[0]/2
let t_clock = 0
let t_up = 0
let t_dn = 0
meas tran t_clock when v(clk)=half fall=1
meas tran t_up when v(outp_up)=half rise=1
meas tran t_dn when v(outn_dn)=half rise=1
let up_ns = (t_up - t_clock)*1e9
let down_ns = (t_dn - t_clock)*1e9
let decision_ns = up_ns
if down_ns > decision_ns
  let decision_ns = down_ns
end
print up_ns down_ns decision_ns
.endc
.end
