ramp: whole stage over a full-scale ramp
* ------------------------------------------------------------------------------
* ramp.sp    Residue, code and supply current over a stepped ramp
* ------------------------------------------------------------------------------
* Each period holds one input level. A warm-up of at least twarm at the first
* level, in whole periods, is followed by 64 levels across full scale, one level
* 0.05 mV either side of each comparator threshold, four alternating between
* +0.7 V and -0.7 V, and the first level once more, against which the output
* common mode of the first sample is judged. The warm-up is given as a time and
* rounded up to whole periods, so that a shorter tclk gets more of them.
* benches/residue.py reads ramp.par and ramp.dat and prints the residue figures.

.include "$ROOT/spice/stage.sp"
.include "$ROOT/benches/next_stage.sp"

* The comparators decide near their thresholds here, and at the default
* reltol the time-step control moved those decisions by about 2 mV at ff_hot,
* which the model's code comparison saw as a wrong code.
.options reltol=1e-4

.param tclk=100n
.param tstart=1n

* ------------------------------------------------------------------------------
* Supply, bias and references
* ------------------------------------------------------------------------------

vdd    vdd 0 {vdd}
ibias  vdd ibias 20u
vtclk  tclk_v 0 {tclk}
vcount count_v 0 {periods}
vwarm  warm_v 0 {warmup}
vsamp  samp_v 0 {samples}

vref_p vref_p_s 0 1.3
vref_n vref_n_s 0 0.5
rdac_p vref_p_s vrefp 50
rdac_n vref_n_s vrefn 50
rlad_p vref_p_s vrefp_ladder 50
rlad_n vref_n_s vrefn_ladder 50
vcmi_s vcmi_s 0 0.4
rcmi   vcmi_s vcmi 50

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
* 200 ps edges, each phase high for tclk/2 - 1 ns at its 50% points. phi1 is
* high from time zero, so the operating point finds the stage sampling.

vphi1 phi1_s 0 pulse({vdd} 0 {tstart+tclk/2-1.1n} 200p 200p {tclk/2+0.8n} {tclk})
vphi2 phi2_s 0 pulse(0 {vdd} {tstart+tclk/2} 200p 200p {tclk/2-1.2n} {tclk})
rphi1 phi1_s phi1 50
rphi2 phi2_s phi2 50

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------

