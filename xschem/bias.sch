v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias with start-up} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -540 0 0 {name=p3 lab=ib_lna}
C {opin.sym} -400 -510 0 0 {name=p4 lab=ib_lo}
C {opin.sym} -400 -480 0 0 {name=p5 lab=ib_mix}
C {opin.sym} -400 -450 0 0 {name=p6 lab=ib_if}
C {opin.sym} -400 -420 0 0 {name=p7 lab=ib_dac}
T {core: 10 uA a branch at typical, near weak inversion, I = n kT/q ln(K) / R with K = 4} 0 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M4 W=32 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=gate_p}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=gate_p}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdd}
T {mirror diode, L=2 for output resistance;
W=32 keeps Vsg at 1.22 V at ss_cold, which
leaves M2 0.28 V of Vds at 1.62 V} 70 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=M3 W=32 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -430 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 480 -400 0 0 {name=l6 lab=gate_p}
C {lab_pin.sym} 520 -370 0 1 {name=l7 lab=gate_n}
C {lab_pin.sym} 520 -400 0 1 {name=l8 lab=vdd}
T {copy of M4 into M1} 570 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=M2 W=160 L=1 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -180 0 1 {name=l9 lab=gate_p}
C {lab_pin.sym} -20 -150 0 0 {name=l10 lab=gate_n}
C {lab_pin.sym} 20 -120 0 1 {name=l11 lab=degen}
C {lab_pin.sym} 20 -150 0 1 {name=l12 lab=vss}
T {K = 4 times M1, sixteen fingers of M1's size} 70 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=M1 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -180 0 1 {name=l13 lab=gate_n}
C {lab_pin.sym} 480 -150 0 0 {name=l14 lab=gate_n}
C {lab_pin.sym} 520 -120 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 520 -150 0 1 {name=l16 lab=vss}
T {W/L = 40, near weak inversion at 10 uA,
so the current goes as T/R, not 1/(mobility R^2)} 570 -170 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 50 0 0 {name=R1 W=0.35 L=4.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 20 0 1 {name=l17 lab=degen}
C {lab_pin.sym} 0 80 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -20 50 0 0 {name=l19 lab=vss}
T {about 4.6 kohm sets 10 uA in the core;
every drop across res_high_po then goes as n kT/q} 70 30 0 0 0.15 0.15 {}
T {outputs: twice the core, 20 uA each at typical} 1000 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M5 W=64 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -430 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l21 lab=gate_p}
C {lab_pin.sym} 1020 -370 0 1 {name=l22 lab=ib_lna}
C {lab_pin.sym} 1020 -400 0 1 {name=l23 lab=vdd}
T {two M4 units} 1070 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -400 0 0 {name=M6 W=64 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 -430 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1330 -400 0 0 {name=l25 lab=gate_p}
C {lab_pin.sym} 1370 -370 0 1 {name=l26 lab=ib_lo}
C {lab_pin.sym} 1370 -400 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=M7 W=64 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -430 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1680 -400 0 0 {name=l29 lab=gate_p}
C {lab_pin.sym} 1720 -370 0 1 {name=l30 lab=ib_mix}
C {lab_pin.sym} 1720 -400 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -400 0 0 {name=M8 W=64 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2070 -430 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 2030 -400 0 0 {name=l33 lab=gate_p}
C {lab_pin.sym} 2070 -370 0 1 {name=l34 lab=ib_if}
C {lab_pin.sym} 2070 -400 0 1 {name=l35 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=M9 W=64 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -430 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 2380 -400 0 0 {name=l37 lab=gate_p}
C {lab_pin.sym} 2420 -370 0 1 {name=l38 lab=ib_dac}
C {lab_pin.sym} 2420 -400 0 1 {name=l39 lab=vdd}
T {start-up: kick pulls gate_p low while gate_n sits at vss} 0 250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M10 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l41 lab=gate_n}
C {lab_pin.sym} 20 430 0 1 {name=l42 lab=kick}
C {lab_pin.sym} 20 400 0 1 {name=l43 lab=vdd}
T {weak pull-up, well under 1 uA;
off once gate_n is up} 70 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M11 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l44 lab=kick}
C {lab_pin.sym} -20 600 0 0 {name=l45 lab=gate_n}
C {lab_pin.sym} 20 630 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l47 lab=vss}
T {M1 copy, holds kick at vss
while the core runs} 70 580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M12 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 570 0 1 {name=l48 lab=gate_p}
C {lab_pin.sym} 480 600 0 0 {name=l49 lab=kick}
C {lab_pin.sym} 520 630 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 520 600 0 1 {name=l51 lab=vss}
T {injector, tens of uA while kick is high} 570 580 0 0 0.15 0.15 {}
