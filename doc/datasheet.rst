=====================
liftresidue datasheet
=====================

1 Description
=============

liftresidue is the first 1.5-bit stage of a 10-bit, 10 MS/s pipelined ADC on
SKY130 (sky130A, 1.8 V devices). It samples a 1.6 Vpp differential input on a
0.9 V common mode, resolves a code D in {-1, 0, +1} with two StrongARM
comparators at ±Vref/4, and amplifies the residue 2·Vin - D·Vref into the next
stage's 0.5 pF per side within one 100 ns clock period. Vref is 0.8 V
differential.

The multiplying DAC is a fully differential flip-around stage with
Cs = Cf = 0.5 pF per side and bottom-plate sampling. Its amplifier is an
improved recycling folded cascode (IRFC) OTA with a PMOS input pair and
switched-capacitor common-mode feedback, built after Li Yilei et al.,
"Analysis and implementation of an improved recycling folded cascode
amplifier", Journal of Semiconductors 33(2), 2012, section 2. The input pair is
split p:(1-p) and the NMOS mirrors (1+p):α(1-p):γ(1-p), and a constant-gate DC
path with its own cascodes keeps the AC and DC currents apart. The comparator
thresholds come from a res_high_po ladder, and static CMOS logic decodes the
latched comparator code to the reference switches and to the code outputs dp
and dn. Four blocks are drawn: the OTA with its CMFB (ota_core), the
multiplying DAC (mdac), which holds both capacitor arrays and the fourteen
switches around them, the comparator and the ladder. Every characteristic
below that depends on one of them is simulated on its extracted layout,
where the run that gives it had that block drawn.
A power-down pin (pd) takes the supply current to leakage and the stage
wakes within a few periods (section 4.5). The blocks, phases and testbenches
are described in the README, and the failures met during bring-up in the
liftresidue design notes.

The IRFC split of the stage is listed in the following table. The split is
one of current, so the cascodes M13 and M14, with their gates on vss, hold the
M1a drains at the voltage of the M1b drains. The realised figures come from
the op testbench on the schematic (`signoff run signoff/core_op.toml`), at tt
with the range over the five corners.

.. list-table::
   :header-rows: 1
   :widths: 34 18 22 26

   * - Quantity
     - Chosen
     - Realised at tt
     - Note
   * - p
     - 0.25
     - 0.257 (0.241 to 0.275)
     - M1a:M1b = 1:3
   * - α = γ
     - 0.5
     - 0.480 (0.474 to 0.481)
     - M3a:M3b:M3c = 10:3:3 in current
   * - Transconductance gain p + (1+p)/α
     - 2.75
     - 2.88 (2.82 to 2.97)
     -
   * - Noise optimum α = p/(1-p)
     - 0.33
     - 0.35 (0.32 to 0.38)
     - Not taken, because its gain lies past the 3.5 that keeps the mirror
       pole clear of the crossover
   * - Stability bound (1+p)/(3.5-p)
     - 0.385
     - 0.388 (0.381 to 0.395)
     - Met with margin, which the stage needs because its load is only about
       50 mirror gate capacitances
   * - Input pair
     - pfet_01v8_lvt
     -
     - The standard PMOS leaves the tail no headroom at 1.7 V, ss_cold
   * - Mirror length
     - 0.3 um
     -
     - Keeps the mirror pole at least four times the loop crossover

The core's currents as the same run prints them at tt are listed below. Every
device of the core and the bias block other than a switch keeps at least
63 mV above its saturation voltage at every corner (core_margin, from 83.6 mV
at tt to 63.0 mV at ff_hot, the thinnest devices being M1b and its replica
xr1b there).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Device group
     - Current at tt
     - Range over corners
   * - Tail M0, both halves
     - 102.6 uA
     - 95.7 to 108.1 uA
   * - M1a, each side
     - 13.2 uA
     - 11.5 to 14.9 uA
   * - M1b, each side
     - 38.1 uA
     - 36.3 to 39.2 uA
   * - M3a, each side
     - 61.1 uA
     - 58.2 to 62.2 uA
   * - M3b, each side
     - 18.3 uA
     - 17.4 to 18.6 uA
   * - M3c, DC path, each side
     - 19.8 uA
     - 18.9 to 20.6 uA
   * - Output branch, each side
     - 47.9 uA
     - 46.6 to 48.0 uA
   * - ota_core from vdd
     - 198.4 uA
     -

2 Pins
======

The stage is the subcircuit stage in spice/stage.sp. Its pins are listed in
the following table in the order of the subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 14 12 24 50

   * - Pin
     - Direction
     - Level
     - Function
   * - vinp, vinn
     - input
     - 0.5 to 1.3 V each
     - Differential input, tracked in p1 and held at the fall of p1d
   * - vrefp, vrefn
     - input
     - 1.3 V, 0.5 V
     - DAC reference, switched onto the Cs bottom plates in p2. These pins
       carry no DC current.
   * - vrefp_ladder, vrefn_ladder
     - input
     - 1.3 V, 0.5 V
     - Feed of the comparator ladder, about 34 uA at typical
   * - vcmi
     - input
     - 0.4 V
     - OTA input common mode, applied to the Cs and Cf top plates in p1
   * - ibias
     - input
     - 20 uA
     - Bias current into the reference diode of the bias block
   * - phi1, phi2
     - input
     - 0 or vdd
     - Non-overlapping sampling (phi1) and amplify (phi2) phases
   * - voutp, voutn
     - output
     - 0.5 to 1.3 V each
     - Residue, shorted together in p1 and valid at the fall of phi2
   * - dp, dn
     - output
     - 0 or vdd
     - Code D, static CMOS, registered at the next rise of phi1 (as
       stage_code does), since the comparators can decide later than 1 ns
       after the fall of phi1, at typical as well as at ss_cold and more so
       near a threshold. 0 in power-down
   * - pd
     - input
     - 0 or vdd
     - Power-down, high. Low in normal operation
   * - vdd
     - supply
     - 1.8 V
     -
   * - vss
     - ground
     - 0 V
     -

