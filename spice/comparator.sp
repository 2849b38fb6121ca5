* ------------------------------------------------------------------------------
* comparator.sp    StrongARM comparator with dual input pairs
* ------------------------------------------------------------------------------
* Every device is one instance per drawn finger, at the width that
* layout/comparator.py draws, because the models are binned by width and LVS
* merges parallel fingers. The extracted layout replaces the wire loads, so
* this block carries none.

.subckt comparator inp inn refp refn ck outp outn vdd vss

* ------------------------------------------------------------------------------
* StrongARM core
* ------------------------------------------------------------------------------

* tails
* Each pair has its own tail, so its weight is set by its own current whatever
* the other pair's common mode.
xtail_sig  source_sig ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ sets the integration current, one finger on the axis
xtail_ref  source_ref ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ equal to the signal tail

* signal pair, common centroid ABBA
xin_p_1    drain_p inp  source_sig vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2 um^2 a side for offset, in two fingers
xin_n_1    drain_n inn  source_sig vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2 um^2 a side for offset, in two fingers
xin_n_2    drain_n inn  source_sig vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2 um^2 a side for offset, in two fingers
xin_p_2    drain_p inp  source_sig vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2 um^2 a side for offset, in two fingers

* reference pair, common centroid ABBA
xref_p_1   drain_n refp source_ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the signal pair's fingers
xref_n_1   drain_p refn source_ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the signal pair's fingers
xref_n_2   drain_p refn source_ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the signal pair's fingers
xref_p_2   drain_n refp source_ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the signal pair's fingers

* cross-coupled latch
xlatch_np  latch_p latch_n drain_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ regeneration gm
xlatch_nn  latch_n latch_p drain_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ regeneration gm
xlatch_pp  latch_p latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ restores the high side
xlatch_pn  latch_n latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ restores the high side

* precharge
xpre_lp    latch_p ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ resets within the 49 ns phase
xpre_ln    latch_n ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ resets within the 49 ns phase
xpre_dp    drain_p ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ clears the last decision
xpre_dn    drain_n ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ clears the last decision

* ------------------------------------------------------------------------------
* Set and reset drivers
* ------------------------------------------------------------------------------

xset_n     set   latch_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ light load on the latch
xset_p     set   latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ light load on the latch
xreset_n   reset latch_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ light load on the latch
xreset_p   reset latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ light load on the latch

* ------------------------------------------------------------------------------
* NOR latch
* ------------------------------------------------------------------------------
* A NOR latch takes the falling output low before the rising one leaves zero,
* so outp and outn are never high together.

xnor_p_a   outp  reset vss    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the decoder load
xnor_p_b   outp  outn  vss    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the decoder load
xnor_p_c   stack_p reset vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ two in series
xnor_p_d   outp  outn  stack_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ two in series

xnor_n_a   outn  set   vss    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the decoder load
xnor_n_b   outn  outp  vss    vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the decoder load
xnor_n_c   stack_n set   vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ two in series
xnor_n_d   outn  outp  stack_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ two in series
.ends comparator
