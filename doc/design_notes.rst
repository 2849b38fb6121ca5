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
inverter chain gives 0.244 ns at ff_cold and 0.525 ns at ss_hot (phases
testbench in the full corner run), a spread of 2.15 times against the 1.67
that the window allows, so no single chain length fits. The residue rows hold
at both corners. A delay whose current follows the bias reference would
narrow the spread. This is not fixed yet and stands in the open items.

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
