* 100 ohm differential source, emf from vin through an ideal balun, a second tone for intercepts
* the source resistors must make noise at 290 K at every corner; ngspice 45 takes a resistor's
* temp as degrees above 27 C for its noise, so temp=-10.15 gives 290.0 K (checked by tests/test_source_noise.py)

VIN vin vsecond dc 0 ac 1 sin(0 {vtone} 2.44G)
VSECOND vsecond 0 dc 0 sin(0 0 2.45G)
EP emfp 0 vin 0 0.5
EN emfn 0 vin 0 -0.5
RSP emfp srcp 50 temp=-10.15
RSN emfn srcn 50 temp=-10.15
