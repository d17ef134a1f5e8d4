* cmp_latch on sky130, written by dibso build from designs/comparator/sky130.json
.subckt cmp_latch OP ON VSS
XM10_1 OP OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM10_2 OP OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM10_3 OP OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM10_4 OP OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM10_5 OP OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM10_6 OP OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM10_7 OP OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM10_8 OP OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM11_1 OP ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM11_2 OP ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM11_3 OP ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM11_4 OP ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM11_5 OP ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM11_6 OP ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM11_7 OP ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM11_8 OP ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM11_9 OP ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM11_10 OP ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM12_1 ON OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM12_2 ON OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM12_3 ON OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM12_4 ON OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM12_5 ON OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM12_6 ON OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM12_7 ON OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM12_8 ON OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM12_9 ON OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM12_10 ON OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM13_1 ON ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM13_2 ON ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM13_3 ON ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM13_4 ON ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM13_5 ON ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM13_6 ON ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM13_7 ON ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
XM13_8 ON ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1
.ends
