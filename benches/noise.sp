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
* The stage's switches, capacitor arrays and wire loads are copies of
* spice/stage.sp, which tests/test_bench_copies.py compares device by device.
* The next stage is the product's own, with phi1 and phi2 held so that its
* clkgen keeps its switches closed. No noise is read from inside ota_core,
* whose extracted netlist is flat and renumbered.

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

xbias ibias vcmi vtail vbp vcmb vbpc vbnc vbdc vdd 0 bias

* ------------------------------------------------------------------------------
* Phases and reference selects, held in p2 with sel_p
* ------------------------------------------------------------------------------

vphi1  phi1_src  0  0
vphi2  phi2_src  0  {vdd}
rphi1  phi1_src  phi1   50
rphi2  phi2_src  phi2   50

vp1    p1_src    0  0
vp1b   p1b_src   0  {vdd}
vp2    p2_src    0  {vdd}
vp2b   p2b_src   0  0
vselp  selp_src  0  {vdd}
vselpb selpb_src 0  0
vseln  seln_src  0  0
vselnb selnb_src 0  {vdd}
vselz  selz_src  0  0
vselzb selzb_src 0  {vdd}
rp1    p1_src    p1     50
rp1b   p1b_src   p1b    50
rp2    p2_src    p2     50
rp2b   p2b_src   p2b    50
rselp  selp_src  selp   50
rselpb selpb_src selpb  50
rseln  seln_src  seln   50
rselnb selnb_src selnb  50
rselz  selz_src  selz   50
rselzb selzb_src selzb  50

* ------------------------------------------------------------------------------
* Capacitor arrays and switches
* ------------------------------------------------------------------------------

xcap_p top_p bs_p bf_p cap_array
xcap_n top_n bs_n bf_n cap_array

* top plates to vcmi
xtop_p top_p vcmi p1 p1b vdd 0 tgate wn=4 wp=8
xtop_n top_n vcmi p1 p1b vdd 0 tgate wn=4 wp=8

* bottom plates to the input
xins_p bs_p vinp p1 p1b vdd 0 tgate wn=12 wp=24
xinf_p bf_p vinp p1 p1b vdd 0 tgate wn=12 wp=24
xins_n bs_n vinn p1 p1b vdd 0 tgate wn=12 wp=24
xinf_n bf_n vinn p1 p1b vdd 0 tgate wn=12 wp=24

* feedback capacitors to the outputs
xfb_p  bf_p outp p2 p2b vdd 0 tgate wn=4 wp=8
xfb_n  bf_n outn p2 p2b vdd 0 tgate wn=4 wp=8

* reference selects
xrefp_p bs_p vrefp selp selpb vdd 0 tgate wn=4 wp=8
xrefp_n bs_n vrefn selp selpb vdd 0 tgate wn=4 wp=8
xrefn_p bs_p vrefn seln selnb vdd 0 tgate wn=4 wp=8
xrefn_n bs_n vrefp seln selnb vdd 0 tgate wn=4 wp=8
xrefz   bs_p bs_n  selz selzb vdd 0 tgate wn=4 wp=8

* output short
xshort outp outn p1 p1b vdd 0 tgate wn=4 wp=8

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
let fb_n   = "onoise_total.m.xfb_p.xn.msky130_fd_pr__nfet_01v8_lvt"
let fb_p   = "onoise_total.m.xfb_p.xp.msky130_fd_pr__pfet_01v8_lvt"
let switch = sqrt(fb_n^2 + fb_p^2)/2

let ktc_uv    = $ktc*1e6
let amp_uv    = amp*1e6
let total_uv  = total*1e6
let poly_uv   = poly*1e6
let switch_uv = switch*1e6
echo "ktc_uvrms = $&ktc_uv"
echo "amp_uvrms = $&amp_uv"
echo "poly_res_uvrms = $&poly_uv"
echo "fb_switch_uvrms = $&switch_uv"

* A silent poly resistor or switch would make the estimate low, so none is given.
if poly gt 0 and switch gt 0 and amp gt 0
  echo "in_uvrms = $&total_uv"
else
  echo "noise: a poly resistor or a switch made no noise"
end
.endc
.end
