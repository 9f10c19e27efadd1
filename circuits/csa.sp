.subckt csa ING INF OUT REF RESET PARK IB VDD VSS
xcore ING INF OUT rep_out rep_fold pbf vbcf vbnf vbs nbf reset_on reset_off park_b VDD VSS csa_core
xbias REF RESET PARK IB rep_out rep_fold pbf vbcf vbnf vbs nbf reset_on reset_off park_b VDD VSS csa_bias
.ends csa
