* Carrier of the AM runs. At 170 mV of EMF the detector alone gives 259 to
* 566 uV with Cin on det (ff_hot to ss_cold), so the output step keeps well
* over 5 mV at every corner.
.param emf=170m
