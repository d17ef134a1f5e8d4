* cmp_latch on ihp-sg13g2, written by dibso build from designs/comparator/sg13g2.json
.subckt cmp_latch OP ON VSS
XM10_1 OP OP VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XM10_2 OP OP VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XM10_3 OP OP VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XM10_4 OP OP VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XM11_1 OP ON VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XM11_2 OP ON VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XM11_3 OP ON VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XM11_4 OP ON VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XM11_5 OP ON VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XM11_6 OP ON VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XM12_1 ON OP VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XM12_2 ON OP VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XM12_3 ON OP VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XM12_4 ON OP VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XM12_5 ON OP VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XM12_6 ON OP VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XM13_1 ON ON VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XM13_2 ON ON VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XM13_3 ON ON VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XM13_4 ON ON VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
.ends
