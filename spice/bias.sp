* ------------------------------------------------------------------------------
* bias.sp    Cascode bias generator for the IRFC OTA
* ------------------------------------------------------------------------------
* ibias takes 20 uA from the bench. Every branch copies it 1:1, and each
* voltage comes from a replica at the current density of the device it biases.
* Cascode gates are shifted by 20 uA through 12.5 kohm (0.25 V), which sets the
* drain-source voltage of the devices under the cascodes.

.subckt bias ibias vtail vbp vcmb vbpc vbnc vbdc vdd vss

* reference and NMOS sinks
xn0  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for mirror accuracy
xn1  vtail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2  vbp   ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3  vcmb  ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4  vbpc  ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS replicas
* The output branches carry about 40 uA at tt rather than 53 uA, because the
* tail and M1b run at a lower Vsd than their replicas. The CMFB level replica
* is sized to that current, since its error moves the output common mode by
* the same amount as the gate of M5.
xp1  vtail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ tail is 80/15 of this
xp2  vbp   vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ M5 and M6 are 40/15 of this
xp3  ycm   vcmb vdd  vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ replica of M5 at its 40 uA, see below
xp3c vcmb  vbpc ycm  vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ replica of M7, so xp3 sees the Vds of M5
xp4  pctop pctop vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xrp  pctop vbpc vss sky130_fd_pr__res_high_po w=0.69 l=25 $ 12.5 kohm shift under the PMOS replica
* PMOS sources
xp5  vbnc  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xp6  vbdc  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* NMOS cascode gate
xrn  vbnc  ncbot vss sky130_fd_pr__res_high_po w=0.69 l=25 $ 12.5 kohm shift over the NMOS replica
xn5  ncbot ncbot vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ M9 density, 12/4.5 of 20 uA

* DC path gate, replica of M3c under its cascode
xn6  dcs  vbdc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as M3c, 20 uA
xn7  vbdc  vbnc dcs vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ same as M11b

* wire loads
cw_vtail vtail vss 20f
cw_vbp   vbp   vss 20f
cw_vcmb  vcmb  vss 20f
cw_vbpc  vbpc  vss 20f
cw_vbnc  vbnc  vss 20f
cw_vbdc  vbdc  vss 20f
.ends bias
