* ------------------------------------------------------------------------------
* clkgen.sp    Local switch phases and their drivers
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt clkgen_inv a y vdd vss wn=1 wp=3
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_inv

* stacked inverter for the phi2 delay line
.subckt clkgen_delay a y vdd vss wn=0.42 wp=1 l=0.15
xn1 y  a n1  vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn2 n1 a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp1 y  a p1  vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_delay

.subckt clkgen_nor2 a b y vdd vss wn=1 wp=5
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa n a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b n   vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_nor2

* ------------------------------------------------------------------------------
* Phase generator
* ------------------------------------------------------------------------------

.subckt clkgen phi1 phi2 pd p1 p1b p1d p1db p2 p2b ck ibias vdd vss

* ------------------------------------------------------------------------------
* Phase inputs
* ------------------------------------------------------------------------------
* pd looks like phi1 high and phi2 low at the first gates, which holds the
* sampling state with nothing toggling behind them. That state wakes best,
* because the OTA outputs are shorted, the top plates sit at vcmi, the bottom
* plates follow the input and every reference switch is open, so the first
* period after pd falls is an ordinary sample. In it the ramp reset xrp holds
* z at vdd, so p1d does not depend on the bias current. Each pd device sits next
* to its rail and the phase device next to the output, so a running phase
* input can draw no current from vdd and keeps its edge in normal operation.
* The gates are sized so that every phase delay of the phases testbench at tt
* stays within 2 ps of the plain inverters that they replace.

xpdn  pdb pd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static
xpdp  pdb pd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ off in power-down, so long for leakage

* phi1 NOR pd, ramp gates and the p1 copy
xi1n  a1  phi1 vss vss sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18  ps=3.18   $ 1 um inverter plus the NOR's drain load
xi1o  a1  pd   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ holds a1 low against leakage only
xi1q  i1  pd   vdd vdd sky130_fd_pr__pfet_01v8 w=9    l=0.18 ad=2.61   as=2.61   pd=18.58 ps=18.58  $ off in power-down, so 0.18 um for leakage
xi1p  a1  phi1 i1  vdd sky130_fd_pr__pfet_01v8 w=6.3  l=0.15 ad=1.827  as=1.827  pd=13.18 ps=13.18  $ with xi1q, the pull-up of the 3 um inverter

* phi2 NAND pdb
xi2p  a2  phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58   $ 2.5 um inverter plus the NAND's drain load
xi2q  a2  pdb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ holds a2 high against leakage only
xi2n  a2  phi2 i2  vss sky130_fd_pr__nfet_01v8 w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48  ps=3.48
xi2o  i2  pdb  vss vss sky130_fd_pr__nfet_01v8 w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48  ps=3.48   $ with xi2n, the pull-down of the 0.84 um inverter

* ------------------------------------------------------------------------------
* p1 and p1d
* ------------------------------------------------------------------------------
* p1d is delayed by a ramp on z that is discharged by a copy of the bias
* reference, so its slope is set by the bench current and a few fF of gates and
* not by gate speed. p1 runs through a copy of the same gates with a short
* pull-down, so the gate delays cancel in the p1d lag and only the ramp is left.

* gate copy for p1
xt0  a1  t0   vdd vss clkgen_inv wn=0.42 wp=2    $ short pull-down in place of the ramp
xty  t0  ty   vdd vss clkgen_inv wn=0.5  wp=1    $ copy of the sensing inverter

* p1 and p1b drivers
xtu  ty  tu   vdd vss clkgen_inv wn=0.6  wp=1.8   $ copy of the sensing buffer
xt2  tu  t2   vdd vss clkgen_inv wn=0.6  wp=1.8   $ p1d chain scaled to the p1 load
xt3  t2  p1   vdd vss clkgen_inv wn=2    wp=6     $ 30 fF of NMOS switch gates

