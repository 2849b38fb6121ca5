=========================
liftresidue design notes
=========================

1 Failures met during bring-up
==============================

Each failure below was seen in a schematic simulation of the stage or one of its
benches. The entry gives the symptom, the cause and the fix that is now in the
netlists.

1.1 Residue read after the load had moved
-----------------------------------------

The first residue script read the held residue half way through the next stage's
hold. By then the load's bottom-plate switches had opened, and their injection
moved both floating plates through the top plate's parasitic, so the value read
across the capacitors depended on where in the hold it was taken. The script now
reads the residue across the load capacitors at the fall of phi2, when the
load's top-plate switch has fixed their charge, and it still requires 2 ns of
data past that edge.

1.2 Comparator kickback into the sample
---------------------------------------

With the comparator clock taken from phi1, the comparators began to evaluate
while the top plates were still closing, and their kickback reached the sampled
charge. The comparator clock ck is now derived from the local top-plate phase
p1, so evaluation starts only after the sample is taken.

1.3 Output common mode off by the CMFB level
--------------------------------------------

A switched-capacitor CMFB holds out_cm - cmfb at vcmo - vcmb, so the output
common mode is off by exactly the distance of vcmb from the gate voltage at
which M5 carries its branch current. The first bias took vcmb from a diode at
20 uA and left the common mode 26 mV high at typical (startup testbench,
schematic). A cascoded replica of M5 at 40 uA brought typical to within 1 mV
on the same testbench, but the full corner run of the first noise fix
(`signoff run signoff/liftresidue.toml`, section 2) showed 19.8 mV at ff_cold
against the 20 mV limit,
because the branch current is (10/3)(I1b - I3c) - I1a and moves from 30 to
43 uA over the corners. vcmb now comes from a full-scale copy of one OTA half
with its input at vcmi and M5 closed as a diode through its cascode. A
half-scale copy was tried first and left the common mode 20 mV high at every
corner, since M3b and the cascodes at half width fall into other model bins
(the ota decks of that corner run, rerun by hand with each copy, schematic).
The startup row now gives at most 1.10 mV, at ff_hot, in the clean-clone CI run
(schematic). The copy adds about 70 uA of supply current, and a test compares
its device sizes with the OTA's.

1.4 First sample taken from an unsettled common mode
----------------------------------------------------

The ramp started in p2 with the CMFB node at its power-up value, so the first
periods were spent settling the common mode. The ramp now starts with phi1
high at t = 0 and gives the CMFB node its clocked value as an initial
condition. Start-up from a
supply at zero is shown separately by the startup bench, which has no initial
condition.

1.5 Decoder testbench stopped before the last select fell
---------------------------------------------------------

The decode testbench ran to exactly eight periods, and at ss_hot the last
select fell after the end of the run, so its timing measure found nothing and
the row had no value. The run now stops 6 ns later.

1.6 p1d delay outside its window
--------------------------------

The phase table of the plan puts p1d 0.3 to 0.5 ns after p1. The clkgen's
inverter chain gave 0.244 ns at ff_cold and 0.525 ns at ss_hot (phases
testbench in the full corner run), a spread of 2.15 times against the 1.67
that the window allows, so no single chain length fits.

The lag now comes from a ramp on the node z that a copy of the bias reference
discharges. xrm, 2.9/4 of the reference diode, carries about 14.5 uA at all
times and is steered into z only while phi1 is low, and xsb holds its drain
near vdd - vt in phi1, so the ramp starts without a charge-sharing step. The
bench current is constant over corners, so only the few fF on z and the
sensing threshold move the lag. The attempts are listed below, each from the
phases testbench at the five corners on the schematic, with the lag at tt,
ss_cold, ss_hot, ff_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - p1d lag (ns)
   * - 1
     - NMOS switch between z and a mirror (L = 1 um, W = 3 um)
     - 0.348, 0.418, 0.320, 0.373, 0.365. It fits with 20 ps of margin at
       ss_hot, since charge sharing at the switch loses a threshold-dependent
       part of the swing.
   * - 2
     - Switch moved under the mirror
     - 1.03 to 1.10. Pulling the mirror source down kicked ibias by 90 mV.
   * - 3
     - Steered mirror with the full-size sensing inverter
     - 0.615 to 0.692 at W = 3 um. Fitting would need about 24 uA.
   * - 4
     - Steered mirror, minimum devices on z, W = 2.9 um (kept)
     - 0.383, 0.427, 0.387, 0.366, 0.369 (p1db 0.373 to 0.434)

phase_rules is met at every corner (failures 0, `signoff sim
signoff/liftresidue.toml phases --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`,
schematic), and decode_rules too. Ten mismatch samples at tt spread the lag
from 0.367 to 0.410 ns (sigma 13 ps). Each fF of wire on z adds about 76 ps,
so the layout of clkgen must keep z short. The steering costs about 7 uA of
supply current in each clkgen. The next stage's own clkgen, biased from a
poly resistor in benches/next_stage.sp, lags 0.27 to 0.41 ns, which no row
holds because it stands for a later stage.

1.7 Ramp over its CPU budget
----------------------------

After the noise fix and the CMFB copy the ramp took 213 s of CPU on one thread
at typical, over its 3 minute budget, with its step ceiling at tclk/1000. A
ceiling of one clock edge (tclk/500) brings it to 134 s and moves
residue_err_mv by 0.012 mV at typical, against 0.025 mV for tclk/250 (the
ramp deck at typical, run by hand under /usr/bin/time, schematic).

1.8 Common-mode step taken before the loop had settled
------------------------------------------------------

The first cm_step deck kicked the common mode in the sixth period, when the
SC loop, which removes about 40% of its error per period, was still 143 mV
from its final level at ff_cold. The kick now comes in the twelfth period,
where the level before it sits within 10 mV of 0.9 V (cm_step at tt and
ff_cold, schematic).

1.9 Layout and extraction
-------------------------

