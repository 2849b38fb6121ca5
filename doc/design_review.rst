==========================
liftresidue design review
==========================

1 Findings and their coverage
=============================

The plan of the stage was reviewed before any circuit existed, and a second
reading of the plan and the specification added two cases (R2-1 and R2-2). Each
finding below gives the failing case, its severity, the fix and the test or run
that covers it. Severity is blocking where the plan as written would miss a
row of the specification. The figures of this table are from schematic
simulations, except where a status names run A, which simulates the extracted
core. The runs are named in section 2.

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 24 24 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR-1
     - blocking
     - The ladder current through the DAC's own 50 ohm reference pins shrank
       the subtracted reference by 5 mV, a three-level error that one offset
       cannot remove.
     - The ladder has its own reference pins, so the DAC pins carry no DC
       current.
     - The ramp prints the DAC-pin reference at the end of p2 and the offset of
       each D segment at every corner. The residue tests include a three-level
       segment error.
     - Closed. The pins read 800.0 mV at every corner. The raw segment
       means first gave 0.31 mV at ff_hot, and the fit of R3-2 gives 0.04 to
       0.12 mV against the review's 0.2 mV (run A, extracted core).
   * - DR-2
     - blocking
     - A top-plate-sampled load put output-dependent switch charge on the held
       residue.
     - The next stage is modelled with bottom-plate sampling, its bottom-plate
       switches opening 0.3 to 0.5 ns after its top plate, and the residue is
       read across its capacitors.
     - The ramp prints the spread of the held residue against the OTA output
       over the last 1 ns of p2 at every corner. One ramp with the load
       switches at twice their width.
     - Run. The spread is at most 0.006 mV over the corners. Doubling the
       load switches at typical, on the sizes before the cascode change,
       moved residue_err_mv from 0.5038 to 0.4982 mV.
   * - DR-3
     - blocking
     - vcmo had no source, so the CMFB refresh level floated.
     - vcmo is the ladder's middle tap, decoupled by MIM.
     - startup at every corner, and the ramp's output common mode and output
       extremes.
     - Run. An earlier corner run found 19.8 mV at ff_cold against 20 mV,
       which led to the new CMFB level in the bias block (design notes,
       section 1.3). The worst is now 1.10 mV, at ff_hot, and the ramp's
       output common mode stays within 892 to 911 mV.
   * - DR-4
     - blocking
     - The gain term at full swing, with 60 dB, used up the residue budget.
     - Gain is budgeted at ±0.8 V output, at least 66 dB, and the top devices
       are wide for headroom.
     - The ota bench prints lsg_gain_db beside dc_gain_db at every corner, and
       the ramp reaches ±0.8 V at ss_cold. The model takes its gain against
       output level from an open-loop sweep of the extracted core at each
       corner, and model_agreement is held at every corner (run H).
     - Run. The first sizes gave 63.5 dB at ss_hot and 65.1 dB at ff_hot.
       After the cascode change (design notes, section 2.2) the lowest is
       66.6 dB, at ss_hot, and 74.2 dB at typical. The residue error at
       ss_cold, with its ±0.8 V samples, is 0.29 mV.
   * - DR-5
     - blocking
     - A standard-threshold input pair left the tail no headroom at ss_cold.
     - pfet_01v8_lvt input pair, Vcmi = 0.4 V.
     - The ota bench prints the tail's margin above saturation and the M3b
       current at every corner.
     - Run. The tail margin was 376 mV and M3b carried 12.6 uA at ss_cold.
       The drawn core is probed by nets, and its tail now sits 490 mV below
       vdd at ss_cold, with d3 at 788 mV (run A, extracted core).
   * - DR-6
     - serious
     - The CM loop margin was measured in p2 only, while p1 carries far less
       load.
     - The loop bench measures the CM margin in both phases and cm_pm_deg is
       the lower.
     - loop at every corner in both phases, and one CM step during p1 at
       ff_cold.
     - Run. The loop gives 66.3 degrees worst, at ss_cold. The cm_step
       testbench at ff_cold kicks the common mode by 125 mV, which swings
       back past its starting level by 3.2% of the kick, and 0.06 mV remains
       25 ns later.
   * - DR-7
     - serious
     - At 20 MS/s the decision and slewing leave less settling time than first
       budgeted.
     - A higher unity-gain budget for 20 MS/s.
     - residue_20msps (stretch) at every corner.
     - Closed. 2.18 mV at ss_hot after the cascode change, set by the
       unsettled first sample (R3-1). With the settled ramp it is 1.19 mV at
       ss_hot (run A, extracted core).
   * - DR-8
     - serious
     - Slow threshold ramps would take about 150 CPU-min for 30 comparator
       samples.
     - The comparator bench bisects each threshold within one run.
     - Each testbench timed on one thread, and one whole CI run on 2 cores.
     - Run. Each testbench was timed on one thread (section 2), and one
       whole CI run held to two cores took 31.6 minutes.
   * - DR-9
     - minor
     - The argument for the mirror pole ran the wrong way.
     - Mirror length held near 0.3 um.
     - phase_margin at ff_cold.
     - Run. 82.3 degrees at ff_cold, and 79.5 degrees with the extracted
       core (run A).
   * - DR-10
     - minor
     - A monotonic ramp never steps D from +1 to -1, so memory effects go
       unseen.
     - Four alternating ±0.7 V samples end the ramp, and every select is gated
       by both comparators' latch rails.
     - The ramp's alternating samples at every corner, and the decode bench
       (decode_rules) at every corner.
     - Run. decode_rules is met at every corner.
   * - R2-1
     - blocking
     - A random Cs/Cf ratio error δ gives δ·(Vin - D·Vref), up to 0.6 V·δ, and
       the ramp ran with identical capacitors.
     - The ratio term is budgeted from the kit's MIM mismatch, and the residue
       is held to 2 mV with mismatch drawn in the capacitors, switches and
       comparators.
     - The caps bench (30 samples at typical) and the own row
       residue_mismatch (ramp, 5 fixed-seed samples at typical).
     - Run. The ratio error has a sigma of 0.022%, so the term reaches
       0.27 mV over 30 samples, above the plan's 0.1 mV but covered by the
       margin. residue_mismatch is 0.40 mV worst.
   * - R2-2
     - blocking
     - dp and dn had no defined code, and a thermometer reading of them
       decodes every D wrongly.
     - One truth table (README, section 4.2) in the decoder, and later in the
       model and stage_code. The ramp takes D from dp and dn.
     - The decode bench checks dp and dn on every comparator code, and
       joins them through d_cosim to stage_code on Icarus, whose registered
       code four periods later must match.
     - Closed. decode_rules is 0 at tt, ss_cold and ff_hot with the code
       logic joined (decode, schematic), and at every corner (run H).

