decode: decoder selects and code over every comparator code
* ------------------------------------------------------------------------------
* decode.sp    Decoder truth table, select overlap and decision margin
* ------------------------------------------------------------------------------
* The latch outputs change 1 ns after each fall of phi1 (50.1 ns into every
* period). The comparators can decide later than that, so the decision margin
* printed here holds for this timing only. Over eight periods the
* code runs 0, +1, -1, +1, 0, impossible (1,0), 0, +1, and the pattern repeats
* every six periods after that. dp and dn also drive stage_code (rtl/) through
* d_cosim, and the run lasts until its delayed code has shown all eight. pd is
* held low throughout.

xclkgen phi1 phi2 pd p1 p1b p1d p1db p2 p2b ck ibias vdd 0 clkgen
iref    0     ibias  20u
xref    ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ the stage's reference diode
xdut    hp hn lp ln p2 pd sel_p selb_p sel_n selb_n sel_z selb_z dp dn vdd 0 decoder

* ------------------------------------------------------------------------------
* Supply and phases
* ------------------------------------------------------------------------------

vsup  vdd  0    {vdd}
vpd   pd   0    0
vphi1 src1 0    pulse(0 {vdd} 0   200p 200p 48.8n 100n)
vphi2 src2 0    pulse(0 {vdd} 50n 200p 200p 48.8n 100n)
rphi1 src1 phi1 50
rphi2 src2 phi2 50

* ------------------------------------------------------------------------------
* Latch outputs
* ------------------------------------------------------------------------------

vhp  hp_src 0 pulse(0 {vdd} 150n 200p 200p 99.8n 200n)
vhn  hn_src 0 pulse({vdd} 0 150n 200p 200p 99.8n 200n)
vlp  lp_src 0 pulse(0 {vdd} 50n  200p 200p 199.8n 300n)
vln  ln_src 0 pulse({vdd} 0 50n  200p 200p 199.8n 300n)
rhp  hp_src hp 50
rhn  hn_src hn 50
rlp  lp_src lp 50
rln  ln_src ln 50

* ------------------------------------------------------------------------------
* Multiplying DAC
* ------------------------------------------------------------------------------

* The stage's mdac samples 0 V in p1d and takes the selected reference in p2.

vrefp refp_src 0 1.3
vrefn refn_src 0 0.5
rrefp refp_src refp 50
rrefn refn_src refn 50
vcmi  vcmi 0 0.4
vmid  vmid 0 0.9

xmdac   vmid vmid refp refn vcmi vcmi vcmi vmid vmid p1 p1b p1d p1db p2 p2b
+ sel_p selb_p sel_n selb_n sel_z selb_z vdd 0 mdac

* code register inputs
cdp dp 0 3f
cdn dn 0 3f

* ------------------------------------------------------------------------------
* Code register
* ------------------------------------------------------------------------------
* build/rtl/stage_code.vvp is compiled by make rtl. The bridges would add 1 ns
* by default, which is set to 1 ps so that the register samples where the
* analog clock crosses.

vrst   rst_src 0 pwl(0 0 150n 0 150.2n {vdd})
rrst   rst_src rst_n 50

abridge_in  [phi1 rst_n dp dn pd] [clk_d rst_d dp_d dn_d pd_d] code_in
acode       [clk_d rst_d dp_d dn_d pd_d] [code1_d code0_d flag_d invalid_d] stage_code
abridge_out [code1_d code0_d flag_d invalid_d] [code1 code0 flag invalid] code_out

.model code_in    adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model code_out   dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=200p t_fall=200p
.model stage_code d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/stage_code.vvp"]

* ------------------------------------------------------------------------------
* Other phase loads
* ------------------------------------------------------------------------------

xcm1_1   vmid vmid p1 p1b vdd 0 tgate wn=0.42 wp=0.84
xcm1_2   vmid vmid p1 p1b vdd 0 tgate wn=0.42 wp=0.84
xcm1_3   vmid vmid p1 p1b vdd 0 tgate wn=0.42 wp=0.84
xcm1_4   vmid vmid p1 p1b vdd 0 tgate wn=0.42 wp=0.84

xcm2_1   vmid vmid p2 p2b vdd 0 tgate wn=0.42 wp=0.84
xcm2_2   vmid vmid p2 p2b vdd 0 tgate wn=0.42 wp=0.84
xcm2_3   vmid vmid p2 p2b vdd 0 tgate wn=0.42 wp=0.84
xcm2_4   vmid vmid p2 p2b vdd 0 tgate wn=0.42 wp=0.84

xck_t1   0   ck 0   0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck_t2   0   ck 0   0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck_t3   0   ck 0   0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck_t4   0   ck 0   0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck_p1   vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck_p2   vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cck      ck  0  4f

.control
set num_threads=1
save vdd p2 sel_p selb_p sel_n selb_n sel_z selb_z dp dn code1 code0 flag invalid
tran 10p 1306n 0 50p