The code on dp and dn is given in the following table. The pair dp = dn = 1
cannot occur.

.. list-table::
   :header-rows: 1

   * - Input
     - D
     - dp
     - dn
   * - Vin above +Vref/4
     - +1
     - 1
     - 0
   * - Vin between -Vref/4 and +Vref/4
     - 0
     - 0
     - 0
   * - Vin below -Vref/4
     - -1
     - 0
     - 1

3 Operating conditions
======================

The stage is specified over the conditions in the following table. Every
testbench drives each input, reference and phase pin through 50 ohms.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.7
     - 1.8
     - 1.9
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Differential input vinp - vinn
     - -0.8
     -
     - +0.8
     - V
   * - Input common mode
     -
     - 0.9
     -
     - V
   * - Reference vrefp - vrefn, on 0.9 V common mode
     -
     - 0.8
     -
     - V
   * - OTA input common mode vcmi
     -
     - 0.4
     -
     - V
   * - Clock frequency of phi1 and phi2
     -
     - 10
     -
     - MHz
   * - High time of each phase
     -
     - tclk/2 - 1
     -
     - ns
   * - Phase edges
     -
     - 200
     -
     - ps
   * - Bias current into ibias
     -
     - 20
     -
     - uA
   * - Load per side (next stage, bottom-plate sampling)
     -
     - 0.5
     -
     - pF
   * - Source impedance of every input
     -
     - 50
     -
     - ohm

The output common mode is set to 0.9 V by the ladder's middle tap (vcmo), so
it follows the reference's common mode. The corners of sign-off are listed
in the following table. Slow corners take the poly resistors and MIM
capacitors high, fast corners low.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - res and cap
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.7
     - -40
     - high
   * - ss_hot
     - ss
     - 1.7
     - 85
     - high
   * - ff_cold
     - ff
     - 1.9
     - -40
     - low
   * - ff_hot
     - ff
     - 1.9
     - 85
     - low
   * - ss_cold_rclow (one row only)
     - ss
     - 1.7
     - -40
     - low

4 Electrical characteristics
============================

The residue error is the largest distance of the held residue from
2·Vin - D·Vref after one constant offset is removed, over a full-scale ramp of
73 samples. The residue is read across the next stage's capacitors at the fall
of phi2, D is read from the stage's own dp and dn, and Vref is the nominal
0.8 V. A sample counts as bad when, after the offset, it lies more than
Vref/64 (12.5 mV) from that line or outside ±Vref. The noise figure is an
estimate, because ngspice has no periodic noise analysis. It adds the sampled
kT/C of p1 to the .noise result of the amplify phase in quadrature. Offsets are
not trimmed, so the residue of a full-scale input can lie beyond ±Vref by the
stage's offset, as it does in the mismatch samples.

The source column names the drawn blocks whose C-only Magic extractions the
testbench places. Every other block is a schematic with junction areas and
estimated wire loads, and "schematic" means that the testbench holds no drawn
block. signoff labels every stage row "met on the schematic", because the
blocks around the drawn ones are still schematics.

4.1 Rows of the specification
-----------------------------

The rows of the specification are listed in the following table. Every figure
comes from run T, the clean-clone run of .ci/run on the commit that drew the
comparator and the ladder and ran the ramp at reltol 1e-4, which ran every
configuration in signoff/ in 55.2 minutes on 8 cores. The worst column gives
the worst of the five corners of section 3.

.. list-table::
   :header-rows: 1
   :widths: 18 30 10 14 16 12

   * - Row
     - Parameter
     - Limit
     - Typical (tt)
     - Worst
     - Source
   * - function_tt
     - Residue error at typical
     - ≤ 2 mV
     - 0.347 mV
     - tt only
     - core, mdac, comparators and ladder
   * - function
     - Bad samples on the ramp
     - 0
     - 0
     - 0 at every corner
     - core, mdac, comparators and ladder
   * - residue_error
     - Residue error after one offset
     - ≤ 2 mV
     - 0.347 mV
     - 0.572 mV (ff_hot)
     - core, mdac, comparators and ladder
   * - dc_gain
     - OTA open-loop DC gain
     - ≥ 66 dB
     - 77.1 dB
     - 73.7 dB (ff_hot)
     - core
   * - phase_margin
     - Differential phase margin at the stage's feedback factor and load
     - ≥ 60°
     - 77.0°
     - 67.0° (ss_cold)
     - core and mdac
   * - cm_phase_margin
     - CM loop phase margin, lower of p1 and p2
     - ≥ 45°
     - 73.1°
     - 72.6° (ss_cold)
     - core and mdac
   * - comparator_threshold
     - Comparator threshold error from ±200 mV, 30 fixed-seed mismatch
       samples
     - ≤ 50 mV
     - 24.6 mV (worst sample)
     - tt only
     - comparators, ladder and mdac
   * - noise
     - Input-referred noise, differential, .noise and kT/C estimate
     - ≤ 250 uVrms
     - 216 uVrms
     - tt only
     - core and mdac
   * - supply_current
     - Mean supply current over the clocked ramp
     - ≤ 1.2 mA
     - 0.469 mA
     - tt only
     - core, mdac, comparators and ladder
   * - startup
     - Output CM error 20 periods after the supply rises from 0 V
     - ≤ 20 mV
     - 0.460 mV
     - 0.864 mV (ss_cold)
     - core, mdac, comparators and ladder
   * - model_agreement
     - Model residue against transistor residue
     - ≤ 0.75 mV
     - 0.069 mV
     - 0.148 mV (ff_hot)
     - model against core, mdac, comparators and ladder
   * - logic_bench
     - Failures of the self-checking and reset benches of the code logic
     - 0
     - 0
     - no corners
     - RTL in Icarus
   * - flow_violations
     - Routing DRC and antenna violations in the stock flow
     - 0
     - 0
     - no corners
     - routed logic
   * - flow_slack_slow
     - Worst slack at the slow corner, 5 % derate
     - ≥ 0 ns
     - 0.231 ns (removal)
     - no corners
     - routed logic
   * - flow_slack_fast
     - Worst slack at the fast corner, 5 % derate
     - ≥ 0 ns
     - 0.114 ns (removal)
     - no corners
     - routed logic

