* cmp_pair_p on sky130, written by dibso build from designs/comparator/sky130.json
.subckt cmp_pair_p INP INN DP1 DP2 VBP VDD
XM1P_1 DP1 INP TP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1
XM1P_2 DP1 INP TP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1
XM1P_3 DP1 INP TP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1
XM1P_4 DP1 INP TP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1
XM1P_5 DP1 INP TP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1
XM1P_6 DP1 INP TP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1
XM1P_7 DP1 INP TP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1
XM1P_8 DP1 INP TP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1
XM2P_1 DP2 INN TP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1
XM2P_2 DP2 INN TP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1
XM2P_3 DP2 INN TP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1
XM2P_4 DP2 INN TP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1
XM2P_5 DP2 INN TP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1
XM2P_6 DP2 INN TP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1
XM2P_7 DP2 INN TP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1
XM2P_8 DP2 INN TP VDD sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1
XMTAIL_1 TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMTAIL_2 TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMTAIL_3 TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMTAIL_4 TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMTAIL_5 TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMTAIL_6 TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMTAIL_7 TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMTAIL_8 TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMTAIL_9 TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMTAIL_10 TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMTAIL_11 TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMTAIL_12 TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMTAIL_13 TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMTAIL_14 TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMTAIL_15 TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMTAIL_16 TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMTAIL_17 TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMTAIL_18 TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMTAIL_19 TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMTAIL_20 TP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
.ends
