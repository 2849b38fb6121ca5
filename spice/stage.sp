* ------------------------------------------------------------------------------
* stage.sp    First 1.5-bit pipeline stage, top level
* ------------------------------------------------------------------------------
* The p-side top plate drives the OTA's inn and its Cf closes on voutp, so
* voutp - voutn = 2 (vinp - vinn) - (bottom_p - bottom_n) in p2.
* With pd high the stage holds its sampling state with every current off.

.subckt stage vinp vinn vrefp vrefn vrefp_ladder vrefn_ladder vcmi ibias phi1 phi2
+ voutp voutn dp dn pd vdd vss

* ------------------------------------------------------------------------------
* Phases, bias and references
* ------------------------------------------------------------------------------

xclkgen phi1 phi2 pd p1 p1b p1d p1db p2 p2b ck ibias vdd vss clkgen
xbias   ibias vcmi pd vtail vbp vcmb vbpc vbnc vbdc vdd vss bias
xladder vrefp_ladder vrefn_ladder pd tap_hi vcmo tap_lo vss ladder

* ------------------------------------------------------------------------------
* Sub-ADC and decode
* ------------------------------------------------------------------------------

xcomp_hi vinp vinn tap_hi tap_lo ck hp hn vdd vss comparator
xcomp_lo vinp vinn tap_lo tap_hi ck lp ln vdd vss comparator
xdecoder hp hn lp ln p2 pd sel_p sel_pb sel_n sel_nb sel_z sel_zb dp dn vdd vss decoder

* ------------------------------------------------------------------------------
* Multiplying DAC and OTA
* ------------------------------------------------------------------------------

xmdac  vinp vinn vrefp vrefn vcmi top_p top_n voutp voutn p1 p1b p1d p1db p2 p2b
+ sel_p sel_pb sel_n sel_nb sel_z sel_zb vdd vss mdac
* The core's two common-mode loop pins are joined here into one cmfb net.
xcore  top_n top_p voutp voutn vcmo vcmb p1 p1b p2 p2b vtail vbpc vbnc vbdc
+ cmfb cmfb vdd vss ota_core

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
