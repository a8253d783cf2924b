* a ladder device line without its sizes
.subckt ladder d4 G VSS
XM1 d4 G VSS VSS sky130_fd_pr__nfet_01v8 L=6
.ends