1.1 Findings on the first landing and on the plan for the drawn core
---------------------------------------------------------------------

The first landing was reviewed from its clean-clone run (R3), and the plan for
the drawn core, the model and the logic was read once more (N). Their
findings are listed below with the run that covers each. Figures marked
extracted come from the stage with the C-only extraction of the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 24 24 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R3-1
     - serious
     - The ramp started from a CMFB initial condition that suited no corner,
       so the output common mode was 123 to 236 mV off at the first sample
       and set the worst residue at ss_hot and at 20 MS/s.
     - A bench-only servo gives the CMFB node its clocked balance in the
       operating point only, followed by eight warm-up periods. The ramp
       prints cm_first_err_mv, the common mode of the first sample against a
       repeat of the same input at the end, held to 1 mV by the own row
       ramp_start.
     - ramp at every corner, extracted core (run A).
     - Closed. 0.24 to 0.69 mV (ss_cold) with six warm-up periods (run A6).
       The crossing of ss, 1.7 V, -40 C with res and cap low gave 1.03 mV
       (run G), so the ramp gained two warm-up periods and that crossing
       became a row of its own. Now 0.01 to 0.54 mV (ff_hot), and 0.78 mV at
       the crossing (run A). The mirrored sample first proposed
       as the reference read 1.89 mV at tt because the extracted core's
       common mode moves about 1.3 mV per volt of differential output, so
       the first input is repeated instead.
   * - R3-2
     - serious
     - Raw segment means differ with no three-level error, because the gain
       error is odd in the residue.
     - A least-squares fit of one slope and three segment offsets. Tests
       cover a slope alone (zero spread) and three levels under a slope.
     - ramp at every corner, extracted core (run A), and
       tests/test_residue.py.
     - Closed with DR-1. The spread is 0.04 to 0.12 mV against 0.2 mV.
   * - R3-3
     - blocking for the extracted rows
     - The loop testbench placed irfc_ota and sc_cmfb apart, and the ota
       testbench probed devices inside the core, which an extraction removes.
     - ota_core brings out cmfb and cmfb_gate, joined in stage.sp. The loop
       testbench places ota_core alone and breaks both loops at its pins.
       The ota testbench prints the tail and d3 voltages.
     - loop, noise and ota at every corner, extracted core (run A).
     - Closed. Phase margin 73.5 degrees worst (ss_cold), CM margin
       73.7 degrees worst (ff_cold), noise 203.1 uVrms, DC gain 72.7 dB
       worst (ff_hot).
   * - R3-4
     - serious
     - The noise and loop testbenches rebuilt the stage's switches and the
       next-stage load by hand, and the copies had drifted.
     - Both place the product next stage (benches/next_stage.sp) with its
       phases held at DC. tests/test_bench_copies.py compares every copied
       stage device of loop, noise, comp, phases and decode with its
       original, with resized, missing and unlisted cases.
     - tests/test_bench_copies.py in ``make test``, and loop and noise at
       tt before and after the change on the same schematic core (run C).
     - Closed. The same core gave 83.1 against 86.0 degrees and
       215.1 against 229.6 uVrms. phases and decode still lump the eight
       comparator precharge devices into two of the same total width.
   * - R3-5
     - serious
     - The p1d lag was 0.244 ns at ff_cold and 0.525 ns at ss_hot against
       0.3 to 0.5 ns.
     - A ramp discharged by a copy of the bias reference sets the lag.
     - phases at every corner (run A) and at the crossings (run G).
     - Closed after four recorded attempts (design notes, section 1.6).
       The lag is 0.366 to 0.427 ns over the corners and 0.338 to
       0.427 ns over the crossings.
   * - R3-6
     - minor
     - The noise estimate had the thinnest margin of any row.
     - The output band limit went from 0.3 to 0.45 pF per side.
     - noise, loop and ramp at tt for 0.3, 0.45 and 0.6 pF (design notes,
       section 3.2).
     - Closed. 203.1 uVrms at tt, extracted core (run A).
   * - N-1
     - blocking
     - A fault that patches only the schematic of the drawn core is not seen
       by benches that simulate its extraction.
     - The IRFC fault patches spice/irfc_ota.sp and layout/ota_core.py, and
       its build step remakes the layout.
     - The faults check (run A).
     - Closed. The faulted copy gave 580.4 mV for function_tt on the
       extracted core. The model fault (a Cf unit lost) is planted in
       cap_array, which stays a schematic, and is caught by function_tt
       (65.9 mV at tt on a patched copy, extracted core, and run H).
   * - N-2
     - serious
     - Single wide devices simulate other currents than the fingered layout
       that LVS matches to them.
     - The core and every replica are written one instance per finger. The
       replica test compares finger by finger.
     - ota at every corner on the fingered schematic (design notes, section
       3.1), then every row with the extracted core (run A).
     - Closed. DC gain 72.7 dB worst (ff_hot). The large-signal gain at
       ss_hot fell from 66.6 to 65.9 dB, listed as open.
   * - N-3
     - serious
     - A crossing corner added to the stage configuration would bind every
       locked row there.
     - The crossings run from their own configuration outside signoff/
       (``make crossings``), which CI does not run.
     - ``make crossings`` (run G, design notes, section 4).
     - Run. Every block works at every crossing, with the two misses that
       the design notes list.
   * - N-4
     - serious
     - The fingered extraction and the settled ramp lengthen CI.
     - Every testbench was timed on one thread on the extracted netlist. The
       ota testbench's DC sweep, which needed gmin stepping at every point
       of the fingered core, takes a 10 uV step.
     - Timing table below, and the whole CI run (run A).
     - CI took 22.6 minutes on 8 cores and 107 CPU-min. The ramp takes
       218 s against its 3 minute budget (design notes, section 5), listed
       as open. The model testbench takes 272 to 305 CPU-s a corner (run I),
       within its 6 minutes, and the model fault (a Cf unit lost from the
       array) is aimed at function_tt, so it costs one ramp.
   * - N-5
     - minor
     - The near-threshold samples sat at ±200 mV, 4 mV from the measured
       thresholds, so no decision was slow.
     - The samples sit 0.05 mV either side of ±195.46 mV, the thresholds
       that comp gives at tt with nominal devices. comp bisects to
       0.024 mV.
     - comp at every corner with nominal devices (run F), and the model
       testbench at every corner (run I).
     - Closed. The model testbench evaluates the model at the transistors'
       D and compares codes apart, more than 2 mV from either threshold.
       No code differs at any corner, and model_agreement is 0.031 to
       0.102 mV (run H).

