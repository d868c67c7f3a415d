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

let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let mu = (1 - abs(s_1_1)^2) / (abs(s_2_2 - delta * conj(s_1_1)) + abs(s_1_2 * s_2_1))
let s11db = db(s_1_1)
let s21db = db(s_2_1)

* the drain tank seen from port 2 with port 1 terminated
let zout = abs(50 * (1 + s_2_2) / (1 - s_2_2))

meas sp s11_worst max s11db from=2.40e9 to=2.48e9
meas sp mu_least min mu from=0.1e9 to=10e9
meas sp s21_at find s21db at=2.442e9
meas sp tank_peak max_at zout from=1e9 to=5e9

* a peak on the edge of its window is no peak
if tank_peak le 1.01e9 | tank_peak ge 4.99e9
  echo "lna_sp: tank peak at the edge of 1 to 5 GHz"
  unlet tank_peak
end
let tank_peak_ghz = tank_peak / 1e9

echo "s11_db = $&s11_worst"
echo "mu_min = $&mu_least"
echo "tank_peak_ghz = $&tank_peak_ghz"
echo "s21_db = $&s21_at"
.endc
.end
