* ------------------------------------------------------------------------------
* ota_core.sp    IRFC OTA with its CMFB, the drawn core
* ------------------------------------------------------------------------------
* Both ends of the common-mode loop are pins: cmfb at the CMFB sense
* capacitors and cmfb_gate at the gates of M5 and M6. stage.sp joins them, and
* the loop testbench breaks the loop between them. The layout
* (layout/ota_core.py) replaces the wire loads, so this block carries none.

.subckt ota_core inp inn outp outn vcmo vcmb p1 p1b p2 p2b vtail vbpc vbnc vbdc
+ cmfb cmfb_gate vdd vss
xota inp inn outp outn cmfb_gate vtail vbpc vbnc vbdc vdd vss irfc_ota
xcm  outp outn cmfb vcmo vcmb p1 p1b p2 p2b vdd vss sc_cmfb
.ends ota_core
