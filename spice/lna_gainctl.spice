* low-gain shunt, pmos switch in series with poly across the tank, ac-coupled

.subckt lna_gainctl DP DN HG VHI VDD VSS

* coupling, 1 pF a side (65 ohm at 2.44 GHz against the 210 ohm shunt), bottom plates on the switch side
* the switch then sits at VHI instead of the tank's VDD, so the tank can swing 0.3 V above VDD
* without forward-biasing its drain in the VDD well
XCP DP NP sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
XCN DN NN sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

* switch, 80 um keeps the drop above 12 dB at ss_hot with only 0.8 VDD on its source
XM6 NP GS NS VDD sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* series poly, 107 ohm, the rest of the shunt
XR6 NS NN VDD sky130_fd_pr__res_high_po_5p73 L=1.0

* switch nodes held at VHI, 45 kohm each so their loss stays near 20 uS a side in high gain
XRP VHI NP VSS sky130_fd_pr__res_high_po_0p35 L=53
XRN VHI NN VSS sky130_fd_pr__res_high_po_0p35 L=53

* gate feed, 10 kohm keeps the hg driver off the tank
XR7 HG GS VDD sky130_fd_pr__res_high_po_0p35 L=10

.ends lna_gainctl
