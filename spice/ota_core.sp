* ------------------------------------------------------------------------------
* ota_core.sp    IRFC OTA with its CMFB, the drawn core
* ------------------------------------------------------------------------------
* cmfb is brought out as a probe pin. The stage leaves it open, and small-signal
* benches hang their DC bleed on it.

.subckt ota_core inp inn outp outn vcmo vcmb p1 p1b p2 p2b vtail vbpc vbnc vbdc cmfb vdd vss
xota inp inn outp outn cmfb vtail vbpc vbnc vbdc vdd vss irfc_ota
xcm  outp outn cmfb vcmo vcmb p1 p1b p2 p2b vdd vss sc_cmfb

* wire loads
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_cmfb cmfb vss 5f
.ends ota_core
