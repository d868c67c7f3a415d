Panif powercycle: offset search after a short power-down
.include spice/panif.spice

* Supply settled, off for 2 us with 1 ns edges
vsupply vdd 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0 2.201u 0 2.202u {vdd})

* LO throughout, 300 mV peak per side from 50 ohm
vlop lo_p_source 0 sin(0 0.3 2.44g 0 0 0)
vlon lo_n_source 0 sin(0 0.3 2.44g 0 0 180)
rlop lo_p_source lo_p 50
rlon lo_n_source lo_n 50

* RF port, 50 ohm, idle
rrf rf_in 0 50

* Clock through 50 ohm, controls through 100 ohm with 1 ns edges
* RST_N is low from the fall to 0.5 us after the return, and CAL_EN rises after the datasheet's
* 1 us wait. The search's bridges keep their levels through the outage, where reset holds the codes.
vclk clk_source 0 pulse(0 {vdd} 15.625n 100p 100p 15.525n 31.25n)
vrst rst_source 0 pwl(0 0 20n 0 21n {vdd} 0.2u {vdd} 0.201u 0 2.702u 0 2.703u {vdd})
ven en_source 0 pwl(0 0 3.202u 0 3.203u {vdd})
rclk clk_source clk 50
rrst rst_source rst_n 100
ren en_source cal_en 100

xdut vdd 0 rf_in lo_p lo_n clk rst_n cal_en cal_done if_p if_n panif

* IF and CAL_DONE loads
cifp if_p 0 1p
cifn if_n 0 1p
cdone cal_done 0 10f

.control
set num_threads=1
save v(if_p) v(if_n) v(cal_en) v(cal_done)
tran 10p 4.16u 0 12p
set wr_singlescale
set wr_vecnames
wrdata ifmeas.dat if_p if_n cal_en cal_done
rusage time > cputime.txt
.endc
.end