* begin generated input (scripts/gen_ramp.py)
.param twarm=800n
.param warmup={ceil(twarm/tclk-1e-3)} samples=73 periods={warmup+samples}
vinp_src vinp_s 0 pwl(
+ 0 0.5005000
+ {tstart+(warmup-0.25)*tclk} 0.5005000 {tstart+(warmup-0.25)*tclk+200p} 0.5005000
+ {tstart+(warmup+0.75)*tclk} 0.5005000 {tstart+(warmup+0.75)*tclk+200p} 0.5131825
+ {tstart+(warmup+1.75)*tclk} 0.5131825 {tstart+(warmup+1.75)*tclk+200p} 0.5258651
+ {tstart+(warmup+2.75)*tclk} 0.5258651 {tstart+(warmup+2.75)*tclk+200p} 0.5385476
+ {tstart+(warmup+3.75)*tclk} 0.5385476 {tstart+(warmup+3.75)*tclk+200p} 0.5512302
+ {tstart+(warmup+4.75)*tclk} 0.5512302 {tstart+(warmup+4.75)*tclk+200p} 0.5639127
+ {tstart+(warmup+5.75)*tclk} 0.5639127 {tstart+(warmup+5.75)*tclk+200p} 0.5765952
+ {tstart+(warmup+6.75)*tclk} 0.5765952 {tstart+(warmup+6.75)*tclk+200p} 0.5892778
+ {tstart+(warmup+7.75)*tclk} 0.5892778 {tstart+(warmup+7.75)*tclk+200p} 0.6019603
+ {tstart+(warmup+8.75)*tclk} 0.6019603 {tstart+(warmup+8.75)*tclk+200p} 0.6146429
+ {tstart+(warmup+9.75)*tclk} 0.6146429 {tstart+(warmup+9.75)*tclk+200p} 0.6273254
+ {tstart+(warmup+10.75)*tclk} 0.6273254 {tstart+(warmup+10.75)*tclk+200p} 0.6400079
+ {tstart+(warmup+11.75)*tclk} 0.6400079 {tstart+(warmup+11.75)*tclk+200p} 0.6526905
+ {tstart+(warmup+12.75)*tclk} 0.6526905 {tstart+(warmup+12.75)*tclk+200p} 0.6653730
+ {tstart+(warmup+13.75)*tclk} 0.6653730 {tstart+(warmup+13.75)*tclk+200p} 0.6780556
+ {tstart+(warmup+14.75)*tclk} 0.6780556 {tstart+(warmup+14.75)*tclk+200p} 0.6907381
+ {tstart+(warmup+15.75)*tclk} 0.6907381 {tstart+(warmup+15.75)*tclk+200p} 0.7034206
+ {tstart+(warmup+16.75)*tclk} 0.7034206 {tstart+(warmup+16.75)*tclk+200p} 0.7161032
+ {tstart+(warmup+17.75)*tclk} 0.7161032 {tstart+(warmup+17.75)*tclk+200p} 0.7287857
+ {tstart+(warmup+18.75)*tclk} 0.7287857 {tstart+(warmup+18.75)*tclk+200p} 0.7414683
+ {tstart+(warmup+19.75)*tclk} 0.7414683 {tstart+(warmup+19.75)*tclk+200p} 0.7541508
+ {tstart+(warmup+20.75)*tclk} 0.7541508 {tstart+(warmup+20.75)*tclk+200p} 0.7668333
+ {tstart+(warmup+21.75)*tclk} 0.7668333 {tstart+(warmup+21.75)*tclk+200p} 0.7795159
+ {tstart+(warmup+22.75)*tclk} 0.7795159 {tstart+(warmup+22.75)*tclk+200p} 0.7921984
+ {tstart+(warmup+23.75)*tclk} 0.7921984 {tstart+(warmup+23.75)*tclk+200p} 0.8034900
+ {tstart+(warmup+24.75)*tclk} 0.8034900 {tstart+(warmup+24.75)*tclk+200p} 0.8035400
+ {tstart+(warmup+25.75)*tclk} 0.8035400 {tstart+(warmup+25.75)*tclk+200p} 0.8048810
+ {tstart+(warmup+26.75)*tclk} 0.8048810 {tstart+(warmup+26.75)*tclk+200p} 0.8175635
+ {tstart+(warmup+27.75)*tclk} 0.8175635 {tstart+(warmup+27.75)*tclk+200p} 0.8302460
+ {tstart+(warmup+28.75)*tclk} 0.8302460 {tstart+(warmup+28.75)*tclk+200p} 0.8429286
+ {tstart+(warmup+29.75)*tclk} 0.8429286 {tstart+(warmup+29.75)*tclk+200p} 0.8556111
+ {tstart+(warmup+30.75)*tclk} 0.8556111 {tstart+(warmup+30.75)*tclk+200p} 0.8682937
+ {tstart+(warmup+31.75)*tclk} 0.8682937 {tstart+(warmup+31.75)*tclk+200p} 0.8809762
+ {tstart+(warmup+32.75)*tclk} 0.8809762 {tstart+(warmup+32.75)*tclk+200p} 0.8936587
+ {tstart+(warmup+33.75)*tclk} 0.8936587 {tstart+(warmup+33.75)*tclk+200p} 0.9063413
+ {tstart+(warmup+34.75)*tclk} 0.9063413 {tstart+(warmup+34.75)*tclk+200p} 0.9190238
+ {tstart+(warmup+35.75)*tclk} 0.9190238 {tstart+(warmup+35.75)*tclk+200p} 0.9317063
+ {tstart+(warmup+36.75)*tclk} 0.9317063 {tstart+(warmup+36.75)*tclk+200p} 0.9443889
+ {tstart+(warmup+37.75)*tclk} 0.9443889 {tstart+(warmup+37.75)*tclk+200p} 0.9570714
+ {tstart+(warmup+38.75)*tclk} 0.9570714 {tstart+(warmup+38.75)*tclk+200p} 0.9697540
+ {tstart+(warmup+39.75)*tclk} 0.9697540 {tstart+(warmup+39.75)*tclk+200p} 0.9824365
+ {tstart+(warmup+40.75)*tclk} 0.9824365 {tstart+(warmup+40.75)*tclk+200p} 0.9951190
+ {tstart+(warmup+41.75)*tclk} 0.9951190 {tstart+(warmup+41.75)*tclk+200p} 0.9964600
+ {tstart+(warmup+42.75)*tclk} 0.9964600 {tstart+(warmup+42.75)*tclk+200p} 0.9965100
+ {tstart+(warmup+43.75)*tclk} 0.9965100 {tstart+(warmup+43.75)*tclk+200p} 1.0078016
+ {tstart+(warmup+44.75)*tclk} 1.0078016 {tstart+(warmup+44.75)*tclk+200p} 1.0204841
+ {tstart+(warmup+45.75)*tclk} 1.0204841 {tstart+(warmup+45.75)*tclk+200p} 1.0331667
+ {tstart+(warmup+46.75)*tclk} 1.0331667 {tstart+(warmup+46.75)*tclk+200p} 1.0458492
+ {tstart+(warmup+47.75)*tclk} 1.0458492 {tstart+(warmup+47.75)*tclk+200p} 1.0585317
+ {tstart+(warmup+48.75)*tclk} 1.0585317 {tstart+(warmup+48.75)*tclk+200p} 1.0712143
+ {tstart+(warmup+49.75)*tclk} 1.0712143 {tstart+(warmup+49.75)*tclk+200p} 1.0838968
+ {tstart+(warmup+50.75)*tclk} 1.0838968 {tstart+(warmup+50.75)*tclk+200p} 1.0965794
+ {tstart+(warmup+51.75)*tclk} 1.0965794 {tstart+(warmup+51.75)*tclk+200p} 1.1092619
+ {tstart+(warmup+52.75)*tclk} 1.1092619 {tstart+(warmup+52.75)*tclk+200p} 1.1219444
+ {tstart+(warmup+53.75)*tclk} 1.1219444 {tstart+(warmup+53.75)*tclk+200p} 1.1346270
+ {tstart+(warmup+54.75)*tclk} 1.1346270 {tstart+(warmup+54.75)*tclk+200p} 1.1473095
+ {tstart+(warmup+55.75)*tclk} 1.1473095 {tstart+(warmup+55.75)*tclk+200p} 1.1599921
+ {tstart+(warmup+56.75)*tclk} 1.1599921 {tstart+(warmup+56.75)*tclk+200p} 1.1726746
+ {tstart+(warmup+57.75)*tclk} 1.1726746 {tstart+(warmup+57.75)*tclk+200p} 1.1853571
+ {tstart+(warmup+58.75)*tclk} 1.1853571 {tstart+(warmup+58.75)*tclk+200p} 1.1980397
+ {tstart+(warmup+59.75)*tclk} 1.1980397 {tstart+(warmup+59.75)*tclk+200p} 1.2107222
+ {tstart+(warmup+60.75)*tclk} 1.2107222 {tstart+(warmup+60.75)*tclk+200p} 1.2234048
+ {tstart+(warmup+61.75)*tclk} 1.2234048 {tstart+(warmup+61.75)*tclk+200p} 1.2360873
+ {tstart+(warmup+62.75)*tclk} 1.2360873 {tstart+(warmup+62.75)*tclk+200p} 1.2487698
+ {tstart+(warmup+63.75)*tclk} 1.2487698 {tstart+(warmup+63.75)*tclk+200p} 1.2614524
+ {tstart+(warmup+64.75)*tclk} 1.2614524 {tstart+(warmup+64.75)*tclk+200p} 1.2741349
+ {tstart+(warmup+65.75)*tclk} 1.2741349 {tstart+(warmup+65.75)*tclk+200p} 1.2868175
+ {tstart+(warmup+66.75)*tclk} 1.2868175 {tstart+(warmup+66.75)*tclk+200p} 1.2995000
+ {tstart+(warmup+67.75)*tclk} 1.2995000 {tstart+(warmup+67.75)*tclk+200p} 1.2500000
+ {tstart+(warmup+68.75)*tclk} 1.2500000 {tstart+(warmup+68.75)*tclk+200p} 0.5500000
+ {tstart+(warmup+69.75)*tclk} 0.5500000 {tstart+(warmup+69.75)*tclk+200p} 1.2500000
+ {tstart+(warmup+70.75)*tclk} 1.2500000 {tstart+(warmup+70.75)*tclk+200p} 0.5500000
+ {tstart+(warmup+71.75)*tclk} 0.5500000 {tstart+(warmup+71.75)*tclk+200p} 0.5005000
+ )
vinn_src vinn_s 0 pwl(
+ 0 1.2995000
+ {tstart+(warmup-0.25)*tclk} 1.2995000 {tstart+(warmup-0.25)*tclk+200p} 1.2995000
+ {tstart+(warmup+0.75)*tclk} 1.2995000 {tstart+(warmup+0.75)*tclk+200p} 1.2868175
+ {tstart+(warmup+1.75)*tclk} 1.2868175 {tstart+(warmup+1.75)*tclk+200p} 1.2741349
+ {tstart+(warmup+2.75)*tclk} 1.2741349 {tstart+(warmup+2.75)*tclk+200p} 1.2614524
+ {tstart+(warmup+3.75)*tclk} 1.2614524 {tstart+(warmup+3.75)*tclk+200p} 1.2487698
+ {tstart+(warmup+4.75)*tclk} 1.2487698 {tstart+(warmup+4.75)*tclk+200p} 1.2360873
+ {tstart+(warmup+5.75)*tclk} 1.2360873 {tstart+(warmup+5.75)*tclk+200p} 1.2234048
+ {tstart+(warmup+6.75)*tclk} 1.2234048 {tstart+(warmup+6.75)*tclk+200p} 1.2107222
+ {tstart+(warmup+7.75)*tclk} 1.2107222 {tstart+(warmup+7.75)*tclk+200p} 1.1980397
+ {tstart+(warmup+8.75)*tclk} 1.1980397 {tstart+(warmup+8.75)*tclk+200p} 1.1853571
+ {tstart+(warmup+9.75)*tclk} 1.1853571 {tstart+(warmup+9.75)*tclk+200p} 1.1726746
+ {tstart+(warmup+10.75)*tclk} 1.1726746 {tstart+(warmup+10.75)*tclk+200p} 1.1599921
+ {tstart+(warmup+11.75)*tclk} 1.1599921 {tstart+(warmup+11.75)*tclk+200p} 1.1473095
+ {tstart+(warmup+12.75)*tclk} 1.1473095 {tstart+(warmup+12.75)*tclk+200p} 1.1346270
+ {tstart+(warmup+13.75)*tclk} 1.1346270 {tstart+(warmup+13.75)*tclk+200p} 1.1219444
+ {tstart+(warmup+14.75)*tclk} 1.1219444 {tstart+(warmup+14.75)*tclk+200p} 1.1092619
+ {tstart+(warmup+15.75)*tclk} 1.1092619 {tstart+(warmup+15.75)*tclk+200p} 1.0965794
+ {tstart+(warmup+16.75)*tclk} 1.0965794 {tstart+(warmup+16.75)*tclk+200p} 1.0838968
+ {tstart+(warmup+17.75)*tclk} 1.0838968 {tstart+(warmup+17.75)*tclk+200p} 1.0712143
+ {tstart+(warmup+18.75)*tclk} 1.0712143 {tstart+(warmup+18.75)*tclk+200p} 1.0585317
+ {tstart+(warmup+19.75)*tclk} 1.0585317 {tstart+(warmup+19.75)*tclk+200p} 1.0458492
+ {tstart+(warmup+20.75)*tclk} 1.0458492 {tstart+(warmup+20.75)*tclk+200p} 1.0331667
+ {tstart+(warmup+21.75)*tclk} 1.0331667 {tstart+(warmup+21.75)*tclk+200p} 1.0204841
+ {tstart+(warmup+22.75)*tclk} 1.0204841 {tstart+(warmup+22.75)*tclk+200p} 1.0078016
+ {tstart+(warmup+23.75)*tclk} 1.0078016 {tstart+(warmup+23.75)*tclk+200p} 0.9965100
+ {tstart+(warmup+24.75)*tclk} 0.9965100 {tstart+(warmup+24.75)*tclk+200p} 0.9964600
+ {tstart+(warmup+25.75)*tclk} 0.9964600 {tstart+(warmup+25.75)*tclk+200p} 0.9951190
+ {tstart+(warmup+26.75)*tclk} 0.9951190 {tstart+(warmup+26.75)*tclk+200p} 0.9824365
+ {tstart+(warmup+27.75)*tclk} 0.9824365 {tstart+(warmup+27.75)*tclk+200p} 0.9697540
+ {tstart+(warmup+28.75)*tclk} 0.9697540 {tstart+(warmup+28.75)*tclk+200p} 0.9570714
+ {tstart+(warmup+29.75)*tclk} 0.9570714 {tstart+(warmup+29.75)*tclk+200p} 0.9443889
+ {tstart+(warmup+30.75)*tclk} 0.9443889 {tstart+(warmup+30.75)*tclk+200p} 0.9317063
+ {tstart+(warmup+31.75)*tclk} 0.9317063 {tstart+(warmup+31.75)*tclk+200p} 0.9190238
+ {tstart+(warmup+32.75)*tclk} 0.9190238 {tstart+(warmup+32.75)*tclk+200p} 0.9063413
+ {tstart+(warmup+33.75)*tclk} 0.9063413 {tstart+(warmup+33.75)*tclk+200p} 0.8936587
+ {tstart+(warmup+34.75)*tclk} 0.8936587 {tstart+(warmup+34.75)*tclk+200p} 0.8809762
+ {tstart+(warmup+35.75)*tclk} 0.8809762 {tstart+(warmup+35.75)*tclk+200p} 0.8682937
+ {tstart+(warmup+36.75)*tclk} 0.8682937 {tstart+(warmup+36.75)*tclk+200p} 0.8556111
+ {tstart+(warmup+37.75)*tclk} 0.8556111 {tstart+(warmup+37.75)*tclk+200p} 0.8429286
+ {tstart+(warmup+38.75)*tclk} 0.8429286 {tstart+(warmup+38.75)*tclk+200p} 0.8302460
+ {tstart+(warmup+39.75)*tclk} 0.8302460 {tstart+(warmup+39.75)*tclk+200p} 0.8175635
+ {tstart+(warmup+40.75)*tclk} 0.8175635 {tstart+(warmup+40.75)*tclk+200p} 0.8048810
+ {tstart+(warmup+41.75)*tclk} 0.8048810 {tstart+(warmup+41.75)*tclk+200p} 0.8035400
+ {tstart+(warmup+42.75)*tclk} 0.8035400 {tstart+(warmup+42.75)*tclk+200p} 0.8034900
+ {tstart+(warmup+43.75)*tclk} 0.8034900 {tstart+(warmup+43.75)*tclk+200p} 0.7921984
+ {tstart+(warmup+44.75)*tclk} 0.7921984 {tstart+(warmup+44.75)*tclk+200p} 0.7795159
+ {tstart+(warmup+45.75)*tclk} 0.7795159 {tstart+(warmup+45.75)*tclk+200p} 0.7668333
+ {tstart+(warmup+46.75)*tclk} 0.7668333 {tstart+(warmup+46.75)*tclk+200p} 0.7541508
+ {tstart+(warmup+47.75)*tclk} 0.7541508 {tstart+(warmup+47.75)*tclk+200p} 0.7414683
+ {tstart+(warmup+48.75)*tclk} 0.7414683 {tstart+(warmup+48.75)*tclk+200p} 0.7287857
+ {tstart+(warmup+49.75)*tclk} 0.7287857 {tstart+(warmup+49.75)*tclk+200p} 0.7161032
+ {tstart+(warmup+50.75)*tclk} 0.7161032 {tstart+(warmup+50.75)*tclk+200p} 0.7034206
+ {tstart+(warmup+51.75)*tclk} 0.7034206 {tstart+(warmup+51.75)*tclk+200p} 0.6907381
+ {tstart+(warmup+52.75)*tclk} 0.6907381 {tstart+(warmup+52.75)*tclk+200p} 0.6780556
+ {tstart+(warmup+53.75)*tclk} 0.6780556 {tstart+(warmup+53.75)*tclk+200p} 0.6653730
+ {tstart+(warmup+54.75)*tclk} 0.6653730 {tstart+(warmup+54.75)*tclk+200p} 0.6526905
+ {tstart+(warmup+55.75)*tclk} 0.6526905 {tstart+(warmup+55.75)*tclk+200p} 0.6400079
+ {tstart+(warmup+56.75)*tclk} 0.6400079 {tstart+(warmup+56.75)*tclk+200p} 0.6273254
+ {tstart+(warmup+57.75)*tclk} 0.6273254 {tstart+(warmup+57.75)*tclk+200p} 0.6146429
+ {tstart+(warmup+58.75)*tclk} 0.6146429 {tstart+(warmup+58.75)*tclk+200p} 0.6019603
+ {tstart+(warmup+59.75)*tclk} 0.6019603 {tstart+(warmup+59.75)*tclk+200p} 0.5892778
+ {tstart+(warmup+60.75)*tclk} 0.5892778 {tstart+(warmup+60.75)*tclk+200p} 0.5765952
+ {tstart+(warmup+61.75)*tclk} 0.5765952 {tstart+(warmup+61.75)*tclk+200p} 0.5639127
+ {tstart+(warmup+62.75)*tclk} 0.5639127 {tstart+(warmup+62.75)*tclk+200p} 0.5512302
+ {tstart+(warmup+63.75)*tclk} 0.5512302 {tstart+(warmup+63.75)*tclk+200p} 0.5385476
+ {tstart+(warmup+64.75)*tclk} 0.5385476 {tstart+(warmup+64.75)*tclk+200p} 0.5258651
+ {tstart+(warmup+65.75)*tclk} 0.5258651 {tstart+(warmup+65.75)*tclk+200p} 0.5131825
+ {tstart+(warmup+66.75)*tclk} 0.5131825 {tstart+(warmup+66.75)*tclk+200p} 0.5005000
+ {tstart+(warmup+67.75)*tclk} 0.5005000 {tstart+(warmup+67.75)*tclk+200p} 0.5500000
+ {tstart+(warmup+68.75)*tclk} 0.5500000 {tstart+(warmup+68.75)*tclk+200p} 1.2500000
+ {tstart+(warmup+69.75)*tclk} 1.2500000 {tstart+(warmup+69.75)*tclk+200p} 0.5500000
+ {tstart+(warmup+70.75)*tclk} 0.5500000 {tstart+(warmup+70.75)*tclk+200p} 1.2500000
+ {tstart+(warmup+71.75)*tclk} 1.2500000 {tstart+(warmup+71.75)*tclk+200p} 1.2995000
+ )
* end generated input
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* ------------------------------------------------------------------------------
* Stage
* ------------------------------------------------------------------------------

