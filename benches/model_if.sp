Panif model: IF amplifier transfer and noise, raw IF offset and the DAC at every code
.include spice/panif.spice

.options sparse

vsupply vdd 0 {vdd}

* Bias, LO buffer at rest, mixer, IF amplifier, DAC and comparator as in the receiver
xbias vdd 0 ib_lna ib_lo ib_mix ib_if ib_dac ib_lo_q ib_dac_q 0 bias
xlo vdd 0 lo_p lo_n lo_buf_p lo_buf_n ib_lo lo_buffer
xmix vdd 0 rf lo_buf_p lo_buf_n mix_if_p mix_if_n ib_mix vdd mixer
xif vdd 0 in_p in_n if_p if_n ib_if vdd if_amp
xdac vdd 0 ib_dac code5 code4 code3 code2 code1 code0 if_p if_n dac
xcmp vdd 0 if_p if_n cmp_clk cmp_out cmp_out_n comparator
cifp if_p 0 1p
cifn if_n 0 1p
rlop lo_p 0 50
rlon lo_n 0 50
vrf rf 0 dc {vdd} ac 1
vclock cmp_clk 0 0

* Differential input added to the mixer's output, half on each side
vinput input 0 dc 0 ac 1
einp in_p mix_if_p input 0 0.5
einn mix_if_n in_n input 0 0.5

* Code inputs, mid code to start
vcode5 code5 0 {vdd}
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

* DC transfer of the IF amplifier at mid code
op
let supply = v(vdd)
set supply = $&supply
dc vinput -0.15 0.15 0.005
let output = v(if_p) - v(if_n)
wrdata model_if_dc.dat output

* Input-referred noise density at 2 MHz, and the mixer's share of it
noise v(if_p, if_n) vinput lin 1 2e6 2e6
wrdata model_if_noise.dat inoise_spectrum onoise_spectrum
noise v(mix_if_p, mix_if_n) vrf lin 1 2e6 2e6
wrdata model_if_mixer_noise.dat onoise_spectrum

* IF output at every code, one line each
echo "* code, differential IF output in volts" > model_if_codes.txt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let value = $code
  let level5 = $supply * (floor(value/32) - 2*floor(value/64))
  let level4 = $supply * (floor(value/16) - 2*floor(value/32))
  let level3 = $supply * (floor(value/8) - 2*floor(value/16))
  let level2 = $supply * (floor(value/4) - 2*floor(value/8))
  let level1 = $supply * (floor(value/2) - 2*floor(value/4))
  let level0 = $supply * (value - 2*floor(value/2))
  alter vcode5 dc = $&level5
  alter vcode4 dc = $&level4
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  op
  let output = v(if_p) - v(if_n)
  echo -n "$code " >> model_if_codes.txt
  print output >> model_if_codes.txt
end
.endc
.end
