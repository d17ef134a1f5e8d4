* cmp_buffer on ihp-sg13g2, written by dibso build from designs/comparator/sg13g2.json
.subckt cmp_buffer OP ON OUT VDD VSS
XMB1_1 TB VB VDD VDD sg13_lv_pmos w=0.5u l=6u ng=1
XMB2_1 VB OP TB VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMB3_1 Y ON TB VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMB4_1 VB VB VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XMB5_1 Y VB VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XMB6_1 Z VB VDD VDD sg13_lv_pmos w=0.15u l=6u ng=1
XMB7_1 Z Y VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XMB8_1 OUT Z VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMB9_1 OUT Z VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
