phases: clkgen timing at its switch loads
* ------------------------------------------------------------------------------
* phases.sp    Local phase delays, gaps and timing rules
* ------------------------------------------------------------------------------
* The bench phases are 49 ns high and 1 ns apart at their 50% points. Figures
* come from the third period, at 50% crossings.

xdut phi1 phi2 0 p1 p1b p1d p1db p2 p2b ck ibias vdd 0 clkgen

* ------------------------------------------------------------------------------
* Supply, bias and phases
* ------------------------------------------------------------------------------

vsup  vdd  0    {vdd}
iref  0    ibias 20u
xref  ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ the stage's reference diode
vphi1 src1 0    pulse(0 {vdd} 0   200p 200p 48.8n 100n)
vphi2 src2 0    pulse(0 {vdd} 50n 200p 200p 48.8n 100n)
rphi1 src1 phi1 50
rphi2 src2 phi2 50

* ------------------------------------------------------------------------------
* Switch loads
* ------------------------------------------------------------------------------

vcmi  vcmi 0 0.4
vmid  vmid 0 0.9

* The stage's mdac, its signal pins held so that no charge flows through its
* switches, with the top plates at vcmi as in the stage.
xmdac    vmid vmid vmid vmid vcmi vcmi vcmi vmid vmid p1 p1b p1d p1db p2 p2b
+ sel_p sel_pb sel_n sel_nb sel_z sel_zb vdd 0 mdac

* p1: CMFB sense side
xcm1_1   vmid vmid p1 p1b vdd 0 tgate wn=0.42 wp=0.84
xcm1_2   vmid vmid p1 p1b vdd 0 tgate wn=0.42 wp=0.84
xcm1_3   vmid vmid p1 p1b vdd 0 tgate wn=0.42 wp=0.84
xcm1_4   vmid vmid p1 p1b vdd 0 tgate wn=0.42 wp=0.84

* p2: CMFB refresh side, decoder enable
xcm2_1   vmid vmid p2 p2b vdd 0 tgate wn=0.42 wp=0.84
xcm2_2   vmid vmid p2 p2b vdd 0 tgate wn=0.42 wp=0.84
xcm2_3   vmid vmid p2 p2b vdd 0 tgate wn=0.42 wp=0.84
xcm2_4   vmid vmid p2 p2b vdd 0 tgate wn=0.42 wp=0.84
xdec     vdd 0 vdd 0 p2 0 sel_p sel_pb sel_n sel_nb sel_z sel_zb dp dn vdd 0 decoder

* ck: tail and precharge gates of both comparators
xck_t1   0   ck 0   0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck_t2   0   ck 0   0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck_t3   0   ck 0   0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck_t4   0   ck 0   0   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck_p1   vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xck_p2   vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cck      ck  0  4f

.control
set num_threads=1
save vdd phi1 phi2 p1 p1b p1d p1db p2 p2b ck
tran 5p 310n 0 20p

let vh  = 0.5*v(vdd)[0]
let v10 = 0.1*v(vdd)[0]
let v90 = 0.9*v(vdd)[0]

* ------------------------------------------------------------------------------
* Crossings
* ------------------------------------------------------------------------------

meas tran tphi1r  when v(phi1)=$&vh rise=1 td=200n > /dev/null
meas tran tphi1f  when v(phi1)=$&vh fall=1 td=200n > /dev/null
meas tran tphi2r  when v(phi2)=$&vh rise=1 td=200n > /dev/null
meas tran tphi2f  when v(phi2)=$&vh fall=1 td=200n > /dev/null
meas tran tp1r    when v(p1)=$&vh   rise=1 td=200n > /dev/null
meas tran tp1f    when v(p1)=$&vh   fall=1 td=200n > /dev/null
meas tran tp1br   when v(p1b)=$&vh  rise=1 td=200n > /dev/null
meas tran tp1bf   when v(p1b)=$&vh  fall=1 td=200n > /dev/null
meas tran tp1dr   when v(p1d)=$&vh  rise=1 td=200n > /dev/null
meas tran tp1df   when v(p1d)=$&vh  fall=1 td=200n > /dev/null
meas tran tp1dbr  when v(p1db)=$&vh rise=1 td=200n > /dev/null
meas tran tp1dbf  when v(p1db)=$&vh fall=1 td=200n > /dev/null
meas tran tp2r    when v(p2)=$&vh   rise=1 td=200n > /dev/null
meas tran tp2f    when v(p2)=$&vh   fall=1 td=200n > /dev/null
meas tran tp2br   when v(p2b)=$&vh  rise=1 td=200n > /dev/null
meas tran tp2bf   when v(p2b)=$&vh  fall=1 td=200n > /dev/null
meas tran tckr    when v(ck)=$&vh   rise=1 td=200n > /dev/null
meas tran tckf    when v(ck)=$&vh   fall=1 td=200n > /dev/null
meas tran tp1rn   when v(p1)=$&vh   rise=1 td=290n > /dev/null
meas tran tp1bfn  when v(p1b)=$&vh  fall=1 td=290n > /dev/null
meas tran tp1drn  when v(p1d)=$&vh  rise=1 td=290n > /dev/null
meas tran tp1dbfn when v(p1db)=$&vh fall=1 td=290n > /dev/null

