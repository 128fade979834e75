* routing outside the core: pads to the core's pins, core outputs to the coil and the mixer gates
* kept in every run, schematic or extracted

* source and input routing from the pads
CWSP sp vssc 15f
CWSN sn vssc 15f
CWRP rfp vssc 10f
CWRN rfn vssc 10f

* tank routing to the coil and the mixer, OUTP/OUTN as a symmetric pair
CWDP outp vssc 25f
CWDN outn vssc 25f
CWDD outp outn 5f
