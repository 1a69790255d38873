.subckt thz_ota inp inn outp outn vcmc vbp vbpc vbnc vbn vdda vss
Rstub inp inn 1g
.ends
