* ------------------------------------------------------------------------------
* op.sp    OTA core operating point, device by device
* ------------------------------------------------------------------------------
* The core and bias sit exactly as in the ota testbench: its bias, its
* bench-only CMFB servo, the switches in their p2 state, vcmi 0.4 V and the
* outputs at mid-scale. The deck reads devices inside the core, so it runs on
* the schematic only.

.include "$ROOT/spice/bias.sp"
.param vcmi=0.4 vd=0

* supplies and references
vdd  vdd 0 {vdd}
vss  vss 0 0
iref vdd ibias 20u
vcmo_src vcmo_s 0 0.9
rcmo vcmo_s vcmo 50

* phases held in p2
vp1  p1  0 0
vp1b p1b 0 {vdd}
vp2  p2  0 {vdd}
vp2b p2b 0 0

* input
vcmi_src cm 0 {vcmi}
vdif inp_s inn_s {vd}
rsp inp_s cm 1k
rsn inn_s cm 1k
rip inp_s inp 50
rin inn_s inn 50

xbias ibias cm 0 vtail vbp vcmb vbpc vbnc vbdc vdd vss bias
xcore inp inn outp outn vcmo vcmb p1 p1b p2 p2b vtail vbpc vbnc vbdc cmfb cmfb vdd vss ota_core

* load in p2
clp outp 0 1p
cln outn 0 1p

* bench-only CMFB servo, as in the ota testbench
rsa outp avg 1G
rsb outn avg 1G
csa avg 0 1
bsv srv 0 v=v(avg)-v(vcmo)+v(vcmb)
rsv srv cmfb 1G

.control
set num_threads=1
option reltol=1e-6 abstol=1e-15 vntol=1e-9
op

* ------------------------------------------------------------------------------
* Device groups
* ------------------------------------------------------------------------------
* One entry a group: name, finger count and model, core groups first. A count
* of 0 is a single device without a finger suffix. ngspice gives vds and vdsat
* of a PMOS in its own polarity, so vds - vdsat is the margin for both types.
* The sc_cmfb switches are left out.

set names  = ( xm0  xm0b xm1a xm2a xm1b xm2b xm13 xm14 xm3a xm4a xm3b xm4b xm3c xm4c xm11a xm12a xm11b xm12b xm9 xm10 xm7 xm8 xm5 xm6 )
set counts = ( 8    8    2    2    6    6    2    2    10   10   3    3    2    2    3     3     2     2     8   8    12  12  10  10 )
set models = ( pfet_01v8 pfet_01v8 pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8_lvt nfet_01v8_lvt nfet_01v8 nfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 )

set bnames  = ( xn0 xn1 xn2 xn4 xp1 xp2 xp4 xp5 xp6 xn5 xn6 xn7 xr0 xr1a xr1b xr13 xr3b xr11a xr3c xr11b xr3a xr9 xr7 xr5 )
set bcounts = ( 0   0   0   0   3   3   3   3   3   3   2   2   8   2    6    2    3    3     2    2     10   8   12  10 )
set bmodels = ( nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 pfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt pfet_01v8_lvt pfet_01v8_lvt nfet_01v8 nfet_01v8 nfet_01v8 nfet_01v8_lvt nfet_01v8 nfet_01v8 pfet_01v8 pfet_01v8 )

let ngroups  = 24
let nbgroups = 24
let lowest = 1e6

* ------------------------------------------------------------------------------
* Current and worst finger margin of each group
* ------------------------------------------------------------------------------

let group = 1
while group <= ngroups + nbgroups
  if group <= ngroups
    set index = $&group
    set prefix = xcore.xota
    set name = $names[$index]
    set model = $models[$index]
    let count = $counts[$index]
  else
    let bgroup = group - ngroups
    set index = $&bgroup
    set prefix = xbias
    set name = $bnames[$index]
    set model = $bmodels[$index]
    let count = $bcounts[$index]
  end
  let current = 0
  let worst = 1e6
  let finger = 1
  while finger <= max(count, 1)
    set fingerno = $&finger
    if count = 0
      set device = "m.{$prefix}.{$name}.msky130_fd_pr__{$model}"
    else
      set device = "m.{$prefix}.{$name}_{$fingerno}.msky130_fd_pr__{$model}"
    end
    let current = current + @{$device}[id]
    let margin = 1e3*(@{$device}[vds] - @{$device}[vdsat])
    if margin < worst
      let worst = margin
    end
    let finger = finger + 1
  end
  let current_ua = 1e6*current
  let i_{$name} = current
  echo "{$name}_ua = $&current_ua"
  echo "{$name}_margin_mv = $&worst"
  if worst < lowest
    let lowest = worst
  end
  let group = group + 1
end

* ------------------------------------------------------------------------------
* Realised split
* ------------------------------------------------------------------------------
* p from the pair's currents, alpha from the M3b and M3c currents, then the
* transconductance gain, the noise optimum and the stability bound of the
* IRFC choice

let finger_ratio_1 = @m.xcore.xota.xm1b_1.msky130_fd_pr__pfet_01v8_lvt[id]/@m.xcore.xota.xm1a_1.msky130_fd_pr__pfet_01v8_lvt[id]
let finger_ratio_2 = @m.xcore.xota.xm2b_1.msky130_fd_pr__pfet_01v8_lvt[id]/@m.xcore.xota.xm2a_1.msky130_fd_pr__pfet_01v8_lvt[id]
let p_1 = i_xm1a/(i_xm1a + i_xm1b)
let p_2 = i_xm2a/(i_xm2a + i_xm2b)
let alpha_1 = i_xm3b/(i_xm3b + i_xm3c)
let alpha_2 = i_xm4b/(i_xm4b + i_xm4c)
let gm_gain_1 = p_1 + (1 + p_1)/alpha_1
let alpha_opt_1 = p_1/(1 - p_1)
let alpha_bound_1 = (1 + p_1)/(3.5 - p_1)
echo "finger_ratio_1 = $&finger_ratio_1"
echo "finger_ratio_2 = $&finger_ratio_2"
echo "p_1 = $&p_1"
echo "p_2 = $&p_2"
echo "alpha_1 = $&alpha_1"
echo "alpha_2 = $&alpha_2"
echo "gm_gain_1 = $&gm_gain_1"
echo "alpha_opt_1 = $&alpha_opt_1"
echo "alpha_bound_1 = $&alpha_bound_1"

* node voltages beside the extracted run's
let out_cm = 1e3*(v(outp) + v(outn))/2
let x1 = 1e3*v(xcore.xota.x1)
let d3 = 1e3*v(xcore.xota.d3)
let c3c = 1e3*v(xcore.xota.c3c)
let s1 = 1e3*v(xcore.xota.s1)
let tail = 1e3*v(xcore.xota.tail)
echo "out_cm_mv = $&out_cm"
echo "x1_mv = $&x1"
echo "d3_mv = $&d3"
echo "c3c_mv = $&c3c"
echo "s1_mv = $&s1"
echo "tail_mv = $&tail"

* A failed operating point falls back to a short transient, which leaves the
* servo's 1 F average at its start, volts away from the outputs. The figure is
* printed only for a DC solution, where gmin against the 1 Gohm arms leaves at
* most a few mV (4.1 mV at ss_cold).
let servo_err = 1e3*(abs(v(avg) - (v(outp) + v(outn))/2) + abs(v(cmfb) - v(srv)))
echo "servo_err_mv = $&servo_err"
if servo_err < 20
  echo "min_margin_mv = $&lowest"
else
  echo "no DC operating point, min_margin_mv withheld"
end
.endc
.end