model_agreement is printed by the model testbench, which takes every model
parameter from block simulations at the corner, runs the transistor ramp and
the behavioural model on the same inputs, and gives the largest distance
between the two residues after one constant offset. The model is evaluated at
the transistors' D for each sample, because near a threshold a 0.1 mV
difference flips D and moves the residue by Vref, which the redundancy
corrects. logic_bench counts the failures of two Icarus testbenches of the code
logic (stage_code), one driven by the model's codes and one that asserts
reset. The flow rows come from the kit's stock OpenROAD flow on sky130hd at a
50 ns clock, timed at the library's slow (ss, 1.60 V, 100 C) and fast (ff,
1.95 V, -40 C) corners with a 5% derate, one corner loaded at a time. Both
corners are timed on one parasitic extraction, because the platform has one
set of extraction rules.

4.2 Own rows
------------

The project holds the rows of the following table beside those of the
specification. Their figures come from the same run T.

.. list-table::
   :header-rows: 1
   :widths: 18 30 10 14 16 12

   * - Row
     - Parameter
     - Limit
     - Typical (tt)
     - Worst
     - Source
   * - residue_mismatch
     - Residue error, 5 fixed-seed mismatch samples of capacitor units,
       switches and comparators
     - ≤ 2 mV
     - 0.481 mV (worst sample)
     - tt only
     - core, mdac, comparators and ladder
   * - comparator_flip
     - Overdrive beyond the searched hi threshold at which the hi
       comparator flips after an opposite decision, 30 fixed-seed samples
     - ≤ 1 mV
     - 0.5 mV (every sample)
     - tt only
     - comparators, ladder and mdac
   * - comparator_decision
     - Decision time at 1 mV beyond the hi threshold after an opposite
       decision, from the rise of ck, 30 fixed-seed samples
     - ≤ 1 ns
     - 0.822 ns (worst sample)
     - tt only
     - comparators, ladder and mdac
   * - ramp_start
     - Output CM at the first ramp sample against the same input at the end
     - ≤ 1 mV
     - 0.061 mV
     - 0.112 mV (ff_hot)
     - core, mdac, comparators and ladder
   * - ramp_start_20msps
     - The same at 20 MS/s (tclk = 50 ns)
     - ≤ 1 mV
     - 0.155 mV
     - 0.324 mV (ss_cold)
     - core, mdac, comparators and ladder
   * - ramp_start (crossing_ss_cold)
     - The same at ss_cold_rclow, 10 MS/s
     - ≤ 1 mV
     -
     - 0.124 mV (ss_cold_rclow)
     - core, mdac, comparators and ladder
   * - residue_20msps_budget
     - Residue error at 20 MS/s against the budget of the 20 MS/s mode
     - ≤ 1.0 mV
     - 0.305 mV
     - 0.594 mV (ff_hot)
     - core, mdac, comparators and ladder
   * - dc_gain (ota_core)
     - DC gain of the extracted core with the bias block
     - ≥ 66 dB
     - 77.1 dB
     - 73.7 dB (ff_hot)
     - core
   * - dc_gain_mid (ota_core)
     - DC gain of the extracted core at mid-scale, the stretch row's 72 dB
       with 1 dB for the stage's wiring
     - ≥ 73 dB
     - 77.1 dB
     - 73.7 dB (ff_hot)
     - core
   * - lsg_gain (ota_core)
     - Incremental gain of the extracted core at ±0.8 V differential output,
       the finite-gain term of the residue budget
     - ≥ 66 dB
     - 73.4 dB
     - 66.6 dB (ss_hot)
     - core
   * - core_margin (core_op)
     - Smallest Vds - Vdsat of any core or bias device but a switch
     - ≥ 50 mV
     - 83.6 mV
     - 63.0 mV (ff_hot)
     - schematic
   * - ratio_error (mdac)
     - Cs/Cf ratio error through mdac's own switches, larger side
     - ≤ 0.02 %
     - 0.0020 %
     - 0.0023 % (ff_hot)
     - mdac
   * - threshold_error (comparator)
     - Systematic threshold error of the comparator alone with ideal
       references and clock, one sample
     - ≤ 10 mV
     - 0.134 mV
     - 0.134 mV (tt, ff_cold, ff_hot)
     - comparator
   * - tap_error (ladder)
     - Largest distance of tap_hi, vcmo and tap_lo from 1.0, 0.9 and 0.8 V
       with the wiring's resistance
     - ≤ 1 mV
     - 0.656 mV
     - 0.737 mV (ff_hot)
     - ladder, rc
   * - phase_rules
     - Non-overlap gaps, p1d and p2 lags and edge rates of the local phases
     - 0 failures
     - 0
     - 0 at every corner
     - mdac
   * - decode_rules
     - Decoder truth table, one select at a time, select after the decision,
       and the code that stage_code registers from dp and dn
     - 0 failures
     - 0
     - 0 at every corner
     - mdac, code logic in d_cosim
   * - model_codes
     - Codes of the model against the stage's own, for samples more than
       2 mV from either threshold
     - 0
     - 0 of 70
     - 0 at every corner
     - model against core, mdac, comparators and ladder
   * - standby_tt
     - Current of the stage's vdd pin in power-down
     - ≤ 1 uA
     - 0.0111 uA
     - tt only
     - core, mdac, comparators and ladder
   * - standby
     - The same at every corner
     - ≤ 10 uA
     - 0.0111 uA
     - 3.79 uA (ff_hot)
     - core, mdac, comparators and ladder
   * - standby_pins
     - Largest current of the reference and ladder pins in power-down
     - ≤ 10 nA
     - 0.034 nA
     - 0.174 nA (ff_hot)
     - core, mdac, comparators and ladder
   * - wake_up
     - First period after pd falls from which every residue lies within
       2 mV of the line, from a long power-down
     - ≤ 20
     - 5
     - 7 (ss_hot)
     - core, mdac, comparators and ladder
   * - wake_up_powerup
     - The same after a power-up with pd high
     - ≤ 20
     - 3
     - tt only
     - core, mdac, comparators and ladder