* ------------------------------------------------------------------------------
* Delays from the bench phase edge that starts each
* ------------------------------------------------------------------------------

let p1_rise_ns   = (tp1r   - tphi1r)*1e9
let p1_fall_ns   = (tp1f   - tphi1f)*1e9
let p1b_rise_ns  = (tp1br  - tphi1f)*1e9
let p1b_fall_ns  = (tp1bf  - tphi1r)*1e9
let p1d_rise_ns  = (tp1dr  - tphi1r)*1e9
let p1d_fall_ns  = (tp1df  - tphi1f)*1e9
let p1db_rise_ns = (tp1dbr - tphi1f)*1e9
let p1db_fall_ns = (tp1dbf - tphi1r)*1e9
let p2_rise_ns   = (tp2r   - tphi2r)*1e9
let p2_fall_ns   = (tp2f   - tphi2f)*1e9
let p2b_rise_ns  = (tp2br  - tphi2f)*1e9
let p2b_fall_ns  = (tp2bf  - tphi2r)*1e9
let ck_rise_ns   = (tckr   - tphi1f)*1e9
let ck_fall_ns   = (tckf   - tphi1r)*1e9

* ------------------------------------------------------------------------------
* Lags and gaps
* ------------------------------------------------------------------------------
* Each p1d rail lags the same rail of p1. The p2 lag is taken at its first
* turn-off edge, and every gap runs from the last turn-off edge of one switch
* to the first turn-on edge of the next.

let p1d_lag_ns       = (tp1df  - tp1f)*1e9
let p1db_lag_ns      = (tp1dbr - tp1br)*1e9
let p2_lag_ns        = (min(tp2f, tp2br) - tphi2f)*1e9
let p2_after_phi1_ns = (min(tp2r, tp2bf) - tphi1f)*1e9
let ck_to_p2_ns      = (min(tp2r, tp2bf) - tckr)*1e9
let gap_p1_p2_ns     = (min(tp2r, tp2bf) - max(tp1f, tp1br))*1e9
let gap_p1d_p2_ns    = (min(tp2r, tp2bf) - max(tp1df, tp1dbr))*1e9
let gap_p2_p1_ns     = (min(tp1rn, tp1bfn) - max(tp2f, tp2br))*1e9
let gap_p2_p1d_ns    = (min(tp1drn, tp1dbfn) - max(tp2f, tp2br))*1e9

* ------------------------------------------------------------------------------
* Edges
* ------------------------------------------------------------------------------

let slew_max_ps = 0
foreach out p1 p1b p1d p1db p2 p2b ck
  meas tran srise trig v($out) val=$&v10 rise=1 td=200n targ v($out) val=$&v90 rise=1 td=200n > /dev/null
  meas tran sfall trig v($out) val=$&v90 fall=1 td=200n targ v($out) val=$&v10 fall=1 td=200n > /dev/null
  let slew_max_ps = max(slew_max_ps, max(srise, sfall)*1e12)
end

* ------------------------------------------------------------------------------
* Rules
* ------------------------------------------------------------------------------
* The non-overlap gaps must hold one bench edge (0.2 ns). The comparators get
* 1 ns from their clock edge before p2 enables the decoder.

let failures = 0
if (p1d_lag_ns < 0.3) | (p1d_lag_ns > 0.5)
  let failures = failures + 1
end
if (p1db_lag_ns < 0.3) | (p1db_lag_ns > 0.5)
  let failures = failures + 1
end
if p2_lag_ns < 0.3
  let failures = failures + 1
end
if ck_to_p2_ns < 1
  let failures = failures + 1
end
foreach gap gap_p1_p2_ns gap_p1d_p2_ns gap_p2_p1_ns gap_p2_p1d_ns
  if $gap < 0.2
    let failures = failures + 1
  end
end

* ------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------

foreach name p1_rise_ns p1_fall_ns p1b_rise_ns p1b_fall_ns p1d_rise_ns p1d_fall_ns p1db_rise_ns p1db_fall_ns p2_rise_ns p2_fall_ns p2b_rise_ns p2b_fall_ns ck_rise_ns ck_fall_ns
  print $name
end
foreach name p1d_lag_ns p1db_lag_ns p2_lag_ns p2_after_phi1_ns ck_to_p2_ns gap_p1_p2_ns gap_p1d_p2_ns gap_p2_p1_ns gap_p2_p1d_ns slew_max_ps failures
  print $name
end
.endc
.end
