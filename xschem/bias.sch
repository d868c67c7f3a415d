v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1300 -500 -1160 -500 {lab=vdd}
N -1160 -500 -600 -500 {lab=vdd}
N -600 -500 -250 -500 {lab=vdd}
N -250 -500 250 -500 {lab=vdd}
N 250 -500 920 -500 {lab=vdd}
N 920 -500 1270 -500 {lab=vdd}
N 1270 -500 1620 -500 {lab=vdd}
N 1620 -500 1970 -500 {lab=vdd}
N 1970 -500 2320 -500 {lab=vdd}
N -1300 200 -1160 200 {lab=vss}
N -1160 200 -600 200 {lab=vss}
N -600 200 -250 200 {lab=vss}
N -250 200 250 200 {lab=vss}
N -600 -500 -600 -410 {lab=vdd}
N -600 -380 -670 -380 {lab=vdd}
N -600 -350 -600 -200 {lab=kick}
N -600 -200 -600 -110 {lab=kick}
N -600 -200 -860 -200 {lab=kick}
N -600 -80 -540 -80 {lab=vss}
N -600 -50 -600 200 {lab=vss}
N -560 -380 -500 -380 {lab=gate_n}
N -500 -380 -500 -230 {lab=gate_n}
N -500 -230 -250 -230 {lab=gate_n}
N -900 -230 -900 -280 {lab=gate_p}
N -900 -200 -970 -200 {lab=vss}
N -900 -170 -900 -130 {lab=vss}
N -250 -500 -250 -410 {lab=vdd}
N -1160 -500 -1160 -410 {lab=vdd}
N -1160 -380 -1110 -380 {lab=vdd}
N -1240 -380 -1200 -380 {lab=gate_p}
N -1160 -350 -1160 -140 {lab=sense}
N -1160 -140 -1160 -110 {lab=sense}
N -1160 -140 -1120 -140 {lab=sense}
N -1120 -140 -1120 -80 {lab=sense}
N -1120 -80 -640 -80 {lab=sense}
N -1160 -80 -1230 -80 {lab=vss}
N -1160 -50 -1160 200 {lab=vss}
N -250 -380 -320 -380 {lab=vdd}
N -250 -350 -250 -230 {lab=gate_n}
N -250 -230 -250 -170 {lab=gate_n}
N -250 -170 -250 -110 {lab=gate_n}
N -250 -170 -150 -170 {lab=gate_n}
N -150 -170 -150 -80 {lab=gate_n}
N -210 -80 -150 -80 {lab=gate_n}
N -150 -80 210 -80 {lab=gate_n}
N -250 -80 -320 -80 {lab=vss}
N -250 -50 -250 200 {lab=vss}
N -210 -380 150 -380 {lab=gate_p}
N 150 -380 210 -380 {lab=gate_p}
N 150 -380 150 -290 {lab=gate_p}
N 150 -290 250 -290 {lab=gate_p}
N 250 -500 250 -410 {lab=vdd}
N 250 -380 320 -380 {lab=vdd}
N 250 -350 250 -290 {lab=gate_p}
N 250 -290 250 -230 {lab=gate_p}
N 250 -230 250 -110 {lab=gate_p}
N 250 -80 320 -80 {lab=vss}
N 250 -50 250 30 {lab=degen}
N 230 60 200 60 {lab=vss}
N 250 90 250 200 {lab=vss}
N 250 -230 880 -230 {lab=gate_p}
N 880 -230 1230 -230 {lab=gate_p}
N 1230 -230 1580 -230 {lab=gate_p}
N 1580 -230 1930 -230 {lab=gate_p}
N 1930 -230 2280 -230 {lab=gate_p}
N 880 -380 880 -230 {lab=gate_p}
N 1230 -380 1230 -230 {lab=gate_p}
N 1580 -380 1580 -230 {lab=gate_p}
N 1930 -380 1930 -230 {lab=gate_p}
N 2280 -380 2280 -230 {lab=gate_p}
N 920 -500 920 -410 {lab=vdd}
N 1270 -500 1270 -410 {lab=vdd}
N 1620 -500 1620 -410 {lab=vdd}
N 1970 -500 1970 -410 {lab=vdd}
N 2320 -500 2320 -410 {lab=vdd}
N 920 -380 990 -380 {lab=vdd}
N 1270 -380 1340 -380 {lab=vdd}
N 1620 -380 1690 -380 {lab=vdd}
N 1970 -380 2040 -380 {lab=vdd}
N 2320 -380 2390 -380 {lab=vdd}
N 920 -350 920 -300 {lab=ib_lna}
N 920 -300 980 -300 {lab=ib_lna}
N 1270 -350 1270 -300 {lab=ib_lo}
N 1270 -300 1330 -300 {lab=ib_lo}
N 1620 -350 1620 -300 {lab=ib_mix}
N 1620 -300 1680 -300 {lab=ib_mix}
N 1970 -350 1970 -300 {lab=ib_if}
N 1970 -300 2030 -300 {lab=ib_if}
N 2320 -350 2320 -300 {lab=ib_dac}
N 2320 -300 2380 -300 {lab=ib_dac}
N 2320 -500 2450 -500 {lab=vdd}
N 2450 -500 2670 -500 {lab=vdd}
N 2670 -500 3020 -500 {lab=vdd}
N 250 200 2450 200 {lab=vss}
N 2450 200 2670 200 {lab=vss}
N 2670 200 3020 200 {lab=vss}
N 2450 -500 2450 -130 {lab=vdd}
N 2450 -100 2500 -100 {lab=vdd}
N 2450 -70 2450 -50 {lab=q_on_b}
N 2450 -50 2450 -30 {lab=q_on_b}
N 2450 -50 2530 -50 {lab=q_on_b}
N 2450 0 2500 0 {lab=vss}
N 2450 30 2450 200 {lab=vss}
N 2410 -100 2410 -50 {lab=q_on}
N 2410 -50 2410 0 {lab=q_on}
N 2340 -50 2410 -50 {lab=q_on}
N 2670 -500 2670 -410 {lab=vdd}
N 2670 -380 2740 -380 {lab=vdd}
N 2590 -380 2630 -380 {lab=gate_p}
N 2670 -350 2670 -300 {lab=lo_q_steer}
N 2670 -300 2800 -300 {lab=lo_q_steer}
N 2800 -300 2800 -220 {lab=lo_q_steer}
N 2670 -270 2720 -270 {lab=vdd}
N 2590 -270 2630 -270 {lab=q_on}
N 2670 -240 2670 200 {lab=vss}
N 2800 -190 2850 -190 {lab=vdd}
N 2720 -190 2760 -190 {lab=q_on_b}
N 2800 -160 2800 -120 {lab=ib_lo_q}
N 2800 -120 2880 -120 {lab=ib_lo_q}
N 3020 -500 3020 -410 {lab=vdd}
N 3020 -380 3090 -380 {lab=vdd}
N 2940 -380 2980 -380 {lab=gate_p}
N 3020 -350 3020 -300 {lab=dac_q_steer}
N 3020 -300 3150 -300 {lab=dac_q_steer}
N 3150 -300 3150 -220 {lab=dac_q_steer}
N 3020 -270 3070 -270 {lab=vdd}
N 2940 -270 2980 -270 {lab=q_on}
N 3020 -240 3020 200 {lab=vss}
N 3150 -190 3200 -190 {lab=vdd}
N 3070 -190 3110 -190 {lab=q_on_b}
N 3150 -160 3150 -120 {lab=ib_dac_q}
N 3150 -120 3230 -120 {lab=ib_dac_q}
T {Constant-gm bias with start-up} -1300 -720 0 0 0.4 0.4 {}
C {iopin.sym} -1300 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1300 200 0 1 {name=p2 lab=vss}
C {opin.sym} 980 -300 0 0 {name=p3 lab=ib_lna}
C {opin.sym} 1330 -300 0 0 {name=p4 lab=ib_lo}
C {opin.sym} 1680 -300 0 0 {name=p5 lab=ib_mix}
C {opin.sym} 2030 -300 0 0 {name=p6 lab=ib_if}
C {opin.sym} 2380 -300 0 0 {name=p7 lab=ib_dac}
T {Q outputs: the same 20 uA, steered in the drain by q_on} 2340 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2430 -100 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2500 -100 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2430 0 0 0 {name=M20 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2500 0 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 2530 -50 0 1 {name=l62 lab=q_on_b}
T {q_on inverter, logic size} 2300 60 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2650 -380 0 0 {name=M13 W=64 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2740 -380 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2590 -380 0 0 {name=l64 lab=gate_p}
C {sky130_fd_pr/pfet_01v8.sym} 2650 -270 0 0 {name=M15 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2720 -270 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2590 -270 0 0 {name=l66 lab=q_on}
C {sky130_fd_pr/pfet_01v8.sym} 2780 -190 0 0 {name=M14 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2850 -190 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2720 -190 0 0 {name=l68 lab=q_on_b}
C {opin.sym} 2880 -120 0 0 {name=p8 lab=ib_lo_q}
T {two M4 units, as ib_lo; switched in the drain,
never at gate_p, whose 4 pF would be kicked} 2560 -470 0 0 0.15 0.15 {}
T {dump to vss while q_on is low, so the
mirror stays saturated and its channel
charge holds when q_on changes} 2690 -40 0 0 0.15 0.15 {}
T {to the output while q_on is high; W=4 drops
40 to 70 mV, which leaves the mirror 0.3 V
past Vdsat at ss_cold and 1.62 V} 2690 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -380 0 0 {name=M16 W=64 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3090 -380 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2940 -380 0 0 {name=l70 lab=gate_p}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -270 0 0 {name=M18 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3070 -270 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2940 -270 0 0 {name=l72 lab=q_on}
C {sky130_fd_pr/pfet_01v8.sym} 3130 -190 0 0 {name=M17 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3200 -190 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 3070 -190 0 0 {name=l74 lab=q_on_b}
C {opin.sym} 3230 -120 0 0 {name=p9 lab=ib_dac_q}
T {two M4 units, as ib_dac} 3040 -470 0 0 0.15 0.15 {}
T {steering pair, as for ib_lo_q} 3040 -40 0 0 0.15 0.15 {}
C {ipin.sym} 2340 -50 0 0 {name=p10 lab=q_on}
C {lab_wire.sym} 2760 -300 0 0 {name=lw4 lab=lo_q_steer}
C {lab_wire.sym} 3110 -300 0 0 {name=lw5 lab=dac_q_steer}
T {core: 10 uA a branch at typical, near weak
inversion, I = n kT/q ln(K) / R with K = 4} -300 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 230 -380 0 0 {name=M4 W=32 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -380 0 1 {name=l4 lab=vdd}
T {mirror diode, L=2 for output resistance;
W=32 keeps Vsg at 1.22 V at ss_cold, which
leaves M2 0.28 V of Vds at 1.62 V} 420 -480 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -230 -380 0 1 {name=M3 W=32 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 -380 0 0 {name=l8 lab=vdd}
T {copy of M4 into M1} -190 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 230 -80 0 0 {name=M2 W=160 L=1 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -80 0 1 {name=l12 lab=vss}
T {K = 4 times M1, sixteen fingers of M1's size} 420 -95 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -230 -80 0 1 {name=M1 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 -80 0 0 {name=l16 lab=vss}
T {W/L = 40, near weak inversion at 10 uA,
so the current goes as T/R, not 1/(mobility R^2)} -220 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 250 60 0 0 {name=R1 W=0.35 L=4.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 60 0 0 {name=l19 lab=vss}
T {about 4.6 kohm sets 10 uA in the core;
every drop across res_high_po then goes as n kT/q} 420 40 0 0 0.15 0.15 {}
T {outputs: twice the core, 20 uA each at typical} 860 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -380 0 0 {name=M5 W=64 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 990 -380 0 1 {name=l23 lab=vdd}
T {two M4 units} 900 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -380 0 0 {name=M6 W=64 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1340 -380 0 1 {name=l27 lab=vdd}
T {two M4 units} 1250 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -380 0 0 {name=M7 W=64 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1690 -380 0 1 {name=l31 lab=vdd}
T {two M4 units} 1600 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -380 0 0 {name=M8 W=64 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2040 -380 0 1 {name=l35 lab=vdd}
T {two M4 units} 1950 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -380 0 0 {name=M9 W=64 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2390 -380 0 1 {name=l39 lab=vdd}
T {two M4 units} 2300 -210 0 0 0.15 0.15 {}
T {start-up: kick fires the injector until the
core's PMOS side carries current} -1300 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -580 -380 0 1 {name=M10 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -670 -380 0 0 {name=l43 lab=vdd}
T {weak pull-up, under 1 uA
while the core runs} -540 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -620 -80 0 0 {name=M11 W=4 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -540 -80 0 1 {name=l47 lab=vss}
T {two M22 units, half the core current,
so kick falls before the core reaches 2 uA} -760 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -880 -200 0 1 {name=M12 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -900 -280 1 0 {name=l48 lab=gate_p}
C {lab_pin.sym} 150 -290 0 0 {name=l49 lab=gate_p}
C {lab_pin.sym} -970 -200 0 0 {name=l51 lab=vss}
T {injector, tens of uA
while kick is high} -1060 -270 0 0 0.15 0.15 {}
C {lab_pin.sym} -900 -130 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1180 -380 0 0 {name=M21 W=8 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1240 -380 0 0 {name=l76 lab=gate_p}
C {lab_pin.sym} -1110 -380 0 1 {name=l77 lab=vdd}
T {one M4 finger, a quarter of the core
current; gate_p keeps no charge
through a power-down, gate_n does} -1130 -470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -1140 -80 0 1 {name=M22 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1230 -80 0 0 {name=l78 lab=vss}
T {small diode, so charge left on
sense drains within 0.1 us} -1290 -20 0 0 0.15 0.15 {}
C {lab_wire.sym} -800 -80 0 0 {name=lw6 lab=sense}
C {lab_wire.sym} -250 -110 0 0 {name=lw1 lab=gate_n}
C {lab_wire.sym} 250 -50 0 0 {name=lw2 lab=degen}
C {lab_wire.sym} -700 -200 0 0 {name=lw3 lab=kick}
