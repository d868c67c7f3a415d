Panif gain over IF frequency: eight -60 dBm tones 0.25 to 10 MHz above the LO, mid code
.include spice/panif.spice

* Tones on a 0.25 MHz grid, so one 4 us window holds whole periods of every IF and RF tone
.param lo_hz=2.44g level=0.632m settle=100n span=4u
.param tone1=0.25meg tone2=0.5meg tone3=1meg tone4=2meg tone5=3meg tone6=5meg tone7=7.5meg tone8=10meg
.csparam lo_hz={lo_hz}
.csparam settle={settle}
.csparam span={span}
.csparam tone1={tone1}
.csparam tone2={tone2}
.csparam tone3={tone3}
.csparam tone4={tone4}
.csparam tone5={tone5}
.csparam tone6={tone6}
.csparam tone7={tone7}
.csparam tone8={tone8}

vsupply vdd 0 {vdd}

* LO, 300 mV peak per side from 50 ohm
vlop lo_p_source 0 sin(0 0.3 {lo_hz} 0 0 0)
vlon lo_n_source 0 sin(0 0.3 {lo_hz} 0 0 180)
rlop lo_p_source lo_p 50
rlon lo_n_source lo_n 50

* RF port, 50 ohm, each tone -60 dBm available from the start
* The phases, picked on a 22.5 degree grid, hold the peak envelope of the sum to 4.7 times one
* tone's amplitude, against 8 with equal phases.
vrf1 rf_1 0 sin(0 {level} {lo_hz+tone1} 0 0 0)
vrf2 rf_2 rf_1 sin(0 {level} {lo_hz+tone2} 0 0 337.5)
vrf3 rf_3 rf_2 sin(0 {level} {lo_hz+tone3} 0 0 180)
vrf4 rf_4 rf_3 sin(0 {level} {lo_hz+tone4} 0 0 157.5)
vrf5 rf_5 rf_4 sin(0 {level} {lo_hz+tone5} 0 0 315)
vrf6 rf_6 rf_5 sin(0 {level} {lo_hz+tone6} 0 0 315)
vrf7 rf_7 rf_6 sin(0 {level} {lo_hz+tone7} 0 0 135)
vrf8 rf_source rf_7 sin(0 {level} {lo_hz+tone8} 0 0 270)
rrf rf_source rf_in 50

* No search: DAC at mid code, LNA on, comparator clock low
vcode5 code5 0 {vdd}
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vmute lna_on 0 {vdd}
vclock cmp_clk 0 0

xcore vdd 0 rf_in lo_p lo_n if_p if_n cmp_clk cmp_out code5 code4 code3 code2 code1 code0 lna_on panif_core

* IF loads
cifp if_p 0 1p
cifn if_n 0 1p

.control
set num_threads=1
save v(if_p) v(if_n) v(rf_in)
let stop = settle + span
tran 10p $&stop 0 12p

* Write the tones and the window for scripts/ifgain.py
set numdgt=12
print lo_hz settle span tone1 tone2 tone3 tone4 tone5 tone6 tone7 tone8 > if_gain_parameters.txt
set wr_singlescale
set wr_vecnames
wrdata if_gain.dat if_p if_n rf_in
rusage time > cputime.txt
.endc
.end
