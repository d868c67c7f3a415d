Panif LNA S-parameters: S11 in operation, then the two-port to 30 GHz

.include spice/panif.spice

vsupply vdd 0 {vdd}

xdut vdd 0 rf_in lo_p lo_n if_p if_n cmp_clk cmp_out code5 code4 code3 code2 code1 code0 vdd panif_core

* port 1 at the RF pin
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50

* port 2 at the LNA output, DC-blocked so that the drain bias holds
* rport2 opens port 2 for the one-port run, where the LNA drives only its tank and the mixer.
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
xblock port2 block sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1 m=1
rport2 block xdut.lna_out 1e12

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

* Measure S11 with port 2 open
sp lin 301 2.3e9 2.6e9
let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
set wr_singlescale
set wr_vecnames
wrdata lna_s11.dat s11_re s11_im

* Measure the two-port with port 2 on the output
alter rport2 = 1m
sp lin 2991 0.1e9 30e9

* split the two-port into real columns for scripts/lnameas.py
let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
let s12_re = real(s_1_2)
let s12_im = imag(s_1_2)
let s22_re = real(s_2_2)
let s22_im = imag(s_2_2)

* write the sweep into the run folder
wrdata lna_sp.dat s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im
.endc
.end
