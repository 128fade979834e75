* load coil with its loss as one series resistor, for the passives-against-transistors crossing
* 16 nH and 49.1 ohm give Q 5.0 at 2.44 GHz, with no self-resonance
* same subcircuit name as coil.spice so either file can be included

.subckt coil A B CT VSS
L1 A a1 8n
R1 a1 CT 24.55
L2 B b1 8n
R2 b1 CT 24.55
.ends coil
