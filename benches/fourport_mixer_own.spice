* four-port as fourport.spice, ports 3 and 4 at the mixer gates against the mixer's own ground
VP1 srcp 0 dc 0 ac 1 portnum 1 z0 50
VP2 srcn 0 dc 0 ac 1 portnum 2 z0 50
VP3 p3 vssm dc 0 ac 1 portnum 3 z0 50
VP4 p4 vssm dc 0 ac 1 portnum 4 z0 50
CB3 p3 outp 10u
CB4 p4 outn 10u
