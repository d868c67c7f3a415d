DAC unit against a 32-finger bit, current match

* The unit's gate at typical gives 1.92 uA, the drains sit at the switch sources' 0.39 V.
.param vgate=0.82 vdrain=0.39

vgate gate 0 {vgate}
vunit drain_unit 0 {vdrain}
vbit drain_bit 0 {vdrain}

* One unit finger, and the MSB as one device of 32 of them
xunit drain_unit gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xbit drain_bit gate 0 0 sky130_fd_pr__nfet_01v8 L=4 W=32 nf=32
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

.control
set num_threads=1
op

* Print each drain current in microamperes
let unit_ua = -i(vunit) * 1e6
let bit_ua = -i(vbit) * 1e6
print unit_ua bit_ua
.endc
.end
