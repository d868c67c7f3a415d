* Offset search logic in d_cosim

.subckt cal_logic vdd vss clk rst_n cal_en decision code5 code4 code3 code2 code1 code0 cmp_clk cal_done
+ lna_on

* Digitise the inputs at half the supply
ain [%vd(clk vss) %vd(rst_n vss) %vd(cal_en vss) %vd(decision vss)]
+ [clk_d rst_n_d cal_en_d decision_d] cal_logic_in
.model cal_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Run the search
* The sign-off tool writes the project root in place of $ROOT. A plain ngspice run takes $ROOT
* as a folder name, so it needs a link of that name to the project root in its working folder.
adut [clk_d rst_n_d cal_en_d decision_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d cmp_clk_d cal_done_d lna_on_d] cal_logic_core
.model cal_logic_core d_cosim simulation="$ROOT/build/logic/offset_search.so" delay=100p

* Drive the outputs rail to rail
aout [code5_d code4_d code3_d code2_d code1_d code0_d cmp_clk_d cal_done_d lna_on_d]
+ [%vd(code5 vss) %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)
+ %vd(cmp_clk vss) %vd(cal_done vss) %vd(lna_on vss)] cal_logic_out
.model cal_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p

.ends cal_logic
