Kaistep top switch residual differential offset on the array's top plates after opening

* The residue is microvolts on plates near 0.8 V, so the default tolerance (about 1 mV there)
* would hide it. At tt, 1e-6 or a 0.05 ns step moved the figure by under 1 %, and 1e-4 by 7 %.
.options reltol=1e-5
.param tedge=0.3n toff=50n ttrack=312.5n
.param topen={toff+ttrack} tafter={topen+20n}
.param differential=0.5

vvdda vdda 0 {vdd}
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 10

* CONTROLS
* The operating point is the off phase with CHGEN high, in which CB charges to VDDA. After 50 ns
* of it TOPSW rises for the 312.5 ns of tracking and then falls.
vchgen chgen_s 0 {vdd}
rchgen chgen_s chgen 50
vtopsw topsw_s 0 pwl(0 0 {toff} 0 {toff+tedge} {vdd} {topen} {vdd} {topen+tedge} 0)
rtopsw topsw_s topsw 50

* BOTTOM PLATES
* Every bottom plate of a side is held at VCM +/- 0.25 V through 10 ohm, the P side high in the
* up copy and low in the down copy.
vhigh high 0 {vcm+differential/2}
vlow low 0 {vcm-differential/2}
rbpup high bp_up 10
rbnup low bn_up 10
rbpdn low bp_dn 10
rbndn high bn_dn 10

* ARRAYS AND SWITCHES
xdacup 0 topp_up topn_up bp_up bp_up bp_up bp_up bp_up bp_up bp_up bp_up bp_up bp_up
+ bn_up bn_up bn_up bn_up bn_up bn_up bn_up bn_up bn_up bn_up kaistep_dac
xdacdn 0 topp_dn topn_dn bp_dn bp_dn bp_dn bp_dn bp_dn bp_dn bp_dn bp_dn bp_dn bp_dn
+ bn_dn bn_dn bn_dn bn_dn bn_dn bn_dn bn_dn bn_dn bn_dn bn_dn kaistep_dac
xtopup vdda 0 vcm topp_up topn_up topsw chgen kaistep_top_switch
xtopdn vdda 0 vcm topp_dn topn_dn topsw chgen kaistep_top_switch

* MEASURES
* From 1 ns before TOPSW starts to fall to 20 ns after, when the plates have settled. A measure
* that fails leaves its vector undefined, so the lines that use it fail and nothing is printed.
.csparam tbefore={topen-1n}
.csparam tafter={tafter}
.csparam tend={tafter+5n}

.control
set num_threads=1
tran 0.1n $&tend 0 0.2n
* Measures keep seven digits, so the difference is measured as such rather than from its plates.
foreach copy up dn
  meas tran p_before_$copy find v(topp_$copy) at=$&tbefore
  meas tran n_before_$copy find v(topn_$copy) at=$&tbefore
  meas tran p_after_$copy find v(topp_$copy) at=$&tafter
  meas tran n_after_$copy find v(topn_$copy) at=$&tafter
  let difference_$copy = v(topp_$copy) - v(topn_$copy)
  meas tran d_before_$copy find difference_$copy at=$&tbefore
  meas tran d_after_$copy find difference_$copy at=$&tafter
end
let residual_up_uv = 1e6*(d_after_up - d_before_up)
let residual_dn_uv = 1e6*(d_after_dn - d_before_dn)
let common_up_mv = 1e3*((p_after_up + n_after_up) - (p_before_up + n_before_up))/2
let common_dn_mv = 1e3*((p_after_dn + n_after_dn) - (p_before_dn + n_before_dn))/2
let residual_uv = abs(residual_up_uv)
if abs(residual_dn_uv) > residual_uv
  let residual_uv = abs(residual_dn_uv)
end
let common_step_mv = common_up_mv
if abs(common_dn_mv) > abs(common_up_mv)
  let common_step_mv = common_dn_mv
end
print residual_up_uv residual_dn_uv residual_uv common_up_mv common_dn_mv common_step_mv
.endc
.end
