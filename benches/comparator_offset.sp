Comparator trip point and decision time

.param vcm=1.1 period=31.25n first=5n span=30m
.param ramp_start={first+1.5*period} ramp_end={ramp_start+96*period}

* supply and clock
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} {first} 100p 100p {period/2-100p} {period})
rclock clock_source clk 50

* differential input: -30 mV for two strobes, then a ramp to +30 mV, 0.625 mV a strobe
vinp source_p 0 pwl(0 {vcm-span/2} {ramp_start} {vcm-span/2} {ramp_end} {vcm+span/2})
vinn source_n 0 pwl(0 {vcm+span/2} {ramp_start} {vcm+span/2} {ramp_end} {vcm-span/2})

* IF output impedance and load
rsourcep source_p in_p 1.3k
rsourcen source_n in_n 1.3k
cloadp in_p 0 1p
cloadn in_n 0 1p

xdut vdd 0 in_p in_n clk out_p out_n comparator
cout_p out_p 0 5f
cout_n out_n 0 5f

.save v(clk) v(out_p) v(out_n)
.csparam half={vdd/2} first={first} period={period} span={span} ramp_start={ramp_start} ramp_end={ramp_end}

.control
set num_threads=1
let stop = ramp_end + 2n
tran 20p $&stop

* write the threshold, the timeline and the output for scripts/opmeas.py
set numdgt=12
print half first period span ramp_start ramp_end > comparator_parameters.txt
set wr_singlescale
set wr_vecnames
wrdata comparator.dat out_p
.endc

.end
