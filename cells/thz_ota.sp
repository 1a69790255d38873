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
XMKP outp vbnc foldp vss sg13_lv_nmos w=12u l=2u ng=6         ; 1.5 uA, 6 cascode units
XMKN outn vbnc foldn vss sg13_lv_nmos w=12u l=2u ng=6           ; matches XMKP

* FOLDING SINKS
* Each sink is a fixed part on vbn and a steered part 1:1 with the CMFB
* diode. The steered part carries 1 uA of the 3.5 uA, so the loop can
* correct a mirror error of about 28% either way. The fixed part is 6%
* wider than 10 units because it runs at a lower drain voltage than the
* input diode.
XMFP foldp vbn vss vss sg13_lv_nmos w=21.2u l=4u ng=10        ; 2.5 uA
XMFN foldn vbn vss vss sg13_lv_nmos w=21.2u l=4u ng=10          ; matches XMFP
XMSTP foldp vcmc vss vss sg13_lv_nmos w=8u l=4u ng=4          ; 1 uA, as the CMFB diode
XMSTN foldn vcmc vss vss sg13_lv_nmos w=8u l=4u ng=4            ; matches XMSTP
.ends
