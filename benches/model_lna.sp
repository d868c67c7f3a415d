Panif model: LNA gain, muted gain, noise and compression at 2.44 GHz
.include spice/panif.spice

.options sparse
.param amplitude=0.02

vsupply vdd 0 {vdd}
vmute lna_on 0 {vdd}

xdut vdd 0 rf_in lo_p lo_n if_p if_n cmp_clk cmp_out code5 code4 code3 code2 code1 code0 lna_on panif_core

* RF port: the source resistor is kept silent, as in the noise figure bench
vrf rf_source 0 dc 0 ac 1 sin(0 {amplitude} 2.44g 0 0 0)
rsource rf_source rf_in 50 noisy=0

* Idle LO, clock and codes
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
set numdgt=12
set wr_singlescale
set wr_vecnames

* Gain and input match at 2.44 GHz, LNA on
op
ac lin 1 2.44e9 2.44e9
let out_re = real(v(xdut.lna_out))
let out_im = imag(v(xdut.lna_out))
let pin_re = real(v(rf_in))
let pin_im = imag(v(rf_in))
wrdata model_lna_ac.dat out_re out_im pin_re pin_im

* Input-referred noise density at the source
noise v(xdut.lna_out) vrf lin 1 2.44e9 2.44e9
wrdata model_lna_noise.dat inoise_spectrum onoise_spectrum

* Compression: one tone at four source amplitudes, 20 ns each
save v(rf_in) v(xdut.lna_out)
foreach level 0.03 0.06 0.09 0.12
  alterparam amplitude = $level
  reset
  tran 4p 20n 12n 4p
  let pin = v(rf_in)
  let out = v(xdut.lna_out)
  wrdata model_lna_tran_{$level}.dat pin out
end

* Gain with the LNA muted, as during the offset search
alter vmute dc = 0
op
ac lin 1 2.44e9 2.44e9
let out_re = real(v(xdut.lna_out))
let out_im = imag(v(xdut.lna_out))
let pin_re = real(v(rf_in))
let pin_im = imag(v(rf_in))
wrdata model_lna_muted.dat out_re out_im pin_re pin_im
.endc
.end
