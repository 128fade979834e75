* one package pin: bondwire from the board, pad capacitance on the die side

.subckt package BOARD DIE VSS
L1 BOARD DIE 3n
C1 DIE VSS 200f
.ends package
