* ------------------------------------------------------------------------------
* ota.sp    OTA core open-loop DC gain and operating point
* ------------------------------------------------------------------------------
* The SC CMFB has no DC path, so a bench-only servo gives it its clocked
* operating point (cmfb = out_cm - vcmo + vcmb, the charge balance of the
* refresh capacitors). Its arms are 1 Gohm with a 1 F average, so it acts
* below 1 Hz and only sets DC. The switches sit in their p2 state.

.include "$ROOT/spice/bias.sp"
.param vcmi=0.4 vd=0

* supplies and references
vdd  vdd 0 {vdd}
vss  vss 0 0
iref vdd ibias 20u
vcmo_src vcmo_s 0 0.9
rcmo vcmo_s vcmo 50

* phases held in p2
vp1  p1  0 0
vp1b p1b 0 {vdd}
vp2  p2  0 {vdd}
vp2b p2b 0 0

* input
vcmi_src cm 0 {vcmi}
vdif inp_s inn_s {vd}
rsp inp_s cm 1k
rsn inn_s cm 1k
rip inp_s inp 50
rin inn_s inn 50

xbias ibias cm 0 vtail vbp vcmb vbpc vbnc vbdc vdd vss bias
xcore inp inn outp outn vcmo vcmb p1 p1b p2 p2b vtail vbpc vbnc vbdc cmfb cmfb vdd vss ota_core

* load in p2
clp outp 0 1p
cln outn 0 1p

* bench-only CMFB servo
rsa outp avg 1G
rsb outn avg 1G
csa avg 0 1
bsv srv 0 v=v(avg)-v(vcmo)+v(vcmb)
rsv srv cmfb 1G

.control
set num_threads=1
option reltol=1e-6 abstol=1e-15 vntol=1e-9

* Operating point. Only nets inside the core are read, because the extracted
* core has no devices of these names. The tail's source-drain voltage stands
* for its saturation margin and d3, the gate of the M3b diode, for its current.
op
let tail_sd = 1e3*(v(vdd) - v(xcore.xota.tail))
let d3      = 1e3*v(xcore.xota.d3)
let idd     = -1e3*i(vdd)
echo "tail_sd_mv = $&tail_sd"
echo "d3_mv = $&d3"
let out_cm = 1e3*(v(outp)+v(outn))/2
echo "out_cm_mv = $&out_cm"
echo "cmfb_v = $&v(cmfb)"
echo "idd_ma = $&idd"

* Open-loop transfer. Under signoff's HSPICE compatibility mode every sweep
* point of the fingered core needs gmin stepping, whatever the tolerances, so
* the step is 10 uV (121 points, about 30 CPU-s). Against a 2 uV step it lowers
* dc_gain_db by 0.006 dB at tt.
dc vdif -0.6m 0.6m 10u
let vo  = v(outp)-v(outn)
let gain = deriv(vo)
meas dc a_mid  find gain when vo=0
meas dc a_pos  find gain when vo=0.8
meas dc a_neg  find gain when vo=-0.8
let dc_gain_db = db(a_mid)
let lsg_db = db(min(a_pos, a_neg))
echo "dc_gain_db = $&dc_gain_db"
echo "lsg_gain_db = $&lsg_db"
.endc
.end
