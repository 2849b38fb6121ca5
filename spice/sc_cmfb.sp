* ------------------------------------------------------------------------------
* sc_cmfb.sp    Switched-capacitor common-mode feedback
* ------------------------------------------------------------------------------
* The sense capacitors hold out_cm - cmfb at vcmo - vcmb. The refresh
* capacitors are charged to vcmo - vcmb in p1 and laid across the sense
* capacitors in p2, so the output common mode converges to vcmo. The switches
* are written as transistors, not tgate instances, because this block is drawn
* inside ota_core and carries no wire loads.

.subckt sc_cmfb outp outn cmfb vcmo vcmb p1 p1b p2 p2b vdd vss

* sense
xcsp  outp cmfb sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 98 fF, twice the refresh capacitor
xcsn  outn cmfb sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* refresh
xcrp  rpo  rpg  sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, about 40% of the error per period
xcrn  rno  rng  sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ------------------------------------------------------------------------------
* Refresh switches, p1
* ------------------------------------------------------------------------------
* Minimum LVT pairs. Their charge lands on 50 fF and is cancelled by the
* refresh of the other side.

xs1n  rpo  p1   vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1p  rpo  p1b  vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2n  rpg  p1   vcmb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2p  rpg  p1b  vcmb vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs3n  rno  p1   vcmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3p  rno  p1b  vcmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs4n  rng  p1   vcmb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4p  rng  p1b  vcmb vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Transfer switches, p2
* ------------------------------------------------------------------------------

xs5n  rpo  p2   outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs5p  rpo  p2b  outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs6n  rpg  p2   cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs6p  rpg  p2b  cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs7n  rno  p2   outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs7p  rno  p2b  outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs8n  rng  p2   cmfb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs8p  rng  p2b  cmfb vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends sc_cmfb