4.3 Stretch rows
----------------

The stretch rows below are printed and gate nothing. Their figures come from
the same run T. The DC gain meets its stretch limit at every corner since the
NMOS output cascodes were lengthened (design notes, section 2.2).

.. list-table::
   :header-rows: 1
   :widths: 18 30 10 14 16 12

   * - Row
     - Parameter
     - Limit
     - Typical (tt)
     - Worst
     - Source
   * - dc_gain_stretch
     - OTA open-loop DC gain
     - ≥ 72 dB
     - 77.1 dB
     - 73.7 dB (ff_hot)
     - core
   * - residue_20msps
     - Residue error at 20 MS/s (tclk = 50 ns)
     - ≤ 2 mV
     - 0.305 mV
     - 0.594 mV (ff_hot)
     - core, mdac, comparators and ladder

4.4 Further figures
-------------------

The testbenches print the figures below beside their rows. No row holds them,
and they come from run O, before the comparator and the ladder were drawn,
except where run T is named, each from the testbench that feeds the rows
named in the README, with the blocks of its source column extracted. The
incremental gain is the slope of the output against the input at ±0.8 V.

.. list-table::
   :header-rows: 1
   :widths: 44 18 24 14

   * - Figure
     - Typical (tt)
     - Range over corners
     - Source
   * - Differential loop crossover frequency in p2
     - 63.3 MHz
     - 51.1 (ss_hot) to 83.9 MHz (ff_cold)
     - core and mdac
   * - Differential loop gain at 1 kHz
     - 69.2 dB
     - 65.8 (ff_hot) to 71.9 dB (ss_cold)
     - core and mdac
   * - OTA incremental gain at ±0.8 V differential output
     - 73.4 dB
     - 66.6 (ss_hot) to 75.6 dB (ss_cold)
     - core
   * - Supply current over the clocked ramp
     - 0.468 mA
     - 0.445 (ss_cold) to 0.491 mA (ff_hot)
     - core and mdac
   * - Output common mode over the ramp
     - 898.9 mV
     - 898.8 (ss_cold) to 899.7 mV (ff_hot)
     - core and mdac
   * - Noise from sampled kT/C
     - 91.0 uVrms
     - tt only
     - core and mdac
   * - Noise from the amplify phase
     - 196.0 uVrms
     - tt only
     - core and mdac
   * - Comparator thresholds, 30 mismatch samples (run T)
     - +175.4 to +206.9 mV, -205.3 to -177.6 mV
     - tt only
     - comparators, ladder and mdac
   * - Comparator decision time after an opposite decision at 1 mV, 30
       mismatch samples (run T)
     - 0.794 to 0.822 ns
     - tt only
     - comparators, ladder and mdac
   * - Lag of p1d after p1
     - 0.354 ns
     - 0.343 (ff_hot) to 0.395 ns (ss_cold)
     - mdac

4.5 Modes
---------

The stage has the three modes of the following table. The 20 MS/s mode is
the normal mode at tclk = 50 ns, and pd enters and leaves power-down at any
period. The figures come from run O, with ota_core and mdac extracted.

.. list-table::
   :header-rows: 1
   :widths: 16 36 16 18 14

   * - Mode
     - Figure
     - Typical (tt)
     - Worst
     - Row
   * - Normal, 10 MS/s
     - Residue error after one offset
     - 0.355 mV
     - 0.570 mV (ff_hot)
     - residue_error
   * -
     - Mean supply current over the clocked ramp
     - 0.468 mA
     - tt only
     - supply_current
   * - 20 MS/s
     - Residue error after one offset
     - 0.318 mV
     - 0.607 mV (ff_hot)
     - residue_20msps_budget
   * -
     - Mean supply current over the clocked ramp
     - 0.499 mA
     - not a row
     -
   * - Power-down
     - Current of the vdd pin
     - 0.0114 uA
     - 3.79 uA (ff_hot)
     - standby_tt, standby
   * -
     - Largest current of vrefp, vrefn, vrefp_ladder and vrefn_ladder
     - 0.015 nA
     - 0.111 nA (ff_hot)
     - standby_pins
   * -
     - First period after pd falls from which every residue is within 2 mV
       of the line
     - 5 periods
     - 7 periods (ss_hot, ff_hot)
     - wake_up
   * -
     - The same after a power-up with pd high
     - 3 periods
     - tt only
     - wake_up_powerup

In power-down the bias block sinks ibias to vss and parks every bias net on
the rail that turns its devices off, clkgen holds the sampling state (p1 =
p1d = 1, p2 = 0, ck = 0) whatever the phases do, the ladder is cut from
vrefp_ladder and dp = dn = 0. The sampling state wakes best, because the OTA
outputs are shorted, the top plates sit at vcmi, the bottom plates follow
the input and every reference switch is open, so no extra phase is needed to
leave it: the first period after pd falls samples the input as any other,
while the bias and the CMFB return. The ibias pin keeps taking its 20 uA, which
flows to vss. stage_code flags every code of power-down and of the WAKE = 20
periods after it (section 6). The standby current at each corner is listed in
the following table, from the wake testbench in run O. It is the stage's vdd
pin alone, averaged over four periods of power-down with the phases running,
and the wake-up starts from the operating point in power-down, which is the
leakage balance that a long power-down reaches.

.. list-table::
   :header-rows: 1

   * - Corner
     - Standby current
     - Reference and ladder pins
     - Wake-up periods
   * - tt
     - 0.0114 uA
     - 0.015 nA
     - 5
   * - ss_cold
     - -0.0019 uA
     - 0.012 nA
     - 3
   * - ss_hot
     - 0.029 uA
     - 0.029 nA
     - 7
   * - ff_cold
     - 0.0024 uA
     - 0.015 nA
     - 5
   * - ff_hot
     - 3.79 uA
     - 0.111 nA
     - 7

