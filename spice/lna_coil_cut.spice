* load coil with its winding cut into one net per half-turn, for extracting the capacitance between turns
* P0 to P5 run from OUTP inward and N0 to N5 from OUTN; CT is the tap lead and VSS the met1 shield
* no devices, because the cut copy holds only metal: its extraction is the capacitance among these nets

.subckt lna_coil_cut P0 P1 P2 P3 P4 P5 N0 N1 N2 N3 N4 N5 CT VSS
.ends lna_coil_cut
