* load coil as drawn, for layout checks: the winding from OUTP through CT to OUTN over its met1 shield on VSS
* Magic extracts no inductance, so this file holds only what it can see: a met5 resistor marker across the
* winding on each side of the tap parts the one piece of metal into OUTP, CT and OUTN; the coil's model
* (lna/coil.py) is simulated apart from this file

.subckt lna_coil OUTP OUTN CT VSS

* W the winding's 8 um, L the marker's 2 um (MARK in layout/lna_coil.py): 7 mohm of met5 each, which the
* coil's model already holds as part of the winding
R1 OUTP CT sky130_fd_pr__res_generic_m5 w=8 l=2
R2 CT OUTN sky130_fd_pr__res_generic_m5 w=8 l=2

.ends lna_coil
