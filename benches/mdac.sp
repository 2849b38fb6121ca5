mdac: Cs/Cf ratio and top-plate capacitance through the block's own switches
* ------------------------------------------------------------------------------
* mdac.sp    Cs/Cf ratio error and top-plate load of the mdac
* ------------------------------------------------------------------------------
* The block is held in p2 with D = +1, so Cs reaches the reference pin that
* it is switched to and Cf the output pin. Each top plate sits at its DC level
* on a source whose current gives the capacitance from one driven pin at a
* time. Each capacitance is taken from the pin's series impedance to the top
* plate, read after its 50 ohm, so neither the feed nor the switch's
* resistance enters the ratio.

.param vcmi=0.4 freq=1e6

* supplies
vdd  vdd 0 {vdd}
vss  vss 0 0

* phases held in p2, D = +1
vp1    p1     0 0
vp1b   p1b    0 {vdd}
vp1d   p1d    0 0
vp1db  p1db   0 {vdd}
vp2    p2     0 {vdd}
vp2b   p2b    0 0
vsp    sel_p  0 {vdd}
vspb   sel_pb 0 0
vsn    sel_n  0 0
vsnb   sel_nb 0 {vdd}
vsz    sel_z  0 0
vszb   sel_zb 0 {vdd}

* pins, each through 50 ohm
vinp_s  vinp_s  0 0.9
vinn_s  vinn_s  0 0.9
vrefp_s vrefp_s 0 1.3 ac 0
vrefn_s vrefn_s 0 0.5 ac 0
voutp_s voutp_s 0 0.9 ac 0
voutn_s voutn_s 0 0.9 ac 0
vcmi_s  vcmi_s  0 {vcmi}
rinp  vinp_s  vinp  50
rinn  vinn_s  vinn  50
rrefp vrefp_s vrefp 50
rrefn vrefn_s vrefn 50
routp voutp_s voutp 50
routn voutn_s voutn 50
rcmi  vcmi_s  vcmi  50

* top plates held at the OTA's input level
vtop_p top_p 0 {vcmi} ac 0
vtop_n top_n 0 {vcmi} ac 0

xmdac vinp vinn vrefp vrefn vcmi top_p top_n voutp voutn p1 p1b p1d p1db p2 p2b
+ sel_p sel_pb sel_n sel_nb sel_z sel_zb vdd vss mdac

.control
set num_threads=1

* Cs and Cf of the p side
alter @vrefp_s[acmag] = 1
ac lin 1 1e6 1e6
let c = 1/((2*pi*1e6)*abs(imag(v(vrefp)/i(vtop_p))))
set cs_p = "$&c"
alter @vrefp_s[acmag] = 0
alter @voutp_s[acmag] = 1
ac lin 1 1e6 1e6
let c = 1/((2*pi*1e6)*abs(imag(v(voutp)/i(vtop_p))))
set cf_p = "$&c"
alter @voutp_s[acmag] = 0

* Cs and Cf of the n side
alter @vrefn_s[acmag] = 1
ac lin 1 1e6 1e6
let c = 1/((2*pi*1e6)*abs(imag(v(vrefn)/i(vtop_n))))
set cs_n = "$&c"
alter @vrefn_s[acmag] = 0
alter @voutn_s[acmag] = 1
ac lin 1 1e6 1e6
let c = 1/((2*pi*1e6)*abs(imag(v(voutn)/i(vtop_n))))
set cf_n = "$&c"
alter @voutn_s[acmag] = 0

* whole top-plate load, every other pin at AC ground
alter @vtop_p[acmag] = 1
ac lin 1 1e6 1e6
let c = abs(imag(i(vtop_p)))/(2*pi*1e6)
set call_p = "$&c"
alter @vtop_p[acmag] = 0
alter @vtop_n[acmag] = 1
ac lin 1 1e6 1e6
let c = abs(imag(i(vtop_n)))/(2*pi*1e6)
set call_n = "$&c"

* figures
let err_p = 100*($cs_p/$cf_p - 1)
let err_n = 100*($cs_n/$cf_n - 1)
let ratio_err_pct = (abs(err_p) + abs(err_n) + abs(abs(err_p) - abs(err_n)))/2
let ctop_p = 1e15*($call_p - $cs_p - $cf_p)
let ctop_n = 1e15*($call_n - $cs_n - $cf_n)
let ctop_diff = abs(ctop_p - ctop_n)
let cs_p_ff = 1e15*$cs_p
let cf_p_ff = 1e15*$cf_p
echo "ratio_err_pct = $&ratio_err_pct"
echo "ratio_err_p_pct = $&err_p"
echo "ratio_err_n_pct = $&err_n"
echo "ctop_p_ff = $&ctop_p"
echo "ctop_n_ff = $&ctop_n"
echo "ctop_diff_ff = $&ctop_diff"
echo "cs_p_ff = $&cs_p_ff"
echo "cf_p_ff = $&cf_p_ff"
.endc
.end
