* one package pin: bondwire from the board, pad capacitance on the die side
* a 25 um gold wire has about 1 nH and 0.2 ohm a millimetre at 2.44 GHz (skin depth 1.6 um), so r is 0.2 ohm a nH

.subckt package BOARD DIE VSS l=3n c=200f r=0.6
L1 BOARD wire {l}
R1 wire DIE {r}
C1 DIE VSS {c}
.ends package
