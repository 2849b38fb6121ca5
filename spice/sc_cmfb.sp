* ------------------------------------------------------------------------------
* sc_cmfb.sp    Switched-capacitor common-mode feedback
* ------------------------------------------------------------------------------
* The sense capacitors hold out_cm - cmfb at vcmo - vcmb. The refresh
* capacitors are charged to vcmo - vcmb in p1 and laid across the sense
* capacitors in p2, so the output common mode converges to vcmo.

.subckt sc_cmfb outp outn cmfb vcmo vcmb p1 p1b p2 p2b vdd vss

* sense
xcsp outp cmfb sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 98 fF, twice the refresh capacitor
xcsn outn cmfb sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* refresh
xcrp rpo rpg sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, about 40% of the error per period
xcrn rno rng sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* refresh switches
xs1 rpo vcmo p1 p1b vdd vss tgate wn=0.42 wp=0.84
xs2 rpg vcmb p1 p1b vdd vss tgate wn=0.42 wp=0.84
xs3 rno vcmo p1 p1b vdd vss tgate wn=0.42 wp=0.84
xs4 rng vcmb p1 p1b vdd vss tgate wn=0.42 wp=0.84

* transfer switches
xs5 rpo outp p2 p2b vdd vss tgate wn=0.42 wp=0.84
xs6 rpg cmfb p2 p2b vdd vss tgate wn=0.42 wp=0.84
xs7 rno outn p2 p2b vdd vss tgate wn=0.42 wp=0.84
xs8 rng cmfb p2 p2b vdd vss tgate wn=0.42 wp=0.84

* wire loads
cw_cmfb cmfb vss 6f
.ends sc_cmfb
