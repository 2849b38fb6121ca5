* ------------------------------------------------------------------------------
* irfc_ota.sp    Improved recycling folded cascode OTA
* ------------------------------------------------------------------------------
* Split choice: p = 0.25, alpha = gamma = 0.5. Transconductance gain
* p + (1+p)/alpha = 2.75. The noise optimum alpha = p/(1-p) = 0.33 would give
* 4.0, past the 3.5 that keeps about 70 degrees of margin, so it is not taken.
* The stability bound (1+p)/(3.5-p) = 0.385 is met with margin, which the mirror
* pole needs because the load is only about 50 mirror gate capacitances.
* Half-tail current Ib = 53.3 uA, so the DC path carries exactly the 20 uA of
* its bias replica. Currents: M1a 13.3, M1b 40, M3a 66.7, M3b 20, M3c 20,
* output branches 53.3 uA each. Total 4 Ib = 213 uA.
* bias.sp holds a full-scale copy of one half for the CMFB level, so resize
* both together (tests/test_netlists.py compares them).

.subckt irfc_ota inp inn outp outn cmfb vtail vbpc vbnc vbdc vdd vss

* tail
xm0  tail vtail vdd  vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 53 uA half of 2 Ib
xm0b tail vtail vdd  vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 40:15 of the bias replica

* input pair, split 1:3
xm1a  x1  inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ p share, LVT for ss_cold headroom, wide for gm/Id near 14
xm1b1 d4  inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ (1-p) share, three units
xm1b2 d4  inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1b3 d4  inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2a  x2  inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2b1 d3  inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2b2 d3  inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2b3 d3  inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* mirror group 3: M3a (10 units) at x1, M3b (3) cascoded diode, M3c DC path at
* the current of 3 units. M3c is not a mirror unit and is sized for noise alone.
xm3b  c3b d3   vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.3 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ alpha(1-p), short for the mirror pole
xm11a d3  vbnc c3b vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ holds M3b at the Vds of M3a, M9 density
xm3c  c3c vbdc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gamma(1-p), constant gate, long for low gm and 1/f
xm11b d3  vbnc c3c vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ DC path cascode, only keeps M3c saturated
xm3a  x1  d3   vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ (1+p), 10 units of the M3b unit

* mirror group 4
xm4b  c4b d4   vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.3 ad=1.31 as=1.31 pd=9.58 ps=9.58
xm12a d4  vbnc c4b vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
xm4c  c4c vbdc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm12b d4  vbnc c4c vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.31 as=1.31 pd=9.58 ps=9.58
xm4a  x2  d4   vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58

* output cascodes
xm9  outn vbnc x1 vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ same density as M11a, so x1 sits at the M3b Vds; L = 1 for output resistance when hot
xm10 outp vbnc x2 vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm7  outn vbpc y1 vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ L = 1 for output resistance when hot, wide for top headroom at ss_cold
xm8  outp vbpc y2 vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm5  y1   cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ Ib, gate driven by the CMFB
xm6  y2   cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6

* output band limit
* The DC path and the mirror diode put their noise on d3 and d4, where the
* mirror gain of 10/3 lifts it above the input pair's. These caps narrow the
* noise bandwidth, which settling at 10 MS/s can afford.
xcl_p outp vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 $ 0.3 pF
xcl_n outn vss sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25

* wire loads
cw_tail tail vss 5f
cw_x1   x1   vss 4f
cw_x2   x2   vss 4f
cw_d3   d3   vss 4f
cw_d4   d4   vss 4f
cw_outp outp vss 8f
cw_outn outn vss 8f
cw_inp  inp  vss 3f
cw_inn  inn  vss 3f
.ends irfc_ota