* comparator clock
* ck is taken from p1, so the comparators start to evaluate, and kick their
* inputs, only after the top plates have opened and the sample is taken.
xc1  p1  c1   vdd vss clkgen_inv wn=0.42 wp=1.26  $ light load on p1
xc2  c1  c2   vdd vss clkgen_inv wn=1    wp=3     $ fanout of three
xc3  c2  ck   vdd vss clkgen_inv wn=2.5  wp=7.5   $ 50 fF of comparator clock gates
xtb2 tu  tb2  vdd vss clkgen_inv wn=0.42 wp=1.26  $ p1db chain scaled to the p1b load
xtb3 tb2 tb3  vdd vss clkgen_inv wn=1    wp=3     $ fanout of three
xtb4 tb3 p1b  vdd vss clkgen_inv wn=3.4  wp=10.2  $ 95 fF of PMOS switch gates

* ramp
* xrm sinks its copy of ibias at all times and is steered into z only while
* phi1 is low. In phi1 xsb holds n near vdd - vt, so the ramp starts
* without a charge-sharing step and the ibias net sees no drain swing at the
* sampling edge. The steering costs about 7 uA of supply current at typical.
* z carries only about 6 fF, and each fF of wire on it adds about 75 ps of lag,
* so the layout must keep z short and cw_z must follow extraction.
xb1  a1  b1   vdd vss clkgen_inv wn=0.42 wp=0.84  $ turns xsb off after xsa is on
xsa  z   a1   n   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsb  vdd b1   n   vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrm  n   ibias vss vss sky130_fd_pr__nfet_01v8 w=2.9 l=1 ad=0.841 as=0.841 pd=6.38 ps=6.38  $ 2.9/4 of the 20 uA diode
xrp  z   a1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ reset while phi1 is high
xy   z   y    vdd vss clkgen_inv wn=0.5 wp=1                                               $ sensing inverter

* p1d and p1db drivers
xu1  y   u1   vdd vss clkgen_inv wn=0.6  wp=1.8  $ only load on the sensing node
xdt2 u1  dt2  vdd vss clkgen_inv wn=2    wp=6    $ fanout of four
xdt3 dt2 p1d  vdd vss clkgen_inv wn=7    wp=21   $ 100 fF of NMOS switch gates
xdb2 u1  db2  vdd vss clkgen_inv wn=1.4  wp=4.2  $ fanout of three
xdb3 db2 db3  vdd vss clkgen_inv wn=5    wp=15   $ fanout of three
xdb4 db3 p1db vdd vss clkgen_inv wn=12   wp=36   $ 330 fF of PMOS switch gates

* ------------------------------------------------------------------------------
* p2
* ------------------------------------------------------------------------------
* phi2 goes through its own delay line so that p2 falls after phi2 by more than
* 0.3 ns, and the decoder selects rise well after the comparators decide.

xe1  a2 e1  vdd vss clkgen_delay wn=0.42 wp=1 l=0.22  $ long stacks set the p2 lag
xe2  e1 e2  vdd vss clkgen_delay wn=0.42 wp=1 l=0.22  $ long stacks set the p2 lag

* p2 only after p1d has fallen
xg   e2 p1d g vdd vss clkgen_nor2 wn=1 wp=4  $ series PMOS sized for an even edge

* p2 pair
xpt1 g   pt1 vdd vss clkgen_inv wn=1.5 wp=4.5  $ fanout of three
xpt2 pt1 p2  vdd vss clkgen_inv wn=2.5 wp=7.5  $ 25 fF of NMOS gates and the decoder
xpb1 g   pb1 vdd vss clkgen_inv wn=0.8 wp=2.4  $ light load on the gate
xpb2 pb1 pb2 vdd vss clkgen_inv wn=2   wp=6    $ fanout of three
xpb3 pb2 p2b vdd vss clkgen_inv wn=4   wp=12   $ 70 fF of PMOS switch gates

* wire loads
cw_phi1 phi1 vss 2f
cw_phi2 phi2 vss 2f
cw_pd   pd   vss 2f
cw_z    z    vss 1f
cw_p1   p1   vss 5f
cw_p1b  p1b  vss 5f
cw_p1d  p1d  vss 8f
cw_p1db p1db vss 8f
cw_p2   p2   vss 5f
cw_p2b  p2b  vss 5f
cw_ck   ck   vss 5f
.ends clkgen
