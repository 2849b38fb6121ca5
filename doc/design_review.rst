==========================
liftresidue design review
==========================

1 Findings and their coverage
=============================

The plan of the stage was reviewed before any circuit existed, and a second
reading of the plan and the specification added two cases (R2-1 and R2-2). Each
finding below gives the failing case, its severity, the fix and the test or run
that covers it. Severity is blocking where the plan as written would miss a
row of the specification. Every figure is from a schematic simulation, and the
run that made it is named in section 2.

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
     - Run. The pins read 800.0 mV at every corner, but the segment spread
       reaches 0.31 mV at ff_hot (0.23 mV at typical) against the review's
       0.2 mV, which is listed as open.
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
       the ramp reaches ±0.8 V at ss_cold. The model's gain against output
       level waits for the model.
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
     - Run. The tail margin is 376 mV and M3b carries 12.6 uA at ss_cold.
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
     - Run. 2.18 mV at ss_hot after the cascode change, against 1.61 mV
       before, so the stretch row is missed there and listed.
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
     - Run. 82.3 degrees at ff_cold.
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
     - The decode bench checks dp and dn on every comparator code. A logic
       bench replaying the ramp's pairs through stage_code waits for the
       logic.
     - Decoder and ramp run. The link to stage_code is listed as open.

2 Runs
======

The runs named above are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Run
     - Figures
   * - ``.ci/run`` on a clean clone, whose ``signoff run
       signoff/liftresidue.toml`` gives every corner figure
     - Segment spread, hold spread, output common mode, startup,
       lsg_gain_db, tail margin, M3b current, loop margins, residue error at
       10 and 20 MS/s, residue_mismatch.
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
``/usr/bin/time`` on the decks that signoff wrote before the cascode change, is
listed below.

.. list-table::
   :header-rows: 1

   * - Testbench
     - CPU time
   * - ramp
     - 134 s
   * - comp, one sample
     - 34.5 s
   * - decode
     - 17.6 s
   * - phases
     - 12.5 s
   * - startup
     - 50.4 s
   * - loop
     - 1.7 s
   * - ota
     - 1.0 s
   * - noise
     - 1.0 s
   * - caps
     - 0.3 s
   * - cm_step, at ff_cold
     - 60.3 s
