* cmp_bias on ihp-sg13g2, written by dibso build from designs/comparator/sg13g2.json
.subckt cmp_bias VBN VBP VDD VSS
XMP1_1 VBP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMP2_1 NG VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMN1_1 NG NG VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMN1_2 NG NG VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMN2_1 VBP NG NR VSS sg13_lv_nmos w=4u l=1u ng=1
XMN2_2 VBP NG NR VSS sg13_lv_nmos w=4u l=1u ng=1
XMN2_3 VBP NG NR VSS sg13_lv_nmos w=4u l=1u ng=1
XMN2_4 VBP NG NR VSS sg13_lv_nmos w=4u l=1u ng=1
XMN2_5 VBP NG NR VSS sg13_lv_nmos w=4u l=1u ng=1
XMN2_6 VBP NG NR VSS sg13_lv_nmos w=4u l=1u ng=1
XMN2_7 VBP NG NR VSS sg13_lv_nmos w=4u l=1u ng=1
XMN2_8 VBP NG NR VSS sg13_lv_nmos w=4u l=1u ng=1
XMP3_1 VBN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMP3_2 VBN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMN3_1 VBN VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMS1_1 SA SA VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1
XMS2_1 SX VBN SA VDD sg13_lv_pmos w=0.15u l=20u ng=1
XMS3_1 SX NG VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMS4_1 VBP SX NG VSS sg13_lv_nmos w=1u l=1u ng=1
XR1_1 NR R1_1 VSS rppd w=0.5u l=24u
XR1_2 R1_1 R1_2 VSS rppd w=0.5u l=24u
XR1_3 R1_2 R1_3 VSS rppd w=0.5u l=24u
XR1_4 R1_3 R1_4 VSS rppd w=0.5u l=24u
XR1_5 R1_4 R1_5 VSS rppd w=0.5u l=24u
XR1_6 R1_5 R1_6 VSS rppd w=0.5u l=24u
XR1_7 R1_6 R1_7 VSS rppd w=0.5u l=24u
XR1_8 R1_7 R1_8 VSS rppd w=0.5u l=24u
XR1_9 R1_8 R1_9 VSS rppd w=0.5u l=24u
XR1_10 R1_9 VSS VSS rppd w=0.5u l=24u
.ends
