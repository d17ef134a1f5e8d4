* cmp_mirror on ihp-sg13g2, written by dibso build from designs/comparator/sg13g2.json
.subckt cmp_mirror DN1 DN2 OP ON VDD
XM3_1 DN1 DN1 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XM3_2 DN1 DN1 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XM3_3 DN1 DN1 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XM3_4 DN1 DN1 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XM4_1 DN2 DN2 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XM4_2 DN2 DN2 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XM4_3 DN2 DN2 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XM4_4 DN2 DN2 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XM5_1 OP DN1 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XM5_2 OP DN1 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XM5_3 OP DN1 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XM5_4 OP DN1 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XM6_1 ON DN2 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XM6_2 ON DN2 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XM6_3 ON DN2 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XM6_4 ON DN2 VDD VDD sg13_lv_pmos w=2u l=1u ng=1
.ends
