* Main and replica pumps, drawn as one common-centroid core

.include cp_pump.sp

.subckt cp_core vdd vss vbp vbpc vbn vbnc code0 code1 code2 code3 code4 code5
+ ibn_m enf_m en_m upb_m up_m dn_m dnb_m half_m out_m
+ ibn_r enf_r en_r upb_r up_r dn_r dnb_r half_r out_r

* main and replica take the same code, so each is its own instance and its own mismatch draw
xmain vdd vss vbp vbpc vbn vbnc ibn_m enf_m en_m upb_m up_m dn_m dnb_m half_m code0 code1 code2 code3 code4 code5 out_m dump_m cp_pump
xrep vdd vss vbp vbpc vbn vbnc ibn_r enf_r en_r upb_r up_r dn_r dnb_r half_r code0 code1 code2 code3 code4 code5 out_r dump_r cp_pump

.ends cp_core
