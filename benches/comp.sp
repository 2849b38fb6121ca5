comp: comparator thresholds by bisection
* ------------------------------------------------------------------------------
* comp.sp    Comparator thresholds and decision time
* ------------------------------------------------------------------------------

.param vcm    = 0.9
.param vcmi   = 0.4
.param vfirst = 0.2
.param vlast  = -0.2
.param tstep  = 200n

* ------------------------------------------------------------------------------
* Supply, reference and ladder
* ------------------------------------------------------------------------------

vdd      vdd        0  {vdd}
vrefp    vrefp_src  0  1.3
vrefn    vrefn_src  0  0.5
rrefp    vrefp_src  vrefp_ladder  50
rrefn    vrefn_src  vrefn_ladder  50
rdacp    vrefp_src  vrefp  50
rdacn    vrefn_src  vrefn  50

xladder  vrefp_ladder vrefn_ladder 0 tap_hi vcmo tap_lo 0 ladder

* ------------------------------------------------------------------------------
* Input and sampling network
* ------------------------------------------------------------------------------
* The differential input steps from vfirst to vlast at tstep, between phi2
* and phi1.

vinp     vinp_src   0  pwl(0 {vcm+vfirst/2} {tstep} {vcm+vfirst/2} {tstep+0.2n} {vcm+vlast/2})
vinn     vinn_src   0  pwl(0 {vcm-vfirst/2} {tstep} {vcm-vfirst/2} {tstep+0.2n} {vcm-vlast/2})
rinp     vinp_src   vinp  50
rinn     vinn_src   vinn  50

vcmi     vcmi_src   0  {vcmi}
rcmi     vcmi_src   vcmi  50

* The stage's mdac samples the input beside the comparators. Its selects are
* held off, because the reference side settles long before the comparators
* evaluate, and its outputs sit at the output common mode.
vout     vout_src   0  {vcm}
rout     vout_src   vout  50
vsel_lo  sel_lo     0  0
vsel_hi  sel_hi     0  {vdd}
rsel_p   sel_lo     sel_p   50
rsel_pb  sel_hi     sel_pb  50
rsel_n   sel_lo     sel_n   50
rsel_nb  sel_hi     sel_nb  50
rsel_z   sel_lo     sel_z   50
rsel_zb  sel_hi     sel_zb  50

xmdac    vinp vinn vrefp vrefn vcmi top_p top_n vout vout p1 p1b p1d p1db p2 p2b
+ sel_p sel_pb sel_n sel_nb sel_z sel_zb vdd 0 mdac

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
* phi1 starts high, so the operating point finds the comparators in reset.
* phi1 falls at 50.1 ns plus whole periods, and phi2 is high from 1 ns after
* that fall to 100.1 ns (50% points).

vphi1    phi1_src   0  pulse({vdd} 0 50n 0.2n 0.2n 50.8n 100n)
vphi2    phi2_src   0  pulse(0 {vdd} 51n 0.2n 0.2n 48.8n 100n)
rphi1    phi1_src   phi1  50
rphi2    phi2_src   phi2  50

xclkgen  phi1 phi2 0 p1 p1b p1d p1db p2 p2b ck ibias vdd 0 clkgen
iref     0     ibias  20u
xref     ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ the stage's reference diode

* ------------------------------------------------------------------------------
* Comparators and decoder loads
* ------------------------------------------------------------------------------

* The zero-volt sources carry the current that both comparators draw from
* the inputs, so that their kickback can be told from the mdac's.
vsense_p vinp     comp_inp  0
vsense_n vinn     comp_inn  0

xhi      comp_inp comp_inn tap_hi tap_lo ck hi_p hi_n vdd 0 comparator
xlo      comp_inp comp_inn tap_lo tap_hi ck lo_p lo_n vdd 0 comparator

cload_hi_p  hi_p  0  10f
cload_hi_n  hi_n  0  10f
cload_lo_p  lo_p  0  10f
cload_lo_n  lo_n  0  10f

