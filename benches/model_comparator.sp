Panif model: comparator trip point, decision time and noise
.include spice/panif.spice

.options sparse
.param vcm=1.1 period=31.25n first=5n span=12m
.param ramp_start={first+1.5*period} ramp_end={ramp_start+24*period}

vsupply vdd 0 {vdd}

* Clock, high at the noise operating point
vclock clock_source 0 dc {vdd} pulse(0 {vdd} {first} 100p 100p {period/2-100p} {period})
rclock clock_source clk 50

* Differential input: -6 mV for two strobes, then a ramp to +6 mV, 0.5 mV a strobe
vcommon common 0 {vcm}
vdiff diff 0 dc 0 ac 1 pwl(0 {-span/2} {ramp_start} {-span/2} {ramp_end} {span/2})
esourcep source_p common diff 0 0.5
esourcen source_n common diff 0 -0.5

* IF output impedance and load
rsourcep source_p in_p 1.3k
rsourcen source_n in_n 1.3k
cloadp in_p 0 1p
cloadn in_n 0 1p

xdut vdd 0 in_p in_n clk out_p out_n comparator

* Hold the input pair's drains at the precharge level for the noise run only
* These are open (1e15 ohm) for the ramp and set to 10 ohm below; they make no noise of their own.
vhold hold 0 {vdd}
rholdp hold xdut.integration_p 1e15 noisy=0
rholdn hold xdut.integration_n 1e15 noisy=0
cout_p out_p 0 5f
cout_n out_n 0 5f

.csparam half={vdd/2} first={first} period={period} span={span} ramp_start={ramp_start} ramp_end={ramp_end}

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

* Input-referred noise density of the input pair at the start of a decision
alter rholdp = 10
alter rholdn = 10
op
noise v(xdut.integration_p, xdut.integration_n) vdiff lin 1 100e6 100e6
wrdata model_comparator_noise.dat inoise_spectrum onoise_spectrum
alter rholdp = 1e15
alter rholdn = 1e15

* Trip point on the ramp
save v(clk) v(out_p)
let stop = ramp_end + 2n
tran 20p $&stop
print half first period span ramp_start ramp_end > model_comparator_parameters.txt
wrdata model_comparator.dat out_p
.endc
.end
