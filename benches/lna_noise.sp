Panif LNA noise figure at 2.44 GHz, loaded by the mixer

.include spice/panif.spice

.options sparse

vsupply vdd 0 {vdd}

xdut vdd 0 rf_in lo_p lo_n if_p if_n cmp_clk cmp_out code5 code4 code3 code2 code1 code0 vdd panif_core

* RF port: the source resistor is kept silent, its 290 K noise is added below
vrf rf_source 0 dc 0 ac 1
rsource rf_source rf_in 50 noisy=0

* idle LO, clock and codes
rlop lo_p 0 50
rlon lo_n 0 50
rclk cmp_clk 0 10k
rcode5 code5 0 10k
rcode4 code4 0 10k
rcode3 code3 0 10k
rcode2 code2 0 10k
rcode1 code1 0 10k
rcode0 code0 0 10k

* IF output load
cifp if_p 0 1p
cifn if_n 0 1p

.control
set num_threads=1
op

* take the drain current from the Ls coil, which carries only the input device's source current
let drain = @r.xdut.xls.r1[i]

* keep the RF pin and the LNA output for the gain
ac lin 1 2.44e9 2.44e9
let out_re = real(v(xdut.lna_out))
let out_im = imag(v(xdut.lna_out))
let in_re = real(v(rf_in))
let in_im = imag(v(rf_in))

noise v(xdut.lna_out) vrf lin 1 2.44e9 2.44e9

* gather the earlier results into the noise plot
let drain = op1.drain
let out_re = ac1.out_re
let out_im = ac1.out_im
let in_re = ac1.in_re
let in_im = ac1.in_im

* write one row into the run folder
set wr_singlescale
set wr_vecnames
wrdata lna_noise.dat inoise_spectrum drain out_re out_im in_re in_im
.endc
.end
