Panif mixer conversion gain, rf port to differential IF at 2 MHz, loaded by the IF amplifier's input pair

* Supply
vsupply vdd 0 {vdd}

xdut vdd 0 rf lo_p lo_n if_p if_n ibias vdd mixer

* RF at 2.442 GHz from about the LNA output's impedance (300 ohm), at its DC level (vdd through the drain coil)
vrf rf_source 0 sin({vdd} 10m 2.442g 0 0 0)
rrf rf_source rf 300

* LO as the LO buffer drives the switch gates: 0.4 V peak per side through its 300 ohm load, centred
* 0.32 V below the supply. The LO buffer's own bench gives 0.34 to 0.44 V peak per side and a common
* mode 0.28 to 0.37 V below the supply over the four corners.
vlop lo_p_source 0 sin({vdd - 0.32} 0.4 2.44g 0 0 0)
vlon lo_n_source 0 sin({vdd - 0.32} 0.4 2.44g 0 0 180)
rlop lo_p_source lo_p 300
rlon lo_n_source lo_n 300

* ibias from a PMOS mirror sized as the bias cell's output, 20 uA at typical
iref reference 0 10u
xref reference reference vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=32 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xout ibias reference vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=64 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* IF amplifier's input pair on a common source node; drains at vdd, so their gate-drain
* capacitance loads the IF without Miller gain
xin_p vdd if_p common 0 sky130_fd_pr__nfet_01v8 L=0.3 W=40 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xin_n vdd if_n common 0 sky130_fd_pr__nfet_01v8 L=0.3 W=40 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* Tail of the IF amplifier's size: four slices mirrored from its reference diode at 20 uA
iif vdd tail_gate 20u
xtail_diode tail_gate tail_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2.5 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xtail1 common tail_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xtail2 common tail_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xtail3 common tail_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xtail4 common tail_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

.control
set num_threads=1
save v(rf) v(if_p) v(if_n)
tran 5p 600n 0 10p

* Settle for 100 ns, then take one whole IF period (500 ns), which also holds whole RF and LO periods
let start = 100e-9
let stop = 600e-9
let window = stop - start
let if_freq = 2e6
let rf_freq = 2.442e9

* Fourier components of the IF difference at 2 MHz and of the rf port at 2.442 GHz
let difference = v(if_p) - v(if_n)
let if_cos = difference * cos(2 * pi * if_freq * time)
let if_sin = difference * sin(2 * pi * if_freq * time)
let rf_cos = v(rf) * cos(2 * pi * rf_freq * time)
let rf_sin = v(rf) * sin(2 * pi * rf_freq * time)
let if_c = 1e30
let if_s = 1e30
let rf_c = 1e30
let rf_s = 1e30
meas tran if_c integ if_cos from=$&start to=$&stop
meas tran if_s integ if_sin from=$&start to=$&stop
meas tran rf_c integ rf_cos from=$&start to=$&stop
meas tran rf_s integ rf_sin from=$&start to=$&stop
if if_c gt 1e29 or if_s gt 1e29 or rf_c gt 1e29 or rf_s gt 1e29
  echo "error: a measure found no window"
else
  let if_amplitude = 2 / window * sqrt(if_c^2 + if_s^2)
  let rf_amplitude = 2 / window * sqrt(rf_c^2 + rf_s^2)
  let gain_db = 20 * log10(if_amplitude / rf_amplitude)
  let if_mv = if_amplitude * 1000
  let rf_mv = rf_amplitude * 1000
  echo "gain_db = $&gain_db"
  echo "if_mv = $&if_mv"
  echo "rf_mv = $&rf_mv"
end
.endc
.end
