Panif I/Q match: two LO buffers in quadrature, two mixers and two IF amplifiers on shared references

* Supply
vsupply vdd 0 {vdd}

* LO, 300 mV peak per side from 50 ohm, LO_Q lagging LO_I by a quarter period
vlo_ip lo_ip_source 0 sin(0 0.3 2.44g 0 0 0)
vlo_in lo_in_source 0 sin(0 0.3 2.44g 0 0 180)
vlo_qp lo_qp_source 0 sin(0 0.3 2.44g 0 0 -90)
vlo_qn lo_qn_source 0 sin(0 0.3 2.44g 0 0 90)
rlo_ip lo_ip_source lo_ip 50
rlo_in lo_in_source lo_in 50
rlo_qp lo_qp_source lo_qp 50
rlo_qn lo_qn_source lo_qn 50

* RF tone 2 MHz above the LO from about the LNA output's impedance, at its DC level
vrf rf_source 0 sin({vdd} 10m 2.442g 0 0 0)
rrf rf_source rf_in 300

* Bias cell with both channels on
* The shared mixer and IF references each take two of the cell's 20 uA outputs, as two channels do.
xbias vdd 0 ib_mix ib_lo_i ib_mix ib_if ib_if ib_lo_q dump_dac_q vdd bias
rdump dump_dac_q 0 10k

xlo_i vdd 0 lo_ip lo_in lo_buf_ip lo_buf_in ib_lo_i lo_buffer
xlo_q vdd 0 lo_qp lo_qn lo_buf_qp lo_buf_qn ib_lo_q lo_buffer
xmix_i vdd 0 rf_in lo_buf_ip lo_buf_in mix_ip mix_in ib_mix vdd mixer
xmix_q vdd 0 rf_in lo_buf_qp lo_buf_qn mix_qp mix_qn ib_mix vdd mixer
xif_i vdd 0 mix_ip mix_in if_ip if_in ib_if vdd if_amp
xif_q vdd 0 mix_qp mix_qn if_qp if_qn ib_if vdd if_amp

* IF loads
cif_ip if_ip 0 1p
cif_in if_in 0 1p
cif_qp if_qp 0 1p
cif_qn if_qn 0 1p

.control
set num_threads=1
save v(rf_in) v(if_ip) v(if_in) v(if_qp) v(if_qn)
tran 10p 650n 0 12p
set wr_singlescale
set wr_vecnames
wrdata irr.dat rf_in if_ip if_in if_qp if_qn
rusage time > cputime.txt
.endc
.end
