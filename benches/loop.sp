loop differential and common-mode loop gain of the stage
* ------------------------------------------------------------------------------
* loop.sp    Differential and common-mode loop stability of the stage
* ------------------------------------------------------------------------------
* Both loops are broken at the pins of ota_core, so the figures hold for its
* extracted layout too. The differential loop is broken at the core's inputs
* with antisymmetric sources, so the common-mode loop stays closed while it is
* measured. The common-mode loop is broken between cmfb (the CMFB sense node)
* and cmfb_gate (the gates of M5 and M6), which stage.sp joins. Each loop is
* measured by Middlebrook's double injection (a series voltage source and a
* shunt current source at the break, one run each).
*
* Every switch is held at the DC level of one phase, so the SC CMFB is the
* continuous-time network of that switch state: the refresh capacitors across
* the sense capacitors in p2, parked at vcmo and vcmb in p1. The reference
* selects hold D = +1. The capacitor arrays and their switches are the stage's
* own mdac, and the stage's wire loads are copies of spice/stage.sp, which
* tests/test_bench_copies.py compares. The next stage is the product's own,
* with phi1 and phi2 held so that its clkgen keeps its switches in the same
* phase.

.include "$ROOT/benches/next_stage.sp"

.param p1on = 0

* ------------------------------------------------------------------------------
* Supply, bias and references
* ------------------------------------------------------------------------------

vdd       vdd        0  {vdd}
iref      vdd        ibias  20u

vrefp     vrefp_src  0  1.3
vrefn     vrefn_src  0  0.5
rrefp     vrefp_src  vrefp  50
rrefn     vrefn_src  vrefn  50

vcmo      vcmo_src   0  0.9
rcmo      vcmo_src   vcmo  50
vcmi      vcmi_src   0  0.4
rcmi      vcmi_src   vcmi  50
vcmi_next vnext_src  0  0.4
rcmi_next vnext_src  vcmi_next  50

vin       vin_src    0  0.9
rinp      vin_src    vinp  50
rinn      vin_src    vinn  50

xbias ibias vcmi 0 vtail vbp vcmb vbpc vbnc vbdc vdd 0 bias

* ------------------------------------------------------------------------------
* Phases and reference selects
* ------------------------------------------------------------------------------
* p1on = 0 holds the amplify phase p2 with sel_p (D = +1), and p1on = 1 the
* sampling phase p1 with every select low. p1d is held with p1.

vphi1   phi1_src   0  {p1on*vdd}
vphi2   phi2_src   0  {(1-p1on)*vdd}
rphi1   phi1_src   phi1    50
rphi2   phi2_src   phi2    50

vp1     p1_src     0  {p1on*vdd}
vp1b    p1b_src    0  {(1-p1on)*vdd}
vp1d    p1d_src    0  {p1on*vdd}
vp1db   p1db_src   0  {(1-p1on)*vdd}
vp2     p2_src     0  {(1-p1on)*vdd}
vp2b    p2b_src    0  {p1on*vdd}
vsel_p  sel_p_src  0  {(1-p1on)*vdd}
vsel_pb sel_pb_src 0  {p1on*vdd}
vsel_n  sel_n_src  0  0
vsel_nb sel_nb_src 0  {vdd}
vsel_z  sel_z_src  0  0
vsel_zb sel_zb_src 0  {vdd}
rp1     p1_src     p1      50
rp1b    p1b_src    p1b     50
rp1d    p1d_src    p1d     50
rp1db   p1db_src   p1db    50
rp2     p2_src     p2      50
rp2b    p2b_src    p2b     50
rsel_p  sel_p_src  sel_p   50
rsel_pb sel_pb_src sel_pb  50
rsel_n  sel_n_src  sel_n   50
rsel_nb sel_nb_src sel_nb  50
rsel_z  sel_z_src  sel_z   50
rsel_zb sel_zb_src sel_zb  50

* ------------------------------------------------------------------------------
* Multiplying DAC
* ------------------------------------------------------------------------------

xmdac vinp vinn vrefp vrefn vcmi top_p top_n outp outn p1 p1b p1d p1db p2 p2b
+ sel_p sel_pb sel_n sel_nb sel_z sel_zb vdd 0 mdac

* stage wire loads
cw_vinp  vinp  0 20f
cw_vinn  vinn  0 20f
cw_vrefp vrefp 0 15f
cw_vrefn vrefn 0 15f
cw_top_p top_p 0 4f
cw_top_n top_n 0 4f
cw_voutp outp  0 15f
cw_voutn outn  0 15f

* Bench-only DC path for the top plates, which float in p2. Its corner is near
* 150 Hz, below the first frequency of the sweep.
rbleed_p top_p vcmi 1G
rbleed_n top_n vcmi 1G

* ------------------------------------------------------------------------------
* OTA core
* ------------------------------------------------------------------------------

xcore ota_inp ota_inn outp outn vcmo vcmb p1 p1b p2 p2b vtail vbpc vbnc vbdc
+ cmfb cmfb_gate vdd 0 ota_core

* Bench-only CMFB servo. It gives the capacitor-coupled cmfb node the operating
* point of the clocked loop (cmfb = out_cm - vcmo + vcmb) and acts below 1 Hz.
rsa outp avg 1G
rsb outn avg 1G
csa avg  0   1
bsv srv  0   v=v(avg)-v(vcmo)+v(vcmb)
rsv srv  cmfb 1G

* ------------------------------------------------------------------------------
* Next stage
* ------------------------------------------------------------------------------

xnext outp outn vcmi_next phi1 phi2 vdd 0 next_stage

* ------------------------------------------------------------------------------
* Loop breaks
* ------------------------------------------------------------------------------
* The p-side top plate drives inn and the n-side top plate inp. Each break has
* a series source (amplifier side first) and a current source into the
* amplifier side. All are zero at DC.

