* load coil as drawn, for layout checks only: the winding from OUTP through CT to OUTN over its met1 shield on VSS
* no devices, because Magic extracts no inductance and reads the whole winding as one piece of metal,
* which it merges into one net with OUTP, OUTN and CT; the coil's model is simulated apart from this file

.subckt lna_coil OUTP OUTN CT VSS
.ends lna_coil
