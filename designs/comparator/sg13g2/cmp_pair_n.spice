* cmp_pair_n on ihp-sg13g2, written by dibso build from designs/comparator/sg13g2.json
.subckt cmp_pair_n INP INN DN1 DN2 VBN VCN VSS
XM1N_1 DN1 INP TN VSS sg13_lv_nmos w=4u l=1u ng=1
XM1N_2 DN1 INP TN VSS sg13_lv_nmos w=4u l=1u ng=1
XM1N_3 DN1 INP TN VSS sg13_lv_nmos w=4u l=1u ng=1
XM1N_4 DN1 INP TN VSS sg13_lv_nmos w=4u l=1u ng=1
XM2N_1 DN2 INN TN VSS sg13_lv_nmos w=4u l=1u ng=1
XM2N_2 DN2 INN TN VSS sg13_lv_nmos w=4u l=1u ng=1
XM2N_3 DN2 INN TN VSS sg13_lv_nmos w=4u l=1u ng=1
XM2N_4 DN2 INN TN VSS sg13_lv_nmos w=4u l=1u ng=1
XMTC_1 TN VCN TB VSS sg13_lv_nmos w=2u l=2u ng=1
XMTC_2 TN VCN TB VSS sg13_lv_nmos w=2u l=2u ng=1
XMTC_3 TN VCN TB VSS sg13_lv_nmos w=2u l=2u ng=1
XMTC_4 TN VCN TB VSS sg13_lv_nmos w=2u l=2u ng=1
XMTAIL_1 TB VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMTAIL_2 TB VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMTAIL_3 TB VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMTAIL_4 TB VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
.ends
