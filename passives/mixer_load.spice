* mixer gate pair that the LNA drives, with its tail as an ideal sink
* drains go to their own supply so the LNA current is measured alone

.subckt mixer_load OUTP OUTN VDDM VSS
XM1 VDDM OUTP tail VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2 VDDM OUTN tail VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
I1 tail VSS 0.5m
.ends mixer_load
