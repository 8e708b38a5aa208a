* Trimmed charge pump macro

.subckt cptrim vdd vss ibias ref fb rst_n trim_en code_frc code_in0 code_in1 code_in2 code_in3 code_in4 code_in5
+ tm_up tm_dn cpout code0 code1 code2 code3 code4 code5 done

xbias vdd vss ibias vbp vbpc vbn vbnc ibn_m ibn_r ibn_buf ibn_cmp ibn_dly cp_bias

xpfd vdd vss ref fb trim_mode en_rep tm_up tm_dn ibn_dly clk up upb dn dnb rup rupb rdn rdnb pfd

* the main pump parks while the replica runs
xcore vdd vss vbp vbpc vbn vbnc code0 code1 code2 code3 code4 code5
+ ibn_m vdd en_main upb up dn dnb vdd cpout
+ ibn_r en_trim en_rep rupb rup rdn rdnb half_r rep cp_core

xrepnode vdd vss rep vbuf prech en_trim repnode
xbuffer vdd vss cpout vbuf ibn_buf en_trim buffer
xcomparator vdd vss rep vbuf strobe ibn_cmp en_trim cmp comparator

xctrl vdd vss clk rst_n trim_en code_frc code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 cmp
+ code0 code1 code2 code3 code4 code5 trim_mode en_trim en_rep prech strobe half_off done ctrl

* the replica's half cell is off while it decides
xhalf half_off vss vss vdd vdd half_r sky130_fd_sc_hd__inv_1
xmain en_rep vss vss vdd vdd en_main sky130_fd_sc_hd__inv_1

.ends cptrim
