ladder: tap error and standby leakage of the ladder
* ------------------------------------------------------------------------------
* ladder.sp    Tap error and standby leakage of the ladder
* ------------------------------------------------------------------------------
* The pins are driven straight from ideal sources, without the reference's
* 50 ohm, because the row judges the ladder alone. A second copy in
* power-down gives the standby leakage of its pins in the same operating point.

* ------------------------------------------------------------------------------
* Ladder on
* ------------------------------------------------------------------------------

vrefp   vrefp_ladder  0  1.3
vrefn   vrefn_ladder  0  0.5
vpd     pd            0  0
xladder vrefp_ladder vrefn_ladder pd tap_hi vcmo tap_lo 0 ladder

* ------------------------------------------------------------------------------
* Ladder in power-down
* ------------------------------------------------------------------------------

vrefp_off  off_vrefp  0  1.3
vrefn_off  off_vrefn  0  0.5
vpd_off    off_pd     0  {vdd}
xstandby off_vrefp off_vrefn off_pd off_hi off_cm off_lo 0 ladder

.control
set num_threads=1
op

* tap errors
let err_hi = 1e3*(v(tap_hi) - 1.0)
let err_cm = 1e3*(v(vcmo) - 0.9)
let err_lo = 1e3*(v(tap_lo) - 0.8)
let outer = (abs(err_hi) + abs(err_lo) + abs(abs(err_hi) - abs(err_lo)))/2
let tap_err_mv = (outer + abs(err_cm) + abs(outer - abs(err_cm)))/2
let span_err_mv = err_hi - err_lo
let string_ua = -1e6*i(vrefp)

* standby pins
let standby_p_pa = -1e12*i(vrefp_off)
let standby_n_pa = 1e12*i(vrefn_off)

echo "tap_err_mv = $&tap_err_mv"
echo "tap_hi_err_mv = $&err_hi"
echo "vcmo_err_mv = $&err_cm"
echo "tap_lo_err_mv = $&err_lo"
echo "span_err_mv = $&span_err_mv"
echo "string_ua = $&string_ua"
echo "standby_vrefp_pa = $&standby_p_pa"
echo "standby_vrefn_pa = $&standby_n_pa"
.endc
.end