At ss_cold the average over the four periods is slightly negative, because
the leakage there is below what the average resolves.

4.6 Gain and residue at every corner
------------------------------------

The core's gains, the stage's loop margins and the residue error at each
corner are listed below, from run O with ota_core and mdac extracted. The
residue error has a design goal of 0.5 mV at every corner, which is not a
row. It is missed at ff_hot, where the loop gain is least, by 0.07 mV. With
the comparator and the ladder drawn and the ramp at reltol 1e-4 (run T) the
residue error is 0.347 mV at tt and 0.572 mV at ff_hot, and 0.223 to
0.372 mV at the other corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain
     - Gain at ±0.8 V
     - Phase margin
     - CM phase margin
     - Residue, 10 MS/s
     - Residue, 20 MS/s
   * - tt
     - 77.10 dB
     - 73.39 dB
     - 77.0°
     - 73.1°
     - 0.355 mV
     - 0.318 mV
   * - ss_cold
     - 79.78 dB
     - 75.63 dB
     - 67.0°
     - 72.6°
     - 0.241 mV
     - 0.261 mV
   * - ss_hot
     - 76.71 dB
     - 66.64 dB
     - 76.5°
     - 73.3°
     - 0.379 mV
     - 0.261 mV
   * - ff_cold
     - 77.56 dB
     - 75.51 dB
     - 75.4°
     - 73.2°
     - 0.396 mV
     - 0.365 mV
   * - ff_hot
     - 73.75 dB
     - 69.87 dB
     - 78.0°
     - 73.7°
     - 0.570 mV
     - 0.607 mV

The output common mode is set by how well vcmb's replica in the bias block
matches the core, so device mismatch moves it directly. Ten fixed-seed
mismatch samples at each hot corner (run Q, `make mismatch`, extracted core
and mdac) gave the spread below. Every sample met every row of the ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output CM, nominal
     - Output CM over the samples
     - Standard deviation
     - Worst residue error
   * - ss_hot
     - 899.3 mV
     - 881.4 to 908.4 mV
     - 8.3 mV
     - 0.485 mV
   * - ff_hot
     - 899.7 mV
     - 881.5 to 909.2 mV
     - 8.6 mV
     - 0.756 mV

The output common mode moves -0.07 mV per volt of differential output at tt
and -0.17 to -0.03 mV per volt over the corners at 10 MS/s
(scripts/cm_slope.py on the ramps of run O), against 0.00 mV per volt on the
schematic at tt.

4.7 Comparator thresholds and decisions
---------------------------------------

The comp testbench places both extracted comparators on the extracted ladder
with clkgen and the extracted mdac, and bisects each threshold after a
decision on the same side. It then steps the input from 50 mV below the hi
threshold to a small overdrive beyond it and prints the smallest overdrive at
which the hi comparator flips after that opposite decision, with the decision
time at 1 mV from the rise of ck to the mid-edge of its output. The plot and
the table below give the 30 fixed-seed samples at tt of run T, drawn and
printed by scripts/plot_thresholds.py (``make thresholds`` runs the
samples again). Every sample flips at 0.5 mV, the smallest overdrive tried,
and decides in 0.794 to 0.822 ns. The thresholds lie 7.3 mV inside ±200 mV
with nominal devices (+193.25 and -192.69 mV in run S), where the comparator alone
with ideal references and clock is 0.13 mV off (threshold_error), so about
7 mV of the error comes from the stage around the comparators.

.. figure:: comparator_thresholds.png
   :width: 70 %

   Threshold errors of the 30 samples at tt, extracted comparators and ladder.

.. list-table::
   :header-rows: 1

   * - Sample
     - Hi error (mV)
     - Lo error (mV)
     - Flip (mV)
     - Decision (ns)
   * - 1
     - -5.94
     - +1.53
     - 0.5
     - 0.822
   * - 2
     - -0.50
     - +19.08
     - 0.5
     - 0.808
   * - 3
     - -17.76
     - -2.87
     - 0.5
     - 0.810
   * - 4
     - -3.19
     - +16.64
     - 0.5
     - 0.798
   * - 5
     - -15.29
     - +4.19
     - 0.5
     - 0.800
   * - 6
     - -2.58
     - +12.98
     - 0.5
     - 0.820
   * - 7
     - -0.60
     - +11.78
     - 0.5
     - 0.803
   * - 8
     - -12.02
     - +9.00
     - 0.5
     - 0.802
   * - 9
     - -2.14
     - +8.12
     - 0.5
     - 0.804
   * - 10
     - -11.12
     - +16.39
     - 0.5
     - 0.808
   * - 11
     - -3.60
     - +8.61
     - 0.5
     - 0.795
   * - 12
     - -11.73
     - +6.24
     - 0.5
     - 0.808
   * - 13
     - -12.41
     - +1.13
     - 0.5
     - 0.808
   * - 14
     - -13.73
     - +5.16
     - 0.5
     - 0.808
   * - 15
     - -12.29
     - +21.69
     - 0.5
     - 0.811
   * - 16
     - -15.93
     - +7.92
     - 0.5
     - 0.802
   * - 17
     - -13.93
     - +2.33
     - 0.5
     - 0.817
   * - 18
     - -5.36
     - +16.27
     - 0.5
     - 0.805
   * - 19
     - -24.62
     - -5.33
     - 0.5
     - 0.816
   * - 20
     - -9.53
     - +22.38
     - 0.5
     - 0.807
   * - 21
     - +6.90
     - +10.39
     - 0.5
     - 0.811
   * - 22
     - -6.65
     - +1.67
     - 0.5
     - 0.794
   * - 23
     - +3.06
     - +7.68
     - 0.5
     - 0.799
   * - 24
     - -13.66
     - +16.61
     - 0.5
     - 0.807
   * - 25
     - -5.33
     - -4.85
     - 0.5
     - 0.811
   * - 26
     - +0.16
     - +9.44
     - 0.5
     - 0.802
   * - 27
     - -11.56
     - +3.43
     - 0.5
     - 0.804
   * - 28
     - -0.18
     - +14.95
     - 0.5
     - 0.806
   * - 29
     - -5.82
     - +1.97
     - 0.5
     - 0.810
   * - 30
     - +2.26
     - +5.72
     - 0.5
     - 0.795

