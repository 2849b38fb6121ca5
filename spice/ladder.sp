* ------------------------------------------------------------------------------
* ladder.sp    Threshold and common-mode ladder with MIM decoupling
* ------------------------------------------------------------------------------

.subckt ladder vrefp_ladder vrefn_ladder tap_hi vcmo tap_lo vss

* ------------------------------------------------------------------------------
* Resistor string
* ------------------------------------------------------------------------------
* Eight identical units split 3:1:1:3 set the taps by ratio alone. A unit is
* about 2.9 kohm, so the string draws about 34 uA at typical.

* upper three units
xr1  vrefp_ladder  upper_1       vss sky130_fd_pr__res_high_po w=1.41 l=11.5   $ 16 um^2 for unit matching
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
