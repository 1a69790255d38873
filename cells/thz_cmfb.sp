.subckt thz_cmfb outp outn vcm vcmc vbp vdda vss
Rstub outp outn 1g
.ends