vdp  ota_inn    top_p      dc 0 ac 0.5
vdn  ota_inp    top_n      dc 0 ac 0.5 180
idp  0          ota_inn    dc 0 ac 0
idn  0          ota_inp    dc 0 ac 0 180
vcm  cmfb_gate  cmfb       dc 0 ac 0
icm  0          cmfb_gate  dc 0 ac 0

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* T = (Tv*Ti - 1)/(Tv + Ti + 2), with Tv = -v(feedback)/v(amplifier) in the
* voltage run and Ti = i(feedback)/i(amplifier) in the current run. Below about
* 10 kHz the bench-only DC paths shape the loop, so the phase is taken relative
* to its value a decade below the last unity crossing, which must lie between
* -180 and 0 degrees. A loop that fails this, or shows no crossing, prints no
* figure. The differential loop is the exception: when it is regenerative a
* decade below its crossing (that phase wraps to between 0 and 180 degrees, as
* with an inverted amplifier), its margin is taken 360 degrees lower and
* printed, so that the row fails on a negative figure instead of a missing one.

.control
set num_threads=1

* differential loop in p2
ac dec 40 1k 10g
let tv = -(v(top_p) - v(top_n))/(v(ota_inn) - v(ota_inp))
set vplot = $curplot
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @idp[acmag] = 0.5
alter @idn[acmag] = 0.5
ac dec 40 1k 10g
let tv  = {$vplot}.tv
let ifb = i(vdp) - i(vdn)
let ti  = ifb/(1 - ifb)
let t   = (tv*ti - 1)/(tv + ti + 2)
let tmag    = mag(t)
let tph     = 180/pi*cph(t)
let ugf     = 0
let phase   = 0
let phref   = 0
meas ac ugf   when tmag=1 fall=last > /dev/null
let fref    = ugf/10
meas ac phref find tph at=fref      > /dev/null
meas ac phase find tph at=ugf       > /dev/null
let wrapped = phref - 360*ceil((phref - 180)/360)
let pm      = 180 + wrapped + phase - phref
let regen   = ugf gt 1e4 and mag(t[0]) gt 1 and wrapped gt 0
if regen
  let pm = pm - 360
end
let valid   = ugf gt 1e4 and mag(t[0]) gt 1 and wrapped gt -180
let ugf_mhz = ugf/1e6
let loop_gain_db = db(t[0])
if valid
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf_mhz"
  echo "loop_gain_db = $&loop_gain_db"
else
  echo "loop: differential loop gain has no valid unity crossing"
end
wrdata loop_diff.dat tmag tph
alter @idp[acmag] = 0
alter @idn[acmag] = 0

* common-mode loop in p2
alter @vcm[acmag] = 1
ac dec 40 1k 10g
let tv = -v(cmfb)/v(cmfb_gate)
set vplot = $curplot
alter @vcm[acmag] = 0
alter @icm[acmag] = 1
ac dec 40 1k 10g
let tv = {$vplot}.tv
let ti = i(vcm)/(1 - i(vcm))
let t  = (tv*ti - 1)/(tv + ti + 2)
let tmag    = mag(t)
let tph     = 180/pi*cph(t)
let ugf     = 0
let phase   = 0
let phref   = 0
meas ac ugf   when tmag=1 fall=last > /dev/null
let fref    = ugf/10
meas ac phref find tph at=fref      > /dev/null
meas ac phase find tph at=ugf       > /dev/null
let wrapped = phref - 360*ceil((phref - 180)/360)
let pm      = 180 + wrapped + phase - phref
let valid   = ugf gt 1e4 and mag(t[0]) gt 1 and wrapped le 0 and wrapped gt -180
let ugf_mhz = ugf/1e6
set cm_valid_p2 = "$&valid"
set cm_pm_p2 = "$&pm"
if valid
  echo "cm_pm_p2_deg = $&pm"
  echo "cm_ugf_p2_mhz = $&ugf_mhz"
else
  echo "loop: common-mode loop gain in p2 has no valid unity crossing"
end
wrdata loop_cm_p2.dat tmag tph

* common-mode loop in p1
alterparam p1on = 1
reset
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @vcm[acmag] = 1
ac dec 40 1k 10g
let tv = -v(cmfb)/v(cmfb_gate)
set vplot = $curplot
alter @vcm[acmag] = 0
alter @icm[acmag] = 1
ac dec 40 1k 10g
let tv = {$vplot}.tv
let ti = i(vcm)/(1 - i(vcm))
let t  = (tv*ti - 1)/(tv + ti + 2)
let tmag    = mag(t)
let tph     = 180/pi*cph(t)
let ugf     = 0
let phase   = 0
let phref   = 0
meas ac ugf   when tmag=1 fall=last > /dev/null
let fref    = ugf/10
meas ac phref find tph at=fref      > /dev/null
meas ac phase find tph at=ugf       > /dev/null
let wrapped = phref - 360*ceil((phref - 180)/360)
let pm      = 180 + wrapped + phase - phref
let valid   = ugf gt 1e4 and mag(t[0]) gt 1 and wrapped le 0 and wrapped gt -180
let ugf_mhz = ugf/1e6
if valid
  echo "cm_pm_p1_deg = $&pm"
  echo "cm_ugf_p1_mhz = $&ugf_mhz"
else
  echo "loop: common-mode loop gain in p1 has no valid unity crossing"
end
wrdata loop_cm_p1.dat tmag tph

* lower of the two phases
if valid and $cm_valid_p2
  let cm_pm = pm
  if $cm_pm_p2 lt pm
    let cm_pm = $cm_pm_p2
  end
  echo "cm_pm_deg = $&cm_pm"
end
.endc
.end