The failures met while drawing the core (layout/ota_core.py) are listed below.
The kit's KLayout deck passed the first build, and every failure but the last
two came from Magic's full rules or from LVS, in `signoff run
signoff/ota_core.toml`.

.. list-table::
   :header-rows: 1

   * - Symptom
     - Cause and fix
   * - licon.1 and licon.8 on the 0.15 um switch gates
     - The end contacts stuck 10 nm past the gate bar. The bar now extends
       at least 0.135 um round each end gate.
   * - LU.3, p diffusion over 15 um from an n tap
     - The KLayout deck has no latch-up rule. N-tap bars now cross the well
       ring between the PMOS bands.
   * - MIM top plates open in LVS
     - The met4 straps were drawn on the wrong side of the column edge (a
       sign error in the script).
   * - m4.3a and met4.3, half-covered via3
     - The met4 straps now run past the via at their ends.
   * - m2.2 between cap tabs and band tracks
     - Via stacks from the large capacitors' bottom plates to the ring were
       replaced by met3 tabs with via2 on the ring's own vss tracks.
   * - m3.3cd and met3.3d, wide met3 spacing
     - A met3 trunk sat 0.3 um from a bottom plate wider than 3 um, which
       needs 0.4 um. The trunk was moved.
   * - capm.11 in Magic only
     - Magic keeps 1.34 um between a capm and any met3 that does not touch
       its own plate. Every trunk now keeps that distance.
   * - LVS area 225 against 150 um^2
     - The band-limit capacitors had been widened in the schematic (section
       3.2). The script's capacitor table now repeats the schematic's sizes,
       and LVS catches any drift.
   * - A diffusion break between every input unit
     - The finger orientation rule flipped each unit. All units now share
       the tail diffusion.

1.10 Output common mode with the output sign
--------------------------------------------

The first ramp_start figure compared the first sample's common mode with the
sample of the mirrored input, which has the same output magnitude. On the
extracted core it read 1.89 mV at tt (the ramp at tt, extracted), because the
common mode sits at 901.4 mV at -0.7 V and 899.9 mV at +0.7 V, about 1.3 mV
per volt of differential output, which the schematic does not show. A small
imbalance of the wiring between outp, outn and the CMFB sense capacitors is
the likely cause, and no run has isolated it yet. The ramp now repeats its
first input at the end and compares the two, which settles the question of
the start without mixing in the sign.

1.11 DC sweep stalled on the fingered core
------------------------------------------

The ota testbench's DC sweep took about 2.4 CPU-min a corner on the fingered
core, because every point needed gmin stepping under signoff's ngspice
settings (ngbehavior=hsa). Tighter or looser abstol and reltol did not help.
A step of 10 uV in place of 2 uV brings it to about 30 CPU-s and moves
dc_gain_db by -0.006 dB at tt (76.4532 to 76.4477 dB, `signoff sim
signoff/liftresidue.toml ota --corner tt`, schematic).

1.12 Step response of the model testbench
-----------------------------------------

No failure of the stage itself was met while the behavioural model was
built, but three effects of the transistor step runs set how the model
testbench measures. Each is listed with what was done. The figures come from
the model testbench's own step and OTA runs (extracted core) while it was
written, and the first two effects stopped its first run at ss_cold with too
few points in the settling tail.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Effect
     - Action
   * - Kick at the rise of p2
     - When the feedback and reference switches close, the differential
       output first moves against its step, by about 20 mV for a 0.2 V
       residue and up to 0.27 V for -0.76 V (tt, extracted core). The start
       level is read 0.5 ns before p2 rises, and slew is taken between 20%
       and 60% of the step.
   * - Overshoot
     - At ss_cold a 0.2 V residue overshoots by 2 to 6%, and a full-scale
       step overshoots after slewing (-3 mV at 12 ns at tt). An exponential
       fit of the tail failed there, so the time constant comes from the last
       exits from the 1% and 0.1% error bands of the small steps. The
       overshoot is below 5 uV at the fall of p2, so the model does not carry
       it.
   * - Knee of the gain curve
     - A fifth-order fit of the open-loop transfer left 1 dB of gain error at
       ss_hot, where the curve has a sharp knee near ±0.85 V. A ninth-order
       fit leaves 0.29 uV of fit error and brings the gain within 0.15 dB of
       the sweep's own slope.

The difference that remains between the model and the transistors grows with
the input, from -0.04 mV per volt (ss_hot) to -0.12 mV per volt (ff_cold),
about 1e-4 of the input term, from a least-squares fit to the samples that
the model testbench wrote at each corner (run I of the design review, model
against extracted core). It follows the input rather than the residue, and its
cause is not known. It stays well inside the model_agreement limit.

1.13 DC-path sink in triode
---------------------------

The operating-point testbench (benches/op.sp, schematic) showed M3c and M4c,
the constant-gate sinks of the DC path, 13 to 77 mV inside triode at four of
the five corners. Their cascodes M11b and M12b shared vbnc with M9 and M11a
and were standard devices, so c3c sat near 0.17 V against a saturation
voltage near 0.19 V, and the DC path followed vbnc rather than vbdc alone.
M11b and M12b are now nfet_01v8_lvt, two fingers of 4.5/0.5 um each, which
lifts c3c to 0.28 to 0.34 V and leaves M3c 92 mV or more above saturation.
M3c keeps its long gate for noise. The bias replica and the full-scale CMFB
copy follow finger by finger (`signoff run signoff/core_op.toml`).

1.14 Split realised at p = 0.32
-------------------------------

M1a drained into x1 (about 0.2 V) and M1b into d3 (about 0.75 V), so the
output conductance of the short pair moved current from M1b to M1a. An M1b
finger carried 0.67 to 0.76 of an M1a finger, the realised split was
p = 0.31 to 0.33, and the transconductance gain reached 3.52 at two corners,
past the 3.5 that the choice keeps clear of. A longer pair would have cost
feedback factor and 20 MS/s settling, so M13 and M14, two fingers each of
pfet_01v8_lvt 8/0.5 um with the gate on vss, now cascode M1a and M2a. Their
sources sit one LVT Vsg above ground, near d3 at every corner, and they need
no bias net and turn off with the tail. The realised split is p = 0.241 to
0.275 and α = 0.474 to 0.481 (op testbench at the five corners, schematic).

1.15 Output PMOS headroom after the split repair
------------------------------------------------

With the split restored the output branches rose from 35 to 48 uA, and M5 and
M6 fell to 29 mV above saturation at ff_hot, where the low resistor corner also
shrinks the shift under the PMOS cascode gate. M5 and M6 went from 8 to 10
fingers, M7 and M8 from 8 to 12, and the PMOS shift resistor from 25 to 24 um
(0.23 V at tt), which gives M5 at least 64 mV. The lower output resistance at
the higher current costs gain at the hot corners: dc_gain_db at ff_hot fell
from 72.7 to 71.9 dB and the large-signal gain at ss_hot from 65.9 to 65.4 dB
(`signoff run signoff/ota_core.toml`, extracted core).

1.16 Output common mode with the output sign, again
---------------------------------------------------

The CMFB switch row put the cmfb node beside the outp switch, and the
extraction gave C(cmfb, outp) = 5.38 fF against C(cmfb, outn) = 5.00 fF. The
redrawn row is a mirror image with the cmfb track between the outn and outp
tracks, which gives 5.66 and 5.59 fF. The output common mode still moves with
the differential output, now by +0.9 mV per volt at tt where it moved by
-1.25 mV per volt before (ramp at tt, extracted core). A core with the
balanced row and the old output stage already showed -1.18 mV per volt, and
the sign changed with the output stage, so the sense coupling was not the
cause. The inner pairs are less even than the outputs (y1/y2 33.9/33.0 fF,
s1/s2 12.3/11.5 fF, x1/x2 26.3/25.7 fF), which is the next place to look.

With mdac extracted as well, a line fitted to the output common mode against
the differential output at each fall of phi2 gives +0.52 mV per volt at tt
(900.9 mV at -0.7 V, 901.6 mV at +0.7 V) and +0.36 (ss_cold) to +0.68 mV per
volt (ff_cold) over the corners (scripts/cm_slope.py on the ramp of each
corner in run K of the design review). Run N, with the power-down devices,
gives +0.50 mV per volt at tt and +0.34 to +0.68 mV per volt over the
corners. The cause is still not isolated, so cm_sign stays open. Section 1.32
gives the pairs after the mirror-image redraw.

1.17 Operating point from the transient fallback
------------------------------------------------

With gmin and source stepping disabled, a failed operating point of the op
testbench fell back to a short transient, which gave a plausible but wrong
table (M3a 83 mV inside triode) with only a note in the log. The testbench now
prints its figure only when the servo's average sits within 20 mV of the
output common mode, which a true DC solution meets to within 4.1 mV. A forced
failure left a 3990 mV error and the row unmeasured.

1.18 First 20 MS/s sample after a warm-up at 0 V
------------------------------------------------

The ramp now warms up for 0.8 us at any clock period, 16 periods at 20 MS/s.
With the warm-up at 0 V the output common mode had settled to within 0.01 mV a
period at its end, yet the first 20 MS/s sample still read 1.56 mV from the
repeat of the same input at the end (ss_hot, extracted core, `signoff sim
signoff/liftresidue.toml ramp --corner ss_hot --at tclk=5e-8`). The common
mode at the end of p2 depends on the size of the residues before it, because a
full-scale step kicks it during slewing and the refresh settles the sense
capacitors against that average. A warm-up of zero residues followed by a
full-scale sample is the largest change of that history in the ramp. The
warm-up now holds the first level, which gave 0.69 mV at the same corner, and
the alternating samples at the end keep the history effect in the residue
figures.

1.19 Contact enclosure in the switch row of mdac
------------------------------------------------

The first layout of mdac failed met1.4 and met1.5 in both DRC decks. The met1
strip of each switch node started at the diffusion edge, so the lowest contact
of every NMOS node had no met1 around it. The strips now start 150 nm below the
diffusion.

1.20 Phase lines of mdac side by side
-------------------------------------

The first extracted mdac raised the residue error at tt from 0.34 to 0.45 mV
and the D-segment spread from 0.09 to 0.23 mV. p1 and p1b ran side by side up
the array with 30.8 fF of coupling between them, switching in antiphase, and
62 and 75 fF of wiring in all. The extra load slowed p1 and ck by about 0.1 ns,
so the p1d lag fell to 0.299 ns against its 0.3 ns rule (phases at tt), and ck
rose only 0.11 ns before p1d fell. The bottom-plate switches then opened while
the comparators regenerated, which moved the upper threshold between 191 and
196 mV with the simulator's step and voided the comp run and the model
testbench. Removing the track-to-track couplings from the extracted netlist
gave back 0.35 mV, while removing every bottom-plate coupling did not help. A
phase and its complement now never run side by side: p1 goes up the west side
and p1b up the east, p1 to p1b is 0.25 fF and p1 carries 35 fF. The residue
error is 0.371 mV at tt with the earlier core, and the p1d lag is 0.343 to
0.398 ns over the corners (`signoff sim signoff/liftresidue.toml phases`,
extracted mdac).

1.21 Switch resistance in the ratio bench
-----------------------------------------

The first ratio testbench of mdac read each capacitor as ``|I|/(ω|V|)``, which
folds the reference switch's on-resistance into it and gave +0.0055% at
ss_cold. It now takes ``C = 1/(ω|Im Z|)``, which gives -0.0012% there.

1.22 Input kick in the model's step run
---------------------------------------

The first CI run with both blocks drawn missed model_agreement at two corners
(9.29 mV at ff_cold, 2.30 mV at tt). The model's settling parameters had come
out at 1.7 to 5.4 ns of time constant and up to 24.7 ns of start delay, where
the previous core gave 1.3 to 2.6 ns, so the model's residue was still
settling at the end of p2. The step run changes its input in the middle of
p2, as the ramp does, and the extracted mdac couples each input to both bottom
plates of its side by about 12 fF (vinp to bot_fp 11.8 fF, to bot_sp
11.4 fF), mostly between the interleaved source and drain strips of the
six-finger sampling switches. The input step kicked the differential output by
5.8 mV 25 ns into p2 (ff_cold), and the kick decayed with the loop's own time
constant, but it lay outside the narrow error band, so the band exits read it
as a slow tail. The kick lands on nodes that the switches hold at low
impedance, so it decays fully and no ramp row moved. The step run now changes
its input 5 ns into p1 of each period.

1.23 Near-threshold ramp samples off the threshold
--------------------------------------------------

The ramp places one sample 0.05 mV either side of each comparator threshold as
comp measures it at tt with nominal devices, and scripts/gen_ramp.py still
held the ±195.46 mV of the schematic mdac. With mdac extracted the model
testbench of run K already measured +196.63 and -196.53 mV at tt, so both
samples of each pair sat on one side of the threshold. The power-down
devices moved it again, by -1.0 mV from the ladder switch and +1.0 mV from
clkgen's new phase-input gates (`signoff sim signoff/liftresidue.toml comp
--corner tt --samples 0` on scratch copies with neither change, with the
clkgen change alone and with both: 196.62, 197.62 and 196.64 mV). The
generator now holds the ±196.607 mV that the finished tree gives (+196.64
and -196.57 mV).

1.24 Phase-input gates of clkgen
--------------------------------

The first NOR of phi1 and pd, with the series devices doubled and the 1 um
NMOS kept, slowed the fall of a1 by about 11 ps (p1 rise 0.2763 to
0.2876 ns, ck fall 0.4525 to 0.4638 ns) and moved the p2 edges by up to 6 ps,
though the phase rules still held. Resizing the NOR to 1.3 um NMOS, a 6.3 um
phase PMOS under a 9 um pd PMOS at L = 0.18 um, and the NAND of phi2 to
1.45 um series NMOS brought every figure of the phases testbench at tt back
within 1.5 ps (`signoff sim signoff/liftresidue.toml phases --corner tt`).

1.25 Flow run with a relative work folder
-----------------------------------------

flow/run.sh runs make in $FLOW_HOME, so a relative SIGNOFF_DIR put the
flow's work folder under the installed flow and the run ended with
6_final.odb missing. signoff passes an absolute folder, and a run by hand
must do the same (`SIGNOFF_DIR=$PWD/build/... bash flow/run.sh`).

1.26 Icarus and the power-down testbench
----------------------------------------

In the new power-down testbench of stage_code, ``$isunknown`` on the
concatenation of invalid, impossible and code failed all 314 samples though
every printed value matched, because Icarus evaluates it wrongly there. The
testbench compares with ``!==`` against a reference that is always known,
which still catches X and Z.

1.27 Latches in the power-down operating point
----------------------------------------------

With pd high the first operating point of the wake testbench put hp, hn, lp
and ln all at 0.854 V and drew 84 uA from vdd at the start, though ngspice
reported that gmin stepping had completed. The SR latches had settled at
their metastable balance, which a long power-down never leaves. A .nodeset
did not hold them, so the testbench sets each latch to one of its states by
.ic, and wake.py fails a run whose latches are not at the rails at the start
and in the standby window (`signoff sim signoff/liftresidue.toml wake
--corner tt`).

1.28 Wake testbench opened in phi1
----------------------------------

The first wake testbench opened in phi1, where the next stage's bottom plates
float at their own balance. Its first phi2 pulled the output common mode
from 0.978 to 0.741 V at tt, so the run woke from a state that no long
power-down leaves. The run now opens in phi2 with the next stage's switches
closed on the outputs, and the output common mode holds at 0.97284 to
0.97286 V through the power-down periods.

1.29 Sample count of the wake testbench
---------------------------------------

The wake testbench first ran 38 periods after pd falls. Cut to 30 for CPU
time, since wake_up needs at most 20 periods and 8 settled ones, its post
failed with "30 samples after a warm-up of 6, expected 36", because the deck
wrote the expected count as a constant. It now writes nwake - 2. One run at tt
with both cases took 274 CPU-s (`/usr/bin/time -v signoff sim
signoff/liftresidue.toml wake --corner tt`).

1.30 Comparator that did not flip at 1 mV
-----------------------------------------

The first CI run with the power-down devices failed comparator_threshold,
because the decision-time run of sample 18 at tt found no decision. The new
devices change the order of the mismatch draws, and that sample's hi
comparator (threshold 176.65 mV) did not flip at 1 mV beyond its threshold
after an opposite decision, though it flips at 2 mV in 0.533 ns (its deck,
rerun with 1, 2, 3, 5 and 10 mV). The search finds each threshold after a
decision on the same side, so a threshold that moves by more than 1 mV with
the previous decision leaves the timed run undecided. The testbench now
doubles the overdrive up to 8 mV until the comparator flips and prints the
overdrive beside the decision time. The cause of the 1 to 2 mV shift is not
isolated and stays in signoff/pending as comp_flip.

The shift was later traced to the simulator and not the circuit (section 1.34).

1.31 Mirror-image redraw of the core
------------------------------------

The core was redrawn so that each half is the mirror image of the other about
the core's axis, with every net exchanged for its partner (d3 for d4, inp for
inn and so on). The input pair and the mirror row keep their common-centroid
order, but their gate bars are split at the axis, so inp drives the top bar on
the left and the bottom bar on the right, and inn the other two halves. The
mirror row is handled the same way with d3 and d4. Every gate bar has a stub at
both ends of its row, and the switch row has its substrate and well ties on
both sides. A net that stays in one half shares its track line with its
partner, and a net that crosses the axis (x1, d3, c3b, inp) has a line of its
own, placed mirror-wise to its partner's about the middle of the band. Each
trunk takes the vertical span of its partner. M9 and M10 stand in a row of
their own, so the drawing holds for any length from 1 to 2 um.

The failures met during the redraw are listed below. LVS matched at every
step, and both DRC decks were clean in the end.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Symptom
     - Cause and fix
   * - npc.2 at the axis of the mirror row and the pair row, KLayout only
     - Each half of a split gate bar had its own npc, 0.09 um from the other.
       One npc now covers both halves.
   * - Script stopped at M9 with L = 2 um
     - A row takes one device size, and M9 shared its row with M11a. M9 and
       M10 now form their own row, and the M11a and M12a rows beside it share
       its vbnc stubs.
   * - d3 0.30 fF above d4, with 0.51 fF more to vss
     - The top and bottom lines of the mirror row's band faced different
       neighbours, and the d4 line sat near the vbdc bar of the DC-path row.
       vss lines now run along both edges of that band.
   * - C(rno, outn) 1.11 fF against C(rpo, outp) 0.96 fF
     - The refresh lines were three lines from outn but five from outp. The
       refresh nodes now change lines at the axis (rng and rpo above the
       outputs, rno and rpg below), which needs the refresh trunks at three
       separate positions beside the capacitor columns.

1.32 Matched pairs after the redraw
-----------------------------------

The total capacitance of each matched net before and after the redraw is
listed below, summed over every capacitor on the net by scripts/pair_caps.py.
The figures before come from `signoff extract signoff/ota_core.toml ota_core`
on the previous drawing, and those after from `signoff run
signoff/ota_core.toml` on the redrawn core, both extracted.

.. list-table::
   :header-rows: 1

   * - Pair
     - Before (fF)
     - Difference
     - After (fF)
     - Difference
   * - y1/y2
     - 33.86/32.99
     - +0.87
     - 34.93/34.93
     - 0.00
   * - s1/s2
     - 12.30/11.50
     - +0.80
     - 13.03/13.03
     - 0.00
   * - x1/x2
     - 26.26/25.68
     - +0.57
     - 33.46/33.45
     - 0.00
   * - d3/d4
     - 33.22/33.12
     - +0.09
     - 46.70/46.71
     - -0.01
   * - c3b/c4b
     - 10.92/10.87
     - +0.05
     - 15.34/15.33
     - +0.01
   * - c3c/c4c
     - 3.97/4.24
     - -0.27
     - 4.18/4.18
     - 0.00
   * - outp/outn
     - 65.14/65.26
     - -0.12
     - 66.61/66.62
     - -0.01
   * - inp/inn
     - 11.39/11.31
     - +0.08
     - 16.75/16.75
     - 0.00
   * - rpo/rno
     - 7.16/7.40
     - -0.24
     - 8.22/8.21
     - +0.02
   * - rpg/rng
     - 7.93/8.20
     - -0.28
     - 9.58/9.62
     - -0.03

The couplings of each pair to outp and outn, to cmfb and to inp and inn now
agree within 0.01 fF between the halves, against up to 0.55 fF before (rpo to
cmfb 0.29 fF, rno to cmfb 0.84 fF). The drain and source areas and perimeters
that the extraction gives the devices on each net are equal between the halves
as well. The split gate bars and the lines that join them add wiring, most of
it on d3 (+13.5 fF), x1 (+7.2 fF) and inp (+5.4 fF). The core measures 71.31 × 74.69 um (ota_core.area_um2 = 5326.1,
5250.7 before) with 765.3 fF of extracted wiring capacitance (673.3 fF
before). With M9 and M10 at L = 2 um in a scratch copy, DRC and LVS passed,
every pair stayed within 0.02 fF and the core measured 87.25 × 74.69 um
(6516.7 um², 782.0 fF of wiring, `signoff run signoff/ota_core.toml --only
drc,lvs,pex`, extracted).

The output common mode now moves -0.07 mV per volt of differential output at
tt (898.94 mV at -0.7 V, 898.84 mV at +0.7 V), where run N gave +0.50 mV per
volt, and +0.03 mV per volt at 20 MS/s (scripts/cm_slope.py on `signoff sim
signoff/liftresidue.toml ramp --corner tt --samples 0`, extracted core and
mdac). The uneven inner pairs were therefore the cause of most of the slope.
The same run gives a residue error of 0.419 mV and a common-mode error of
0.035 mV at the first sample (0.46 mV in run N). The other corners have not
been run on the redrawn core. The open-loop DC gain is unchanged at 71.92 dB at
ff_hot and 78.71 dB at best (`signoff run signoff/ota_core.toml`, extracted).

With M9 and M10 at 3.75/1.5 um (section 2.2) the core measures 79.25 ×
75.44 um (ota_core.area_um2 = 5978.6) with 776.9 fF of extracted wiring
capacitance, and every pair above stays within 0.03 fF (x1/x2 34.85/34.85 fF,
d3/d4 47.40/47.41 fF, run P of section 2.2). Over the ramps of run P the
output common mode moves -0.17 (ss_cold) to -0.03 mV per volt (ff_cold) at
10 MS/s and -0.14 to +0.13 mV per volt at 20 MS/s, so the output common mode
shifts by at most 0.27 mV between -0.8 and +0.8 V differential (scripts/cm_slope.py
on each corner's ramp, extracted core and mdac).

1.33 Mismatch runs under a changed clock period
-----------------------------------------------

The mismatch target first ran the 20 MS/s rows beside the 10 MS/s ones, which
doubled its ramps. With ``--at tclk=1e-7`` only the 10 MS/s ramps run, but
signoff sim then names each run folder CORNER_tclk_1e-07_sample_N, where
scripts/mismatch_spread.py would have taken the whole prefix for the corner and found no
samples of ss_hot. The script was mended before run Q and strips conditions whose values start with a
digit, which keeps a corner such as ss_cold_rclow apart from ss_cold, and a
test covers both names.

1.34 Comparator memory traced to the transient tolerance
---------------------------------------------------------

Sample 18 of the 30 comparator samples at tt needed 2 mV beyond its searched
hi threshold to flip after an opposite decision (section 1.30). Its seed was
rerun by hand with the hi threshold bisected to 0.016 mV after a high and
after a low decision, each made 50 mV away from it. At ngspice's default
reltol of 1e-3 the two thresholds were 176.486 and 177.861 mV. Just before
the evaluation the comparator's nodes differed by no more than 40 uV between
the two cases (drains 40 uV, tails 28 uV, inputs 2 uV, taps 3 uV), so no node
but the SR latch's outputs carried the decision across the reset. This rules
out the tails, the precharge, the input network's charge, the ladder taps and
body or well effects.

At that tolerance every change to the circuit moved the shift, in either
direction. The NOR latch driven through ideal copies of set and reset gave
none, two more inverters a side gave -1.0 mV, ideal input sources gave
+0.53 mV, and one idle transistor appended to the comparator, which changes
only the mismatch draws after it, gave +0.97 mV. With a tighter tolerance the
shift fell to 0.23 mV at 1e-4 and to none at 1e-5 and 1e-6, where the
thresholds were 176.470 and 176.455 mV after either decision, with or
without the extra inverters.

The memory was an error of the time-step control near a metastable
decision, which follows the waveform that came before it. The comparator is
unchanged, and the comp testbench now runs at reltol 1e-5. It prints the
overdrive at which the hi comparator flips after an opposite decision
(1 mV first, then 0.5 mV, or 2, 4 and 8 mV after a miss), the decision time
at 1 mV, and the kickback of both comparators onto vinp and vinn. Two own
rows hold the first two on the 30 samples at tt, comparator_flip (1 mV) and
comparator_decision (1 ns). On the schematic comparator every sample flipped
at 0.5 mV, in 0.533 to 0.547 ns (`signoff sim signoff/liftresidue.toml comp
--corner tt --samples 30`). The extracted comparator's figures are in the
datasheet, section 4.7. A comp run now takes 72.8 CPU-s at tt against 43.5
CPU-s before (`/usr/bin/time -v signoff sim signoff/liftresidue.toml comp
--corner tt --samples 0 -j 1`). The default tolerance had moved the searched
thresholds of the same samples by -2.9 to +2.5 mV.

The comparator's own testbench (benches/comparator.sp) met the same error,
4.06 and 4.43 mV of threshold at ff_cold and ff_hot against 0.13 mV at tt on
the extraction, and runs at 1e-5 as well.

1.35 Drawing the comparator
---------------------------

The first extraction of the comparator gave a decision time of 1.04 ns at tt
in the comp testbench, against 0.496 ns on the schematic, and a threshold
error of 11.46 mV. Every node ran on strips over the whole device band, on
full-width second-metal lines and third-metal trunks, and the SR latch sat two
tap rings above the latch, which left 11.2 fF on each drain and 14.4 fF on
each latch node. The strips now end at their farthest via, the latch nodes
and the NOR outputs are strapped straight across their well edges, the set
and reset drivers sit in their own ring against the latch PMOS, and no trunk
crosses the latch. The latch nodes carry 7.0 fF and the outputs 3.8 fF, and
the decision takes 0.80 ns at tt (section 2.3 for ss_cold).

Three asymmetries were found in the extraction and drawn out. drain_p
coupled 1.47 fF to inp against 0.59 fF from drain_n to inn, because the inp
line ran beside the long drain_p line, so the gate lines now run at the band
edges beside their own gate bars with a vss line between them and the drain
lines. latch_n had 0.28 fF more to vdd than latch_p, because only one gate
stub crossed the vdd line; the line orders are now mirror images. drain_p
and drain_n trade about 0.87 fF to the two tail nodes, which the ABBA rows
make and which both sides carry alike.

Trimming the strips first broke the first-metal enclosure of the contacts
(m1.4 and m1.5 in 37 and 62 places), because a strip stopped at the
diffusion edge while its contact column starts 15 nm inside it. The strips
run 100 nm beyond the diffusion. LVS then split latch_p and latch_n in two,
because the strap's via window stopped 30 nm short of the precharge row's
line. The window reaches the gap above the row.

1.36 Drawing the ladder
-----------------------

The power-down switch of twelve fingers gave a tap error of 1.17 mV at
ff_hot on the schematic, over the 1 mV of tap_error, and 24 fingers left only
0.02 mV on the rc extraction. Extra vias on the string's end pads took
0.03 mV off, and the switch now has 36 fingers (0.389 mV at ff_hot on the
schematic and 0.737 mV extracted). Its leakage in power-down is 121 pA at
ff_hot on the schematic, against the 10 nA of standby_pins. The drawn ring
first broke licon.1 to licon.3 at its corners, where the side contacts
overlapped those of the top and bottom sides, and the 0.26 um first-metal
strips over the switch's contacts broke m1.5. The side contacts now start
0.8 um from each corner and the strips are 0.29 um wide.

Magic's resistance extraction gives the string's junctions unequal
resistances although they are drawn alike: 11.5 ohm at each of the four inner
junctions, 21.3 ohm at the tap_hi and tap_lo junctions, 1.7 ohm at the vcmo
junction and 13.6 ohm from the top unit to the switch. Each strap holds about
0.1 ohm of metal. The differences largely cancel in the taps, and the
resistance above the string accounts for most of the 0.3 mV between the
schematic and the extraction.

1.37 Model codes at ff_hot with the drawn comparator
----------------------------------------------------

The first clean-clone run with the comparator and the ladder drawn (run R of
the design review) failed model_codes at ff_hot with one code. The model
took the thresholds of the comp testbench, +194.97 and -194.39 mV at reltol
1e-5, and the transistor ramp at the default reltol decided +1 at +192.92 mV,
2.05 mV below that threshold, while it decided 0 at +193.02 mV. Both
near-threshold samples of the lo side, 1.4 mV inside its threshold, came out
-1. The same ramp at reltol 1e-4 (`signoff sim signoff/liftresidue.toml ramp
--corner ff_hot --samples 0 --at tclk=1e-7` on a scratch copy) decided 0 on
all four samples, as the thresholds of the comp testbench say. The ramp's
comparators carried the time-step error of section 1.34, about 2 mV at
ff_hot, and the near-threshold samples, placed at the typical thresholds,
sit 2.0 mV from those of ff_hot. The ramp testbench, and with it the model's
transistor ramp and step, now runs at reltol 1e-4. The residue error at
ff_hot moved from 0.586 to 0.571 mV, and one ramp took 372 CPU-s against
253 CPU-s at the default (both beside two other runs). At 1e-5 the ramp gave
the same codes and 0.575 mV in 711 CPU-s, so 1e-4 is kept.

2 Attempts at missed limits
===========================

2.1 Input-referred noise
------------------------

The first complete stage gave 314 uVrms against the specification's 250 uVrms
(`signoff sim signoff/liftresidue.toml noise --corner tt`, schematic), with
91 uV of sampled kT/C and 301 uV from the amplify phase. The .noise
contributions of the same deck, printed by hand, showed the d3 and d4 nodes in charge: the DC-path sinks M3c and
M4c gave 33% of the output noise power, the mirror diodes M3b and M4b 26% and
the output mirrors M3a and M4a 11%, because every current noise at d3 reaches
the output through the mirror gain of 10/3. The split input pair itself ran at
a gm/Id of only 11.

Attempt 1 made three changes. M3c, M4c and their bias replica became
W = 8 um, L = 2 um, which lowers gm/Id from 15 to 9 at the same 20 uA and
removes almost all of their 1/f noise; these devices carry no signal, so their
length costs nothing in speed. The input units were widened from 8 to 16 um,
which raises the signal transconductance against every mirror term. A 0.3 pF
MIM capacitor on each output narrows the noise bandwidth. The same bench then
gave 225 uVrms (kT/C 91 uV, amplify phase 206 uV), which meets the limit. At
typical the ramp's residue error went from 0.70 to 0.50 mV, the phase margin
from 91 to 87 degrees, and the 20 MS/s residue stayed under 0.6 mV
(`signoff sim signoff/liftresidue.toml ramp --corner tt` and `loop`,
schematic). The
remaining contributors are M3b and M4b, whose length is held near 0.3 um by the
mirror pole.

2.2 DC gain, stretch row
------------------------

The stretch row asks for 72 dB at every corner. The full corner run after the
noise fix (`signoff run signoff/liftresidue.toml`) gave 68.4 dB at ff_hot and
71.0 dB at ss_hot, against 72.6 dB at typical (schematic). The large-signal
gain at ±0.8 V, which the review asks to hold 66 dB, was 63.5 dB at ss_hot and
65.1 dB at ff_hot. At ff_hot the output resistance was 2.1 Mohm on the NMOS side,
set by the short M3a under an L = 0.5 um cascode, against 5.2 Mohm on the PMOS
side.

Attempt 1 lengthened the output cascodes to L = 1 um at the same current
density: M9 and M10 to W = 24 um, M7 and M8 to W = 80 um, M11a and M12a (which
set the M3b drain voltage to match M3a) to W = 9 um, and their bias replicas
with them. The ota decks that signoff had written, run by hand with these
sizes, gave 71.5 dB at ff_hot with the NMOS cascodes alone and 74.0 dB with
both. The longer cascodes raised the noise from 225 to 239 uVrms at typical.
M11b and M12b, which only keep the DC path saturated, went back to
L = 0.5 um, which brought it to 235 uVrms (`signoff sim
signoff/liftresidue.toml noise --corner tt`, schematic). At typical the
residue error fell from 0.49 to 0.27 mV and the CM phase margin in p1 from
79 to 67 degrees, because the wider M7 loads the CM path at its source
(`signoff sim signoff/liftresidue.toml ramp --corner tt` and `loop`). The
corner figures are in the README's results table. The full corner run gave
73.8 dB at ff_hot, which meets the stretch row at every corner, and a
large-signal gain of at least 66.6 dB. The 20 MS/s stretch row, at 1.61 mV
before, rose to 2.18 mV at ss_hot. The larger cascodes add capacitance at x1, which
is the likely cause of the slower settling there, though no run has isolated
it yet.

The split repair raised each output branch to 47.9 uA and left 71.92 dB at
ff_hot. The NMOS side sets the output resistance there: the op testbench gives
about 2.8 Mohm for M9 over M3a against 14 Mohm for M7 over M5 at ff_hot (the
cascode's gm/gds times the resistance of the device under it, schematic). Only
M9, M10 and their replicas xr9 and xn5 were resized, since longer M7, M8, M11a
and M12a cost CM phase margin and noise. M11a keeps L = 1 um, so x1 and c3b
stay at one voltage only if M9 runs at the Vgs of M11a. The finger width was
therefore swept at L = 1.5 um and compared with L = 2 um. Each line of the
sweep below comes from `signoff sim signoff/liftresidue.toml ota loop
--schematic --corner ff_hot,ss_hot,ss_cold` and from the op testbench at the
five corners with c3b printed as well (scratch copy, schematic).

.. list-table::
   :header-rows: 1

   * - M9 finger W/L (um)
     - DC gain, ff_hot (dB)
     - Large-signal gain, ss_hot (dB)
     - Phase margin, ss_cold (deg)
     - x1 - c3b over the corners (mV)
   * - 3/1, landed
     - 71.92
     - 65.43
     - 74.67
     - 0.4 to 4.6
   * - 3/1.5
     - 73.39
     - 65.55
     - 71.71
     - -13.5 to -9.9
   * - 3.75/1.5
     - 73.75
     - 66.62
     - 70.71
     - 0.6 to 6.8
   * - 4/1.5
     - 73.82
     - 66.86
     - 70.39
     - 4.3 to 11.3
   * - 4.5/1.5
     - 73.92
     - 67.25
     - 69.75
     - 10.3 to 19.3
   * - 3/2
     - 73.97
     - 64.84
     - 68.30
     - -29.5 to -25.4
   * - 3.75/1.5, xrn 28 um
     - 74.87
     - 66.28
     - 70.75
     - 0.4 to 6.8

At W = 3 um the longer device needs more Vgs than M11a, so c3b sits above x1
and M3b sees more drain voltage than M3a. Its higher saturation voltage also
costs large-signal gain at the low output (-0.4 V a side), which a wider
finger gives back. A 3.75 um finger holds x1 within 7 mV of c3b, as close as
the landed core. A longer shift resistor xrn (28 in place of 25 um) lifts x1
and c3b by about 20 mV, which lowers the M3a conductance and adds 1.1 dB at
ff_hot, but it takes the same 20 mV from M9 at the low output and leaves
0.28 dB of large-signal margin at ss_hot. It was not taken. No length under
1.5 um was run, because 3/1.5 already missed the large-signal budget.

Attempt 2 took M9 and M10 to eight fingers of 3.75/1.5 um, with xr9 and the
three xn5 fingers at the same size. On the drawing before the mirror-image
redraw, M11a and M12a had to leave the cascode row for the band of the DC
path, because a row holds one finger size, and the core measured 70.56 ×
74.39 um (5249 um²). The figures of that drawing are listed below. dc_gain and lsg_gain come from
`signoff run signoff/ota_core.toml -j 3` (DRC, LVS and faults passed),
pm and cm_pm from `signoff sim signoff/liftresidue.toml loop noise -j 3
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, both on the extracted core and
mdac, and the saturation margin from `signoff sim signoff/core_op.toml op -j 3`
on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - Large-signal gain (dB)
     - Phase margin (deg)
     - CM phase margin (deg)
     - Smallest saturation margin (mV)
   * - tt
     - 77.10
     - 73.39
     - 78.29
     - 72.71
     - 83.6 (M5, M6)
   * - ss_cold
     - 79.78
     - 75.63
     - 68.31
     - 72.11
     - 84.0 (xn4)
   * - ss_hot
     - 76.71
     - 66.64
     - 77.65
     - 72.92
     - 98.0 (M5, M6)
   * - ff_cold
     - 77.56
     - 75.51
     - 76.89
     - 72.75
     - 70.0 (M5, M6)
   * - ff_hot
     - 73.75
     - 69.87
     - 79.09
     - 73.24
     - 63.0 (M1b, M2b, xr1b)

