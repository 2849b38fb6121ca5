wake: stage wake-up from a long power-down
* ------------------------------------------------------------------------------
* wake.sp    Standby current and wake-up from power-down
* ------------------------------------------------------------------------------
* The run starts from the operating point with pd high, which is the leakage
* balance of a long power-down. Entered from the working state with the
* phases held, power-down reaches it after about 300 ms at tt and 50 ms at
* ff_hot, so a few us of pd would wake from nearly the working charge. The
* stage's vdd pin alone is on the vdd source, which gives the standby figure.

.include "$ROOT/spice/stage.sp"
.include "$ROOT/benches/next_stage.sp"

.param tclk=100n
.param powerup=0
.param tramp=1u

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Periods begin at the phi1 rise, tstart + k tclk. The run opens in phi2, so
* that the next stage's switches are closed on the outputs in the operating
* point and its bottom plates share their standby balance. With powerup = 1
* every source rises from 0 V in tramp, pd with the supply. A source that
* stays at its level still needs a second PWL point, which comes at tup.

.param tstart={tclk/2 + 1n}
.param tup={powerup ? tramp : 0.1n}
.param nramp={powerup ? ceil(tramp/tclk - 1e-3) : 0}
.param nhold=6 nwake=30
.param npd={nramp + nhold}
.param twake={tstart + npd*tclk}
.param tstep_in={twake + 0.75*tclk}
.param up={1 - powerup}

vtclk  tclk_v  0 {tclk}
vstart start_v 0 {tstart}
vvdd   vdd_v   0 {vdd}
vnpd   npd_v   0 {npd}
vnwake nwake_v 0 {nwake}
vpup   pup_v   0 {powerup}

* ------------------------------------------------------------------------------
* Supplies, bias and references
* ------------------------------------------------------------------------------

vdd    vdd       0 pwl(0 {up*vdd} {tup} {vdd})
vbench vdd_bench 0 pwl(0 {up*vdd} {tup} {vdd})
ibias  vdd_bench ibias pwl(0 {up*20u} {tup} 20u)

vref_p vref_p_s 0 pwl(0 {up*1.3} {tup} 1.3)
vref_n vref_n_s 0 pwl(0 {up*0.5} {tup} 0.5)
rdac_p vref_p_s dac_p 50
rdac_n vref_n_s dac_n 50
rlad_p vref_p_s lad_p 50
rlad_n vref_n_s lad_n 50
vcmi_s vcmi_s 0 pwl(0 {up*0.4} {tup} 0.4)
rcmi   vcmi_s vcmi 50

* pin current sense
vsns_dac_p dac_p vrefp        0
vsns_dac_n dac_n vrefn        0
vsns_lad_p lad_p vrefp_ladder 0
vsns_lad_n lad_n vrefn_ladder 0

* ------------------------------------------------------------------------------
* Phases and power-down
* ------------------------------------------------------------------------------

vphi1 phi1_s 0 pulse(0 {vdd} {tstart-0.1n} 200p 200p {tclk/2-1.2n} {tclk})
vphi2 phi2_s 0 pulse({vdd} 0 {tstart-1n} 200p 200p {tclk/2+0.8n} {tclk})
rphi1 phi1_s phi1 50
rphi2 phi2_s phi2 50

vpd   pd_s 0 pwl(0 {up*vdd} {tup} {vdd} {twake-100p} {vdd} {twake+100p} 0)
rpd   pd_s pd 50

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* +0.75 V through power-down and the first period after it, then alternating.
* Each step comes in phi2, a quarter period before the next period begins.

vinp_src vinp_s 0 pwl(0 {up*1.275} {tup} 1.275 {tstep_in} 1.275 {tstep_in+200p} 0.525
+ {tstep_in+tclk} 0.525 {tstep_in+tclk+200p} 1.275 {tstep_in+2*tclk} 1.275) r={tstep_in}
vinn_src vinn_s 0 pwl(0 {up*0.525} {tup} 0.525 {tstep_in} 0.525 {tstep_in+200p} 1.275
+ {tstep_in+tclk} 1.275 {tstep_in+tclk+200p} 0.525 {tstep_in+2*tclk} 0.525) r={tstep_in}
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* ------------------------------------------------------------------------------
* Stage
* ------------------------------------------------------------------------------

xstage vinp vinn vrefp vrefn vrefp_ladder vrefn_ladder vcmi ibias phi1 phi2
+ voutp voutn dp dn pd vdd 0 stage

cl_dp dp 0 10f
cl_dn dn 0 10f

