* four single-ended 50 ohm ports: 1 and 2 at the source plane, 3 and 4 at the mixer gates against the die ground
* a port source keeps its 50 ohm in the operating point, so 10 uF blocks the gates' bias from the output ports
* (0.2 mohm at 0.1 GHz; 1 F is worse, its admittance spoils the solution by 3e-3 in S22)
VP1 srcp 0 dc 0 ac 1 portnum 1 z0 50
VP2 srcn 0 dc 0 ac 1 portnum 2 z0 50
VP3 p3 vssc dc 0 ac 1 portnum 3 z0 50
VP4 p4 vssc dc 0 ac 1 portnum 4 z0 50
CB3 p3 outp 10u
CB4 p4 outn 10u
