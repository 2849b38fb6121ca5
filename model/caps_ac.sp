caps_ac: Cs, Cf and top-plate capacitance of mdac through its own switches
* ------------------------------------------------------------------------------
* caps_ac.sp    Cs, Cf and top-plate capacitance of the drawn mdac
* ------------------------------------------------------------------------------
* model_bench.py puts the corner's header and netlist after the title line.
* mdac is held in the amplify phase with sel_p, so Cs hangs from vrefp and
* vrefn and Cf from the outputs, each through its own switch. The top plates
* are held at AC ground, so a top plate's current counts only the capacitance
* driven from one pin, coupling of that pin's wiring included. The last runs
* drive each top plate with every other pin at AC ground, which gives its
* whole capacitance: both arrays, the off switch to vcmi and the wiring.

* ------------------------------------------------------------------------------
* Supply, signal pins and phases
* ------------------------------------------------------------------------------

vsup    vdd        0  {vdd}

vtop_p  top_p_src  0  dc 0.4 ac 0
vtop_n  top_n_src  0  dc 0.4 ac 0
vrefp   vrefp_src  0  dc 1.3 ac 0
vrefn   vrefn_src  0  dc 0.5 ac 0
voutp   voutp_src  0  dc 0.9 ac 0
voutn   voutn_src  0  dc 0.9 ac 0
vin     vin_src    0  0.9
vcmi    vcmi_src   0  0.4
rtop_p  top_p_src  top_p  50
rtop_n  top_n_src  top_n  50
rrefp   vrefp_src  vrefp  50
rrefn   vrefn_src  vrefn  50
routp   voutp_src  voutp  50
routn   voutn_src  voutn  50
rinp    vin_src    vinp   50
rinn    vin_src    vinn   50
rcmi    vcmi_src   vcmi   50

* p2 and sel_p high, every other phase and select low
von     on   0  {vdd}
voff    off  0  0
rp1     off  p1      50
rp1b    on   p1b     50
rp1d    off  p1d     50
rp1db   on   p1db    50
rp2     on   p2      50
rp2b    off  p2b     50
rsel_p  on   sel_p   50
rsel_pb off  sel_pb  50
rsel_n  off  sel_n   50
rsel_nb on   sel_nb  50
rsel_z  off  sel_z   50
rsel_zb on   sel_zb  50

xmdac vinp vinn vrefp vrefn vcmi top_p top_n voutp voutn p1 p1b p1d p1db p2 p2b
+ sel_p sel_pb sel_n sel_nb sel_z sel_zb vdd 0 mdac

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1

* Each run is a new plot, so its figure is kept as a variable.
alter @vrefp[acmag] = 1
ac lin 1 1meg 1meg
let c = 1e15*abs(imag(i(vtop_p)))/(2*pi*1e6)
set cs_p = "$&c"
alter @vrefp[acmag] = 0

alter @vrefn[acmag] = 1
ac lin 1 1meg 1meg
let c = 1e15*abs(imag(i(vtop_n)))/(2*pi*1e6)
set cs_n = "$&c"
alter @vrefn[acmag] = 0

alter @voutp[acmag] = 1
ac lin 1 1meg 1meg
let c = 1e15*abs(imag(i(vtop_p)))/(2*pi*1e6)
set cf_p = "$&c"
alter @voutp[acmag] = 0

alter @voutn[acmag] = 1
ac lin 1 1meg 1meg
let c = 1e15*abs(imag(i(vtop_n)))/(2*pi*1e6)
set cf_n = "$&c"
alter @voutn[acmag] = 0

alter @vtop_p[acmag] = 1
ac lin 1 1meg 1meg
let c = 1e15*abs(imag(i(vtop_p)))/(2*pi*1e6)
set ctop_p = "$&c"
alter @vtop_p[acmag] = 0

alter @vtop_n[acmag] = 1
ac lin 1 1meg 1meg
let c = 1e15*abs(imag(i(vtop_n)))/(2*pi*1e6)
set ctop_n = "$&c"

* The stage's residue is differential, so the model takes the mean of the sides.
let cs_ff   = ($cs_p + $cs_n)/2
let cf_ff   = ($cf_p + $cf_n)/2
let ctop_ff = ($ctop_p + $ctop_n)/2
echo "cs_p_ff = $cs_p"
echo "cs_n_ff = $cs_n"
echo "cf_p_ff = $cf_p"
echo "cf_n_ff = $cf_n"
echo "ctop_p_ff = $ctop_p"
echo "ctop_n_ff = $ctop_n"
echo "cs_ff = $&cs_ff"
echo "cf_ff = $&cf_ff"
echo "ctop_ff = $&ctop_ff"
.endc
.end
