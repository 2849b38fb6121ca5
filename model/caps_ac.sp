caps_ac: Cs, Cf and top-plate parasitic of one capacitor array
* ------------------------------------------------------------------------------
* caps_ac.sp    Cs, Cf and top-plate parasitic of cap_array
* ------------------------------------------------------------------------------
* model_bench.py puts the corner's header and netlist after the title line.
* The top plate is held at AC ground, so its current counts only the
* capacitor driven from a bottom plate. The last run drives the top plate with
* both bottom plates grounded, which adds the top plate's own parasitic.

vtop  top   0  dc 0.4 ac 0
vs    bot_s 0  dc 0.9 ac 1
vf    bot_f 0  dc 0.9 ac 0
xcap  top bot_s bot_f cap_array

.control
set num_threads=1
let omega = 2*pi*1e6

ac lin 1 1meg 1meg
let cs_ff = 1e15*abs(imag(i(vtop)))/omega
echo "cs_ff = $&cs_ff"

alter @vs[acmag] = 0
alter @vf[acmag] = 1
ac lin 1 1meg 1meg
let cf_ff = 1e15*abs(imag(i(vtop)))/omega
echo "cf_ff = $&cf_ff"

alter @vf[acmag] = 0
alter @vtop[acmag] = 1
ac lin 1 1meg 1meg
let ctop_ff = 1e15*abs(imag(i(vtop)))/omega
echo "ctop_ff = $&ctop_ff"
.endc
.end
