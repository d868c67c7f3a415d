Panif LNA noise figure at 2.44 GHz, loaded by the mixer

.include spice/panif.spice

.options sparse

vsupply vdd 0 {vdd}

xdut vdd 0 rf_in lo_p lo_n if_p if_n cmp_clk cmp_out code5 code4 code3 code2 code1 code0 panif_core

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

* drain current from the Ls coil, which carries only the input device's source current
let id_ma = @r.xdut.xls.r1[i] / 1m
echo "id_ma = $&id_ma"

* voltage gain from the RF pin to the LNA output
ac lin 1 2.44e9 2.44e9
let gain_db = db(v(xdut.lna_out) / v(rf_in))
echo "gain_db = $&gain_db"

noise v(xdut.lna_out) vrf lin 1 2.44e9 2.44e9
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
echo "nf_db = $&nf_db"
.endc
.end
