* comparator on ihp-sg13g2, written by dibso build from designs/comparator/sg13g2.json
.subckt comparator VDD VSS INP INN OUT
Xbias VBN VBP VCN VDD VSS cmp_bias
Xpair_n INP INN DN1 DN2 VBN VCN VSS cmp_pair_n
Xpair_p INP INN ON OP VBP VDD cmp_pair_p
Xmirror DN1 DN2 OP ON VDD cmp_mirror
Xlatch OP ON VSS cmp_latch
Xbuffer OP ON OUT VDD VSS cmp_buffer
.ends