* A long power-down leaves each SR latch in one of its two states, and .ic
* holds them there through the operating point. Without it the operating
* point finds the metastable balance (0.85 V on all four outputs at tt, and
* 84 uA of crossbar current), which the transient only leaves after a few ns.
.ic v(xstage.hp)=0 v(xstage.hn)={up*vdd} v(xstage.lp)={up*vdd} v(xstage.ln)=0

* ------------------------------------------------------------------------------
* Next stage, bottom-plate sampling
* ------------------------------------------------------------------------------

vncm  ncm_s 0 pwl(0 {up*0.4} {tup} 0.4)
rncm  ncm_s ncm 50
xnext voutp voutn ncm phi1 phi2 vdd_bench 0 next_stage

.control
set num_threads=1
save phi1 phi2 pd vinp_s vinn_s vrefp vrefn voutp voutn dp dn
+ xnext.nbot_p xnext.nbot_n xnext.ntop_p xnext.ntop_n
+ xstage.hp xstage.hn xstage.lp xstage.ln
+ xstage.cmfb xstage.vcmo xstage.vcmb xstage.tap_hi xstage.tap_lo
+ vdd#branch vsns_dac_p#branch vsns_dac_n#branch vsns_lad_p#branch vsns_lad_n#branch
+ tclk_v start_v vdd_v npd_v nwake_v pup_v
op
let tclk_s  = v(tclk_v)
let tstart  = v(start_v)
let npd     = v(npd_v)
let nwake   = v(nwake_v)
let tstop   = tstart + (npd + nwake)*tclk_s + 5n
let tstep   = tclk_s/500
tran $&tstep $&tstop 0 $&tstep

let tclk_s  = v(tclk_v)[0]
let tstart  = v(start_v)[0]
let vdd_v   = v(vdd_v)[0]
let npd     = v(npd_v)[0]
let nwake   = v(nwake_v)[0]
let powerup = v(pup_v)[0]

* standby levels at the start and 1 ns before pd falls
let t_before = tstart + npd*tclk_s - 1n
let out_cm = (v(voutp) + v(voutn))/2
let out_dm = v(voutp) - v(voutn)
let start_cmfb_v   = v(xstage.cmfb)[0]
let start_out_cm_v = out_cm[0]
let start_out_dm_v = out_dm[0]
let start_vcmo_v   = v(xstage.vcmo)[0]
let start_vcmb_v   = v(xstage.vcmb)[0]
let start_tap_hi_v = v(xstage.tap_hi)[0]
let start_tap_lo_v = v(xstage.tap_lo)[0]
echo "start_cmfb_v = $&start_cmfb_v"
echo "start_out_cm_v = $&start_out_cm_v"
echo "start_out_dm_v = $&start_out_dm_v"
echo "start_vcmo_v = $&start_vcmo_v"
echo "start_vcmb_v = $&start_vcmb_v"
echo "start_tap_hi_v = $&start_tap_hi_v"
echo "start_tap_lo_v = $&start_tap_lo_v"
meas tran wake_cmfb_v   find v(xstage.cmfb) at=$&t_before
meas tran wake_out_cm_v find out_cm at=$&t_before
meas tran wake_out_dm_v find out_dm at=$&t_before
meas tran wake_vcmo_v   find v(xstage.vcmo) at=$&t_before

* waveforms for the wake script
let vin  = v(vinp_s) - v(vinn_s)
let vres = (v(xnext.nbot_p) - v(xnext.ntop_p)) - (v(xnext.nbot_n) - v(xnext.ntop_n))
let vota = v(voutp) - v(voutn)
let vdac = v(vrefp) - v(vrefn)
let phi1 = v(phi1)
let phi2 = v(phi2)
let pd = v(pd)
let voutp = v(voutp)
let voutn = v(voutn)
let dp = v(dp)
let dn = v(dn)
let hp = v(xstage.hp)
let hn = v(xstage.hn)
let lp = v(xstage.lp)
let ln = v(xstage.ln)
let idd = -i(vdd)
let i_vrefp = i(vsns_dac_p)
let i_vrefn = i(vsns_dac_n)
let i_vrefp_ladder = i(vsns_lad_p)
let i_vrefn_ladder = i(vsns_lad_n)
set wr_singlescale
set wr_vecnames
wrdata wake.dat phi1 phi2 pd vin vres vota voutp voutn dp dn vdac idd i_vrefp i_vrefn
+ i_vrefp_ladder i_vrefn_ladder hp hn lp ln

echo "tclk = $&tclk_s" > wake.par
echo "vdd = $&vdd_v" >> wake.par
echo "vref = 0.8" >> wake.par
let nsamples = nwake - 2
echo "samples = $&nsamples" >> wake.par
echo "powerup = $&powerup" >> wake.par
.endc
.end
