* ------------------------------------------------------------------------------
* ladder.sp    Threshold and common-mode ladder with MIM decoupling
* ------------------------------------------------------------------------------

.subckt ladder vrefp_ladder vrefn_ladder pd tap_hi vcmo tap_lo vss

* ------------------------------------------------------------------------------
* Power-down switch
* ------------------------------------------------------------------------------
* The string is cut at its top, so that no current flows from either
* reference pin in power-down. The n-well sits on vrefp_ladder, and pd at
* 1.8 V holds the switch 0.5 V beyond off (10 pA at tt, 0.26 nA at ff_hot).
* On, it adds 49 ohm above the top unit, which lowers tap_hi, vcmo and tap_lo
* by 1.0, 0.8 and 0.6 mV and the threshold span by 0.4 mV at tt.
xsw_1  ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ LVT for on-resistance at 1.3 V
xsw_2  ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_3  ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_4  ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_5  ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_6  ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_7  ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_8  ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_9  ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_10 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_11 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_12 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger

* ------------------------------------------------------------------------------
* Resistor string
* ------------------------------------------------------------------------------
* Eight identical units split 3:1:1:3 set the taps by ratio alone. A unit is
* about 2.9 kohm, so the string draws 34.1 uA at typical.

* upper three units
xr1  ladder_top    upper_1       vss sky130_fd_pr__res_high_po w=1.41 l=11.5   $ 16 um^2 for unit matching
xr2  upper_1       upper_2       vss sky130_fd_pr__res_high_po w=1.41 l=11.5   $ same unit
xr3  upper_2       tap_hi        vss sky130_fd_pr__res_high_po w=1.41 l=11.5   $ same unit

* middle two units
xr4  tap_hi        vcmo          vss sky130_fd_pr__res_high_po w=1.41 l=11.5   $ same unit
xr5  vcmo          tap_lo        vss sky130_fd_pr__res_high_po w=1.41 l=11.5   $ same unit

* lower three units
xr6  tap_lo        lower_2       vss sky130_fd_pr__res_high_po w=1.41 l=11.5   $ same unit
xr7  lower_2       lower_1       vss sky130_fd_pr__res_high_po w=1.41 l=11.5   $ same unit
xr8  lower_1       vrefn_ladder  vss sky130_fd_pr__res_high_po w=1.41 l=11.5   $ same unit

* ------------------------------------------------------------------------------
* Tap decoupling
* ------------------------------------------------------------------------------

xc_hi   tap_hi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ 1.25 pF limits the comparators' kickback
xc_cm   vcmo   vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ 1.25 pF holds vcmo through the CMFB refresh
xc_lo   tap_lo vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25   $ 1.25 pF limits the comparators' kickback

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw_tap_hi  tap_hi vss 5f
cw_vcmo    vcmo   vss 5f
cw_tap_lo  tap_lo vss 5f
.ends ladder
