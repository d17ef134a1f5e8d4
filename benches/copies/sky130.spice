* bench-side copy of MP1 of cmp_bias on sky130A
.subckt bias_mirror_copy d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 w=1.4 l=2 nf=1
.ends
