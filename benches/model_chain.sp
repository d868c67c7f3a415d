Panif model: transistor chain at mid code, a -50 dBm tone 2 MHz above the LO
.include spice/panif.spice

vsupply vdd 0 {vdd}

* LO, 300 mV peak per side from 50 ohm
vlop lo_p_source 0 sin(0 0.3 2.44g 0 0 0)
vlon lo_n_source 0 sin(0 0.3 2.44g 0 0 180)
rlop lo_p_source lo_p 50
rlon lo_n_source lo_n 50

* RF port, 50 ohm, -50 dBm available from the start
vrf rf_source 0 sin(0 2m 2.442g 0 0 0)
rrf rf_source rf_in 50

* No search: DAC at mid code, LNA on, comparator clock low
vcode5 code5 0 {vdd}
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vmute lna_on 0 {vdd}
vclock cmp_clk 0 0

xcore vdd 0 rf_in lo_p lo_n if_p if_n cmp_clk cmp_out code5 code4 code3 code2 code1 code0 lna_on panif_core

* IF loads
cifp if_p 0 1p
cifn if_n 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(rf_in)
tran 10p 0.6u 0 12p
wrdata model_chain.dat if_p if_n rf_in
rusage time > model_chain_cputime.txt
.endc
.end