1.2 Findings on the second landing and on the plan beyond the specification
----------------------------------------------------------------------------

The second landing, with its drawn core, was reviewed from a clean-clone run
and from schematic operating points of the core (R4), and the plan for the
drawn multiplying DAC, power-down, 20 MS/s and the drawn sub-ADC was read
once more (PD, L, WAKE, LAD, CPU). Their findings are listed below with the run
that covers each. Figures marked extracted come from the stage with the C-only
extractions of ota_core and mdac.

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 24 24 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R4-1
     - serious
     - The pair's halves drained into nodes 0.5 V apart, so an M1b finger
       carried 0.67 to 0.76 of an M1a finger and the split ran at p = 0.32,
       with the core drawing 173 uA against the 213 uA stated.
     - M13 and M14, LVT cascodes with their gates on vss, hold the M1a
       drains near d3 and d4. Comments, datasheet and README give the
       currents that the op testbench prints.
     - core_margin of signoff/core_op.toml at every corner (run K), which
       also prints the finger ratio, p, α and the bounds.
     - Closed. The finger ratio is 0.88 to 1.05, p = 0.241 to 0.275, and
       the core draws 198.4 uA at tt (schematic).
   * - R4-2
     - serious
     - M3c ran 13 to 76 mV inside triode at four corners, because its
       cascode M11b shared vbnc and put c3c at about 0.17 V.
     - M11b and M12b are LVT and two fingers wide, which lifts c3c to 0.28
       to 0.34 V. M5/M6 and M7/M8 gained fingers to keep their margin at the
       higher branch current.
     - core_margin at least 50 mV at every corner (run K).
     - Closed. The smallest margin of any core or bias device other than a
       switch is 63.1 mV (M1b at ff_hot), and M3c keeps 92 mV or more.
   * - R4-3
     - minor
     - C(cmfb, outp) was 5.38 fF against C(cmfb, outn) 5.00 fF, and the
       output common mode moved about 1.3 mV per volt of differential
       output.
     - The CMFB switch row is drawn as a mirror image with the cmfb track
       between the outn and outp tracks.
     - The extraction's coupling sums (5.66 against 5.59 fF) and the ramp at
       tt on the extracted core.
     - Open as cm_sign in signoff/pending. The coupling is balanced but the
       common mode still moves +0.52 mV per volt at tt (+0.36 to +0.68 over
       the corners, run K with mdac extracted too), so it was not the cause
       (design notes, section 1.16).
   * - R4-4
     - serious
     - Eight warm-up periods were 0.4 us at 20 MS/s, and the first sample
       was taken 3.96 mV off.
     - The ramp warms up for 0.8 us at any clock period, at its first
       level, and own rows hold ramp_start and the residue error at
       1.0 mV at 20 MS/s at every corner.
     - ramp_start_20msps and residue_20msps_budget at every corner (run K).
     - Closed. cm_first_err_mv is 0.53 to 0.69 mV at 20 MS/s and the
       residue error 0.23 to 0.78 mV. A warm-up at 0 V left 1.56 mV at
       ss_hot from the history of residue sizes (design notes, section
       1.18).
   * - R4-5
     - minor
     - The figure of merit quoted at review used the stated 213 uA, not the
       current the core drew.
     - The datasheet and README give the measured core current and quote no
       figure of merit.
     - The op testbench at tt (run K).
     - Closed. 198.4 uA at tt (schematic).
   * - L-1
     - serious
     - A longer input pair equalises the split but costs feedback factor and
       20 MS/s settling.
     - Not taken. The split is restored by the cascodes of R4-1.
     - residue_20msps_budget at every corner (run K).
     - Closed. The 20 MS/s residue error is at most 0.78 mV.
   * - CPU-1
     - minor
     - Three more configurations would take CI past 30 minutes at the
       landed wall time per CPU-min.
     - The budget is 30 minutes on 8 cores.
     - Runs K and N, timed whole.
     - Closed for the wall time: 27.3 minutes on 8 cores for five
       configurations in run K, and 28.5 minutes in run N with the
       power-down rows, which runs the small configurations beside the
       stage's. The CPU time (152.6 CPU-min in run K, 196.0 in run N) is
       over the plan's 150 and stays in signoff/pending under ramp_cpu.
   * - PD-1
     - serious
     - A standby limit of 1 uA at every corner cannot be met, because the
       logic alone leaks about 3.9 uA at ff, 1.9 V, 85 C.
     - The rows hold 1 uA at tt and 10 uA at every corner. The new PMOS
       devices that are off in normal operation and sit on vdd are at
       L = 0.18 or 0.5 um.
     - standby_tt and standby, wake testbench at every corner (run N).
     - Closed. 0.0096 uA at tt and 3.79 uA (ff_hot) at worst.
   * - PD-2
     - serious
     - A standby figure from the shared vdd source would read the bench's
       reference and the next stage's load, and a phase input left running
       behind clkgen toggles its drivers.
     - The wake testbench feeds the stage's vdd pin from a source of its own
       and the reference and the next stage from another. clkgen gates both
       phase inputs at its first gates.
     - standby_tt at every listed corner, and the planted fault
       bias_reference_sink_left_out (run N).
     - Closed. The phases run through power-down in the testbench.
   * - WAKE-1
     - serious
     - A wake testbench that holds pd for a few microseconds wakes from
       nearly the working charge.
     - The wake testbench starts from the operating point in power-down,
       which is the leakage balance that a long power-down reaches: cmfb at
       1.80 V and the outputs at 0.973 V at tt, as after 300 ms of power-down
       entered from the working state, and 1.90 V and 0.195 V at ff_hot, as
       after 50 ms.
     - wake_up at every corner and wake_up_powerup at tt (run N).
     - Closed. 5 periods at tt and 6 periods (ss_hot, ff_hot) at worst.
   * - LAD-1
     - minor
     - A capacitance-only extraction gives the ladder's tap error by
       construction.
     - The ladder's configuration extracts resistance.
     - tap_error of signoff/ladder.toml with parasitics = "rc" at every
       corner (run T).
     - Closed. The extraction adds 0.27 to 0.37 mV to the schematic's tap
       error, 0.656 mV at tt and 0.737 mV at ff_hot against 0.347 and
       0.389 mV, so the row sees the wiring's resistance.

