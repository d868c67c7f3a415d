Panif bias restart after a short power-down

.include spice/panif.spice

* settled supply, falling over fall_time, off for off_time, back in 1 ns
.param fall_time=1n off_time=2u
.csparam stop_time={fall_time + off_time + 11u}
vsupply vdd 0 pwl(0 {vdd} 1u {vdd} {1u + fall_time} 0 {1u + fall_time + off_time} 0
+ {1.001u + fall_time + off_time} {vdd})

xdut vdd 0 rf_in lo_p lo_n if_p if_n cmp_clk cmp_out code5 code4 code3 code2 code1 code0 vdd panif_core

* idle inputs
rrf rf_in 0 50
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

.save v(vdd) @m.xdut.xbias.xm9.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xbias.xm10.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xm12.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
tran 10n $&stop_time

* write the supply and the bias currents for scripts/opmeas.py
let supply = v(vdd)
let ib_dac = @m.xdut.xbias.xm9.msky130_fd_pr__pfet_01v8[id]
let pullup = @m.xdut.xbias.xm10.msky130_fd_pr__pfet_01v8[id]
let injector = @m.xdut.xbias.xm12.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata startup.dat supply ib_dac pullup injector
.endc

.end
