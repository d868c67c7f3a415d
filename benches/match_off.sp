Panif I/Q match: supply and mixer currents with the Q channel on and off

* Supply, with each mixer's loads on a supply branch of its own
vsupply vdd 0 {vdd}
vmix_i vdd vdd_mix_i 0
vmix_q vdd vdd_mix_q 0

* LO at rest through its 50 ohm sources, RF port idle at the LNA output's DC level
rlo_ip lo_ip 0 50
rlo_in lo_in 0 50
rlo_qp lo_qp 0 50
rlo_qn lo_qn 0 50
vrf rf_source 0 {vdd}
rrf rf_source rf_in 300

* Q channel's enable, raised at the first operating point
vq_on q_on 0 {vdd}

xbias vdd 0 ib_mix ib_lo_i ib_mix ib_if ib_if ib_lo_q dump_dac_q q_on bias
rdump dump_dac_q 0 10k

xlo_i vdd 0 lo_ip lo_in lo_buf_ip lo_buf_in ib_lo_i lo_buffer
xlo_q vdd 0 lo_qp lo_qn lo_buf_qp lo_buf_qn ib_lo_q lo_buffer
xmix_i vdd_mix_i 0 rf_in lo_buf_ip lo_buf_in mix_ip mix_in ib_mix vdd mixer
xmix_q vdd_mix_q 0 rf_in lo_buf_qp lo_buf_qn mix_qp mix_qn ib_mix q_on mixer
xif_i vdd 0 mix_ip mix_in if_ip if_in ib_if vdd if_amp
xif_q vdd 0 mix_qp mix_qn if_qp if_qn ib_if q_on if_amp

.control
set num_threads=1
set numdgt=8

* Both channels on
op
let mixer_i_both_ua = i(vmix_i) * 1e6
let mixer_q_both_ua = i(vmix_q) * 1e6
let supply_both_ma = -i(vsupply) * 1e3
print mixer_i_both_ua mixer_q_both_ua supply_both_ma > match_off.txt

* Q channel off
alter vq_on dc = 0
op
let mixer_i_alone_ua = i(vmix_i) * 1e6
let mixer_q_off_ua = i(vmix_q) * 1e6
let supply_alone_ma = -i(vsupply) * 1e3
print mixer_i_alone_ua mixer_q_off_ua supply_alone_ma >> match_off.txt
.endc
.end
