* cmp_pair_p on ihp-sg13g2, written by dibso build from designs/comparator/sg13g2.json
.subckt cmp_pair_p INP INN DP1 DP2 VBP VDD
XM1P_1 DP1 INP TP VDD sg13_lv_pmos w=4u l=0.5u ng=1
XM1P_2 DP1 INP TP VDD sg13_lv_pmos w=4u l=0.5u ng=1
XM1P_3 DP1 INP TP VDD sg13_lv_pmos w=4u l=0.5u ng=1
XM1P_4 DP1 INP TP VDD sg13_lv_pmos w=4u l=0.5u ng=1
XM2P_1 DP2 INN TP VDD sg13_lv_pmos w=4u l=0.5u ng=1
XM2P_2 DP2 INN TP VDD sg13_lv_pmos w=4u l=0.5u ng=1
XM2P_3 DP2 INN TP VDD sg13_lv_pmos w=4u l=0.5u ng=1
XM2P_4 DP2 INN TP VDD sg13_lv_pmos w=4u l=0.5u ng=1
XMTAIL_1 TP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMTAIL_2 TP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMTAIL_3 TP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
XMTAIL_4 TP VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=1
.ends
