* ------------------------------------------------------------------------------
* bias.sp    Cascode bias generator for the IRFC OTA
* ------------------------------------------------------------------------------
* ibias takes 20 uA from the bench. Every branch copies it 1:1 (19.3 to
* 19.9 uA at tt), and each voltage comes from a replica at the current density
* of the device it biases. Cascode gates are shifted by the branch current
* through a res_high_po, which sets the drain-source voltage of the devices
* under the cascodes. Replicas of core devices use the core's own finger width,
* since the models are binned by width.

.subckt bias ibias vcmi pd vtail vbp vcmb vbpc vbnc vbdc vdd vss

* ------------------------------------------------------------------------------
* Reference and NMOS sinks
* ------------------------------------------------------------------------------

xn0   ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for mirror accuracy
xn1   vtail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2   vbp   ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn4   vbpc  ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* PMOS replicas
* ------------------------------------------------------------------------------

* tail gate, 3 fingers of the M0 finger, so the tail is 80:15 of this
xp1_1 vtail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp1_2 vtail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp1_3 vtail vtail vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* gate of the PMOS sources below
xp2_1 vbp   vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2_2 vbp   vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp2_3 vbp   vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 3 fingers of the M7 finger at 19.3 uA, denser than M7's 12 at 47.9 uA at tt,
* so y1 sits lower and M5 gains Vds
xp4_1 pctop pctop vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp4_2 pctop pctop vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp4_3 pctop pctop vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 11.9 kohm, 0.23 V at tt. The shift falls with the resistor at the fast
* corners, where M5 keeps the least margin (64 mV at ff_hot), and rises at the
* slow ones, where it takes headroom from M7 at full swing and from xn4.
xrp   pctop vbpc  vss sky130_fd_pr__res_high_po w=0.69 l=24

* PMOS sources
xp5_1 vbnc  vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp5_2 vbnc  vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp5_3 vbnc  vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp6_1 vbdc  vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp6_2 vbdc  vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xp6_3 vbdc  vbp   vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------------------------
* NMOS cascode gate
* ------------------------------------------------------------------------------

xrn   vbnc  ncbot vss sky130_fd_pr__res_high_po w=0.69 l=25 $ 12.3 kohm, 0.24 V at tt over the NMOS replica

* M9 finger, 3 of its 8 at 19.5 uA against 47.9 uA at tt. The replica copies
* M9 rather than M11a because x1 sets the M3a margin and the output
* resistance. M9 is sized to the Vgs of M11a, so c3b follows x1.
xn5_1 ncbot ncbot vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xn5_2 ncbot ncbot vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xn5_3 ncbot ncbot vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08

* ------------------------------------------------------------------------------
* DC path gate, replica of M3c under its LVT cascode at 19.8 uA
* ------------------------------------------------------------------------------

xn6_1 dcs   vbdc  vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn6_2 dcs   vbdc  vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn7_1 vbdc  vbnc  dcs vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn7_2 vbdc  vbnc  dcs vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58

* ------------------------------------------------------------------------------
* CMFB level: one half of the OTA at full scale
* ------------------------------------------------------------------------------
* The SC CMFB holds out_cm - cmfb at vcmo - vcmb, so the output common mode is
* off by exactly the distance of vcmb from the gate voltage at which M5 carries
* its branch current. That current is (10/3)(I1b - I3c) - I1a, 47.9 uA at tt
* and 46.6 to 48.0 uA over the corners. This half copies every finger and bias of one OTA
* side, with its input at vcmi and M5 closed as a diode through its cascode, so
* vcmb follows that current. Half-scale copies put M3b and M11 in other model
* bins and left the common mode 20 mV high, so the devices are kept identical.

* M0, one of the two tail devices
xr0_1  rtail vtail vdd   vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr0_2  rtail vtail vdd   vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr0_3  rtail vtail vdd   vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr0_4  rtail vtail vdd   vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr0_5  rtail vtail vdd   vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr0_6  rtail vtail vdd   vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr0_7  rtail vtail vdd   vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr0_8  rtail vtail vdd   vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* M1a, M1b and the split cascode M13
xr1a_1 rs1   vcmi  rtail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1a_2 rs1   vcmi  rtail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1b_1 rd3   vcmi  rtail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1b_2 rd3   vcmi  rtail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1b_3 rd3   vcmi  rtail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1b_4 rd3   vcmi  rtail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1b_5 rd3   vcmi  rtail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1b_6 rd3   vcmi  rtail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

