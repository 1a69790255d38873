* Carrier of the AM runs. At 170 mV of EMF the detector alone gives 218 to
* 490 uV with Cin on det, so the output step stays well over 5 mV.
.param emf=170m