The same runs print the kickback of both comparators onto vinp and vinn,
which the testbench drives through 50 ohms. Within 10 ns of the rise of ck
the inputs move by at most 43.1 to 48.9 mV differential and 32.8 to 35.1 mV
common mode, a window that also holds the mdac's bottom-plate switches
opening. The charge that the comparators alone draw from the inputs in that
window is 4.40 to 4.87 fC differential and 15.5 to 15.6 fC common mode, and
less than 2 uV of the disturbance is left at the next sampling instant.

5 Drawn blocks
==============

Four blocks are drawn. ota_core is the IRFC OTA with its CMFB; layout/ota_core.py
draws it with klayout.db, with the input pair units and the split mirrors
interdigitated in common centroid, and each half of the core the mirror image
of the other about its axis. mdac holds both capacitor arrays and the
fourteen switches around them; layout/mdac.py draws its 40 units in one array
of cap_mim_m3_1, each side's Cs and Cf interleaved in common centroid in two
dimensions, the p and n halves mirror images, a ring of dummy units round
them, and the switches below in a row drawn as mirror images. The comparator
(layout/comparator.py) is one cell that the stage places twice, and the
ladder (layout/ladder.py) carries the res_high_po string, its power-down
switch and the tap decoupling. The GDS is built from the scripts before
sign-off and never committed. The figures of the following table come from
signoff/ota_core.toml and signoff/mdac.toml in run O, except the pair
capacitances, which scripts/pair_caps.py sums from the extraction of run P.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Check or figure
     - ota_core
     - mdac
   * - DRC, the kit's KLayout deck and Magic's full rules
     - No violation
     - No violation
   * - LVS against the schematic
     - Match, 158 devices and 18 ports
     - Match, 158 devices and 23 ports
   * - Area (area_um2)
     - 5978.6 um², 79.25 × 75.44 um
     - 8097.9 um², 92.30 × 87.73 um
   * - Extracted wiring capacitance
     - 776.9 fF
     - 669.8 fF
   * - Matched inner nets of the two halves (y1/y2, s1/s2, x1/x2, d3/d4 and
       others), extracted capacitance
     - Within 0.03 fF a pair (x1/x2 34.85/34.85 fF, d3/d4 47.40/47.41 fF)
     -
   * - Top-plate wiring capacitance beyond the 20 units, each side, tt
     -
     - 17.96 fF on each side, within 0.01 fF (17.55 to 18.39 fF over the corners, within 0.01 fF at each)
   * - Cs/Cf ratio error through its own switches, larger side
     -
     - 0.0020 % at tt, 0.0023 % at ff_hot, the worst corner

The extraction of both is C only, with no resistors. Density and antenna rules were
not run on either block.

The core's devices are listed below. Each is written one instance per finger
at the width that the layout draws, and the bias block's replicas of core
devices take the same fingers.

.. list-table::
   :header-rows: 1

   * - Devices
     - Type
     - Finger W/L
     - Fingers
   * - M0, M0b (tail)
     - pfet_01v8
     - 5/0.5 um
     - 8 each
   * - M1a, M2a; M1b, M2b (input pair)
     - pfet_01v8_lvt
     - 8/0.5 um
     - 2; 6 each side
   * - M13, M14 (split cascodes)
     - pfet_01v8_lvt
     - 8/0.5 um
     - 2 each
   * - M3a, M4a; M3b, M4b (mirrors)
     - nfet_01v8
     - 1.5/0.3 um
     - 10; 3 each side
   * - M3c, M4c (DC path)
     - nfet_01v8
     - 4/2 um
     - 2 each
   * - M11a, M12a (mirror cascodes)
     - nfet_01v8
     - 3/1 um
     - 3 each
   * - M11b, M12b (DC-path cascodes)
     - nfet_01v8_lvt
     - 4.5/0.5 um
     - 2 each
   * - M9, M10 (NMOS output cascodes)
     - nfet_01v8
     - 3.75/1.5 um
     - 8 each
   * - M7, M8 (PMOS output cascodes)
     - pfet_01v8
     - 10/1 um
     - 12 each
   * - M5, M6 (PMOS sources)
     - pfet_01v8
     - 5/0.5 um
     - 10 each
   * - Output band limit
     - cap_mim_m3_1
     - 15 × 15 um
     - 1 each output

.. figure:: ota_core_layout.png
   :width: 60 %

   Layout of the drawn core, drawn by ``make layout-png``.

.. figure:: mdac_layout.png
   :width: 70 %

   Layout of the multiplying DAC, drawn by ``make layout-png``.

5.1 Comparator
--------------

The comparator is drawn in one column of five tap rings, its p half west of
the axis and the n half the mirror image. The lowest ring holds the two tails
on one ck bar, then the signal pair and the reference pair, each in a row of
2 um fingers in the order ABBA with a shorted dummy at each end, and the latch
NMOS. drain_p takes the outer fingers of the signal row and the inner ones of
the reference row, and drain_n the reverse, so both drains carry the same
diffusion. The next ring holds the latch PMOS and the precharge devices, whose
latch nodes face those of the latch NMOS across the well edge and are strapped
straight across it. The set and reset drivers and the NOR latch stand in
three rings above. ck runs up the axis on one trunk and enters each ck bar at
both ends, so both halves see it alike. The figures below come from
signoff/comparator.toml in run T, and the pair capacitances from its
extraction (scripts/pair_caps.py).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Check or figure
     - comparator
   * - DRC, the kit's KLayout deck and Magic's full rules
     - No violation
   * - LVS against the schematic
     - Match, 30 devices and 9 ports
   * - Area (area_um2)
     - 667.3 um², 13.93 × 47.91 um
   * - Extracted wiring capacitance
     - 94.5 fF
   * - Matched nets, total extracted capacitance
     - drain_p/drain_n 7.823/7.809 fF, latch_p/latch_n 6.962/6.966 fF,
       set/reset 4.781/4.781 fF, outp/outn 3.857/3.834 fF
   * - Systematic threshold error alone, ideal references and clock
       (threshold_error, at most 10 mV)
     - 0.134 mV at tt, 0.110 to 0.134 mV over the corners

