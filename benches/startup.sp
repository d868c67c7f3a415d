Panif bias start-up from a cold supply

.include spice/panif.spice

* supply ramp from zero
vsupply vdd 0 pwl(0 0 1u {vdd})

xdut vdd 0 rf_in lo_p lo_n if_p if_n cmp_clk cmp_out code5 code4 code3 code2 code1 code0 panif_core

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
tran 10n 20u uic

* settle of the ib_dac output to 2% of its last value
let iout = abs(@m.xdut.xbias.xm9.msky130_fd_pr__pfet_01v8[id])
let last = length(time) - 1
let final = iout[last]
let supply = v(vdd)
let t90 = vecmin(time + 1*(supply lt 0.9*supply[last]))
let outside = abs(iout - final) gt 0.02*final
let settled = vecmax(time*outside)
let start_us = (settled - t90)/1u

* a bias already settled when the supply reaches 90% counts as zero
if start_us lt 0
  let start_us = 0
end

* count a bias that never came up as the whole remaining window
if final lt 5u
  let start_us = (time[last] - t90)/1u
end

* injector and its pull-up after settling
let leg = abs(@m.xdut.xbias.xm12.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xbias.xm10.msky130_fd_pr__pfet_01v8[id])
let leg_ua = leg[last]/1u
let ib_dac_ua = final/1u
print ib_dac_ua
print start_us
print leg_ua
.endc

.end