1.3 Findings on the third landing and on the plan for the stage drawn whole
---------------------------------------------------------------------------

The third landing, with mdac drawn and the power-down mode, was reviewed from
its clean-clone run (R5), and the plan for drawing the rest of the stage was
read with short schematic runs of the landed blocks (S10). Their findings are
listed below with the run that covers each. Figures marked extracted come from
the stage with the C-only extractions of ota_core and mdac.

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 24 24 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - R5-1
     - serious
     - dc_gain_stretch missed at ff_hot (71.92 dB) after the split repair
       raised each output branch to 47.9 uA, with 65.4 dB of large-signal
       gain at ss_hot and a common slope of 0.999216 at ff_hot.
     - M9, M10 and their replicas xr9 and xn5 at eight fingers of
       3.75/1.5 um, wide enough to run at the Vgs of M11a so that x1 follows
       c3b (design notes, section 2.2).
     - dc_gain_mid (73 dB) and lsg_gain (66 dB) in signoff/ota_core.toml at
       every corner, extracted (run O).
     - Closed. 73.75 dB at mid-scale at ff_hot and 66.64 dB at ±0.8 V at ss_hot, the worst corners, so dc_gain_stretch holds at every corner (extracted, run O). The common slope at ff_hot is 0.999359, and the residue error there 0.570 mV.
   * - R5-2
     - serious
     - CI at its 30-minute aim before the sub-ADC is drawn, with two faults
       rerunning the ramp at tt.
     - The IRFC mirror fault reruns phase_margin (loop) and the Cf-unit
       fault ratio_error of signoff/mdac.toml. The design notes keep a table
       of CPU-s a run for every testbench (section 5.1).
     - Both faults caught in run O on their printed figures.
     - Open (ramp_cpu). The stage's fault phase took 251 s in run O against 272 s in run N. Run O took 69.8 minutes and 512.3 CPU-min on 8 cores of a machine that runs the ramp about 2.3 times slower than the one of run N (28.5 minutes, 196.0 CPU-min), so CI misses its 30-minute aim there. Run T, with the comparator and the ladder drawn and the ramp at reltol 1e-4, took 55.2 minutes and 406.2 CPU-min.
   * - R5-3
     - minor
     - comp_flip: one comparator sample needs 2 mV beyond its threshold after
       an opposite decision.
     - Found on sample 18's seed: the shift was an error of ngspice's
       time-step control at the default reltol, which followed the previous
       decision, and no node of the comparator held it (design notes,
       section 1.34). The comp testbench runs at reltol 1e-5, and the
       comparator is unchanged.
     - comparator_flip on the 30 samples at tt, extracted comparator
       (run T).
     - Closed. Every one of the 30 samples flips at 0.5 mV, the smallest
       overdrive tried, on the extracted comparator (run T), and sample 18
       did so on the schematic at reltol 1e-5.
   * - R5-4
     - minor
     - cm_sign: the output common mode moved +0.50 mV per volt of
       differential output at tt, with the core's inner pairs up to 0.87 fF
       apart in the extraction.
     - The core redrawn with its halves as mirror images about its axis
       (design notes, section 1.31).
     - scripts/pair_caps.py on the extraction, and scripts/cm_slope.py on
       the ramp of every corner (run P).
     - Closed. Every pair within 0.03 fF, and -0.17 to -0.03 mV per volt
       at 10 MS/s over the corners (extracted).
   * - R5-5
     - minor
     - The output common mode spreads with mismatch by what vcmb's replica
       misses (σ about 13 mV at tt), while the residue under mismatch was
       held at tt alone.
     - `make mismatch` runs the ramp with ten fixed-seed mismatch samples at
       ss_hot and ff_hot and prints each sample's residue and output common
       mode.
     - Run Q, outside CI.
     - Run. Over the 20 samples the output common mode spans 881.4 to 909.2 mV (σ 8.3 mV at ss_hot, 8.6 mV at ff_hot) and the residue error is at most 0.756 mV (ff_hot), with every ramp row met (extracted).
   * - S10-1
     - serious
     - Every output cascode at 2 um costs the CM phase margin (40 degrees)
       and the noise (320 uV). M9 and M10 alone at 2 um leave 63.1 degrees at
       ss_cold on the schematic, about 60 once extracted.
     - Only M9, M10 and their replicas lengthened, to 1.5 um, the shortest
       that meets both gain rows. M7, M8, M11a and M12a stay.
     - phase_margin, cm_phase_margin and noise (run O), core_margin on the
       schematic (run O).
     - Closed. The phase margin is 67.0 degrees at ss_cold, 4.0 over the 63-degree budget, the CM margin 72.6 degrees, the noise 216.1 uVrms (extracted, run O) and the smallest saturation margin 63.0 mV at ff_hot (schematic, run O).
   * - S10-2
     - serious
     - Bias nets take up to 138 ns to settle after pd falls, with the core's
       gates as load.
     - A row of the drawn bias block at 200 ns, with the core's gates as
       load.
     - None yet.
     - Open, with the drawn bias block.
   * - S10-3
     - serious
     - A memory row on the nominal comparator cannot fail.
     - The overdrive after an opposite decision printed for each of the 30
       samples, held at 1 mV on the extracted comparator.
     - comparator_flip and comparator_decision on the 30 samples at tt,
       extracted comparator and ladder (run T).
     - Closed. comparator_flip is 0.5 mV on every sample and
       comparator_decision 0.794 to 0.822 ns (run T). A sample whose
       threshold moved with the previous decision would now fail
       comparator_flip on its figure, as the old testbench's 2 mV on
       sample 18 shows.
   * - S10-4
     - minor
     - The decoder's one-select rule cannot fail on a capacitance-only
       extraction.
     - The decoder's row is the delay from p2 to each select at mdac's load,
       and their skew.
     - None yet.
     - Open, with the drawn decoder.
   * - S10-5
     - minor
     - The IRFC mirror slip aimed at dc_gain is caught only by a crash
       (db() of a negative gain).
     - Aimed at phase_margin. The loop testbench prints a regenerative
       differential loop's margin 360 degrees lower, so the row fails on a
       figure.
     - The fault's rerun in run O.
     - Closed. In run O the fault fails phase_margin at -99.9 degrees at tt and -108.7 to -98.8 degrees over the corners, each a printed figure.
   * - DS-1
     - serious
     - The datasheet gave dp and dn valid 1 ns after phi1 falls, and its
       bad-sample range check read as taken on the raw residue.
     - Datasheet and README corrected.
     - Documents only.
     - Closed.

