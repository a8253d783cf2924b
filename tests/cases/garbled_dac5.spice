* dac5 with a device line cut short after its source
.subckt dac5 IREF IOUT DUMP VCAS VSS LAW W4 W3 W2 W1 W0 WB4 WB3 WB2 WB1 WB0 C4 C3 C2 C1 C0 CB4 CB3 CB2 CB1 CB0
XM1 out_n2 IREF VSS VSS sky130_fd_pr__nfet_01v8 L=6 W=2.52
XM2 out_d4 IREF VSS
.ends dac5