The noise at tt rose from 213 to 216.0 uVrms (same loop and noise run). The
ramp on the extracted core and mdac (`signoff sim signoff/liftresidue.toml
ramp -j 3 --corner tt,ss_hot,ff_hot --samples 0`, which runs 10 and 20 MS/s)
gave the residue errors and first-sample common-mode errors below, and
0.468 mA of supply current at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Residue, 10 MS/s (mV)
     - CM at the first sample, 10 MS/s (mV)
     - Residue, 20 MS/s (mV)
     - CM at the first sample, 20 MS/s (mV)
   * - tt
     - 0.361
     - 0.462
     - 0.343
     - 0.602
   * - ss_hot
     - 0.389
     - 0.381
     - 0.373
     - 0.692
   * - ff_hot
     - 0.586
     - 0.540
     - 0.634
     - 0.508

Every target of the output stage is met at every corner run. The residue at
ff_hot fell from 0.69 to 0.59 mV but stays over the 0.5 mV goal, with a
common slope of 0.99934 in place of 0.999216. The phase margin at ss_cold fell
2.4 degrees from schematic to extraction, which leaves 5.3 degrees over the
63 degree budget.

The mirror-image redraw (section 1.31) takes the same sizes, with M9 and M10
in a row of their own and M11a and M12a in rows beside it. Its extraction adds
wiring on x1 and d3, which lowers the phase margin at ss_cold from 68.31 to
67.04 degrees, still 4.0 degrees over the budget. The gains do not move. The
figures of the core as it now stands, extracted with mdac, are listed below
(run P: `signoff run signoff/ota_core.toml -j 3`, SIGNOFF PASS, `signoff sim
signoff/liftresidue.toml loop noise -j 3` and `signoff sim
signoff/liftresidue.toml ramp -j 5 --samples 0`, each at the five corners).

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - Large-signal gain (dB)
     - Phase margin (deg)
     - CM phase margin (deg)
     - Residue, 10 MS/s (mV)
     - Residue, 20 MS/s (mV)
   * - tt
     - 77.10
     - 73.39
     - 76.99
     - 73.15
     - 0.355
     - 0.318
   * - ss_cold
     - 79.78
     - 75.63
     - 67.04
     - 72.55
     - 0.241
     - 0.261
   * - ss_hot
     - 76.71
     - 66.64
     - 76.46
     - 73.32
     - 0.379
     - 0.261
   * - ff_cold
     - 77.56
     - 75.51
     - 75.42
     - 73.19
     - 0.396
     - 0.365
   * - ff_hot
     - 73.75
     - 69.87
     - 77.95
     - 73.65
     - 0.570
     - 0.607

