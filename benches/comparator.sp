comparator: systematic threshold of one comparator by bisection
* ------------------------------------------------------------------------------
* comparator.sp    Systematic threshold of the comparator alone
* ------------------------------------------------------------------------------

.param vcm   = 0.9
.param vdiff = 0.2

* With the default reltol the time-step control near a metastable decision
* left 4.1 to 4.4 mV of threshold error at the fast corners, against about
* 0.1 mV with 1e-5 at every corner.
.options reltol=1e-5

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------
* ck is low for the first half of each 100 ns period, so the operating point
* finds the comparator in reset.

vdd    vdd   0  {vdd}
vrefp  refp  0  1.0
vrefn  refn  0  0.8
vinp   inp   0  {vcm+vdiff/2}
vinn   inn   0  {vcm-vdiff/2}
vck    ck    0  pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)

xcomp  inp inn refp refn ck outp outn vdd 0 comparator

cload_p  outp  0  10f
cload_n  outn  0  10f

* ------------------------------------------------------------------------------
* Threshold search
* ------------------------------------------------------------------------------
* Each step runs two periods at one input and reads the latch at the end of
* the second, so the decision follows one on the same side rather than the
* operating point. Fourteen steps over a 400 mV bracket give 0.024 mV. A
* decision that is not a clean rail pair, or a bracket that never saw both
* decisions, withholds the figure.

.control
set num_threads=1
save v(outp) v(outn) v(vdd)

let valid   = 1
let steps   = 14
let lower   = 0
let upper   = 0.4
let seen_up = 0
let seen_dn = 0

let step = 0
while step lt steps
  let middle = (lower + upper)/2
  alterparam vdiff = $&middle
  reset
  tran 0.1n 199n

  let rail = v(vdd)[0]
  meas tran out_p find v(outp) at=199n > /dev/null
  meas tran out_n find v(outn) at=199n > /dev/null
  let state = (out_p gt 0.9*rail and out_n lt 0.1*rail) - (out_n gt 0.9*rail and out_p lt 0.1*rail)
  set decision = "$&state"
  destroy all

  if $decision eq 0
    echo "comparator: no clean decision in step $&step"
    let valid = 0
  end
  if $decision eq 1
    let upper   = middle
    let seen_up = 1
  else
    let lower   = middle
    let seen_dn = 1
  end
  let step = step + 1
end

if seen_up eq 0 or seen_dn eq 0
  echo "comparator: the threshold lies outside the search bracket"
  let valid = 0
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let thr_mv     = 1000*(lower + upper)/2
let thr_err_mv = abs(thr_mv - 200)
echo "thr_mv = $&thr_mv"
if valid
  echo "thr_err_mv = $&thr_err_mv"
else
  echo "comparator: thr_err_mv withheld because the search failed"
end
.endc

.end
