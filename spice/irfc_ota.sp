* ------------------------------------------------------------------------------
* irfc_ota.sp    Improved recycling folded cascode OTA
* ------------------------------------------------------------------------------
* Split choice p = 0.25, alpha = gamma = 0.5 (M1a:M1b = 1:3, M3a:M3b:M3c =
* 10:3:3). The split is one of current, so M13 and M14 hold the M1a drains
* near d3 and d4 and both halves of the pair see the same drain voltage. As
* realised at tt (op testbench, schematic): p = 0.257, alpha = 0.480, a
* transconductance gain p + (1+p)/alpha of 2.88. The noise optimum
* alpha = p/(1-p) = 0.35 would give 3.9, past the 3.5 that keeps about 70
* degrees of margin, so it is not taken. The stability bound (1+p)/(3.5-p) = 0.388 is
* met with margin, which the mirror pole needs because the load is only about
* 50 mirror gate capacitances. Over the five corners p is 0.241 to 0.275 and
* alpha 0.474 to 0.481, against bounds of 0.381 to 0.395.
*
* Currents at tt, uA:
*   tail   102.6          M1a  13.2    M1b  38.1
*   M3a     61.1          M3b  18.3    M3c  19.8
*   M5, M7, M9 each side 47.9         tail and outputs 198.4 in all
*
* Every device is written one instance per finger, at the finger width that
* layout/ota_core.py draws, because the kit's models are binned by width and
* LVS merges parallel fingers. bias.sp holds a full-scale copy of one half for
* the CMFB level, so resize both together (tests/test_netlists.py compares them
* finger by finger).

.subckt irfc_ota inp inn outp outn cmfb_gate vtail vbpc vbnc vbdc vdd vss

* ------------------------------------------------------------------------------
* Tail, 16 fingers of 5 um
* ------------------------------------------------------------------------------
* two halves of 8 fingers, 80:15 of the bias replica, 102.6 uA at tt

xm0_1   tail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm0_2   tail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm0_3   tail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm0_4   tail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm0_5   tail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm0_6   tail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm0_7   tail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm0_8   tail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm0b_1  tail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm0b_2  tail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm0b_3  tail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm0b_4  tail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm0b_5  tail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm0b_6  tail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm0b_7  tail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm0b_8  tail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------------------------
* Input pair, split 1:3, units of two 8 um fingers
* ------------------------------------------------------------------------------
* LVT for headroom at ss_cold, wide for a gm/Id near 14. M1a carries the p
* share, M1b the (1-p) share in three units. An M1b finger carries 0.96 of an
* M1a finger at tt, 0.88 to 1.05 over the corners.

xm1a_1  s1   inp  tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1a_2  s1   inp  tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b_1  d4   inp  tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b_2  d4   inp  tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b_3  d4   inp  tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b_4  d4   inp  tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b_5  d4   inp  tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b_6  d4   inp  tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

xm2a_1  s2   inn  tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2a_2  s2   inn  tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b_1  d3   inn  tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b_2  d3   inn  tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b_3  d3   inn  tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b_4  d3   inn  tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b_5  d3   inn  tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b_6  d3   inn  tail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Split cascodes, gates on vss. Their sources sit one LVT Vsg with body effect
* above ground (s1 at 0.70 V at tt, 0.56 to 0.86 V over the corners), near d3
* (0.75 V, 0.70 to 0.80 V). They need no bias net and turn off with the tail.
xm13_1  x1   vss  s1   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm13_2  x1   vss  s1   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

xm14_1  x2   vss  s2   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm14_2  x2   vss  s2   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* Mirror group 3
* ------------------------------------------------------------------------------
* M3a (10 units) at x1 and the cascoded diode M3b (3 units) share one 1.5 um
* unit, short for the mirror pole. M3c is the DC path at the current of 3
* units, not a mirror unit, and long for low gm and 1/f.

xm3b_1  c3b  d3   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3b_2  c3b  d3   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3b_3  c3b  d3   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* holds M3b at the Vds of M3a, at the Vgs of M9
xm11a_1 d3   vbnc c3b  vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm11a_2 d3   vbnc c3b  vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm11a_3 d3   vbnc c3b  vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

xm3c_1  c3c  vbdc vss  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3c_2  c3c  vbdc vss  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DC path cascode, only keeps M3c saturated. It is LVT and two fingers wide,
* which lifts c3c to about 0.31 V. A standard device on vbnc left c3c near
* 0.17 V, inside M3c's saturation voltage.
xm11b_1 d3   vbnc c3c  vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm11b_2 d3   vbnc c3c  vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58