The noise at tt is 216.1 uVrms. dc_gain_stretch is met at every corner, with
73.75 dB at ff_hot, and so are the core's own rows for 73 dB at mid-scale and
66 dB at ±0.8 V. The residue at ff_hot, 0.570 mV with a common slope of
0.999359, stays 0.07 mV over the 0.5 mV goal. That goal is not a row, and no
further attempt was made on it.

2.3 Comparator decision at ss_cold
----------------------------------

The plan's decision budget is 1 ns at 1 mV beyond the threshold after an
opposite decision. The schematic comparator decides in 0.53 ns at tt and
0.74 ns at ss_cold (default tolerance). Drawn, it decides in 0.80 ns at tt and
1.227 ns at ss_cold (`signoff sim signoff/liftresidue.toml comp --corner
ss_cold --samples 0`, nominal devices, extracted comparator and ladder,
reltol 1e-5, run S of the design review). At ss_cold the drains reach half the supply 0.18 ns after ck,
the latch nodes fall together to about 0.85 V by 0.5 ns and only then part,
with a time constant of about 0.13 ns, because at -40 C and 1.7 V the latch
devices are barely on there. The set inverter and two NOR gates follow, and
hi_p crosses half the supply 1.19 ns after ck (default tolerance). Removing
the extracted capacitance of the latch nodes took 0.34 ns off, that of set,
reset and the outputs 0.26 ns, and that of the drains almost nothing. The
comparator_decision row at tt is met, and the miss at ss_cold stays open as
comp_decision_ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - Attempt
     - Change
     - Decision at ss_cold
   * - 1
     - Routing. Trunk-routed latch (9.75 fF a latch node, 6.9 fF an
       output), then strapped latch nodes (6.88 fF), then strapped NOR
       outputs (3.85 fF an output)
     - 1.365, 1.249 and 1.193 ns, default tolerance; 1.227 ns at 1e-5
   * - 2
     - Device widths scaled in the extracted netlist of the last drawing,
       one group at a time: set and reset inverters ×2, NOR gates ×2, latch
       ×2, tails ×2, and mixes of them
     - 1.219, 1.139, 1.236 and 1.174 ns; best mix 1.090 ns (tails ×2, NOR
       ×2, inverters ×1.5, latch ×1.5), default tolerance
   * - 3
     - The latch NMOS pair as nfet_01v8_lvt at the same size, with the NOR
       gates, their PMOS, the tails and the inverters widened, in the same
       edited netlist
     - 1.066 ns with the LVT pair alone (default tolerance); 1.015 ns with
       NOR ×2, NOR PMOS ×4, tails ×1.5 and 0.996 ns with NOR ×3, NOR PMOS
       ×6, tails ×2, inverters ×1.3 (1e-5)

