caps: Cs/Cf ratio of the drawn mdac through its own switches
* ------------------------------------------------------------------------------
* caps.sp    Cs/Cf ratio error of each side of mdac
* ------------------------------------------------------------------------------
* mdac is held in the amplify phase with sel_p, so Cs hangs from the reference
* pins and Cf from the outputs. Each side's two pins are driven in antiphase,
* so its floating top plate sits at (Cs - Cf)/(Cs + Cf + Cp)/2 and its own
* parasitic Cp only scales the small result. In a residue the ratio error e
* gives e (Vin - D Vref), about 0.6 V e just outside a threshold.

* ------------------------------------------------------------------------------
* Supply, signal pins and phases
* ------------------------------------------------------------------------------

vsup    vdd        0  {vdd}

vrefp   vrefp_src  0  dc 1.3 ac 0.5
vrefn   vrefn_src  0  dc 0.5 ac 0.5
voutp   voutp_src  0  dc 0.9 ac 0.5 180
voutn   voutn_src  0  dc 0.9 ac 0.5 180
vin     vin_src    0  0.9
vcmi    vcmi_src   0  0.4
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

* DC paths for the floating top plates
rtop_p  top_p  vcmi  1e12
rtop_n  top_n  vcmi  1e12

.control
set num_threads=1
ac lin 1 1meg 1meg
let tap_p = real(v(top_p))
let tap_n = real(v(top_n))
let ratio_err_p_pct = 100*2*tap_p
let ratio_err_n_pct = 100*2*tap_n
let ratio_err_pct = ratio_err_p_pct
if abs(ratio_err_n_pct) gt abs(ratio_err_p_pct)
  let ratio_err_pct = ratio_err_n_pct
end
let residue_mv = 1e3*0.6*abs(ratio_err_pct)/100
echo "ratio_err_p_pct = $&ratio_err_p_pct"
echo "ratio_err_n_pct = $&ratio_err_n_pct"
echo "ratio_err_pct = $&ratio_err_pct"
echo "ratio_residue_mv = $&residue_mv"
.endc
.end
