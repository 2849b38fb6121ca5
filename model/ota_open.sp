ota_open: open-loop transfer and input capacitance of the OTA core
* ------------------------------------------------------------------------------
* ota_open.sp    Open-loop transfer and input capacitance of ota_core
* ------------------------------------------------------------------------------
* model_bench.py puts the corner's header and netlist after the title line.
* The switches of the SC CMFB sit in their p2 state, and a bench-only servo
* (1 Gohm arms, 1 F average) gives the capacitor-coupled cmfb node its clocked
* operating point, cmfb = out_cm - vcmo + vcmb, below 1 Hz.

.param vcmi=0.4

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------

vdd      vdd    0  {vdd}
iref     vdd    ibias  20u
vcmo_src vcmo_s 0  0.9
rcmo     vcmo_s vcmo  50

vp1      p1     0  0
vp1b     p1b    0  {vdd}
vp2      p2     0  {vdd}
vp2b     p2b    0  0

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* vsense_p and vsense_n carry the current into the core's input pins.

vcmi_src cm     0  {vcmi}
vdif     inp_s  inn_s  dc 0 ac 1
rsp      inp_s  cm  1k
rsn      inn_s  cm  1k
vsense_p inp_s  inp_m  0
vsense_n inn_s  inn_m  0
rip      inp_m  inp  50
rin      inn_m  inn  50

* ------------------------------------------------------------------------------
* Core, bias and load
* ------------------------------------------------------------------------------

xbias ibias cm 0 vtail vbp vcmb vbpc vbnc vbdc vdd 0 bias
xcore inp inn outp outn vcmo vcmb p1 p1b p2 p2b vtail vbpc vbnc vbdc cmfb cmfb vdd 0 ota_core

clp outp 0 1p
cln outn 0 1p

* bench-only CMFB servo
rsa outp avg 1G
rsb outn avg 1G
csa avg  0   1
bsv srv  0   v=v(avg)-v(vcmo)+v(vcmb)
rsv srv  cmfb 1G

.control
set num_threads=1
option reltol=1e-6 abstol=1e-15 vntol=1e-9

* Input capacitance of one side at 1 MHz, where the servo is long inactive
op
ac lin 1 1meg 1meg
let cin = imag(i(vsense_p)/v(inp))/(2*pi*1e6)
let cin_ff = 1e15*abs(cin)
echo "cin_ff = $&cin_ff"

* Open-loop transfer. A coarse sweep finds the inputs that give +-0.9 V out,
* and 100 points span them. Every point of the fingered core needs gmin
* stepping, so the two sweeps take about 30 CPU-s.
dc vdif -0.6m 0.6m 40u
let vo     = v(outp) - v(outn)
let vi     = v(inp) - v(inn)
let vi_pos = 0
let vi_neg = 0
meas dc vi_pos find vi when vo=0.9  > /dev/null
meas dc vi_neg find vi when vo=-0.9 > /dev/null
if vi_pos le 0 or vi_neg ge 0
  echo "ota_open: the output does not reach 0.9 V within 0.6 mV of input"
  quit 1
end
let span = -1.05*vi_neg
if vi_pos gt -vi_neg
  let span = 1.05*vi_pos
end
let step = span/50
dc vdif -$&span $&span $&step
let vi = v(inp) - v(inn)
let vo = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata ota_open.dat vi vo
.endc
.end