The wider devices of attempts 2 and 3 would bring wiring of their own, which
the edited netlists leave out, so the best of them leaves no margin once
drawn. The budget needs a latch that regenerates from a lower common mode, or
an output stage with fewer gates after the latch, and not wider devices. The
decision time at ss_cold is printed and judged by no row, and the 20 MS/s
residue at ss_cold holds its row on the drawn comparator, 0.268 mV in run S.

3 Sizing before the layout
==========================

3.1 Fingers
-----------

The kit's models are binned by width, and LVS merges parallel fingers, so a
schematic of single wide devices would match a fingered layout and still
simulate other currents. The core and every replica of a core device in the
bias block are therefore written one instance per finger, at the widths that
the layout draws. The finger widths are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Devices
     - Finger W/L (um)
     - Fingers
   * - M0, M0b
     - 5/0.5
     - 8 each
   * - M5, M6
     - 5/0.5
     - 10 each
   * - M1a, M2a; M1b, M2b
     - 8/0.5 (LVT)
     - 2; 6
   * - M13, M14
     - 8/0.5 (LVT)
     - 2 each
   * - M3a, M4a; M3b, M4b
     - 1.5/0.3
     - 10; 3
   * - M11a, M12a
     - 3/1
     - 3 each
   * - M9, M10
     - 3.75/1.5
     - 8 each
   * - M3c, M4c
     - 4/2
     - 2 each
   * - M11b, M12b
     - 4.5/0.5 (LVT)
     - 2 each
   * - M7, M8
     - 10/1
     - 12 each