let vh  = 0.5*v(vdd)[0]
let vlo = 0.1*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]

* expected selects and code, one entry a period
compose exp_p values 0 1 0 1 0 0 0 1
compose exp_n values 0 0 1 0 0 0 0 0
compose exp_z values 1 0 0 0 1 1 1 0
compose exp_dp values 0 1 0 1 0 0 0 1
compose exp_dn values 0 0 1 0 0 0 0 0
compose code values 3 1 2 1 3 3 3 1

let failures = 0
let rise_at = vector(8)*0
let fall_at = vector(8)*0
let decision_margin_ns = 1

* ------------------------------------------------------------------------------
* Period checks
* ------------------------------------------------------------------------------
* A select must be above 90% of the supply at mid-p2 when chosen, and stay below
* 10% from the fall of phi1 to the next rise of phi1 otherwise. Its complement
* must mirror it. dp and dn are read just before phi2 falls. The decision
* margin runs from the latch outputs' mid-edge to the rise of p2 at the decoder.

let k = 0
repeat 8
  let t_start  = k*100n + 49.1n
  let t_mid    = k*100n + 75n
  let t_stop   = k*100n + 100.1n
  let t_read   = k*100n + 98.9n
  let t_decide = k*100n + 50.1n

  meas tran t_p2 when v(p2)=$&vh rise=1 td=$&t_start > /dev/null
  let decision_margin_ns = min(decision_margin_ns, (t_p2 - t_decide)*1e9)

  foreach s p n z
    let expected = exp_$s
    let e = expected[k]
    if e > 0.5
      meas tran v_on  find v(sel_$s)  at=$&t_mid > /dev/null
      meas tran v_onb find v(selb_$s) at=$&t_mid > /dev/null
      if (v_on < vhi) | (v_onb > vlo)
        echo "period $&k: sel_$s not selected"
        let failures = failures + 1
      else
        meas tran t_r when v(sel_$s)=$&vh rise=1 td=$&t_start > /dev/null
        meas tran t_f when v(sel_$s)=$&vh fall=1 td=$&t_mid > /dev/null
        let rise_at[k] = t_r
        let fall_at[k] = t_f
      end
    else
      meas tran v_off  max v(sel_$s)  from=$&t_start to=$&t_stop > /dev/null
      meas tran v_offb min v(selb_$s) from=$&t_start to=$&t_stop > /dev/null
      if (v_off > vlo) | (v_offb < vhi)
        echo "period $&k: sel_$s glitches"
        let failures = failures + 1
      end
    end
  end

  foreach d dp dn
    let expected = exp_$d
    let e = expected[k]
    meas tran v_code find v($d) at=$&t_read > /dev/null
    if ((e > 0.5) & (v_code < vhi)) | ((e < 0.5) & (v_code > vlo))
      echo "period $&k: $d wrong"
      let failures = failures + 1
    end
  end

  let k = k + 1
end

* ------------------------------------------------------------------------------
* Overlap and select gap
* ------------------------------------------------------------------------------

let on_count = (v(sel_p) gt vh) + (v(sel_n) gt vh) + (v(sel_z) gt vh)
if vecmax(on_count) > 1.5
  echo "two selects overlap"
  let failures = failures + 1
end

let select_gap_ns = 100
let k = 1
repeat 7
  let kp = k - 1
  if (code[k] <> code[kp]) & (rise_at[k] > 0) & (fall_at[kp] > 0)
    let select_gap_ns = min(select_gap_ns, (rise_at[k] - fall_at[kp])*1e9)
  end
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Registered code
* ------------------------------------------------------------------------------
* stage_code registers the decision of period k at the rise of phi1 that starts
* period k+1 and shows it DELAY = 4 periods later, as code (sign, nonzero),
* flag and invalid. Reset lasts until 150 ns, so period 1 is the first decision
* registered and every earlier slot must read zero. With pd low no code may be
* flagged invalid.

let delay = 4
let first = 1
let k = 0
repeat 13
  let t_read = k*100n + 98.9n
  let source = k - 1 - delay
  let d = 0
  if source >= first
    let d = exp_dp[source] - exp_dn[source]
  end
  meas tran v_sign    find v(code1) at=$&t_read > /dev/null
  meas tran v_nonzero find v(code0) at=$&t_read > /dev/null
  meas tran v_flag    find v(flag)  at=$&t_read > /dev/null
  meas tran v_invalid find v(invalid) at=$&t_read > /dev/null
  let sign_wrong    = ((d lt 0) & (v_sign lt vhi)) | ((d ge 0) & (v_sign gt vlo))
  let nonzero_wrong = ((d ne 0) & (v_nonzero lt vhi)) | ((d eq 0) & (v_nonzero gt vlo))
  if sign_wrong | nonzero_wrong | (v_flag > vlo) | (v_invalid > vlo)
    echo "period $&k: registered code wrong"
    let failures = failures + 1
  end
  let k = k + 1
end

print failures
print select_gap_ns
print decision_margin_ns
.endc
.end