xm3a_1  x1   d3   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3a_2  x1   d3   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3a_3  x1   d3   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3a_4  x1   d3   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3a_5  x1   d3   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3a_6  x1   d3   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3a_7  x1   d3   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3a_8  x1   d3   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3a_9  x1   d3   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm3a_10 x1   d3   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ------------------------------------------------------------------------------
* Mirror group 4
* ------------------------------------------------------------------------------

xm4b_1  c4b  d4   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4b_2  c4b  d4   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4b_3  c4b  d4   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58

xm12a_1 d4   vbnc c4b  vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm12a_2 d4   vbnc c4b  vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm12a_3 d4   vbnc c4b  vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

xm4c_1  c4c  vbdc vss  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4c_2  c4c  vbdc vss  vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

xm12b_1 d4   vbnc c4c  vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
xm12b_2 d4   vbnc c4c  vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58

xm4a_1  x2   d4   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4a_2  x2   d4   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4a_3  x2   d4   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4a_4  x2   d4   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4a_5  x2   d4   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4a_6  x2   d4   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4a_7  x2   d4   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4a_8  x2   d4   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4a_9  x2   d4   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm4a_10 x2   d4   vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ------------------------------------------------------------------------------
* NMOS output cascodes, 8 fingers of 3.75 um
* ------------------------------------------------------------------------------
* L = 1.5 um for output resistance at the hot corners. M11a keeps L = 1 um for
* its noise, so the M9 finger is widened until it takes the Vgs of M11a at its
* own current. x1 then sits within 7 mV of c3b at every corner, which keeps
* the M3a:M3b ratio.

xm9_1   outn vbnc x1   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xm9_2   outn vbnc x1   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xm9_3   outn vbnc x1   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xm9_4   outn vbnc x1   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xm9_5   outn vbnc x1   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xm9_6   outn vbnc x1   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xm9_7   outn vbnc x1   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xm9_8   outn vbnc x1   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08

xm10_1  outp vbnc x2   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xm10_2  outp vbnc x2   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xm10_3  outp vbnc x2   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xm10_4  outp vbnc x2   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xm10_5  outp vbnc x2   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xm10_6  outp vbnc x2   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xm10_7  outp vbnc x2   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xm10_8  outp vbnc x2   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08

* ------------------------------------------------------------------------------
* PMOS output cascodes, 12 fingers of 10 um
* ------------------------------------------------------------------------------
* L = 1 um for output resistance when hot, wide for top headroom at ss_cold

xm7_1   outn vbpc y1   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7_2   outn vbpc y1   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7_3   outn vbpc y1   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7_4   outn vbpc y1   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7_5   outn vbpc y1   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7_6   outn vbpc y1   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7_7   outn vbpc y1   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7_8   outn vbpc y1   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7_9   outn vbpc y1   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7_10   outn vbpc y1   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7_11   outn vbpc y1   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7_12   outn vbpc y1   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

xm8_1   outp vbpc y2   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_2   outp vbpc y2   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_3   outp vbpc y2   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_4   outp vbpc y2   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_5   outp vbpc y2   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_6   outp vbpc y2   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_7   outp vbpc y2   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_8   outp vbpc y2   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_9   outp vbpc y2   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_10   outp vbpc y2   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_11   outp vbpc y2   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8_12   outp vbpc y2   vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ------------------------------------------------------------------------------
* PMOS sources, 10 fingers of 5 um, gates driven by the CMFB
* ------------------------------------------------------------------------------

xm5_1   y1   cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm5_2   y1   cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm5_3   y1   cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm5_4   y1   cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm5_5   y1   cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm5_6   y1   cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm5_7   y1   cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm5_8   y1   cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm5_9   y1   cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm5_10  y1   cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

xm6_1   y2   cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm6_2   y2   cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm6_3   y2   cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm6_4   y2   cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm6_5   y2   cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm6_6   y2   cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm6_7   y2   cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm6_8   y2   cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm6_9   y2   cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm6_10  y2   cmfb_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------------------------
* Output band limit
* ------------------------------------------------------------------------------
* The DC path and the mirror diode put their noise on d3 and d4, where the
* mirror gain of 10/3 lifts it above the input pair's. These caps narrow the
* noise bandwidth, which settling at 10 MS/s can afford. 0.45 pF rather than
* 0.3 pF buys noise margin at the cost of 20 MS/s settling.

xcl_p   outp vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF
xcl_n   outn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends irfc_ota
