* cmp_pair_n on sky130, written by dibso build from designs/comparator/sky130.json
.subckt cmp_pair_n INP INN DN1 DN2 VBN VSS
XM1N_1 DN1 INP TN VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XM1N_2 DN1 INP TN VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XM1N_3 DN1 INP TN VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XM1N_4 DN1 INP TN VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XM2N_1 DN2 INN TN VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XM2N_2 DN2 INN TN VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XM2N_3 DN2 INN TN VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XM2N_4 DN2 INN TN VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMTAIL_1 TN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMTAIL_2 TN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMTAIL_3 TN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMTAIL_4 TN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
.ends