* ------------------------------------------------------------------------------
* Threshold search
* ------------------------------------------------------------------------------
* Both thresholds are bisected together, in 12 steps over a 100 mV bracket
* each, to 0.024 mV, finer than the 0.05 mV by which the ramp's samples
* straddle the typical threshold. A threshold outside its bracket is more
* than 50 mV off and withholds the figure. A run holds three periods: a
* settling period and the hi candidate in the second, the lo candidate in the
* third. Latches are read late in the following phi2. The first period is not
* used because a decision made from the operating point sits about 1 mV off
* the clocked steady state. Each candidate therefore follows a decision on
* the same side. A decision that is not a clean rail pair, or a bracket that
* never saw both decisions, withholds thr_err_mv.

* tolerance
* Near a metastable decision the default reltol of 1e-3 leaves an error of up
* to about 3 mV in a threshold, and the error follows the previous decision,
* so it reads as memory. At 1e-5 the thresholds after a high and after a low
* decision agree to the search step, and 1e-6 moves them by less than that.
.options reltol=1e-5

.control
set num_threads=1
save v(vdd) v(ck) v(hi_p) v(hi_n) v(lo_p) v(lo_n) i(vrefp) i(vdd)
save v(vinp) v(vinn) v(vinp_src) v(vinn_src) i(vsense_p) i(vsense_n)

let valid      = 1
let steps      = 12
let hi_lower   = 0.15
let hi_upper   = 0.25
let lo_lower   = -0.25
let lo_upper   = -0.15
let hi_seen_up = 0
let hi_seen_dn = 0
let lo_seen_up = 0
let lo_seen_dn = 0

