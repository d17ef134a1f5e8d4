* bench-side copy of MP1 of cmp_bias on ihp-sg13g2
.subckt bias_mirror_copy d g s b
XM1 d g s b sg13_lv_pmos w=2u l=2u ng=1
.ends
