caps: Cs/Cf ratio of one capacitor array
* ------------------------------------------------------------------------------
* caps.sp    Cs/Cf ratio error of the interleaved array
* ------------------------------------------------------------------------------
* The bottom plates are driven in antiphase, so the top plate sits at
* (Cs - Cf)/(Cs + Cf + Cp)/2 and its own parasitic Cp only scales the small
* result. In a residue the ratio error e gives e (Vin - D Vref), about 0.6 V e
* just outside a threshold.

vs bot_s 0 dc 0 ac 0.5
vf bot_f 0 dc 0 ac 0.5 180
xcap top bot_s bot_f cap_array
rtop top 0 1e12

.control
set num_threads=1
ac lin 1 1meg 1meg
let tap = real(v(top))
let ratio_err_pct = 100*2*tap
let residue_mv = 1e3*0.6*2*abs(tap)
echo "ratio_err_pct = $&ratio_err_pct"
echo "ratio_residue_mv = $&residue_mv"
.endc
.end
