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
20 uA and left the common mode 26 mV high at typical. A cascoded replica of M5
at 40 uA brought typical to within 1 mV, but the full corner run of the first
noise fix (section 2) showed 19.8 mV at ff_cold against the 20 mV limit,
because the branch current is (10/3)(I1b - I3c) - I1a and moves from 30 to
43 uA over the corners. vcmb now comes from a full-scale copy of one OTA half
with its input at vcmi and M5 closed as a diode through its cascode. A
half-scale copy was tried first and left the common mode 20 mV high, since
M3b and the cascodes at half width fall into other model bins. At typical the
startup bench now gives 0.84 mV (`signoff sim signoff/liftresidue.toml startup
--corner tt`, schematic). The copy adds about 70 uA of supply current.

1.4 First sample taken from an unsettled common mode
----------------------------------------------------

The ramp started in p2 with the CMFB node at its power-up value, so the first
periods were spent settling the common mode. The ramp now starts with phi1 high at t = 0 and gives
the CMFB node its clocked value as an initial condition. Start-up from a
supply at zero is shown separately by the startup bench, which has no initial
condition.

2 Attempts at missed limits
===========================

2.1 Input-referred noise
------------------------

The first complete stage gave 314 uVrms against the specification's 250 uVrms
(`signoff sim signoff/liftresidue.toml noise --corner tt`, schematic), with
91 uV of sampled kT/C and 301 uV from the amplify phase. The .noise
contributions showed the d3 and d4 nodes in charge: the DC-path sinks M3c and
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
from 91 to 87 degrees, and the 20 MS/s residue stayed under 0.6 mV. The
remaining contributors are M3b and M4b, whose length is held near 0.3 um by the
mirror pole.

2.2 DC gain, stretch row
------------------------

The stretch row asks for 72 dB at every corner. The full corner run after
attempt 1 (`signoff run signoff/liftresidue.toml`) gave 68.4 dB at ff_hot and 71.0 dB at ss_hot, against 72.6 dB at
typical (schematic). No attempt has been made on this row yet. The hot corners
lose output resistance in the L = 0.5 um cascodes, so longer cascodes are the
first candidate, checked against the output swing at ss_cold.
