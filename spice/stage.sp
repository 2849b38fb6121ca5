* ------------------------------------------------------------------------------
* stage.sp    First 1.5-bit pipeline stage, top level
* ------------------------------------------------------------------------------
* The p-side top plate drives the OTA's inn and its Cf closes on voutp, so
* voutp - voutn = 2 (vinp - vinn) - (bottom_p - bottom_n) in p2.

.subckt stage vinp vinn vrefp vrefn vrefp_ladder vrefn_ladder vcmi ibias phi1 phi2
+ voutp voutn dp dn vdd vss

* ------------------------------------------------------------------------------
* Phases, bias and references
* ------------------------------------------------------------------------------

xclkgen phi1 phi2 p1 p1b p1d p1db p2 p2b ck ibias vdd vss clkgen
xbias   ibias vcmi vtail vbp vcmb vbpc vbnc vbdc vdd vss bias
xladder vrefp_ladder vrefn_ladder tap_hi vcmo tap_lo vss ladder

* ------------------------------------------------------------------------------
* Sub-ADC and decode
* ------------------------------------------------------------------------------

xcomp_hi vinp vinn tap_hi tap_lo ck hp hn vdd vss comparator
xcomp_lo vinp vinn tap_lo tap_hi ck lp ln vdd vss comparator
xdecoder hp hn lp ln p2 sel_p sel_pb sel_n sel_nb sel_z sel_zb dp dn vdd vss decoder

* ------------------------------------------------------------------------------
* Capacitor arrays and OTA
* ------------------------------------------------------------------------------

xcap_p top_p bot_sp bot_fp cap_array
xcap_n top_n bot_sn bot_fn cap_array
* The core's two common-mode loop pins are joined here into one cmfb net.
xcore  top_n top_p voutp voutn vcmo vcmb p1 p1b p2 p2b vtail vbpc vbnc vbdc
+ cmfb cmfb vdd vss ota_core

* ------------------------------------------------------------------------------
* Sampling switches (p1, p1d)
* ------------------------------------------------------------------------------
* The bottom-plate switches carry 0.5 pF each and open on p1d, after the top plates.

xs_sp  bot_sp vinp p1d p1db vdd vss tgate wn=12 wp=24
xs_fp  bot_fp vinp p1d p1db vdd vss tgate wn=12 wp=24
xs_sn  bot_sn vinn p1d p1db vdd vss tgate wn=12 wp=24
xs_fn  bot_fn vinn p1d p1db vdd vss tgate wn=12 wp=24
xs_tp  top_p  vcmi p1  p1b  vdd vss tgate wn=4  wp=8
xs_tn  top_n  vcmi p1  p1b  vdd vss tgate wn=4  wp=8
xs_sh  voutp  voutn p1 p1b  vdd vss tgate wn=4  wp=8

* ------------------------------------------------------------------------------
* Amplify switches (p2)
* ------------------------------------------------------------------------------

xa_fp  bot_fp voutp p2 p2b vdd vss tgate wn=4 wp=8
xa_fn  bot_fn voutn p2 p2b vdd vss tgate wn=4 wp=8

* reference DAC
xd_pp  bot_sp vrefp sel_p sel_pb vdd vss tgate wn=4 wp=8
xd_pn  bot_sn vrefn sel_p sel_pb vdd vss tgate wn=4 wp=8
xd_np  bot_sp vrefn sel_n sel_nb vdd vss tgate wn=4 wp=8
xd_nn  bot_sn vrefp sel_n sel_nb vdd vss tgate wn=4 wp=8
xd_z   bot_sp bot_sn sel_z sel_zb vdd vss tgate wn=4 wp=8

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw_vinp  vinp  vss 20f
cw_vinn  vinn  vss 20f
cw_vrefp vrefp vss 15f
cw_vrefn vrefn vss 15f
cw_top_p top_p vss 4f
cw_top_n top_n vss 4f
cw_voutp voutp vss 15f
cw_voutn voutn vss 15f
.ends stage
