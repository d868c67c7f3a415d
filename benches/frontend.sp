Panif frontend: offset search, then a -50 dBm tone 2 MHz above the LO
.include spice/panif.spice

* Supply
vsupply vdd 0 {vdd}

* LO, 300 mV peak per side from 50 ohm
vlop lo_p_source 0 sin(0 0.3 2.44g 0 0 0)
vlon lo_n_source 0 sin(0 0.3 2.44g 0 0 180)
rlop lo_p_source lo_p 50
rlon lo_n_source lo_n 50

* RF port, 50 ohm, -50 dBm available from 0.98 us
vrf rf_source 0 sin(0 2m 2.442g 0.98u 0 0)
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
save v(if_p) v(if_n) v(rf_in) v(cal_en) v(cal_done) v(vdd) i(vsupply)
save v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
tran 10p 1.56u 0 12p
let i_vdd = i(vsupply)

* Read the DAC code for the calibration record
let half = v(vdd)/2
let code = 32*(v(xdut.code5) gt half) + 16*(v(xdut.code4) gt half) + 8*(v(xdut.code3) gt half)
let code = code + 4*(v(xdut.code2) gt half) + 2*(v(xdut.code1) gt half) + (v(xdut.code0) gt half)
set wr_singlescale
set wr_vecnames
wrdata ifmeas.dat if_p if_n rf_in cal_en cal_done vdd i_vdd code
rusage time > cputime.txt
.endc
.end
