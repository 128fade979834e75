* 100 ohm differential source, emf from vin through an ideal balun
* the source resistors are held at 290 K so the noise figure follows its definition

VIN vin 0 dc 0 ac 1 sin(0 {vtone} 2.44G)
EP emfp 0 vin 0 0.5
EN emfn 0 vin 0 -0.5
RSP emfp srcp 50 temp=16.85
RSN emfn srcn 50 temp=16.85
