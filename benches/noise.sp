noise input-referred noise estimate of the stage
* ------------------------------------------------------------------------------
* noise.sp    Input-referred noise estimate from .noise and kT/C
* ------------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so this figure is an estimate. The
* amplify phase p2 is held with its switches at DC levels and the code at
* D = +1. Its differential output noise is integrated from 1 kHz to 10 GHz and
* referred to the input by the stage gain of 2. The charge sampled at the end
* of p1 adds kT/C of Cs + Cf = 1 pF on each side. The two parts are added as a
* root sum of squares.
*
* The bench-only resistors (top-plate bleeds and CMFB servo) are noiseless,
* because they would put their own kT/C on nodes that the clocked circuit
* resets every period. They shape the transfer only below about 200 Hz.
*
* The capacitor arrays and their switches are the stage's own mdac, and the
* stage's wire loads are copies of spice/stage.sp, which
* tests/test_bench_copies.py compares. The next stage is the product's own,
* with phi1 and phi2 held so that its clkgen keeps its switches closed. No
* noise is read from inside mdac or ota_core, whose extracted netlists are
* flat and renumbered.

.include "$ROOT/benches/next_stage.sp"

* ------------------------------------------------------------------------------
* Supply, bias and references
* ------------------------------------------------------------------------------

vdd       vdd        0  {vdd}
iref      vdd        ibias  20u

vrefp     vrefp_src  0  dc 1.3 ac 1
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
* Phases and reference selects, held in p2 with sel_p
* ------------------------------------------------------------------------------

vphi1   phi1_src   0  0
vphi2   phi2_src   0  {vdd}
rphi1   phi1_src   phi1    50
rphi2   phi2_src   phi2    50

vp1     p1_src     0  0
vp1b    p1b_src    0  {vdd}
vp1d    p1d_src    0  0
vp1db   p1db_src   0  {vdd}
vp2     p2_src     0  {vdd}
vp2b    p2b_src    0  0
vsel_p  sel_p_src  0  {vdd}
vsel_pb sel_pb_src 0  0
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

* bench-only DC path for the floating top plates
rbleed_p top_p vcmi 1G noisy=0
rbleed_n top_n vcmi 1G noisy=0

* ------------------------------------------------------------------------------
* OTA core
* ------------------------------------------------------------------------------
* The p-side top plate drives inn and the n-side top plate inp.

xcore top_n top_p outp outn vcmo vcmb p1 p1b p2 p2b vtail vbpc vbnc vbdc cmfb cmfb vdd 0 ota_core

* Bench-only CMFB servo. It gives the capacitor-coupled cmfb node the operating
* point of the clocked loop (cmfb = out_cm - vcmo + vcmb) and acts below 1 Hz.
rsa outp avg 1G noisy=0
rsb outn avg 1G noisy=0
csa avg  0   1
bsv srv  0   v=v(avg)-v(vcmo)+v(vcmb)
rsv srv  cmfb 1G noisy=0

* ------------------------------------------------------------------------------
* Next stage
* ------------------------------------------------------------------------------

xnext outp outn vcmi_next phi1 phi2 vdd 0 next_stage

* circuit temperature in kelvin, for kT/C
btemp tkelvin 0 v=temper+273.15

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1

* sampled kT/C of p1, Cs + Cf = 1 pF a side, differential
op
let ktc = sqrt(2*boltz*v(tkelvin)/1e-12)
set ktc = "$&ktc"

* amplify phase
noise v(outp,outn) vrefp dec 20 1k 10g 1
let amp    = onoise_total/2
let total  = sqrt(amp^2 + $ktc^2)
let poly   = sqrt(onoise_total_r.xbias.xrp.rbody^2 + onoise_total_r.xbias.xrn.rbody^2)/2
* The stage's own switches are inside mdac and cannot be read by name, so the
* next stage's bottom-plate switch shows that the LVT switch models make noise.
let load_n = "onoise_total.m.xnext.xnbp.xn.msky130_fd_pr__nfet_01v8_lvt"
let load_p = "onoise_total.m.xnext.xnbp.xp.msky130_fd_pr__pfet_01v8_lvt"
let switch = sqrt(load_n^2 + load_p^2)/2

let ktc_uv    = $ktc*1e6
let amp_uv    = amp*1e6
let total_uv  = total*1e6
let poly_uv   = poly*1e6
let switch_uv = switch*1e6
echo "ktc_uvrms = $&ktc_uv"
echo "amp_uvrms = $&amp_uv"
echo "poly_res_uvrms = $&poly_uv"
echo "load_switch_uvrms = $&switch_uv"

* A silent poly resistor or switch would make the estimate low, so none is given.
if poly gt 0 and switch gt 0 and amp gt 0
  echo "in_uvrms = $&total_uv"
else
  echo "noise: a poly resistor or a switch made no noise"
end
.endc
.end
