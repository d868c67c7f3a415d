Panif poweron: supply from zero, bias start, offset search, then the IF tone
.include spice/panif.spice

* Supply ramp from zero over 1 us
vsupply vdd 0 pwl(0 0 1u {vdd})

* LO from 1.8 us, 100 ns before CAL_EN, 300 mV peak per side from 50 ohm
vlop lo_p_source 0 sin(0 0.3 2.44g 1.8u 0 0)
vlon lo_n_source 0 sin(0 0.3 2.44g 1.8u 0 180)
rlop lo_p_source lo_p 50
rlon lo_n_source lo_n 50

* RF port, 50 ohm, -50 dBm available from 2.9 us
vrf rf_source 0 sin(0 2m 2.442g 2.9u 0 0)
rrf rf_source rf_in 50

* Clock and controls through 50 ohm, 100 ps edges
* CAL_EN rises 1 us after the supply passes 90%, the wait that the startup_wait row holds at every corner.
vclk clk_source 0 pulse(0 {vdd} 15.625n 100p 100p 15.525n 31.25n)
vrst rst_source 0 pwl(0 0 1.8u 0 1.8001u {vdd})
ven en_source 0 pwl(0 0 1.9u 0 1.9001u {vdd})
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
save v(if_p) v(if_n) v(rf_in) v(cal_en) v(cal_done) v(vdd) i(vsupply)
tran 10p 3.46u 0 12p uic
let i_vdd = i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata ifmeas.dat if_p if_n rf_in cal_en cal_done vdd i_vdd
rusage time > cputime.txt
.endc
.end
