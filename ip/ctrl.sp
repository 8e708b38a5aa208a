* Trim search logic with its bridges

.subckt ctrl vdd vss clk rst_n trim_en code_frc code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 cmp
+ code0 code1 code2 code3 code4 code5 trim_mode en_trim en_rep prech strobe half_off done

* input cells
xin_clk clk vss vss vdd vdd clk_b sky130_fd_sc_hd__clkbuf_1
xin_rst rst_n vss vss vdd vdd rst_n_b sky130_fd_sc_hd__buf_1
xin_trim trim_en vss vss vdd vdd trim_en_b sky130_fd_sc_hd__buf_1
xin_frc code_frc vss vss vdd vdd code_frc_b sky130_fd_sc_hd__buf_1
xin_code0 code_in0 vss vss vdd vdd code_in0_b sky130_fd_sc_hd__buf_1
xin_code1 code_in1 vss vss vdd vdd code_in1_b sky130_fd_sc_hd__buf_1
xin_code2 code_in2 vss vss vdd vdd code_in2_b sky130_fd_sc_hd__buf_1
xin_code3 code_in3 vss vss vdd vdd code_in3_b sky130_fd_sc_hd__buf_1
xin_code4 code_in4 vss vss vdd vdd code_in4_b sky130_fd_sc_hd__buf_1
xin_code5 code_in5 vss vss vdd vdd code_in5_b sky130_fd_sc_hd__buf_1
xin_cmp cmp vss vss vdd vdd cmp_b sky130_fd_sc_hd__buf_1

* route from the reference buffer, matched by the dummy load on fb
cw_clk clk vss 10f
* route from the comparator, about 100 um
cw_cmp cmp vss 20f

* to digital
abridge_in [clk_b rst_n_b trim_en_b code_frc_b code_in0_b code_in1_b code_in2_b code_in3_b code_in4_b code_in5_b cmp_b]
+ [clk_d rst_n_d trim_en_d code_frc_d code_in0_d code_in1_d code_in2_d code_in3_d code_in4_d code_in5_d cmp_d] ctrl_adc
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* search logic
* The d_cosim delay stands in for the clock-to-output of the retiming flops.
alogic [clk_d rst_n_d trim_en_d code_frc_d code_in0_d code_in1_d code_in2_d code_in3_d code_in4_d code_in5_d cmp_d]
+ [code0_d code1_d code2_d code3_d code4_d code5_d trim_mode_d en_trim_d en_rep_d prech_d strobe_d half_off_d done_d] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cptrim_ctrl.vvp"] delay=350p

* to analog
abridge_out [code0_d code1_d code2_d code3_d code4_d code5_d trim_mode_d en_trim_d en_rep_d prech_d strobe_d half_off_d done_d]
+ [code0_a code1_a code2_a code3_a code4_a code5_a trim_mode_a en_trim_a en_rep_a prech_a strobe_a half_off_a done_a] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* output cells
xout_code0 code0_a vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
xout_code1 code1_a vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
xout_code2 code2_a vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
xout_code3 code3_a vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
xout_code4 code4_a vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
xout_code5 code5_a vss vss vdd vdd code5 sky130_fd_sc_hd__buf_2
xout_mode trim_mode_a vss vss vdd vdd trim_mode sky130_fd_sc_hd__buf_2
xout_entrim en_trim_a vss vss vdd vdd en_trim sky130_fd_sc_hd__buf_2
xout_enrep en_rep_a vss vss vdd vdd en_rep sky130_fd_sc_hd__buf_2
xout_prech prech_a vss vss vdd vdd prech sky130_fd_sc_hd__buf_2
xout_strobe strobe_a vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
xout_half half_off_a vss vss vdd vdd half_off sky130_fd_sc_hd__buf_2
xout_done done_a vss vss vdd vdd done sky130_fd_sc_hd__buf_2

* routes to the pump core, PFD, repnode and comparator, about 100 um each
cw_code0 code0 vss 20f
cw_code1 code1 vss 20f
cw_code2 code2 vss 20f
cw_code3 code3 vss 20f
cw_code4 code4 vss 20f
cw_code5 code5 vss 20f
cw_mode trim_mode vss 20f
cw_entrim en_trim vss 20f
cw_enrep en_rep vss 20f
cw_prech prech vss 20f
cw_strobe strobe vss 20f
cw_half half_off vss 20f
cw_done done vss 20f

.ends