The table follows spice/irfc_ota.sp. Its earlier form gave eight fingers for
M5, M6, M7 and M8 and one for M11b, which the netlist never had.

The mirror unit of 1.5 um gives the 10:3 split in whole fingers. The cascode
finger of 3 um first gave M11a and M9 the same density (3:8 fingers for
20:53.3 uA), and M9 now takes a finger of 3.75/1.5 um at the same Vgs
(section 2.2). The ota testbench at the five corners on the fingered schematic
(`signoff sim signoff/liftresidue.toml ota --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`)
gave a DC gain of 72.7 dB at ff_hot (76.5 dB at typical) against 73.8 dB
before, a large-signal gain at ±0.8 V of at least 65.9 dB (ss_hot), an
output common mode of 895.8 to 901.4 mV and an M3b current of 13.4 to
16.4 uA. The large-signal gain at ss_hot is 0.1 dB under the 66 dB that the
error budget assumes, while the ramp's residue error at ss_hot stays near
0.3 mV once the common mode has settled. The DC sweep of the ota testbench
took about 2 CPU-min a corner on the fingered netlist, against 1 s before.

3.2 Noise margin
----------------

The noise estimate was the thinnest row, so the output band limit was weighed
against the 20 MS/s settling. The figures below come from `signoff sim
signoff/liftresidue.toml noise loop ramp --corner tt --samples 0` on copies of
the fingered schematic with each capacitor value (schematic). Current was not
raised, because the DC path is fixed at 20 uA, so more tail current changes
the IRFC split and every density with it.

.. list-table::
   :header-rows: 1

   * - Band limit per output
     - Noise (uVrms)
     - Unity gain (MHz)
     - CM margin in p1 (deg)
     - Residue at 20 MS/s, tt (mV)
     - Supply (mA)
   * - 0.30 pF
     - 229.9
     - 79.5
     - 66.0
     - 0.48
     - 0.407
   * - 0.45 pF
     - 216.5
     - 71.6
     - 71.8
     - 0.67
     - 0.407
   * - 0.60 pF
     - 206.3
     - 65.2
     - 75.2
     - 0.81
     - 0.407

At ss_hot the ramp at 20 MS/s, read from its 11th sample on to leave out the
unsettled start, gave 0.66 mV with 0.30 pF and 0.92 mV with 0.45 pF
(`signoff sim signoff/liftresidue.toml ramp --corner ss_hot`, schematic). The
stage takes 0.45 pF, which gives the noise row 34 uV of margin and keeps the
20 MS/s residue under half its limit.

4 Crossings
===========

Each block's shortest testbench was run once, outside CI, at the crossings
that the specification's ranges allow, by `make crossings` from
crossings/crossings.toml. ota, loop, startup and ramp place the extracted
core (capacitance only), the others are schematic, and comp took nominal
devices with the 10-step search that preceded the present one. The run was
made on the tree of the clkgen change before it was committed, and took about
62 minutes. The crossings are listed below.

.. list-table::
   :header-rows: 1

   * - Name
     - Process, supply, temperature
     - res and cap
   * - ss_cold_rclow
     - ss, 1.7 V, -40 C
     - low
   * - ff_hot_lowv_rclow
     - ff, 1.7 V, 85 C
     - low
   * - ff_hot_lowv_rchigh
     - ff, 1.7 V, 85 C
     - high
   * - ss_hot_rclow
     - ss, 1.7 V, 85 C
     - low
   * - ff_cold_rchigh
     - ff, 1.9 V, -40 C
     - high

The figures are given below in the order of the crossings above, with the
limit of the row that each feeds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Values
     - Result
   * - ramp.residue_err_mv
     - ≤ 2 mV
     - 0.292, 0.590, 0.515, 0.507, 0.269
     - met
   * - ramp.bad_samples
     - 0
     - 0 at every crossing
     - met
   * - ramp.cm_first_err_mv
     - ≤ 1 mV (ramp_start)
     - 1.027, 0.752, 0.233, 0.377, 0.269
     - missed at ss_cold_rclow
   * - ramp.idd_ma
     - ≤ 1.2 mA at tt only
     - 0.391, 0.437, 0.437, 0.429, 0.419
     - for information
   * - ota.dc_gain_db
     - ≥ 66 dB
     - 78.28, 71.92, 73.85, 72.84, 79.19
     - met
   * - ota.lsg_gain_db
     - 66 dB in the error budget
     - 75.28, 66.19, 63.92, 67.12, 75.58
     - under at ff_hot_lowv_rchigh
   * - loop.pm_deg
     - ≥ 60 degrees
     - 70.46, 82.01, 84.14, 78.56, 82.49
     - met
   * - loop.cm_pm_deg
     - ≥ 45 degrees
     - 73.50, 74.16, 74.87, 74.15, 74.31
     - met
   * - comp.thr_err_mv
     - ≤ 50 mV
     - 6.35, 3.42, 1.66, 4.20, 3.03
     - met
   * - startup.cm_err_mv
     - ≤ 20 mV
     - 0.496, 0.545, 0.990, 0.364, 1.484
     - met
   * - phases.failures
     - 0
     - 0 at every crossing (p1d lag 0.338 to 0.427 ns)
     - met
   * - decode.failures
     - 0
     - 0 at every crossing
     - met

