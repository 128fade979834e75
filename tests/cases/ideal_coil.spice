* 16 nH differential coil with 1 mohm a half (Q about 1e5), for the model testbench's own tests
* the milliohms keep the coil's test drive from being a loop of sources and inductors
.subckt coil A B CT VSS
L1 A a1 8n
R1 a1 CT 1m
L2 B b1 8n
R2 b1 CT 1m
.ends coil
