Panif model: mixer conversion gain, compression, output pole and noise
.include spice/panif.spice

.options sparse
.param amplitude=0 phase=0

vsupply vdd 0 {vdd}

* Bias, LO buffer and mixer, loaded as in the receiver with the DAC at mid code
xbias vdd 0 ib_lna ib_lo ib_mix ib_if ib_dac ib_lo_q ib_dac_q 0 bias
xlo vdd 0 lo_p lo_n lo_buf_p lo_buf_n ib_lo lo_buffer
xmix vdd 0 rf lo_buf_p lo_buf_n mix_if_p mix_if_n ib_mix vdd mixer
xif vdd 0 mix_if_p mix_if_n if_p if_n ib_if vdd if_amp
xdac vdd 0 ib_dac vdd 0 0 0 0 0 if_p if_n dac
xcmp vdd 0 if_p if_n 0 cmp_out cmp_out_n comparator
cifp if_p 0 1p
cifn if_n 0 1p

* LO, 300 mV peak per side from 50 ohm
vlop lo_p_source 0 sin(0 0.3 2.44g 0 0 0)
vlon lo_n_source 0 sin(0 0.3 2.44g 0 0 180)
rlop lo_p_source lo_p 50
rlon lo_n_source lo_n 50

* RF at the LNA output's bias, at the LO frequency, so the IF lands at DC
vrf rf 0 dc {vdd} ac 1 sin({vdd} {amplitude} 2.44g 0 0 {phase})

* Differential test current into the mixer's load for its pole
iprobe mix_if_n mix_if_p dc 0 ac 1

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

* Output pole and output noise with the LO at rest
op
ac dec 20 1e5 1e9
let load = mag(v(mix_if_p) - v(mix_if_n))
wrdata model_mixer_pole.dat load
noise v(mix_if_p, mix_if_n) vrf dec 10 1e4 1e9
setplot noise1
wrdata model_mixer_noise.dat onoise_spectrum
setplot noise2
print onoise_total > model_mixer_noise_total.txt

* DC output of the LO-rate tone after 50 ns, in phase and in quadrature
save v(mix_if_p) v(mix_if_n)
foreach level 0 0.02 0.06 0.1 0.14
  foreach angle 0 90
    alterparam amplitude = $level
    alterparam phase = $angle
    reset
    tran 12p 60n 50n 12p
    let output = v(mix_if_p) - v(mix_if_n)
    wrdata model_mixer_tran_{$level}_{$angle}.dat output
  end
end
.endc
.end
