* cmp_bias on ihp-sg13g2, written by dibso build from designs/comparator/sg13g2.json
.subckt cmp_bias VBN VBP VCN VDD VSS
XMP1_1 VBP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMP2_1 NG VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMP3_1 VBN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMP3_2 VBN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMP3_3 VBN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMP4_1 NSC VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMP5_1 VCN VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMN1_1 NG NG VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMN2_1 D2 NG NR VSS sg13_lv_nmos w=2u l=2u ng=1
XMN2_2 D2 NG NR VSS sg13_lv_nmos w=2u l=2u ng=1
XMN2_3 D2 NG NR VSS sg13_lv_nmos w=2u l=2u ng=1
XMN2_4 D2 NG NR VSS sg13_lv_nmos w=2u l=2u ng=1
XMN2_5 D2 NG NR VSS sg13_lv_nmos w=2u l=2u ng=1
XMN2_6 D2 NG NR VSS sg13_lv_nmos w=2u l=2u ng=1
XMN2_7 D2 NG NR VSS sg13_lv_nmos w=2u l=2u ng=1
XMN2_8 D2 NG NR VSS sg13_lv_nmos w=2u l=2u ng=1
XMN2_9 D2 NG NR VSS sg13_lv_nmos w=2u l=2u ng=1
XMN2_10 D2 NG NR VSS sg13_lv_nmos w=2u l=2u ng=1
XMN2_11 D2 NG NR VSS sg13_lv_nmos w=2u l=2u ng=1
XMN2_12 D2 NG NR VSS sg13_lv_nmos w=2u l=2u ng=1
XMN2_13 D2 NG NR VSS sg13_lv_nmos w=2u l=2u ng=1
XMN2_14 D2 NG NR VSS sg13_lv_nmos w=2u l=2u ng=1
XMN2_15 D2 NG NR VSS sg13_lv_nmos w=2u l=2u ng=1
XMN2_16 D2 NG NR VSS sg13_lv_nmos w=2u l=2u ng=1
XMN2_17 D2 NG NR VSS sg13_lv_nmos w=2u l=2u ng=1
XMN2_18 D2 NG NR VSS sg13_lv_nmos w=2u l=2u ng=1
XMN2_19 D2 NG NR VSS sg13_lv_nmos w=2u l=2u ng=1
XMN2_20 D2 NG NR VSS sg13_lv_nmos w=2u l=2u ng=1
XMC2_1 VBP VCN D2 VSS sg13_lv_nmos w=4u l=1u ng=1
XMC2_2 VBP VCN D2 VSS sg13_lv_nmos w=4u l=1u ng=1
XMSC_1 NSC NSC NR VSS sg13_lv_nmos w=1u l=1u ng=1
XMR_1 NR NSC VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMCB_1 VCN VCN VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XMC3_1 VBN VCN X3 VSS sg13_lv_nmos w=2u l=2u ng=1
XMN3_1 X3 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMS1_1 SX VCN VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1
XMS2_1 SX NG VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMS2_2 SX NG VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMS3_1 VBP SX NG VSS sg13_lv_nmos w=0.15u l=2u ng=1
.ends