2 Runs
======

The runs named above are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Run
     - Figures
   * - T: ``.ci/run`` on a clean clone of the commit that ran the ramp at
       reltol 1e-4, with its ``signoff run`` of every configuration in
       signoff/ (extracted ota_core, mdac, comparator and ladder); an
       earlier clean-clone run of the commit before it is named R
     - The figures of LAD-1, R5-3 and S10-3, and every figure of the README
       and the datasheet that names it. Green, exit 0, 55.2 minutes and
       406.2 CPU-min on 8 cores, SIGNOFF PASS on every configuration, and
       all eight faults caught. Run R took 34.9 minutes and 258.0 CPU-min
       and failed model_codes at ff_hot by one code, which the ramp's
       default reltol had put 2.05 mV below the threshold (design notes,
       section 1.37).
   * - S: ``signoff sim signoff/liftresidue.toml comp --samples 0`` at tt and
       ss_cold, and ``signoff sim signoff/liftresidue.toml ramp --samples 0``
       at tt (10 MS/s) and ss_cold (20 MS/s), on the tree of run R
     - Nominal thresholds of +193.25 and -192.69 mV at tt, which place the
       ramp's near-threshold samples, and the decision time of 1.227 ns at
       ss_cold (design notes, section 2.3); residue error 0.356 mV at tt and
       0.268 mV at ss_cold at 20 MS/s.
   * - O: ``.ci/run`` on a clean clone of the commit that listed the gain
       at the crossings, with its ``signoff run`` of every configuration in
       signoff/ (extracted ota_core and mdac)
     - The figures of R5-1, R5-2, S10-1 and S10-5, and every figure of the
       README and the datasheet. Green, exit 0, 69.8 minutes and 512.3 CPU-min on 8 cores, SIGNOFF PASS on every configuration, and all six faults caught.
   * - P: ``signoff run signoff/ota_core.toml``, ``signoff sim
       signoff/liftresidue.toml loop noise`` and ``signoff sim
       signoff/liftresidue.toml ramp --samples 0`` at the five corners on
       the tree of run O before its documents, and ``signoff sim
       crossings/crossings.toml ota loop`` at the five crossings
     - The pair capacitances and output common-mode slopes of R5-4, and the
       crossing figures of the design notes, section 4. Every figure that
       run O also makes is the same in both.
   * - Q: ``make mismatch`` on the same tree
     - The mismatch figures of R5-5 (design notes, section 6).
   * - N: ``.ci/run`` on a clean clone of the commit that ran the small
       configurations beside the stage's, with its ``signoff run`` of every
       configuration in signoff/ (extracted ota_core and mdac); the earlier
       clean-clone runs of the two commits before it are named M and L
     - The power-down figures above, and every figure of the README and the
       datasheet. Run M gave the same figures in 31.9 minutes. Run L failed
       comparator_threshold, because sample 18 gave no decision time (design
       notes, section 1.30), and took 30.8 minutes.
   * - K: ``.ci/run`` on a clean clone of the commit that moved the model's
       step input into p1, with its ``signoff run`` of every configuration
       in signoff/ (extracted ota_core and mdac); an earlier clean-clone run
       of the commit before it is named J
     - The figures of R4-1 to R4-5, L-1 and CPU-1 in section 1.2. Run J gave
       the same figures except model_agreement, which it missed at tt (2.30 mV) and
       ff_cold (9.29 mV).
   * - A: ``.ci/run`` on a clean clone of the commit that gave the ramp
       eight warm-up periods, with its ``signoff run`` of
       signoff/liftresidue.toml, signoff/ota_core.toml and
       signoff/crossing_ss_cold.toml (extracted core); an earlier clean-clone
       run of the commit before, with six warm-up periods, is named A6
     - Every corner figure of section 1.1, the faults check, and the CPU
       time of CI.
   * - B: an earlier ``.ci/run`` on a clean clone, whose ``signoff run
       signoff/liftresidue.toml`` gave every corner figure on the schematic
     - Segment spread 0.31 mV, hold spread, output common mode, startup,
       lsg_gain_db, tail margin, M3b current, loop margins, residue error at
       10 and 20 MS/s, residue_mismatch.
   * - C: ``signoff sim signoff/liftresidue.toml loop noise --corner tt`` on
       the schematic core, with the testbenches before and after R3-4
     - Phase margin 85.97 and 83.09 degrees, CM margin 66.04 and 66.57
       degrees, noise 229.6 and 215.1 uVrms.
   * - F: ``signoff sim signoff/liftresidue.toml comp --corner
       tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`` with the 10-step
       search
     - Thresholds of ±195.4 mV at tt, ±196.0 mV at ss_cold, ±197.6 mV at
       ss_hot, ±194.8 mV at ff_cold and ±195.0 mV at ff_hot, so the ramp's
       samples lie 0.3 to 2.1 mV from the threshold away from typical.
   * - G: ``make crossings`` on the tree of the clkgen change
     - The crossing figures of the design notes, section 4.
   * - H: ``signoff run signoff/liftresidue.toml`` on the commit that added
       the model and the code logic (extracted core)
     - SIGNOFF PASS in 19.8 minutes on 8 cores and 122 CPU-min.
       model_agreement 0.031 (ss_hot) to 0.102 mV (ff_hot), model_codes and
       decode_rules 0 at every corner, logic_bench 0, flow rows met, three
       faults caught. Every other figure equals run A.
   * - I: ``signoff sim signoff/liftresidue.toml model --corner C`` at each
       corner, one at a time, under ``/usr/bin/time``
     - 283 s at tt, 272 to 305 s at the other corners, the same figures as
       run H.
   * - ``signoff run signoff/liftresidue.toml`` on the first noise fix
     - Startup 19.8 mV at ff_cold, lsg_gain_db 63.5 and 65.1 dB.
   * - The ramp deck at typical with the load switches at wn = 24, wp = 48 and
       wn = 8, wp = 16, run by hand on the first noise fix
     - residue_err_mv 0.4982 mV against 0.5038 mV.
   * - ``signoff sim signoff/liftresidue.toml cm_step --corner ff_cold``
     - kick_mv 125.1 mV, ring_pct 3.2, residual_mv 0.06 mV.
   * - ``signoff sim signoff/liftresidue.toml caps --corner tt --samples 30``
     - Ratio error sigma 0.0216%, ratio term 0.015 to 0.27 mV.
   * - ``signoff sim signoff/liftresidue.toml decode --corner ss_hot``
     - decode_rules met after the testbench's stop time was extended.
   * - ``taskset -c 0,1 .ci/run`` on a clean clone of the commit before the
       cascode change
     - 31.6 minutes (spec 29.5, faults 2.0). It ended SIGNOFF FAIL on the
       phase and decode rows, which were then listed and mended.

Single-thread CPU time of one run of each testbench at typical, measured with
``/usr/bin/time`` on the decks that run A6 wrote, is listed below beside the
figure of the decks before the cascode change. ramp, ota, loop, noise and
startup place the extracted core. The eight decks ran side by side on an
otherwise idle machine, so the ramp took 233 s here against 218 s alone.

.. list-table::
   :header-rows: 1

   * - Testbench
     - CPU time, extracted core
     - CPU time before the cascode change
   * - ramp
     - 233 s
     - 134 s
   * - comp, one sample
     - 37.0 s
     - 34.5 s
   * - decode
     - 16.1 s
     - 17.6 s
   * - phases
     - 10.3 s
     - 12.5 s
   * - startup
     - 85.8 s
     - 50.4 s
   * - loop
     - 3.6 s
     - 1.7 s
   * - ota
     - 30.6 s
     - 1.0 s
   * - noise
     - 1.6 s
     - 1.0 s
   * - caps
     - not timed again
     - 0.3 s
   * - cm_step, at ff_cold
     - not timed again
     - 60.3 s
