Panif cal_tone: offset search with a -65 dBm tone at the RF input until CAL_DONE
.include spice/panif.spice

* Supply
vsupply vdd 0 {vdd}

* LO, 300 mV peak per side from 50 ohm
vlop lo_p_source 0 sin(0 0.3 2.44g 0 0 0)
vlon lo_n_source 0 sin(0 0.3 2.44g 0 0 180)
rlop lo_p_source lo_p 50
rlon lo_n_source lo_n 50

* RF port, 50 ohm, -65 dBm available at 2.442 GHz from the start until CAL_DONE rises
* The generator is switched off by CAL_DONE so that the offset window after it holds no IF tone.
.param tone_phase=0
brf rf_source 0 v = 0.3557m*sin(2*pi*2.442g*time + {tone_phase}*pi/180)*(v(cal_done) < {vdd/2} ? 1 : 0)
rrf rf_source rf_in 50

* Clock and controls through 50 ohm, 100 ps edges
vclk clk_source 0 pulse(0 {vdd} 15.625n 100p 100p 15.525n 31.25n)
vrst rst_source 0 pwl(0 0 20n 0 20.1n {vdd})
ven en_source 0 pwl(0 0 40n 0 40.1n {vdd})
rclk clk_source clk 50
rrst rst_source rst_n 50
ren en_source cal_en 50

xdut vdd 0 rf_in lo_p lo_n clk rst_n cal_en cal_done if_p if_n panif

* IF and CAL_DONE loads
cifp if_p 0 1p
cifn if_n 0 1p
cdone cal_done 0 10f

.control
set num_threads=1
save v(if_p) v(if_n) v(cal_en) v(cal_done)
tran 10p 0.99u 0 12p
set wr_singlescale
set wr_vecnames
wrdata ifmeas.dat if_p if_n cal_en cal_done
rusage time > cputime.txt
.endc
.end
