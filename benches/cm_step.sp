cm_step: common-mode step response during p1
* ------------------------------------------------------------------------------
* cm_step.sp    Output common-mode step during the sampling phase
* ------------------------------------------------------------------------------
* In p1 the outputs are shorted and carry little load, so the CM loop runs at
* its highest crossover. Equal current pulses into both outputs, 10 ns into
* the p1 of the twelfth period, after the SC loop has taken up the switch
* injection of its first periods, kick the common mode. The ringing after the
* pulse gives the damping of the CM loop in p1 as a transient, beside the
* cm_pm_p1_deg figure of the loop testbench.

.include "$ROOT/spice/stage.sp"
.include "$ROOT/benches/next_stage.sp"

.param tclk=100n
.param tstart=1n
.param tkick={tstart + 11*tclk + 10n}
.param ikick=20u
.param wkick=5n

* ------------------------------------------------------------------------------
* Supply, bias, references and input at zero
* ------------------------------------------------------------------------------

vdd    vdd 0 {vdd}
ibias  vdd ibias 20u
vtclk  tclk_v 0 {tclk}
vtk    tkick_v 0 {tkick}
vwk    wkick_v 0 {wkick}

vref_p vref_p_s 0 1.3
vref_n vref_n_s 0 0.5
rdac_p vref_p_s vrefp 50
rdac_n vref_n_s vrefn 50
rlad_p vref_p_s vrefp_ladder 50
rlad_n vref_n_s vrefn_ladder 50
vcmi_s vcmi_s 0 0.4
rcmi   vcmi_s vcmi 50
vin_s  vin_s 0 0.9
rinp   vin_s vinp 50
rinn   vin_s vinn 50

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
* phi1 is high from t = 0 so that the first period samples.

vphi1 phi1_s 0 pulse({vdd} 0 {tstart+tclk/2-1.1n} 200p 200p {tclk/2+0.8n} {tclk})
vphi2 phi2_s 0 pulse(0 {vdd} {tstart+tclk/2} 200p 200p {tclk/2-1.2n} {tclk})
rphi1 phi1_s phi1 50
rphi2 phi2_s phi2 50

* ------------------------------------------------------------------------------
* Stage and CM kick
* ------------------------------------------------------------------------------

vpd    pd 0 dc 0
xstage vinp vinn vrefp vrefn vrefp_ladder vrefn_ladder vcmi ibias phi1 phi2
+ voutp voutn dp dn pd vdd 0 stage

* Bench-only CMFB servo, active in the operating point alone. It gives the
* capacitor-coupled cmfb node the charge balance of the clocked loop
* (cmfb = out_cm - vcmo + vcmb) and lets go for the transient, so the node then
* floats on its own charge.
bcmfb 0 xstage.cmfb i = time > 0 ? 0 : 1e-3*((v(voutp) + v(voutn))/2
+ - v(xstage.vcmo) + v(xstage.vcmb) - v(xstage.cmfb))

cl_dp dp 0 10f
cl_dn dn 0 10f

ikick_p 0 voutp pulse(0 {ikick} {tkick} 200p 200p {wkick} 1)
ikick_n 0 voutn pulse(0 {ikick} {tkick} 200p 200p {wkick} 1)

* ------------------------------------------------------------------------------
* Next stage, bottom-plate sampling in phi2
* ------------------------------------------------------------------------------

vncm  ncm_s 0 0.4
rncm  ncm_s ncm 50
xnext voutp voutn ncm phi1 phi2 vdd 0 next_stage

.control
set num_threads=1
save voutp voutn tclk_v tkick_v wkick_v
op
let tclk_s = v(tclk_v)
let tstop  = 1n + 12*tclk_s
let tstep  = 50p
tran $&tstep $&tstop 0 $&tstep

let tk     = v(tkick_v)[0]
let wk     = v(wkick_v)[0]
let out_cm = (v(voutp) + v(voutn))/2

* level before the kick, its peak, and the far swing after the pulse ends
let t_base0 = tk - 3n
let t_base1 = tk - 0.5n
let t_end   = tk + wk + 0.4n
let t_last  = tk + 30n
let t_fin0  = tk + 28n
meas tran cm_base avg out_cm from=$&t_base0 to=$&t_base1
meas tran cm_peak max out_cm from=$&tk to=$&t_end
meas tran cm_under min out_cm from=$&t_end to=$&t_last
meas tran cm_final avg out_cm from=$&t_fin0 to=$&t_last

let kick_mv     = 1e3*(cm_peak - cm_base)
let ring_pct    = 100*max(0, cm_base - cm_under)/(cm_peak - cm_base)
let residual_mv = 1e3*abs(cm_final - cm_base)
echo "kick_mv = $&kick_mv"
echo "ring_pct = $&ring_pct"
echo "residual_mv = $&residual_mv"
.endc
.end
