* ------------------------------------------------------------------------------
* ladder.sp    Threshold and common-mode ladder with MIM decoupling
* ------------------------------------------------------------------------------

.subckt ladder vrefp_ladder vrefn_ladder pd tap_hi vcmo tap_lo vss

* ------------------------------------------------------------------------------
* Power-down switch
* ------------------------------------------------------------------------------
* The string is cut at its top, so that no current flows from either
* reference pin in power-down. The n-well sits on vrefp_ladder, and pd at
* vdd holds the switch 0.5 V beyond off (29 pA at tt, 121 pA at ff_hot).
* On, it adds about 16 ohm above the top unit, which lowers tap_hi, vcmo and
* tap_lo by 0.35, 0.28 and 0.21 mV at tt. Twelve fingers gave 1.17 mV at
* ff_hot, over the 1 mV of the tap error row, and the drawn wiring adds up
* to 0.35 mV more.

xsw_1  ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ LVT for on-resistance at 1.3 V
xsw_2  ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 36 fingers leave margin for the extracted wiring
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
xsw_13 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_14 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_15 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_16 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_17 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_18 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_19 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_20 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_21 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_22 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_23 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_24 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_25 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_26 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_27 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_28 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_29 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_30 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_31 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_32 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_33 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_34 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_35 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger
xsw_36 ladder_top pd vrefp_ladder vrefp_ladder sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ same finger

* ------------------------------------------------------------------------------
* Resistor string
* ------------------------------------------------------------------------------
* Eight identical units split 3:1:1:3 set the taps by ratio alone. A unit is
* about 2.9 kohm, so the string draws 34.1 uA at typical.

* end dummies, shorted to vss
xrd_w  vss           vss           vss sky130_fd_pr__res_high_po w=1.41 l=11.5   $ west neighbour of xr1
xrd_e  vss           vss           vss sky130_fd_pr__res_high_po w=1.41 l=11.5   $ east neighbour of xr8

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

.ends ladder
