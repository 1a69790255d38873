.subckt thz_ota inp inn outp outn vcmc vbp vbpc vbnc vbn vdda vss

* TAIL AND INPUT PAIR
* Mirror fingers keep the 2 um width of the bias block's units, because the
* kit's current density depends on finger width: at L = 4 um an NMOS finger of
* 10.6 um carries 29% more current per um than one of 2 um. Wide fingers are
* used only where the current is set elsewhere or by a device of the same
* shape (the pair, the cascodes, the steered sinks).
XMT tail vbp vdda vdda sg13_lv_pmos w=32u l=1u ng=16          ; 4 uA, 16 mirror units of 2 um
XMIP foldn inp tail tail sg13_lv_pmos w=140u l=1u ng=8        ; 140 um2 for flicker noise, four units of two 17.5 um fingers
XMIN foldp inn tail tail sg13_lv_pmos w=140u l=1u ng=8         ; matches XMIP

* PMOS CASCODED SOURCES
XMSP srcp vbp vdda vdda sg13_lv_pmos w=12u l=1u ng=6          ; 1.5 uA, 6 mirror units
XMSN srcn vbp vdda vdda sg13_lv_pmos w=12u l=1u ng=6            ; matches XMSP
XMCP outp vbpc srcp vdda sg13_lv_pmos w=12u l=0.5u ng=2         ; 1.5 uA, two 6 um fingers move its Vgs by a few mV only
XMCN outn vbpc srcn vdda sg13_lv_pmos w=12u l=0.5u ng=2         ; matches XMCP

* NMOS CASCODES
* The kit's lv NMOS keeps gm/gds near 30 to 40 whatever its length or drain
* voltage, so the NMOS side sets the OTA's gain. Longer cascodes and stacked
* sinks buy about 2 dB, and the capacitor ratio takes up the rest.
XMKP outp vbnc foldp vss sg13_lv_nmos w=24u l=4u ng=3         ; 1.5 uA, 6 cascode units of 4/4 um drawn as three fingers
XMKN outn vbnc foldn vss sg13_lv_nmos w=24u l=4u ng=3           ; matches XMKP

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
XMSTP foldp vcmc vss vss sg13_lv_nmos w=8u l=4u ng=1          ; 1 uA, one finger as the CMFB diode
XMSTN foldn vcmc vss vss sg13_lv_nmos w=8u l=4u ng=1            ; matches XMSTP
.ends