vpd    pd 0 dc 0
xstage vinp vinn vrefp vrefn vrefp_ladder vrefn_ladder vcmi ibias phi1 phi2
+ voutp voutn dp dn pd vdd 0 stage

* Bench-only CMFB servo, active in the operating point alone. The cmfb node is
* coupled by capacitors only, so the servo gives it the charge balance of the
* clocked loop (cmfb = out_cm - vcmo + vcmb) and lets go for the transient.
* The node then floats on its own charge, and the warm-up periods take up the
* switch injection.
bcmfb 0 xstage.cmfb i = time > 0 ? 0 : 1e-3*((v(voutp) + v(voutn))/2
+ - v(xstage.vcmo) + v(xstage.vcmb) - v(xstage.cmfb))

cl_dp dp 0 10f
cl_dn dn 0 10f

* ------------------------------------------------------------------------------
* Next stage, bottom-plate sampling
* ------------------------------------------------------------------------------

vncm  ncm_s 0 0.4
rncm  ncm_s ncm 50
xnext voutp voutn ncm phi1 phi2 vdd 0 next_stage

.control
set num_threads=1
save phi1 phi2 vinp_s vinn_s vrefp vrefn voutp voutn dp dn xnext.nbot_p xnext.nbot_n xnext.ntop_p xnext.ntop_n tclk_v count_v warm_v samp_v vdd vdd#branch
op
let tclk_s  = v(tclk_v)
let periods = v(count_v)
let tstop   = 1n + periods*tclk_s + 20n
* The step ceiling of one clock edge (200 ps at 10 MS/s) keeps the run near
* 3.7 CPU-min at tt on the extracted core. Halving it moves residue_err_mv by
* about 0.01 mV at typical.
let tstep   = tclk_s/500
tran $&tstep $&tstop 0 $&tstep
let tclk_s  = v(tclk_v)[0]
let vdd_v   = v(vdd)[0]
let periods = v(count_v)[0]
let warmup  = v(warm_v)[0]
let samples = v(samp_v)[0]

* waveforms for the residue script
let vin  = v(vinp_s) - v(vinn_s)
let vres = (v(xnext.nbot_p) - v(xnext.ntop_p)) - (v(xnext.nbot_n) - v(xnext.ntop_n))
let vota = v(voutp) - v(voutn)
let vdac = v(vrefp) - v(vrefn)
let phi1 = v(phi1)
let phi2 = v(phi2)
let voutp = v(voutp)
let voutn = v(voutn)
let dp = v(dp)
let dn = v(dn)
set wr_singlescale
set wr_vecnames
wrdata ramp.dat phi1 phi2 vin vres vota voutp voutn dp dn vdac

echo "tclk = $&tclk_s" > ramp.par
echo "vdd = $&vdd_v" >> ramp.par
echo "vref = 0.8" >> ramp.par
echo "warmup = $&warmup" >> ramp.par
echo "samples = $&samples" >> ramp.par

* supply current over the sampled periods
let t_from = 1n + warmup*tclk_s
let t_to   = 1n + periods*tclk_s
meas tran idd_avg avg i(vdd) from=$&t_from to=$&t_to
let idd_ma = -1e3*idd_avg
echo "idd_ma = $&idd_ma"
.endc
.end
