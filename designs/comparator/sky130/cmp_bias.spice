* cmp_bias on sky130, written by dibso build from designs/comparator/sky130.json
.subckt cmp_bias VBN VBP VDD VSS
XMP1_1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMP2_1 NG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMN1_1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XMN1_2 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XMN2_1 VBP NG NR VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XMN2_2 VBP NG NR VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XMN2_3 VBP NG NR VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XMN2_4 VBP NG NR VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XMN2_5 VBP NG NR VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XMN2_6 VBP NG NR VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XMN2_7 VBP NG NR VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XMN2_8 VBP NG NR VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XMP3_1 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMP3_2 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
XMN3_1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
XMS1_1 SA SA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
XMS2_1 SX VBN SA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1
XMS3_1 SX NG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1
XMS4_1 VBP SX NG VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
XR1_1 NR R1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=12.5
XR1_2 R1_1 R1_2 VSS sky130_fd_pr__res_high_po w=0.35 l=12.5
XR1_3 R1_2 R1_3 VSS sky130_fd_pr__res_high_po w=0.35 l=12.5
XR1_4 R1_3 R1_4 VSS sky130_fd_pr__res_high_po w=0.35 l=12.5
XR1_5 R1_4 R1_5 VSS sky130_fd_pr__res_high_po w=0.35 l=12.5
XR1_6 R1_5 R1_6 VSS sky130_fd_pr__res_high_po w=0.35 l=12.5
XR1_7 R1_6 R1_7 VSS sky130_fd_pr__res_high_po w=0.35 l=12.5
XR1_8 R1_7 R1_8 VSS sky130_fd_pr__res_high_po w=0.35 l=12.5
XR1_9 R1_8 R1_9 VSS sky130_fd_pr__res_high_po w=0.35 l=12.5
XR1_10 R1_9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=12.5
.ends