Every block keeps working at the crossings. ramp_start missed by 0.027 mV at
ss_cold_rclow, where the CMFB's start error decays slowest, and the
large-signal gain falls to 63.9 dB at ff_hot_lowv_rchigh while the residue
error there is 0.52 mV, which stands in the open items.

The ramp now takes eight warm-up periods in place of six. The CMFB keeps about
86% of its start error a period at ss_cold and about 40% at tt, so the two
periods took the first-sample figure from 1.027 to 0.782 mV at ss_cold_rclow,
from 0.687 to 0.497 mV at ss_cold and from 0.278 to 0.045 mV at tt
(`signoff sim crossings/crossings.toml ramp --corner ss_cold_rclow` and
`signoff sim signoff/liftresidue.toml ramp --corner tt,ss_cold`, extracted
core). The crossing is kept as a row of its own in
signoff/crossing_ss_cold.toml, which holds that corner, the ramp and
ramp_start, so CI runs it without binding the other rows there. The two
periods add about 2.5% to the ramp's CPU time.

The core with the longer output cascodes and the mirror-image drawing was run
again at the crossings through the ota and loop testbenches, and the ramp at
ff_hot_lowv_rchigh, where the large-signal gain is least (`signoff sim
crossings/crossings.toml ota loop --samples 0` at the five crossings and
`signoff sim crossings/crossings.toml ramp --corner ff_hot_lowv_rchigh --at
tclk=1e-7`, extracted core and mdac). The figures are listed below in the
order of the crossings above.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Values
     - Result
   * - ota.dc_gain_db
     - ≥ 73 dB (dc_gain_mid), ≥ 72 dB (stretch)
     - 76.18, 72.94, 76.26, 72.35, 80.49
     - under 73 dB at ff_hot_lowv_rclow and ss_hot_rclow
   * - ota.lsg_gain_db
     - ≥ 66 dB (lsg_gain)
     - 73.43, 67.17, 65.30, 66.69, 77.46
     - under at ff_hot_lowv_rchigh
   * - loop.pm_deg
     - ≥ 60 degrees, 63 budgeted
     - 63.58, 78.03, 80.50, 73.08, 78.78
     - met
   * - loop.cm_pm_deg
     - ≥ 45 degrees
     - 73.31, 73.67, 73.38, 74.00, 72.75
     - met
   * - ramp.residue_err_mv
     - ≤ 2 mV
     - 0.439 at ff_hot_lowv_rchigh (0.515 before)
     - met

The large-signal gain at ff_hot_lowv_rchigh rose from 63.9 to 65.3 dB but
stays under the 66 dB of the core's own row, which is set at the five corners
of the specification, and the mid-scale gain falls under that row's 73 dB at
two crossings while it meets the stretch row's 72 dB. The residue there holds
at 0.44 mV. These cases stand in the open items as crossing_gain.

5 CPU time
==========

5.1 Cost of each testbench
--------------------------

Every testbench was timed once at tt, one at a time on one thread, with
`/usr/bin/time -v signoff sim CONFIG BENCH --corner tt --samples 0 -j 1`, on
commit 4222fa4 (99c586b with the fault targets and the loop testbench of
section 5.2), before the core's gain change, which may move the ota, loop and
ramp figures a little. The time is user plus system time, so it includes the netlist set-up
and the extraction that signoff sim makes, which cost about 2 s a call. The
ramp and wake calls made two runs each, split here by their wall times. The
crossing's ramp was timed at its own corner, ss_cold_rclow, because its
configuration has no tt. Where signoff/liftresidue.toml places them, ota_core
and mdac are extracted.

Other designers' simulations shared the machine (a load of 4 to 7 on 8
cores), and the runs took longer than the earlier timings in section 5.3:
the ramp 724 s against 239.6 s, the model 1094 s against 283 s and ota 82.5 s
against about 57 s. The ratios between testbenches are therefore the useful
part of the table, and a quiet machine will give smaller figures.

The ramp was timed again once those simulations had ended, on the core with
the longer output cascodes and the mirror-image drawing, with at most one
other run on the machine (`/usr/bin/time -v signoff sim
signoff/liftresidue.toml ramp --corner tt --samples 0 --at tclk=1e-7 -j 1`):
540.6 CPU-s, against 239.6 s for the deck of run K on the machine of the
earlier landings. The deck of the previous landing (99c586b), timed the same
way beside up to seven other runs, took 666.7 CPU-s. The new core therefore
does not make the ramp dearer, and this machine runs it about 2.3 times
slower than the one that gave 239.6 s. The ota testbench, in contrast, took
58.5 CPU-s at ff_hot alone here, against about 57 s before, so the slowdown
falls on the long transient runs, which also lose most under load (720 to
790 CPU-s a ramp with six to eight runs side by side).

The runs that CI makes are counted from the configurations, as rows ×
corners × samples, with the runs that share a bench, corner and parameter
counted once, and the reruns of the planted faults after this change in
brackets. DRC, LVS, extraction and the builds of the faulted copies are not
counted. The CPU time of one run and the runs in CI are listed below.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Configuration
     - CPU-s a run at tt
     - Runs in CI
     - CPU-min in CI
   * - ramp, 10 MS/s
     - liftresidue
     - 724
     - 10 (5 corners, 5 mismatch samples at tt)
     - 120.7
   * - ramp, 20 MS/s
     - liftresidue
     - 787
     - 5
     - 65.6
   * - ota
     - liftresidue
     - 82.5
     - 5
     - 6.9
   * - loop
     - liftresidue
     - 11.9
     - 5 (+5, IRFC mirror fault)
     - 2.0
   * - comp, nominal
     - liftresidue
     - 72.8, alone
     - 30 mismatch samples at tt, no nominal run
     - 36.4
   * - noise
     - liftresidue
     - 7.6
     - 1
     - 0.1
   * - startup
     - liftresidue
     - 232.9
     - 5
     - 19.4
   * - caps
     - liftresidue
     - 2.9
     - 0, no row
     - 0
   * - phases
     - liftresidue
     - 38.7
     - 5
     - 3.2
   * - decode
     - liftresidue
     - 78.1
     - 5
     - 6.5
   * - cm_step
     - liftresidue
     - 296.4
     - 0, no row
     - 0
   * - wake, powerup = 0
     - liftresidue
     - 308
     - 5 (+1, power-down fault)
     - 30.8
   * - wake, powerup = 1
     - liftresidue
     - 401
     - 1
     - 6.7
   * - model
     - liftresidue
     - 1094
     - 5
     - 91.2
   * - logic
     - liftresidue
     - 1.7
     - 1 (+1, dp and dn fault)
     - 0.1
   * - flow
     - liftresidue
     - 137.4
     - 1
     - 2.3
   * - ota
     - ota_core
     - 99.9
     - 5
     - 8.3
   * - mdac
     - mdac
     - 2.9
     - 5 (+5, Cf-unit fault)
     - 0.5
   * - op
     - core_op
     - 3.8
     - 5
     - 0.3
   * - comparator
     - comparator
     - 5.9, alone
     - 5 (+5, reference-finger fault)
     - 1.0
   * - ladder
     - ladder
     - 3.1, alone
     - 5 (+5, strapped-unit fault)
     - 0.5
   * - ramp
     - crossing_ss_cold
     - 757 at ss_cold_rclow
     - 1
     - 12.6
   * - Total
     -
     -
     - 110 (+22)
     - 415.0

The comp testbench now runs at reltol 1e-5 (section 1.34) and was timed
alone, 72.8 CPU-s against 43.5 CPU-s for the previous deck alone and 98.7 s
for it beside other runs, so its row is not on the footing of the others.
The comparator and ladder configurations were timed alone with their
extraction (`/usr/bin/time -v signoff sim signoff/comparator.toml
comparator --corner tt` and the same for the ladder) and run beside the
stage's on one core each.

