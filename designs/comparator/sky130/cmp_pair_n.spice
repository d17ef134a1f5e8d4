* cmp_pair_n on sky130, written by dibso build from designs/comparator/sky130.json
.subckt cmp_pair_n INP INN DN1 DN2 VBN VCN VSS
XM1N_1 DN1 INP TN VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XM1N_2 DN1 INP TN VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XM1N_3 DN1 INP TN VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XM1N_4 DN1 INP TN VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XM2N_1 DN2 INN TN VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XM2N_2 DN2 INN TN VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XM2N_3 DN2 INN TN VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XM2N_4 DN2 INN TN VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMTC_1 TN VCN TB VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMTC_2 TN VCN TB VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMTC_3 TN VCN TB VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMTC_4 TN VCN TB VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMTAIL_1 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMTAIL_2 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMTAIL_3 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMTAIL_4 TB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
.ends
