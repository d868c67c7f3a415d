Panif LNA S-parameters, 0.1 to 10 GHz, loaded by the mixer

.include spice/panif.spice

vsupply vdd 0 {vdd}

xdut vdd 0 rf_in lo_p lo_n if_p if_n cmp_clk cmp_out code5 code4 code3 code2 code1 code0 panif_core

* port 1 at the RF pin
vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50

* port 2 at the LNA output, DC-blocked so that the drain bias holds
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
xblock port2 xdut.lna_out sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1 m=1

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
sp lin 991 0.1e9 10e9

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
set wr_singlescale
set wr_vecnames
wrdata lna_sp.dat s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im
.endc
.end
