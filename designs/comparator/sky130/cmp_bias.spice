* cmp_bias on sky130, written by dibso build from designs/comparator/sky130.json
.subckt cmp_bias VBN VBP VCN VDD VSS
XMP1_1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMP2_1 NG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMP3_1 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMP3_2 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMP4_1 NSC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMP5_1 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMN1_1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN2_1 D2 NG NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN2_2 D2 NG NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN2_3 D2 NG NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN2_4 D2 NG NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN2_5 D2 NG NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN2_6 D2 NG NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN2_7 D2 NG NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN2_8 D2 NG NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN2_9 D2 NG NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN2_10 D2 NG NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN2_11 D2 NG NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN2_12 D2 NG NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN2_13 D2 NG NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN2_14 D2 NG NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN2_15 D2 NG NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN2_16 D2 NG NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN2_17 D2 NG NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN2_18 D2 NG NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN2_19 D2 NG NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN2_20 D2 NG NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN2_21 D2 NG NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN2_22 D2 NG NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN2_23 D2 NG NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN2_24 D2 NG NR VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMC2_1 VBP VCN D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XMC2_2 VBP VCN D2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XMSC_1 NSC NSC NR VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
XMR_1 NR NSC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
XMCB_1 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
XMC3_1 VBN VCN X3 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMN3_1 X3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMS1_1 SX VCN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1
XMS2_1 SX NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMS2_2 SX NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMS3_1 VBP SX NG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
.ends