The devices are listed below, one instance per drawn finger.

.. list-table::
   :header-rows: 1

   * - Devices
     - Type
     - Finger W/L
     - Fingers
   * - Signal pair, reference pair
     - nfet_01v8
     - 2/0.5 um
     - 2 a side each, and a dummy at each row end
   * - Tails, one a pair
     - nfet_01v8
     - 4/0.15 um
     - 1 each
   * - Latch NMOS, latch PMOS
     - nfet_01v8, pfet_01v8
     - 2/0.15 um
     - 1 each
   * - Precharge of the latch nodes and the drains
     - pfet_01v8
     - 1/0.15 um
     - 1 each
   * - Set and reset inverters
     - nfet_01v8, pfet_01v8
     - 0.5/0.15 and 1/0.15 um
     - 1 each
   * - NOR latch
     - nfet_01v8, pfet_01v8
     - 1/0.15 and 2/0.15 um
     - 1 each, the PMOS two in series

.. figure:: comparator_layout.png
   :width: 25 %

   Layout of the comparator, drawn by ``make layout-png``.

5.2 Ladder
----------

The ladder's eight res_high_po units of 1.41 × 11.5 um stand side by side at
one width with a dummy unit at each end, its ends and body on vss, and a
first-metal strap joins each pair of neighbouring ends. The three taps leave
the middle of their straps by the same via stack and wire. The power-down
switch, 36 fingers of pfet_01v8_lvt at 10/0.35 um, stands in its own n-well
on vrefp_ladder, and the three 25 × 25 um MIM capacitors sit on one vss plate
beside. signoff/ladder.toml extracts the wiring's resistance as well as its
capacitance, because the tap error comes from resistance. Its figures in
run T are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Check or figure
     - ladder
   * - DRC, the kit's KLayout deck and Magic's full rules
     - No violation
   * - LVS against the schematic, the end dummies included
     - Match
   * - Area (area_um2)
     - 4290.4 um², 82.16 × 52.22 um
   * - Extracted wiring capacitance
     - 320.7 fF
   * - Tap error, the largest distance of tap_hi, vcmo and tap_lo from 1.0,
       0.9 and 0.8 V with the pins at 1.3 and 0.5 V (tap_error, at most 1 mV)
     - 0.656 mV at tt, 0.737 mV at ff_hot (0.347 and 0.389 mV on the
       schematic)

The stage's testbenches simulate the comparator and the ladder as C-only
extractions, like ota_core and mdac. Density and antenna rules were not run
on either.

.. figure:: ladder_layout.png
   :width: 70 %

   Layout of the ladder, drawn by ``make layout-png``.

6 Code logic
============

stage_code (rtl/stage_code.sv) registers dp and dn once a period on the rising
edge of its clock, which is driven from phi1, so the pair is taken about
50 ns after the comparators' latches set it. It encodes D in two's complement,
flags the pair dp = dn = 1 and every code taken in power-down or in the WAKE
periods after it, and delays code and flags by DELAY periods for the digital
correction of the later stages. Its ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - Period clock, rising once a period, from phi1
   * - rst_n
     - input
     - Asynchronous reset, active low, clears every register
   * - dp, dn
     - input
     - Code from the decoder
   * - pd
     - input
     - Power-down, high, from the same back-end registers as rst_n
   * - code[1:0]
     - output
     - D delayed by DELAY periods: 01 for +1, 00 for 0, 11 for -1, and 00 for
       the impossible pair
   * - impossible
     - output
     - High for dp = dn = 1, delayed with the code
   * - invalid
     - output
     - High for a code registered on an edge that saw pd high or within the
       WAKE edges after it, delayed with the code

DELAY defaults to 4, because seven more 1.5-bit stages and a 2-bit flash each
decide half a period after the stage before, so the flash decides four
periods after this stage. WAKE defaults to 20, because every residue lies
within 2 mV of the line from the 20th period after pd falls at the latest
(wake_up). pd must be high on at least one clock edge after rst_n rises to be
seen, since reset clears the wake count with every other register. Through
the stock flow at a 50 ns clock the logic is 48 cells (23 flip-flops) and 758 um² of cells on a 50 × 50 um
die, with no routing or antenna violation, and its worst slack is the removal
slack of the wake count at both corners (0.231 ns slow, 0.114 ns fast, with setup slack above 22 ns). These figures come from
the flow testbench in run O.

7 Typical characteristics
=========================

7.1 Residue against input
-------------------------

The plot below shows the held residue over the ramp at typical and its error
after the constant offset, for each code. It is drawn by
scripts/plot_residue.py from the samples of the ramp at tt in run O, with
ota_core and mdac extracted.

.. figure:: residue_tt.png
   :width: 90 %

   Residue and residue error against input at tt.

7.2 Loop gain
-------------

The plot below shows the magnitude and phase of the differential loop gain in
p2 and of the common-mode loop in p2 and in p1, at typical. Each loop is broken
at the pins of the extracted core and measured by double injection. The
phase is referred to its value a decade below the last unity crossing,
because the testbench's own DC paths turn it below about 10 kHz. The plot is
drawn by scripts/plot_loop.py from the loop testbench at tt in run O, with
ota_core and mdac extracted (``make plots`` runs the same testbench again and
redraws it).

.. figure:: loop_gain.png
   :width: 70 %

   Loop gain of the differential and common-mode loops at tt.

