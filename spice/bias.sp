* ------------------------------------------------------------------------------
* bias.sp    Cascode bias generator for the IRFC OTA
* ------------------------------------------------------------------------------
* ibias takes 20 uA from the bench. Every branch copies it 1:1, and each
* voltage comes from a replica at the current density of the device it biases.
* Cascode gates are shifted by 20 uA through 12.5 kohm (0.25 V), which sets the
* drain-source voltage of the devices under the cascodes.

.subckt bias ibias vcmi vtail vbp vcmb vbpc vbnc vbdc vdd vss

* reference and NMOS sinks
xn0  ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for mirror accuracy
xn1  vtail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2  vbp   ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4  vbpc  ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS replicas
xp1  vtail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ tail is 80/15 of this
xp2  vbp   vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ gate of the PMOS sources below
xp4  pctop pctop vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ M7 density, 80/30 of 20 uA
xrp  pctop vbpc vss sky130_fd_pr__res_high_po w=0.69 l=25 $ 12.5 kohm shift under the PMOS replica
* PMOS sources
xp5  vbnc  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xp6  vbdc  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* NMOS cascode gate
xrn  vbnc  ncbot vss sky130_fd_pr__res_high_po w=0.69 l=25 $ 12.5 kohm shift over the NMOS replica
xn5  ncbot ncbot vss vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ M9 density, 24/9 of 20 uA

* DC path gate, replica of M3c under its cascode
xn6  dcs  vbdc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as M3c, 20 uA
xn7  vbdc  vbnc dcs vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ same as M11b

* ------------------------------------------------------------------------------
* CMFB level: one half of the OTA at full scale
* ------------------------------------------------------------------------------
* The SC CMFB holds out_cm - cmfb at vcmo - vcmb, so the output common mode is
* off by exactly the distance of vcmb from the gate voltage at which M5 carries
* its branch current. That current is (10/3)(I1b - I3c) - I1a, and it moves
* from 30 to 43 uA over the corners as the split pair and the mirrors see
* different drain voltages. This half copies every device and bias of one OTA
* side, with its input at vcmi and M5 closed as a diode through its cascode, so
* vcmb follows that current. Half-scale copies put M3b and M11 in other model
* bins and left the common mode 20 mV high, so the devices are kept identical.
xr0   rtail vtail vdd   vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ M0
xr1a  rx1   vcmi  rtail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ M1a
xr1b1 rd3   vcmi  rtail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ M1b
xr1b2 rd3   vcmi  rtail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr1b3 rd3   vcmi  rtail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr3b  rc3b  rd3   vss   vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.3 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ M3b
xr11a rd3   vbnc  rc3b  vss sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ M11a
xr3c  rc3c  vbdc  vss   vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M3c
xr11b rd3   vbnc  rc3c  vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 ad=1.31 as=1.31 pd=9.58 ps=9.58 $ M11b
xr3a  rx1   rd3   vss   vss sky130_fd_pr__nfet_01v8 w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ M3a
xr9   vcmb  vbnc  rx1   vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ M9
xr7   vcmb  vbpc  ry    vdd sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ M7
xr5   ry    vcmb  vdd   vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ M5, diode through M7

* wire loads
cw_vtail vtail vss 20f
cw_vbp   vbp   vss 20f
cw_vcmb  vcmb  vss 20f
cw_vbpc  vbpc  vss 20f
cw_vbnc  vbnc  vss 20f
cw_vbdc  vbdc  vss 20f
cw_rd3   rd3   vss 4f
cw_rx1   rx1   vss 4f
.ends bias
