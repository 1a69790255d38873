.subckt thz_bias vdda vss ibias en vgb vcm vbp vbpc vbnc vbn vpr
.param replica_ratio=1.24   ; mirror W ratio for 325 nA in the detector replica

* ENABLE COMPLEMENT
XMIP enb en vdda vdda sg13_lv_pmos w=0.3u l=0.13u ng=1          ; minimum size, drives gates only
XMIN enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1            ; minimum size, drives gates only

* INPUT DIODES
* The pin opens in power-down because the switch is the only path from it.
* The upper diode biases the cascodes of the bias branches, whose drains
* sit far above vbn. Weak-inversion DIBL would otherwise add 30%.
XMD0T ibias ibias s0 vss sg13_lv_nmos w=1u l=1u ng=1           ; cascode unit
XMS0 s0 en vbn vss sg13_lv_nmos w=1u l=0.13u ng=1               ; minimum-length enable switch
XMD0 vbn vbn vss vss sg13_lv_nmos w=2u l=4u ng=1               ; NMOS mirror unit, 250 nA

* PMOS MIRROR LINE
XMN1 n1 vbn vss vss sg13_lv_nmos w=2u l=4u ng=1                 ; mirror unit
XMS1 m1 en n1 vss sg13_lv_nmos w=1u l=0.13u ng=1                ; minimum-length enable switch
XMK1 vbp ibias m1 vss sg13_lv_nmos w=1u l=1u ng=1               ; cascode unit
XMD1 vbp vbp vdda vdda sg13_lv_pmos w=2u l=1u ng=1             ; PMOS mirror unit, 250 nA

* PMOS CASCODE LINE
* The lower device sits at the edge of saturation with about the same
* overdrive as its drain voltage, so the cascoded PMOS sources keep near
* 0.2 V of source-drain voltage at every corner.
XMN2 n2 vbn vss vss sg13_lv_nmos w=2u l=4u ng=1                 ; mirror unit
XMS2 m2 en n2 vss sg13_lv_nmos w=1u l=0.13u ng=1                ; minimum-length enable switch
XMK2 vbpc ibias m2 vss sg13_lv_nmos w=1u l=1u ng=1              ; cascode unit
XMB2 p2 vbpc vdda vdda sg13_lv_pmos w=0.5u l=6u ng=1            ; long and narrow for 0.2 V at 250 nA
XMC2 vbpc vbpc p2 vdda sg13_lv_pmos w=2u l=0.5u ng=1           ; PMOS cascode unit

* COMMON-MODE REFERENCE AND NMOS CASCODE LINE
* Resistors on copies of ibias set vcm and the folding-node voltage, which
* then hold within about 10% at every corner. A MOS diode would move vcm
* by 0.1 V each way. The cascode replica sits on the tap, so the OTA's
* folding nodes follow the tap near 0.2 V.
XMP4 p4 vbp vdda vdda sg13_lv_pmos w=4u l=1u ng=2               ; 500 nA
XMS4 vcm enb p4 vdda sg13_lv_pmos w=1u l=0.13u ng=1             ; minimum-length enable switch
XR4A vcm tap vss rppd w=0.5u l=915u                             ; 460 kOhm
XR4B tap vss vss rppd w=0.5u l=530u                             ; 267 kOhm, tap near 0.2 V
XC4 vcm vss cap_cmim w=11.5u l=11.5u                            ; 0.2 pF
XMP3 p3 vbp vdda vdda sg13_lv_pmos w=2u l=1u ng=1               ; mirror unit
XMS3 vbnc enb p3 vdda sg13_lv_pmos w=1u l=0.13u ng=1            ; minimum-length enable switch
XMC3 vbnc vbnc tap vss sg13_lv_nmos w=2u l=2u ng=1              ; NMOS cascode unit

* DETECTOR GATE BIAS
XMP5 p5 vbp vdda vdda sg13_lv_pmos w={replica_ratio*2u} l=1u ng=1 ; mirror unit scaled by replica_ratio
XMS5 vgb enb p5 vdda sg13_lv_pmos w=1u l=0.13u ng=1             ; minimum-length enable switch
XMD5 vgb vgb vss vss sg13_lv_nmos w=1u l=0.13u ng=1             ; detector W/L
XC5 vgb vss cap_cmim w=17u l=17u                                ; 0.44 pF, under 0.5 pF at every corner

* PSEUDO-RESISTOR REPLICA
* The replica runs at 4 nA and 256 times the pseudo-resistor's W/L, so
* vpr settles in about a microsecond at the same gate-source voltage.
XMR6 vpr vpr vcm vcm sg13_lv_pmos w=16u l=2u ng=32              ; 32 pseudo-resistor units in parallel
XMS6 vpr en n6 vss sg13_lv_nmos w=1u l=0.13u ng=1               ; minimum-length enable switch
XMN6 n6 vbn vss vss sg13_lv_nmos w=0.25u l=100u ng=1            ; 4 nA

* POWER-DOWN CLAMPS
XMU1 vbp en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1          ; power-down clamp
XMU2 vbpc en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1         ; power-down clamp
XMG0 vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1           ; power-down clamp
XMG3 vbnc enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1          ; power-down clamp
XMG4 vcm enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1           ; power-down clamp
XMG5 vgb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1           ; power-down clamp
XMG6 vpr enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1           ; power-down clamp
.ends
