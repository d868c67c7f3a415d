Panif I/Q match: two IF amplifiers on one shared tail reference at 2 MHz

vsupply vdd 0 {vdd}

* Bias cell, LO buffer at rest and one mixer set the IF amplifiers' input common mode
* The shared IF reference takes two of the bias cell's 20 uA outputs, as two channels do.
xbias vdd 0 ib_lna ib_lo ib_mix ib_if ib_if dump_lo_q dump_dac_q vdd bias
rdump_lo dump_lo_q 0 10k
rdump_dac dump_dac_q 0 10k
xlo vdd 0 lo_p lo_n lo_buf_p lo_buf_n ib_lo lo_buffer
xmix vdd 0 rf lo_buf_p lo_buf_n mix_p mix_n ib_mix vdd mixer
rlop lo_p 0 50
rlon lo_n 0 50
vrf rf 0 {vdd}
rlna ib_lna 0 10k

* Same differential input on both amplifiers, half on each side
vinput input 0 dc 0 ac 1
ein_ip in_ip mix_p input 0 0.5
ein_in mix_n in_in input 0 0.5
ein_qp in_qp mix_p input 0 0.5
ein_qn mix_n in_qn input 0 0.5

xif_i vdd 0 in_ip in_in if_ip if_in ib_if vdd if_amp
xif_q vdd 0 in_qp in_qn if_qp if_qn ib_if vdd if_amp

* IF loads
cif_ip if_ip 0 1p
cif_in if_in 0 1p
cif_qp if_qp 0 1p
cif_qn if_qn 0 1p

.control
set num_threads=1
ac lin 1 2e6 2e6
let out_i = v(if_ip) - v(if_in)
let out_q = v(if_qp) - v(if_qn)
let out_i_re = real(out_i)
let out_i_im = imag(out_i)
let out_q_re = real(out_q)
let out_q_im = imag(out_q)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata match_if.dat out_i_re out_i_im out_q_re out_q_im
.endc
.end
