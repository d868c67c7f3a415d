v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1300 -500 -600 -500 {lab=vdd}
N -600 -500 -250 -500 {lab=vdd}
N -250 -500 250 -500 {lab=vdd}
N 250 -500 920 -500 {lab=vdd}
N 920 -500 1270 -500 {lab=vdd}
N 1270 -500 1620 -500 {lab=vdd}
N 1620 -500 1970 -500 {lab=vdd}
N 1970 -500 2320 -500 {lab=vdd}
N -1300 200 -900 200 {lab=vss}
N -900 200 -600 200 {lab=vss}
N -600 200 -250 200 {lab=vss}
N -250 200 250 200 {lab=vss}
N -600 -500 -600 -410 {lab=vdd}
N -600 -380 -670 -380 {lab=vdd}
N -600 -350 -600 -200 {lab=kick}
N -600 -200 -600 -110 {lab=kick}
N -600 -200 -860 -200 {lab=kick}
N -600 -80 -670 -80 {lab=vss}
N -600 -50 -600 200 {lab=vss}
N -560 -380 -500 -380 {lab=gate_n}
N -560 -80 -500 -80 {lab=gate_n}
N -500 -380 -500 -230 {lab=gate_n}
N -500 -230 -500 -80 {lab=gate_n}
N -500 -230 -250 -230 {lab=gate_n}
N -900 -230 -900 -280 {lab=gate_p}
N -900 -200 -970 -200 {lab=vss}
N -900 -170 -900 200 {lab=vss}
N -250 -500 -250 -410 {lab=vdd}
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
T {Constant-gm bias with start-up} -1300 -720 0 0 0.4 0.4 {}
C {iopin.sym} -1300 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1300 200 0 1 {name=p2 lab=vss}
C {opin.sym} 980 -300 0 0 {name=p3 lab=ib_lna}
C {opin.sym} 1330 -300 0 0 {name=p4 lab=ib_lo}
C {opin.sym} 1680 -300 0 0 {name=p5 lab=ib_mix}
C {opin.sym} 2030 -300 0 0 {name=p6 lab=ib_if}
C {opin.sym} 2380 -300 0 0 {name=p7 lab=ib_dac}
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
T {start-up: kick pulls gate_p low
while gate_n sits at vss} -1100 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -580 -380 0 1 {name=M10 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -670 -380 0 0 {name=l43 lab=vdd}
T {weak pull-up, well under 1 uA;
off once gate_n is up} -880 -330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 -80 0 1 {name=M11 W=40 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -670 -80 0 0 {name=l47 lab=vss}
T {M1 copy, holds kick at vss
while the core runs} -880 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -880 -200 0 1 {name=M12 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -900 -280 1 0 {name=l48 lab=gate_p}
C {lab_pin.sym} 150 -290 0 0 {name=l49 lab=gate_p}
C {lab_pin.sym} -970 -200 0 0 {name=l51 lab=vss}
T {injector, tens of uA
while kick is high} -1100 -150 0 0 0.15 0.15 {}
C {lab_wire.sym} -250 -110 0 0 {name=lw1 lab=gate_n}
C {lab_wire.sym} 250 -50 0 0 {name=lw2 lab=degen}
C {lab_wire.sym} -860 -200 0 0 {name=lw3 lab=kick}
