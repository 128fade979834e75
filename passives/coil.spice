* load coil, lumped one-pi model, outside the drawn core
* L_eff 16.0 nH and Q_eff 5.0 at 2.44 GHz from Zd = Z11 + Z22 - Z12 - Z21, self-resonance 7.0 GHz

.subckt coil A B CT VSS

* two uncoupled halves, 13.82 nH and 30.3 ohm in all
L1 A a1 6.91n
R1 a1 CT 15.15
L2 B b1 6.91n
R2 b1 CT 15.15

* winding and substrate
C1 A B 5f
C2 A a2 85.1f
R3 a2 VSS 150
C3 B b2 85.1f
R4 b2 VSS 150

.ends coil
