Panif LO buffer alone, driving the mixer's switching pair at 2.44 GHz

* Supply
vsupply vdd 0 {vdd}

* LO, 300 mV peak per side from 50 ohm
vlop lo_p_source 0 sin(0 0.3 2.44g 0 0 0)
vlon lo_n_source 0 sin(0 0.3 2.44g 0 0 180)
rlop lo_p_source lo_p 50
rlon lo_n_source lo_n 50

xdut vdd 0 lo_p lo_n out_p out_n ibias lo_buffer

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

* Mixer switching pair on the buffer outputs
xswitch_n if_n out_p tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xswitch_p if_p out_n tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* Mixer transconductor at its operating current, biased as in the mixer from 20 uA
xgm tail gm_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
imix 0 gm_bias 20u
xgm_diode gm_bias gm_bias 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xgm_feed gm_gate gm_bias 0 sky130_fd_pr__res_high_po W=0.35 L=20

* IF loads and the IF pole capacitor of the mixer
xload_p if_p vdd 0 sky130_fd_pr__res_high_po W=5.73 L=14.19
xload_n if_n vdd 0 sky130_fd_pr__res_high_po W=5.73 L=14.19
xif_pole if_p if_n sky130_fd_pr__cap_mim_m3_1 W=50 L=53 MF=1

.control
set num_threads=1
save v(out_p) v(out_n)
tran 2p 35.5n 0 2p

* Measure over twelve whole LO periods after 30 ns, once the input coupling (1 pF, 30 kohm) has settled
let period = 1 / 2.44e9
let start = 30e-9
let stop = start + 12 * period
let high = 1e30
let low = 1e30
let centre = 1e30
let difference = v(out_p) - v(out_n)
meas tran high max difference from=$&start to=$&stop
meas tran low min difference from=$&start to=$&stop
let middle = (v(out_p) + v(out_n)) / 2
meas tran centre avg middle from=$&start to=$&stop
if high gt 1e29 or low gt 1e29 or centre gt 1e29
  echo "error: a measure found no window"
else
  let swing_mv = (high - low) * 1000
  let common_mv = centre * 1000
  echo "swing_mv = $&swing_mv"
  echo "common_mv = $&common_mv"
end
.endc
.end
