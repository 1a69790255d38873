.subckt thz_ota inp inn outp outn vcmc vbp vbpc vbnc vbn vdda vss

* TAIL AND INPUT PAIR
XMT tail vbp vdda vdda sg13_lv_pmos w=32u l=1u ng=16          ; 4 uA, 16 mirror units
XMIP foldn inp tail tail sg13_lv_pmos w=140u l=1u ng=20       ; 140 um2 for flicker noise
XMIN foldp inn tail tail sg13_lv_pmos w=140u l=1u ng=20         ; matches XMIP

* PMOS CASCODED SOURCES
XMSP srcp vbp vdda vdda sg13_lv_pmos w=12u l=1u ng=6          ; 1.5 uA, 6 mirror units
XMSN srcn vbp vdda vdda sg13_lv_pmos w=12u l=1u ng=6            ; matches XMSP
XMCP outp vbpc srcp vdda sg13_lv_pmos w=12u l=0.5u ng=6         ; 1.5 uA, 6 cascode units
XMCN outn vbpc srcn vdda sg13_lv_pmos w=12u l=0.5u ng=6         ; matches XMCP

* NMOS CASCODES
* The kit's lv NMOS keeps gm/gds near 30 to 40 whatever its length or drain
* voltage, so the NMOS side sets the OTA's gain. Longer cascodes and stacked
* sinks buy about 2 dB, and the capacitor ratio takes up the rest.
XMKP outp vbnc foldp vss sg13_lv_nmos w=24u l=4u ng=6         ; 1.5 uA, 6 cascode units of 4/4 um like the bias diode
XMKN outn vbnc foldn vss sg13_lv_nmos w=24u l=4u ng=6           ; matches XMKP

* FOLDING SINKS
* Each sink is a fixed part on vbn and a steered part 1:1 with the CMFB
* diode. The steered part carries 1 uA of the 3.5 uA, so the loop can
* correct a mirror error of about 28% either way. The fixed part is two
* devices in series, each 20 fingers of 2.12 um, because a single 8 um
* device has a different threshold from the 4 um bias diode.
XMFP foldp vbn sfp vss sg13_lv_nmos w=42.4u l=4u ng=20        ; 10.6 diode units, 2.75 uA at tt, upper half of the stack
XMFP2 sfp vbn vss vss sg13_lv_nmos w=42.4u l=4u ng=20         ; lower half of the stack
XMFN foldn vbn sfn vss sg13_lv_nmos w=42.4u l=4u ng=20        ; matches XMFP
XMFN2 sfn vbn vss vss sg13_lv_nmos w=42.4u l=4u ng=20         ; matches XMFP2
XMSTP foldp vcmc vss vss sg13_lv_nmos w=8u l=4u ng=4          ; 1 uA, as the CMFB diode
XMSTN foldn vcmc vss vss sg13_lv_nmos w=8u l=4u ng=4            ; matches XMSTP
.ends