7.3 Transfer and DNL from the model
-----------------------------------

The behavioural model (model/stage_model.sv) carries the open-loop gain
against output level, the settling time constant, the slew limit, the
capacitor ratio with the feedback factor that it sets, and both comparator
thresholds. The model testbench takes each of them from block simulations at the same
corner, of the extracted core and the extracted mdac with the schematic
comparators. Its parameters at each corner in run O are listed in the
following table. The gain at ±0.8 V is the incremental gain that the model's
droop polynomial gives there, and the feedback factor is 1/(1 + Cs/Cf + Cp/Cf)
with the top-plate parasitic Cp of the extracted mdac and the core's input.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 0 V / ±0.8 V (dB)
     - Feedback factor
     - Time constant (ns)
     - Slew (V/us)
     - Thresholds (mV)
   * - tt
     - 77.10 / 73.41
     - 0.446
     - 1.67
     - 90.5
     - +196.63, -196.53
   * - ss_cold
     - 79.76 / 75.64
     - 0.456
     - 1.72
     - 85.8
     - +198.00, -197.71
   * - ss_hot
     - 76.50 / 66.43
     - 0.450
     - 2.85
     - 80.7
     - +194.78, -194.78
   * - ff_cold
     - 77.56 / 75.53
     - 0.443
     - 1.07
     - 102.6
     - +193.51, -193.51
   * - ff_hot
     - 73.75 / 69.87
     - 0.435
     - 1.99
     - 89.9
     - +195.17, -195.17

The capacitor ratio Cs/Cf that the model testbench measures on the extracted
mdac is 0.99998 to 1.00012 over the corners, and the top-plate parasitic with
the core's input is 0.194 to 0.298 of Cf. The plot below shows the stage transfer over a ramp of
16384 points at tt and at ff_hot, its error after one offset, and the DNL of a
10-bit converter (1 LSB = 1.6 V/1024) made of this stage followed by an ideal
back end with ideal digital correction. It is drawn by model/transfer.py from
the parameters of run O at those corners (``make transfer`` does the same from
its own model runs). The stage's contribution is -0.086 LSB at tt and
-0.129 LSB at ff_hot, the worst corner, and falls at the two decision levels,
where the finite-gain error of the residue jumps. The other corners give
-0.028 (ss_cold), -0.082 (ss_hot) and -0.084 LSB (ff_cold).

.. figure:: transfer.png
   :width: 90 %

   Stage transfer, residue error and DNL from the model at tt and ff_hot.

7.4 Wake-up
-----------

The plot below shows the residue error after the settled offset against the
period after pd falls, at tt, from the long power-down of the wake testbench.
The first period after pd falls takes its sample while the bias and the CMFB
are still returning, and every residue from period 5 on lies within
2 mV. It is drawn by scripts/plot_wake.py from the wake testbench at tt in
run O, with ota_core and mdac extracted.

.. figure:: wake_tt.png
   :width: 80 %

   Residue error against the period after pd falls, at tt.

8 Open items
============

The items below stand in signoff/pending, so no release is cut while they
do.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Item
     - Status
   * - Ramp CPU time
     - The whole of run T took 55.2 minutes and 406.2 CPU-min on 8 cores
       against the plan's 30 minutes and 150 CPU-min. One ramp at reltol
       1e-4, which its near-threshold decisions need, takes 372 CPU-s at
       ff_hot beside two other runs against the plan's 3 minutes, and 253
       CPU-s at the default (liftresidue design notes, sections 1.37 and 5).
   * - Gain at the crossings
     - At ff, 1.7 V, 85 C with res and cap high the extracted core gives
       65.30 dB of gain at ±0.8 V against the 66 dB of lsg_gain, and at
       two other crossings 72.35 and 72.94 dB at mid-scale against the 73 dB
       of dc_gain_mid, while the stretch row's 72 dB holds. The residue
       error at the first crossing is 0.44 mV (liftresidue design notes,
       section 4).
   * - Comparator decision at ss_cold
     - The extracted comparator decides in 1.227 ns at ss_cold at 1 mV
       beyond its threshold after an opposite decision, against the plan's
       1 ns, while comparator_decision holds it at tt over the 30 samples.
       Three recorded attempts reached 0.996 ns at best on an edited
       extraction (liftresidue design notes, section 2.3).
   * - Drawn bias, clkgen and decoder
     - Their layouts, configurations, rows and faults (liftresidue
       architecture, section 10.3) are not built yet.
   * - Stage layout
     - The stage's top-level layout, its abstract and its configuration
       (liftresidue architecture, section 10.4) are not built yet.

Eight planted faults are run by sign-off in run T, and each is caught. The
IRFC mirror fault, patched into the schematic and the layout script, inverts
the differential loop, and phase_margin fails at -99.9 degrees at tt and
-108.7 to -98.8 degrees over the corners on the extracted core. One Cf unit
of the p side lost from the schematic and the layout of mdac takes the ratio
of that side to 10/9, so ratio_error of signoff/mdac.toml fails at 11.10 %
at every corner, and the model's capacitor ratio (the mean of both sides)
moves to 1.05. One refp finger of the comparator's reference pair with its
gate on refn, in the schematic and the layout, passes LVS and takes
threshold_error of signoff/comparator.toml to 98.1 to 98.4 mV. One unit of
the ladder shorted by a strap, in the schematic and the layout, passes LVS
and takes tap_error of signoff/ladder.toml to 70.4 to 70.6 mV. dp and dn
crossed at the code register give 1414 failures in the logic testbenches.
The bias block's power-down sink on ibias left out lets the mirrors on that
net run in power-down and takes the standby current to 76.0 uA at tt. The
crossed input pair unit of ota_core fails LVS with one pfet_01v8_lvt more in
the layout, and a Cf unit's via dropped onto the Cs bus of mdac fails LVS
with a Cs unit of 275 um² and a Cf unit of 225 um² in the layout against
250 um² in the schematic. The findings of the design review and their covering runs are
kept in the liftresidue design review.
