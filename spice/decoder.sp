* ------------------------------------------------------------------------------
* decoder.sp    Comparator code to reference selects
* ------------------------------------------------------------------------------
* Every select is an AND of p2 with its code term, and the zero term is built
* from both latch rails (hn.lp + hp.ln), so a latch caught between states
* selects nothing. The SR latches hold the last code until the comparators
* decide, at most about 1 ns after phi1 falls, and only p2 lets a select rise.
* clkgen takes p2 from phi2 (1 ns after phi1) through its own delay line, so p2
* reaches the decoder about 1.5 ns after phi1 falls and the old code cannot
* reach a reference switch. The decode testbench prints that margin.

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt decoder_inv a y vdd vss wn=0.42 wp=1.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends decoder_inv

* enable on the transistor next to the output, since it arrives last
.subckt decoder_nand3 en a b y vdd vss wn=0.9 wp=0.9
xne y  en n1  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xna n1 a  n2  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb n2 b  vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpe y  en vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpa y  a  vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y  b  vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends decoder_nand3

* y = not(en and (a1 and b1 or a2 and b2))
.subckt decoder_aoi en a1 b1 a2 b2 y vdd vss wn=0.9 wp=1.8
xne  y  en n1  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xna1 n1 a1 n2  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb1 n2 b1 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xna2 n1 a2 n3  vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb2 n3 b2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpe  y  en vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpa1 y  a1 m1  vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb1 y  b1 m1  vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpa2 m1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb2 m1 b2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends decoder_aoi

* ------------------------------------------------------------------------------
* Decoder
* ------------------------------------------------------------------------------

.subckt decoder hp hn lp ln p2 pd sel_p sel_pb sel_n sel_nb sel_z sel_zb dp dn vdd vss

* power-down
* The selects need no gating, because clkgen holds p2 low in power-down. The
* code is gated, so that dp = dn = 0 whatever the latches hold.
xpdb  pd     pdb         vdd vss decoder_inv   wn=0.42 wp=0.42  $ static, minimum size

* D = +1
xgp   p2 hp lp gp        vdd vss decoder_nand3 wn=0.9 wp=0.9  $ small load on the latch outputs
xselp gp     sel_p       vdd vss decoder_inv   wn=1.2 wp=3.6  $ two DAC NMOS gates, 20 fF
xselpb sel_p sel_pb      vdd vss decoder_inv   wn=3   wp=9    $ two DAC PMOS gates, 60 fF

* D = -1
xgn   p2 hn ln gn        vdd vss decoder_nand3 wn=0.9 wp=0.9  $ small load on the latch outputs
xseln gn     sel_n       vdd vss decoder_inv   wn=1.2 wp=3.6  $ two DAC NMOS gates, 20 fF
xselnb sel_n sel_nb      vdd vss decoder_inv   wn=3   wp=9    $ two DAC PMOS gates, 60 fF

* D = 0, and the impossible pair
xgz   p2 hn lp hp ln gz  vdd vss decoder_aoi   wn=0.9 wp=1.8  $ series PMOS pair doubled
xselz gz     sel_z       vdd vss decoder_inv   wn=0.8 wp=2.4  $ one DAC NMOS gate
xselzb sel_z sel_zb      vdd vss decoder_inv   wn=1.5 wp=4.5  $ one DAC PMOS gate

* static code
xdp1  pdb hp lp dpb      vdd vss decoder_nand3 wn=0.42 wp=0.42  $ read once per period
xdp2  dpb    dp          vdd vss decoder_inv   wn=0.42 wp=1.26  $ register input
xdn1  pdb hn ln dnb      vdd vss decoder_nand3 wn=0.42 wp=0.42  $ read once per period
xdn2  dnb    dn          vdd vss decoder_inv   wn=0.42 wp=1.26  $ register input

* wire loads
cw_hp     hp     vss 2f
cw_hn     hn     vss 2f
cw_lp     lp     vss 2f
cw_ln     ln     vss 2f
cw_p2     p2     vss 2f
cw_pd     pd     vss 2f
cw_sel_p  sel_p  vss 5f
cw_sel_pb sel_pb vss 5f
cw_sel_n  sel_n  vss 5f
cw_sel_nb sel_nb vss 5f
cw_sel_z  sel_z  vss 3f
cw_sel_zb sel_zb vss 3f
cw_dp     dp     vss 2f
cw_dn     dn     vss 2f
.ends decoder
