* Offset search logic in d_cosim, for the I and Q channels

.subckt cal_logic vdd vss clk rst_n cal_en iq_en decision_i decision_q
+ code_i5 code_i4 code_i3 code_i2 code_i1 code_i0 code_q5 code_q4 code_q3 code_q2 code_q1 code_q0
+ cmp_clk_i cmp_clk_q cal_done lna_on q_on

* Digitise the inputs at half the supply
ain [%vd(clk vss) %vd(rst_n vss) %vd(cal_en vss) %vd(iq_en vss) %vd(decision_i vss) %vd(decision_q vss)]
+ [clk_d rst_n_d cal_en_d iq_en_d decision_i_d decision_q_d] cal_logic_in
.model cal_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Run the search
* The sign-off tool writes the project root in place of $ROOT. A plain ngspice run takes $ROOT
* as a folder name, so it needs a link of that name to the project root in its working folder.
adut [clk_d rst_n_d cal_en_d iq_en_d decision_i_d decision_q_d]
+ [code_i5_d code_i4_d code_i3_d code_i2_d code_i1_d code_i0_d code_q5_d code_q4_d code_q3_d code_q2_d
+ code_q1_d code_q0_d cmp_clk_i_d cmp_clk_q_d cal_done_d lna_on_d q_on_d] cal_logic_core
.model cal_logic_core d_cosim simulation="$ROOT/build/logic/offset_search.so" delay=100p

* Drive the outputs rail to rail
aout [code_i5_d code_i4_d code_i3_d code_i2_d code_i1_d code_i0_d code_q5_d code_q4_d code_q3_d code_q2_d
+ code_q1_d code_q0_d cmp_clk_i_d cmp_clk_q_d cal_done_d lna_on_d q_on_d]
+ [%vd(code_i5 vss) %vd(code_i4 vss) %vd(code_i3 vss) %vd(code_i2 vss) %vd(code_i1 vss) %vd(code_i0 vss)
+ %vd(code_q5 vss) %vd(code_q4 vss) %vd(code_q3 vss) %vd(code_q2 vss) %vd(code_q1 vss) %vd(code_q0 vss)
+ %vd(cmp_clk_i vss) %vd(cmp_clk_q vss) %vd(cal_done vss) %vd(lna_on vss) %vd(q_on vss)] cal_logic_out
.model cal_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p

.ends cal_logic
