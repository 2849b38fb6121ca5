* ------------------------------------------------------------------------------
* comparator.sp    StrongARM comparator with dual input pairs
* ------------------------------------------------------------------------------

.subckt comparator inp inn refp refn ck outp outn vdd vss

* ------------------------------------------------------------------------------
* StrongARM core
* ------------------------------------------------------------------------------

* tails
* Each pair has its own tail, so its weight is set by its own current whatever
* the other pair's common mode.
xtail_sig  source_sig ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ sets the integration current
xtail_ref  source_ref ck vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ equal to the signal tail

* input pairs
xin_p      drain_p inp  source_sig vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 2 um^2 for offset
xin_n      drain_n inn  source_sig vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 2 um^2 for offset
xref_p     drain_n refp source_ref vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matches the signal pair
xref_n     drain_p refn source_ref vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ matches the signal pair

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

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

cw_drain_p  drain_p vss 0.5f
cw_drain_n  drain_n vss 0.5f
cw_latch_p  latch_p vss 1f
cw_latch_n  latch_n vss 1f
cw_set      set     vss 0.5f
cw_reset    reset   vss 0.5f
cw_outp     outp    vss 2f
cw_outn     outn    vss 2f
cw_ck       ck      vss 2f
.ends comparator
