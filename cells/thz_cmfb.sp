* The vcm halves of both pairs feed the diode, so a rising output common
* mode pushes more current into the steered sinks.
.subckt thz_cmfb outp outn vcm vcmc vbp vdda vss

* PAIR ON OUTP
XMTA taila vbp vdda vdda sg13_lv_pmos w=8u l=1u ng=4          ; 1 uA, 4 mirror units
XMAO vss outp taila taila sg13_lv_pmos w=8u l=1u ng=2           ; weak inversion for gm at 0.5 uA
XMAR vcmc vcm taila taila sg13_lv_pmos w=8u l=1u ng=2           ; matches XMAO

* PAIR ON OUTN
XMTB tailb vbp vdda vdda sg13_lv_pmos w=8u l=1u ng=4            ; matches XMTA
XMBO vss outn tailb tailb sg13_lv_pmos w=8u l=1u ng=2           ; matches XMAO
XMBR vcmc vcm tailb tailb sg13_lv_pmos w=8u l=1u ng=2           ; matches XMAO

* DIODE
XMD vcmc vcmc vss vss sg13_lv_nmos w=8u l=4u ng=1              ; same as each steered sink
.ends
