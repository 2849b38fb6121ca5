* ------------------------------------------------------------------------------
* next_stage.sp    Next pipeline stage as the stage's load
* ------------------------------------------------------------------------------
* It samples in phi2: its top plates open on the fall of phi2 and its bottom
* plates 0.3 to 0.5 ns later, through its own clkgen. In phi1 both plates float,
* so the charge across its capacitors holds the residue (nbot_p - ntop_p minus
* nbot_n - ntop_n). vcm is its own top-plate level, fed through 50 ohms.

.subckt next_stage outp outn vcm phi1 phi2 vdd vss

* clkgen bias
* The port list is shared by several testbenches and carries no bias, so the
* load makes its own from a poly resistor into a diode at the density of the
* stage's reference. It draws about 5 uA.
xrb  vdd qbias vss sky130_fd_pr__res_high_po w=0.35 l=200
xnb  qbias qbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xclk phi2 phi1 vss q1 q1b q1d q1db q2 q2b qck qbias vdd vss clkgen

* bottom-plate and top-plate switches
xnbp outp   nbot_p q1d q1db vdd vss tgate wn=12 wp=24
xnbn outn   nbot_n q1d q1db vdd vss tgate wn=12 wp=24
xntp ntop_p vcm    q1  q1b  vdd vss tgate wn=4 wp=8
xntn ntop_n vcm    q1  q1b  vdd vss tgate wn=4 wp=8

* sampling capacitors, 0.5 pF a side
xncp ntop_p nbot_p sky130_fd_pr__cap_mim_m3_1 w=12.5 l=20
xncn ntop_n nbot_n sky130_fd_pr__cap_mim_m3_1 w=12.5 l=20

* wire loads
cw_tp ntop_p vss 20f
cw_tn ntop_n vss 20f
.ends next_stage
