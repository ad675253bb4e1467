Kaistep comparator noise at mid-integration bias

* Default (Sparse) solver, because KLU breaks .noise.
* The .noise analysis solves its operating point again, and at ff, 1.98 V and -20 C that took
* more than the default 100 iterations.
.options reltol=1e-4 sparse itl1=1000

vdda vdda 0 {vdd}

* FREE-RUNNING COPY
* Equal inputs on the DAC top plates. The clock starts high, so the operating point is the
* reset state, and the first evaluation gives the integration time and bias. Each top plate
* carries its side of the extracted array (kaistep_dac) with every bottom plate held at VCM.
vclk clk_src 0 pulse({vdd} 0 10n 0.5n 0.5n 62n 62.5n)
rclk clk_src clk 50
vfreep free_srcp 0 {vcm}
vfreen free_srcn 0 {vcm}
rfreep free_srcp free_inp 1k
rfreen free_srcn free_inn 1k
vfreebot free_bot 0 {vcm}
xfreedac 0 free_inp free_inn free_bot free_bot free_bot free_bot free_bot free_bot free_bot free_bot free_bot free_bot free_bot free_bot free_bot free_bot free_bot free_bot free_bot free_bot free_bot free_bot kaistep_dac
xfree vdda 0 clk vdda free_inp free_inn free_outp free_outn kaistep_comparator
cfreeoutp free_outp 0 10f
cfreeoutn free_outn 0 10f
.ic v(free_outp)=0 v(free_outn)={vdd}

* HELD COPY
* Clock low and enable high keep the tail on and the reset devices off. The latch nodes are
* tied to the supply, so the latch pairs stay off. Each integration node is held at its
* mid-integration voltage through a noiseless 1 H inductor, which carries the pair's DC
* current and is open across the noise band. The inductors are 1 nH in the transient and set to
* 1 H after it, because at 1 H the transient stopped in its first step on the extracted
* comparator at some corners (design notes). The holds start at the supply, so that the latch
* pairs carry no current in the transient and a failed measurement fails the rail check below.
vheldclk held_clk 0 0
vheldcm held_inn 0 {vcm}
vdiff held_inp held_inn dc 0 ac 1
xheld vdda 0 held_clk vdda held_inp held_inn held_outp held_outn kaistep_comparator
vlatp xheld.latp 0 {vdd}
vlatn xheld.latn 0 {vdd}
lholdp xheld.intp holdp 1n
lholdn xheld.intn holdn 1n
vholdp holdp 0 {vdd}
vholdn holdn 0 {vdd}
cheldoutp held_outp 0 10f
cheldoutn held_outn 0 10f
.nodeset v(held_outp)=0 v(held_outn)={vdd}

.control
set num_threads=1
* Optran off, so that a failed operating point is an error and not a transient result.
optran 1 1 1 0 10u 0

* INTEGRATION TIME
* From the tail gate at half supply to the latch nodes' common mode 0.1 V below the supply,
* where the latch n pair starts to conduct.
tran 10p 20n 0 20p
let supply = v(vdda)[0]
let half_supply = supply/2
let latch_start = supply - 0.1
let latch_cm = (v(xfree.latp) + v(xfree.latn))/2
let t_on = 0
let t_end = 0
let vmid_p = 0
let vmid_n = 0
meas tran t_on when v(xfree.clki)=half_supply rise=1
meas tran t_end when latch_cm=latch_start fall=1 td=$&t_on
let t_int_ns = (t_end - t_on)*1e9
let t_mid = (t_on + t_end)/2
meas tran vmid_p find v(xfree.intp) at=$&t_mid
meas tran vmid_n find v(xfree.intn) at=$&t_mid
let band_hz = 1e9/(2*t_int_ns)
set band_hz = "$&band_hz"
print t_int_ns band_hz

* HELD OPERATING POINT
alter lholdp = 1
alter lholdn = 1
alter vholdp dc = $&vmid_p
alter vholdn dc = $&vmid_n
op
let int_p = v(xheld.intp)
let int_n = v(xheld.intn)
let unbalance_mv = abs(int_p - int_n)*1e3
let lowest = int_p
if int_n < lowest
  let lowest = int_n
end
let highest = int_p
if int_n > highest
  let highest = int_n
end
let rail_margin = lowest
if v(vdda) - highest < rail_margin
  let rail_margin = v(vdda) - highest
end
print int_p int_n unbalance_mv rail_margin
* The hold carries the pair's current. Device names are renumbered in an extraction, so the
* current is read at the hold and not at the device.
let id_pair_ua = -i(vholdp)*1e6
print id_pair_ua

* NOISE
if (unbalance_mv > 5) | (rail_margin < 0.1)
  echo "Error: integration nodes unbalanced or within 0.1 V of a rail, no noise figure"
else
  noise v(xheld.intp,xheld.intn) vdiff dec 20 1 $band_hz
  let noise_mv = inoise_total*1e3
  print noise_mv
end
.endc
.end
