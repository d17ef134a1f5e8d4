* cmp_mirror on sky130, written by dibso build from designs/comparator/sky130.json
.subckt cmp_mirror DN1 DN2 OP ON VDD
XM3_1 DN1 DN1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XM3_2 DN1 DN1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XM3_3 DN1 DN1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XM3_4 DN1 DN1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XM4_1 DN2 DN2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XM4_2 DN2 DN2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XM4_3 DN2 DN2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XM4_4 DN2 DN2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XM5_1 OP DN1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XM5_2 OP DN1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XM5_3 OP DN1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XM5_4 OP DN1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XM6_1 ON DN2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XM6_2 ON DN2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XM6_3 ON DN2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
XM6_4 ON DN2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1
.ends
