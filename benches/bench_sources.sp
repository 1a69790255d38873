* BENCH SOURCES

* Antenna: 100 - j75 ohm at 606 GHz, split about the center tap, with a DC
* path from the tap to each gate. emf is the peak differential EMF
* (17.9 mV for 0.4 uW available).
.subckt bench_antenna rf_p rf_n ctap emf=17.9m freq=606g
.param xhalf={1/(2*3.14159265*freq*37.5)}
vemf_p ep ctap sin(0 {emf/2} {freq} 0 0 0)
vemf_n ctap en sin(0 {emf/2} {freq} 0 0 0)
rs_p ep sp 50
cs_p sp rf_p {xhalf}
rs_n en sn 50
cs_n sn rf_n {xhalf}
rdc_p ctap rf_p 200k
rdc_n ctap rf_n 200k
.ends

* Bench current into the ibias pin, through a PMOS mirror with real
* compliance from a bench supply at vdd.
.subckt bench_ibias pin vss iref=250n
vsup sup vss {vdd}
iref ref vss {iref}
xmr ref ref sup sup sg13_lv_pmos w=2u l=2u ng=1
xmo pin ref sup sup sg13_lv_pmos w=2u l=2u ng=1
.ends