let step = 0
while step lt steps
  let hi_mid = (hi_lower + hi_upper)/2
  let lo_mid = (lo_lower + lo_upper)/2
  alterparam vfirst = $&hi_mid
  alterparam vlast  = $&lo_mid
  reset
  tran 0.1n 299.5n

  * latch states, +1 high, -1 low, 0 for anything else
  let rail = v(vdd)[0]
  meas tran hi_p_mid  find v(hi_p) at=199.5n > /dev/null
  meas tran hi_n_mid  find v(hi_n) at=199.5n > /dev/null
  meas tran lo_p_mid  find v(lo_p) at=199.5n > /dev/null
  meas tran lo_n_mid  find v(lo_n) at=199.5n > /dev/null
  meas tran hi_p_last find v(hi_p) at=299.5n > /dev/null
  meas tran hi_n_last find v(hi_n) at=299.5n > /dev/null
  meas tran lo_p_last find v(lo_p) at=299.5n > /dev/null
  meas tran lo_n_last find v(lo_n) at=299.5n > /dev/null
  let hi_mid_state  = (hi_p_mid  gt 0.9*rail and hi_n_mid  lt 0.1*rail) - (hi_n_mid  gt 0.9*rail and hi_p_mid  lt 0.1*rail)
  let lo_mid_state  = (lo_p_mid  gt 0.9*rail and lo_n_mid  lt 0.1*rail) - (lo_n_mid  gt 0.9*rail and lo_p_mid  lt 0.1*rail)
  let hi_last_state = (hi_p_last gt 0.9*rail and hi_n_last lt 0.1*rail) - (hi_n_last gt 0.9*rail and hi_p_last lt 0.1*rail)
  let lo_last_state = (lo_p_last gt 0.9*rail and lo_n_last lt 0.1*rail) - (lo_n_last gt 0.9*rail and lo_p_last lt 0.1*rail)
  set hi_state  = "$&hi_mid_state"
  set lo_far    = "$&lo_mid_state"
  set hi_far    = "$&hi_last_state"
  set lo_state  = "$&lo_last_state"

  * kickback of the first evaluation, from the last step's run, and what is
  * left of it just before phi1 falls again
  * The input is held from the first evaluation to the second, so the drop
  * across the 50 ohm sources is the disturbance of the inputs. The window
  * also holds the mdac's bottom-plate switches opening, while the charge
  * counts the comparators alone.
  if step eq steps - 1
    let half = rail/2
    meas tran t_kick when v(ck)=$&half rise=1 > /dev/null
    let t_kick_end = t_kick + 10n
    let kick_diff = (v(vinp) - v(vinn)) - (v(vinp_src) - v(vinn_src))
    let kick_cm   = (v(vinp) + v(vinn))/2 - (v(vinp_src) + v(vinn_src))/2
    meas tran kick_diff_max max kick_diff from=$&t_kick to=$&t_kick_end > /dev/null
    meas tran kick_diff_min min kick_diff from=$&t_kick to=$&t_kick_end > /dev/null
    meas tran kick_cm_max   max kick_cm   from=$&t_kick to=$&t_kick_end > /dev/null
    meas tran kick_cm_min   min kick_cm   from=$&t_kick to=$&t_kick_end > /dev/null
    meas tran kick_diff_end find kick_diff at=149.9n > /dev/null
    meas tran kick_cm_end   find kick_cm   at=149.9n > /dev/null
    let kick_diff_mv = kick_diff_max*1000
    if abs(kick_diff_min) gt abs(kick_diff_max)
      let kick_diff_mv = kick_diff_min*1000
    end
    let kick_cm_mv = kick_cm_max*1000
    if abs(kick_cm_min) gt abs(kick_cm_max)
      let kick_cm_mv = kick_cm_min*1000
    end
    let kick_charge_diff = integ(i(vsense_p) - i(vsense_n))
    let kick_charge_cm   = integ((i(vsense_p) + i(vsense_n))/2)
    meas tran charge_diff_start find kick_charge_diff at=$&t_kick > /dev/null
    meas tran charge_diff_end   find kick_charge_diff at=$&t_kick_end > /dev/null
    meas tran charge_cm_start   find kick_charge_cm   at=$&t_kick > /dev/null
    meas tran charge_cm_end     find kick_charge_cm   at=$&t_kick_end > /dev/null
    let kick_diff_fc = (charge_diff_end - charge_diff_start)*1e15
    let kick_cm_fc   = (charge_cm_end - charge_cm_start)*1e15
    set kick_diff_charge = "$&kick_diff_fc"
    set kick_cm_charge   = "$&kick_cm_fc"
    let kick_diff_left_mv = kick_diff_end*1000
    let kick_cm_left_mv   = kick_cm_end*1000
    set kick_diff      = "$&kick_diff_mv"
    set kick_cm        = "$&kick_cm_mv"
    set kick_diff_left = "$&kick_diff_left_mv"
    set kick_cm_left   = "$&kick_cm_left_mv"
  end
  destroy all

  * the far comparator must follow the input sign
  if $lo_far ne 1
    echo "comp: lo comparator missed the hi candidate in step $&step"
    let valid = 0
  end
  if $hi_far ne -1
    echo "comp: hi comparator missed the lo candidate in step $&step"
    let valid = 0
  end

  * bisect
  if $hi_state eq 0
    echo "comp: hi comparator gave no clean decision in step $&step"
    let valid = 0
  end
  if $hi_state eq 1
    let hi_upper   = hi_mid
    let hi_seen_up = 1
  else
    let hi_lower   = hi_mid
    let hi_seen_dn = 1
  end
  if $lo_state eq 0
    echo "comp: lo comparator gave no clean decision in step $&step"
    let valid = 0
  end
  if $lo_state eq 1
    let lo_upper   = lo_mid
    let lo_seen_up = 1
  else
    let lo_lower   = lo_mid
    let lo_seen_dn = 1
  end

  let step = step + 1
end

if hi_seen_up eq 0 or hi_seen_dn eq 0 or lo_seen_up eq 0 or lo_seen_dn eq 0
  echo "comp: a threshold lies outside its search bracket"
  let valid = 0
end
let thr_hi = (hi_lower + hi_upper)/2
let thr_lo = (lo_lower + lo_upper)/2

* ------------------------------------------------------------------------------
* Flip after an opposite decision
* ------------------------------------------------------------------------------
* The hi comparator decides low in the first period and sees the overdrive
* beyond its searched threshold in the second. The 1 mV run comes first and
* is timed from the rise of ck, because the phase generator sets when ck
* follows phi1. A flip at 1 mV is tried again at 0.5 mV, and a miss at 1 mV
* doubles the overdrive up to 8 mV. A flip must be a clean rail pair.

