* cmp_buffer on sky130, written by dibso build from designs/comparator/sky130.json
.subckt cmp_buffer OP ON OUT VDD VSS
XMB1_1 TB VB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1
XMB2_1 VB OP TB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
XMB3_1 Y ON TB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
XMB4_1 VB VB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
XMB5_1 Y VB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
XMB6_1 Z VB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMB6_2 Z VB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1
XMB7_1 Z Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1
XMB8_1 OUT Z VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
XMB9_1 OUT Z VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1
.ends
