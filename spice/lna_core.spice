* ticvane lna core, the drawn unit

.subckt lna_core RFP RFN SP SN OUTP OUTN IREF F0 F1 F2 F3 B0 B1 B2 HG EN VDD VSS
XPAIR RFP RFN SP SN OUTP OUTN VBCG VDD VSS lna_cgpair
XQENH OUTP OUTN VBT VSS lna_qenh
XBANK OUTP OUTN F0 F1 F2 F3 VMID VLO VDD VSS lna_bank
XGAIN OUTP OUTN HG VHI VDD VSS lna_gainctl
XBIAS IREF B0 B1 B2 EN VBCG VBT VDD VSS lna_bias
XLADDER VHI VMID VLO EN VDD VSS lna_ladder
XDECAP VDD VSS lna_decap
.ends lna_core
