* Panif top level

.include spice/coils.spice
.include spice/cal_logic.spice

* Analog front end with its coils, pad and bias
.subckt panif_core vdd vss rf_in lo_p lo_n if_p if_n cmp_clk cmp_out
+ code5 code4 code3 code2 code1 code0 lna_on

* RF pad and ESD, estimated until a pad ring exists
cpad rf_in vss 100f

* Off-core coils, Q = 10 at 2.44 GHz
xlg rf_in lna_in coil l=lg_value
xls lna_src vss coil l=ls_value
xld vdd lna_out coil l=ld_value

xbias vdd vss ib_lna ib_lo ib_mix ib_if ib_dac ib_lo_q ib_dac_q vss bias
xlna vdd vss lna_in lna_src lna_out ib_lna lna_on lna
xlo vdd vss lo_p lo_n lo_buf_p lo_buf_n ib_lo lo_buffer
xmix vdd vss lna_out lo_buf_p lo_buf_n mix_if_p mix_if_n ib_mix vdd mixer
xif vdd vss mix_if_p mix_if_n if_p if_n ib_if vdd if_amp
xdac vdd vss ib_dac code5 code4 code3 code2 code1 code0 if_p if_n dac
xcmp vdd vss if_p if_n cmp_clk cmp_out cmp_out_n comparator
.ends panif_core

* Whole receiver: front end and offset search
* The front end has one channel, and its bias cell's Q outputs are off. The search runs in its
* I-only mode: IQ_EN is tied low and the Q decision is held low, so the Q code stays at mid-scale,
* and the Q code, the Q comparator clock and q_on drive nets that nothing reads.
.subckt panif vdd vss rf_in lo_p lo_n clk rst_n cal_en cal_done if_p if_n
xcore vdd vss rf_in lo_p lo_n if_p if_n cmp_clk cmp_out
+ code5 code4 code3 code2 code1 code0 lna_on panif_core
xlogic vdd vss clk rst_n cal_en vss cmp_out vss
+ code5 code4 code3 code2 code1 code0 code_q5 code_q4 code_q3 code_q2 code_q1 code_q0
+ cmp_clk cmp_clk_q cal_done lna_on q_on cal_logic
.ends panif