set flip_od   = 0
set timed     = 0
set clean     = 1
set exclusive = 1
foreach od 1 0.5 2 4 8
  set flip_try = 0
  if $od eq 1
    set flip_try = 1
  end
  if $od eq 0.5 and $flip_od eq 1
    set flip_try = 1
  end
  if $od gt 1 and $flip_od eq 0
    set flip_try = 1
  end
  if $flip_try eq 1
    destroy all
    let start = thr_hi - 0.05
    let final = thr_hi + $od*1e-3
    alterparam vfirst = $&start
    alterparam vlast  = $&final
    alterparam tstep  = 100n
    reset
    tran 0.1n 199.5n
    let rail = v(vdd)[0]
    let half = rail/2
    meas tran hi_p_end find v(hi_p) at=199.5n > /dev/null
    meas tran hi_n_end find v(hi_n) at=199.5n > /dev/null
    let flip_state = (hi_p_end gt 0.9*rail and hi_n_end lt 0.1*rail) - (hi_n_end gt 0.9*rail and hi_p_end lt 0.1*rail)
    if flip_state eq 0
      echo "comp: hi comparator gave no clean decision at $od mV beyond its threshold"
      set clean = 0
    end
    if flip_state eq 1
      set flip_od = $od
    end

    * decision time, currents and exclusive outputs of the 1 mV run
    if $od eq 1
      meas tran i_ladder avg i(vrefp) from=100n to=199.5n > /dev/null
      meas tran i_supply avg i(vdd)   from=100n to=199.5n > /dev/null
      let ilad_ua = -i_ladder*1e6
      let idd_ua  = -i_supply*1e6
      set ilad = "$&ilad_ua"
      set idd  = "$&idd_ua"
      let both_high = (v(hi_p) gt half and v(hi_n) gt half) + (v(lo_p) gt half and v(lo_n) gt half)
      meas tran both_max max both_high from=52n to=199.5n > /dev/null
      if both_max gt 0
        set exclusive = 0
      end
      if flip_state eq 1
        meas tran t_clock  when v(ck)=$&half rise=2 > /dev/null
        meas tran t_output when v(hi_p)=$&half rise=1 td=140n > /dev/null
        let t_dec_ns = (t_output - t_clock)*1e9
        set t_dec = "$&t_dec_ns"
        set timed = 1
      end
    end
  end
end
if $exclusive eq 0
  echo "comp: outp and outn were high together"
  let valid = 0
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let thr_hi_mv  = thr_hi*1000
let thr_lo_mv  = thr_lo*1000
let thr_err_mv = abs(thr_hi_mv - 200)
if abs(thr_lo_mv + 200) gt thr_err_mv
  let thr_err_mv = abs(thr_lo_mv + 200)
end

echo "thr_hi_mv = $&thr_hi_mv"
echo "thr_lo_mv = $&thr_lo_mv"
echo "ilad_ua = $ilad"
echo "idd_ua = $idd"
echo "kick_diff_mv = $kick_diff"
echo "kick_cm_mv = $kick_cm"
echo "kick_diff_fc = $kick_diff_charge"
echo "kick_cm_fc = $kick_cm_charge"
echo "kick_diff_left_mv = $kick_diff_left"
echo "kick_cm_left_mv = $kick_cm_left"
if valid
  echo "thr_err_mv = $&thr_err_mv"
else
  echo "comp: thr_err_mv withheld because the search failed"
end
if $clean eq 0
  echo "comp: flip_od_mv withheld because a flip run gave no clean decision"
else
  if $flip_od gt 0
    echo "flip_od_mv = $flip_od"
  else
    echo "comp: flip_od_mv withheld because the hi comparator did not flip at 8 mV beyond its threshold after an opposite decision"
  end
end
if $timed eq 1
  echo "t_dec_ns = $t_dec"
else
  echo "comp: t_dec_ns withheld because the hi comparator did not flip at 1 mV beyond its threshold after an opposite decision"
end
.endc

.end
