startup: output common mode after power-up
* ------------------------------------------------------------------------------
* startup.sp    Output common mode 20 periods after power-up
* ------------------------------------------------------------------------------
* The supply, bias current, references and input common mode rise together
* from 0 V in 1 us, as from the chip's own generators, while the phases run
* from time zero. The input is held at zero differential.

.include "$ROOT/spice/stage.sp"
.include "$ROOT/benches/next_stage.sp"

.param tclk=100n
.param tstart=1n
.param tramp=1u

* ------------------------------------------------------------------------------
* Supply, bias and references
* ------------------------------------------------------------------------------

vdd    vdd 0 pwl(0 0 {tramp} {vdd})
ibias  vdd ibias pwl(0 0 {tramp} 20u)
vtclk  tclk_v 0 {tclk}

vref_p vref_p_s 0 pwl(0 0 {tramp} 1.3)
vref_n vref_n_s 0 pwl(0 0 {tramp} 0.5)
rdac_p vref_p_s vrefp 50
rdac_n vref_n_s vrefn 50
rlad_p vref_p_s vrefp_ladder 50
rlad_n vref_n_s vrefn_ladder 50
vcmi_s vcmi_s 0 pwl(0 0 {tramp} 0.4)
rcmi   vcmi_s vcmi 50
vin_s  vin_s 0 pwl(0 0 {tramp} 0.9)
rinp   vin_s vinp 50
rinn   vin_s vinn 50

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------

vphi1 phi1_s 0 pulse(0 {vdd} {tstart} 200p 200p {tclk/2-1.2n} {tclk})
vphi2 phi2_s 0 pulse(0 {vdd} {tstart+tclk/2} 200p 200p {tclk/2-1.2n} {tclk})
rphi1 phi1_s phi1 50
rphi2 phi2_s phi2 50

* ------------------------------------------------------------------------------
* Stage and next stage
* ------------------------------------------------------------------------------

vpd    pd 0 dc 0
xstage vinp vinn vrefp vrefn vrefp_ladder vrefn_ladder vcmi ibias phi1 phi2
+ voutp voutn dp dn pd vdd 0 stage

cl_dp dp 0 10f
cl_dn dn 0 10f

vncm  ncm_s 0 pwl(0 0 {tramp} 0.4)
rncm  ncm_s ncm 50
xnext voutp voutn ncm phi1 phi2 vdd 0 next_stage

.control
set num_threads=1
save voutp voutn phi2 tclk_v xstage.vcmo
op
let tclk_s = v(tclk_v)
let tstop  = 1u + 21*tclk_s
let tstep  = tclk_s/500
tran $&tstep $&tstop 0 $&tstep

* common mode over the last ns of p2, 20 periods after the supply is up
let tclk_s = v(tclk_v)[0]
let t_end  = 1n + 1u + 20*tclk_s - 1.2n
let t_from = t_end - 1n
let out_cm = (v(voutp) + v(voutn))/2
meas tran cm_end avg out_cm from=$&t_from to=$&t_end
meas tran vcmo_end avg v(xstage.vcmo) from=$&t_from to=$&t_end
let cm_err_mv  = 1e3*abs(cm_end - 0.9)
let cm_out_mv  = 1e3*cm_end
let vcmo_mv    = 1e3*vcmo_end
echo "cm_out_mv = $&cm_out_mv"
echo "vcmo_mv = $&vcmo_mv"
echo "cm_err_mv = $&cm_err_mv"
.endc
.end