The model's run at tt split into 81 s for the open-loop OTA, 99 s for the
thresholds, 86 s for the step, 821 s for its transistor ramp and about 1 s
for the capacitors and the replay in Icarus. The comparator's 30 samples were
not timed, and each is taken at the nominal run's 72.8 s. The ramp and the
model carry 67% of the total, and the transistor ramps alone (16 runs and
the model's five) 64%, so the ramp_cpu item stands. Run N took 196.0
CPU-min, so these timings, which predate the comparator and the ladder
drawn, were about 2.2 times those of CI then.

The whole CI run on a clean clone of the commit with the longer output
cascodes and the mirror-image core (run O of the design review) took
69.8 minutes and 512.3 CPU-min on 8 cores of this machine, against 28.5
minutes and 196.0 CPU-min for run N on the machine of the earlier landings.
The stage's configuration set the wall time, and each of its fifteen ramps
took 890 to 1110 s of wall time side by side with the other runs. CI therefore misses its 30-minute aim on this
machine, and ramp_cpu stays open with these figures.

With the comparator and the ladder drawn, the comp testbench at reltol
1e-5 and the ramp at 1e-4 (section 1.37), the clean-clone run T took
55.2 minutes and 406.2 CPU-min on 8 cores. The stage's configuration spent
3152 s on its rows and 144 s on its faults, and the comparator and ladder
configurations ran beside it on one core each, in 114 s and 29 s of their
own rows and faults. Run R, the same tree with the ramp at the default
reltol, took 34.9 minutes and 258.0 CPU-min, so the tighter ramp costs about
20 minutes of wall time. The machine ran faster in both than in run O, whose
ramp at tt took 540.6 CPU-s against 253 CPU-s at ff_hot here.

5.2 Planted faults
------------------

A fault reruns its row at every corner of that row. The IRFC mirror fault and
the Cf-unit fault each reran function_tt before, one ramp at tt each, or 1448
CPU-s at the timings above. The IRFC fault now reruns phase_margin, five loop
runs of about 12 s, and the Cf-unit fault reruns ratio_error in
signoff/mdac.toml, five mdac runs of about 3 s on the configuration's own
core. This saves about 1374 CPU-s, 23 CPU-min at these timings and about
10 CPU-min at the speed of run N.

The stage's fault phase took 272 s in run N and was set by those ramps. Its
longest rerun is now the power-down fault's wake run at tt (308 s against the
ramp's 724 s here). If the two keep that ratio at the speed of run N, the
phase shortens by about 2.4 minutes. The fault phase of a `signoff run --only faults` cannot be
timed on its own for the stage, because that run also reruns every row of
the clean tree, a whole spec run on one core.

The faulted copies gave the figures below at the five corners, on the
extracted core and mdac. The loop figures come from `signoff sim
signoff/liftresidue.toml loop` on a patched copy and equal those of the
fault's own rerun in `signoff run signoff/liftresidue.toml --only faults`,
which was stopped once it began the clean tree's rows. The ratio errors come
from `signoff run signoff/mdac.toml --only faults`, which caught both faults
of mdac. The inverted core leaves the differential loop regenerative, and
the loop testbench prints its margin 360 degrees lower, so phase_margin fails
on a negative figure at every corner.
The clean tree gives the same 71.8 to 82.5 degrees as before. Those figures
come from the tree before the core's gain change. In run O, on the core with
the longer output cascodes and the mirror-image drawing, the fault's rerun in
CI gave -99.9 degrees at tt and -108.7 (ss_cold) to -98.8 degrees (ff_hot)
over the corners, and the Cf-unit fault 11.10 % at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - loop.pm_deg, IRFC mirror fault
     - mdac.ratio_err_pct, Cf-unit fault
   * - tt
     - -96.0
     - 11.101
   * - ss_cold
     - -104.9
     - 11.102
   * - ss_hot
     - -96.7
     - 11.102
   * - ff_cold
     - -96.7
     - 11.099
   * - ff_hot
     - -95.3
     - 11.099

The Cf-unit fault takes the ratio of the p side to 10/9 (Cs 559.13 fF against
Cf 503.27 fF at tt), while the n side stays at 1.0000. The model's capacitor
ratio is the mean of the two sides, so the fault moves it to 1.0526 (Cs
559.04 fF against Cf 531.12 fF in the model testbench's capacitor run at
tt).

5.3 Earlier timings
-------------------

One ramp on the extracted core takes 218 CPU-s at typical against the plan's
3 minutes (`/usr/bin/time ngspice -b run.sp` on the deck that `signoff sim
signoff/liftresidue.toml ramp --corner tt` wrote, alone on the machine). The
settled start is cheaper than the old initial condition on the same netlist
(262 s), so the extra time comes from the extracted core and the clkgen bias.
The attempts are listed below, each on that deck at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - CPU time
     - residue_err_mv
   * - Step ceiling tclk/500, as committed
     - 218.5 s
     - 0.3366
   * - Step ceiling tclk/350
     - 207.4 s
     - 0.3310
   * - reltol 2e-3
     - 250.5 s
     - 0.3447
   * - Gear integration
     - stopped after 281 s
     - none

The step is set by the truncation error rather than by the ceiling, so the
ceiling stays at one clock edge and the budget stays open. The whole CI run
took 22.6 minutes on 8 cores and 107 CPU-min (run A of the design review),
within the plan's 150 CPU-min.

With mdac drawn and the warm-up of 0.8 us, the ramp deck of run K at tt takes
239.6 CPU-s (`/usr/bin/time ngspice -b run.sp` on a copy of that deck with its
.spiceinit, alone on the machine, giving the same 0.4311 mV and 0.4675 mA as
run K). The whole of run K took 27.3 minutes and 152.6 CPU-min on 8 cores,
within the 30 minutes of the plan and 2.6 CPU-min over its 150 CPU-min. No
attempt at the ramp's time has been made since the earlier deck.

The power-down rows added six wake runs of about 130 to 190 s each. Run L,
with the configurations one after another and the wake runs started last,
took 30.8 minutes and 176.7 CPU-min. Run M started every configuration at
once at full width: 24 runs on 8 cores slowed each ramp from about 260 to
380 s, and the run took 31.9 minutes and 208 CPU-min. Run N runs the small
configurations beside the stage's on one core each, and starts the wake runs
after the mismatch ramps, the longest runs, and before the short phase and
decode benches. It took 28.5 minutes and 196.0 CPU-min.

The testbenches added with the model and the code logic were timed on one
thread with `/usr/bin/time` around `signoff sim` at the corners given. The
model testbench stays within the plan's 6 minutes a corner, and its five
corners add about 24 CPU-min to CI. ``signoff run signoff/liftresidue.toml``
with them took 19.8 minutes on 8 cores and 122 CPU-min (run H of the design
review).

.. list-table::
   :header-rows: 1

   * - Testbench
     - CPU time
     - Split
   * - model, tt
     - 283 s
     - ramp 206 s, ota 28 s, comp 27 s, step 20 s, caps and Icarus under 1 s
   * - model, ss_cold, ss_hot, ff_cold, ff_hot
     - 300, 272, 305 and 272 s
     -
   * - decode with the code logic in d_cosim, tt
     - 26 s
     - 15 s before the logic was joined
   * - logic
     - about 1 s
     - Icarus, two testbenches
   * - flow
     - about 67 s
     - 58 s wall on 2 cores, stock flow and two timing runs

6 Mismatch at the hot corners
=============================

The switched-capacitor CMFB settles the output common mode where vcmb's
replica puts it, so device mismatch between the replica and the core moves the
output common mode directly, and no loop gain reduces it. The row
residue_mismatch holds the residue under mismatch at tt alone, so `make
mismatch` runs the ramp at 10 MS/s with ten fixed-seed mismatch samples at
ss_hot and at ff_hot, outside CI, and scripts/mismatch_spread.py prints each
sample. Run Q is that target on the core with the longer output cascodes and
the mirror-image drawing (`make mismatch MISMATCH_JOBS=6`, extracted core and
mdac, 22 ramps in about 50 minutes on 6 cores). Every sample met every row
that the ramp feeds, with no sample off the line by more than Vref/64. The
figures of each sample are listed below.

.. list-table::
   :header-rows: 1

   * - Sample
     - Residue, ss_hot (mV)
     - Output CM, ss_hot (mV)
     - Residue, ff_hot (mV)
     - Output CM, ff_hot (mV)
   * - 1
     - 0.458
     - 881.4
     - 0.696
     - 881.5
   * - 2
     - 0.485
     - 891.4
     - 0.756
     - 892.2
   * - 3
     - 0.332
     - 891.3
     - 0.499
     - 891.3
   * - 4
     - 0.400
     - 894.3
     - 0.616
     - 894.7
   * - 5
     - 0.477
     - 907.9
     - 0.734
     - 908.5
   * - 6
     - 0.375
     - 888.5
     - 0.565
     - 888.3
   * - 7
     - 0.341
     - 908.4
     - 0.509
     - 909.2
   * - 8
     - 0.428
     - 894.1
     - 0.644
     - 894.5
   * - 9
     - 0.360
     - 900.1
     - 0.552
     - 900.4
   * - 10
     - 0.476
     - 896.2
     - 0.739
     - 896.3

The output common mode spreads from 881.4 to 908.4 mV at ss_hot (mean
895.4 mV, standard deviation 8.3 mV) and from 881.5 to 909.2 mV at ff_hot
(mean 895.7 mV, 8.6 mV), against 899.3 and 899.7 mV for the nominal devices.
Each seed moves the common mode by nearly the same amount at both corners,
which is the mark of the replica's mismatch. The residue error is at most
0.485 mV at ss_hot and 0.756 mV at ff_hot, against 0.379 and 0.570 mV
nominal, so mismatch adds up to 0.19 mV at ff_hot and the worst sample stays
well inside the 2 mV of the row. Nine of the ten ff_hot samples miss the
0.5 mV goal, as the nominal device does.