xr13_1 rx1   vss   rs1   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr13_2 rx1   vss   rs1   vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* M3b under M11a
xr3b_1  rc3b rd3   vss   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr3b_2  rc3b rd3   vss   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr3b_3  rc3b rd3   vss   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr11a_1 rd3  vbnc  rc3b  vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr11a_2 rd3  vbnc  rc3b  vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xr11a_3 rd3  vbnc  rc3b  vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* M3c under M11b
xr3c_1  rc3c vbdc  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr3c_2  rc3c vbdc  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr11b_1 rd3  vbnc  rc3c  vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
xr11b_2 rd3  vbnc  rc3c  vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58

* M3a
xr3a_1  rx1  rd3   vss   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr3a_2  rx1  rd3   vss   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr3a_3  rx1  rd3   vss   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr3a_4  rx1  rd3   vss   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr3a_5  rx1  rd3   vss   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr3a_6  rx1  rd3   vss   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr3a_7  rx1  rd3   vss   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr3a_8  rx1  rd3   vss   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr3a_9  rx1  rd3   vss   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xr3a_10 rx1  rd3   vss   vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* M9
xr9_1   vcmb vbnc  rx1   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xr9_2   vcmb vbnc  rx1   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xr9_3   vcmb vbnc  rx1   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xr9_4   vcmb vbnc  rx1   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xr9_5   vcmb vbnc  rx1   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xr9_6   vcmb vbnc  rx1   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xr9_7   vcmb vbnc  rx1   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xr9_8   vcmb vbnc  rx1   vss sky130_fd_pr__nfet_01v8 w=3.75 l=1.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08

* M7
xr7_1   vcmb vbpc  ry    vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr7_2   vcmb vbpc  ry    vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr7_3   vcmb vbpc  ry    vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr7_4   vcmb vbpc  ry    vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr7_5   vcmb vbpc  ry    vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr7_6   vcmb vbpc  ry    vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr7_7   vcmb vbpc  ry    vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr7_8   vcmb vbpc  ry    vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr7_9   vcmb vbpc  ry    vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr7_10   vcmb vbpc  ry    vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr7_11   vcmb vbpc  ry    vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr7_12   vcmb vbpc  ry    vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* M5, a diode through M7
xr5_1   ry   vcmb  vdd   vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr5_2   ry   vcmb  vdd   vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr5_3   ry   vcmb  vdd   vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr5_4   ry   vcmb  vdd   vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr5_5   ry   vcmb  vdd   vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr5_6   ry   vcmb  vdd   vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr5_7   ry   vcmb  vdd   vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr5_8   ry   vcmb  vdd   vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr5_9   ry   vcmb  vdd   vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xr5_10  ry   vcmb  vdd   vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* pd sinks the reference to vss and parks every bias net on the rail that
* turns off the devices it drives, so the core, the replicas and clkgen's xrm
* carry no current. vcmb goes to vdd because its own devices are the PMOS
* diodes xr5, whose sources sit on vdd. The PMOS switches are off in normal
* operation and sit on vdd, so they are longer than minimum to keep their
* leakage off the diodes (pfet_01v8 at L = 0.15 um leaks about 45 nA/um at
* ff_hot). Each switch adds well under 1 fF to its net.

xpdn     pdb   pd    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
xpdp     pdb   pd    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off in power-down, so long for leakage

* reference
xsw_ref  ibias pd    vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ takes the 20 uA at 16 mV (tt), far under the mirrors' threshold

* PMOS gates and cascodes to vdd
xsw_tail vtail pdb   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ only holds against leakage
xsw_vbp  vbp   pdb   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ only holds against leakage
xsw_vbpc vbpc  pdb   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ only holds against leakage
xsw_vcmb vcmb  pdb   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ only holds against leakage

* NMOS cascode and DC path gates to vss
xsw_vbnc vbnc  pd    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ only holds against leakage
xsw_vbdc vbdc  pd    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ only holds against leakage

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw_vtail vtail vss 20f
cw_vbp   vbp   vss 20f
cw_vcmb  vcmb  vss 20f
cw_vbpc  vbpc  vss 20f
cw_vbnc  vbnc  vss 20f
cw_vbdc  vbdc  vss 20f
cw_pd    pd    vss 2f
cw_rd3   rd3   vss 4f
cw_rx1   rx1   vss 4f
.ends bias
