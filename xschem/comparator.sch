v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with SR latch} 0 -720 0 0 0.4 0.4 {}
C {iopin.sym} 0 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 300 0 1 {name=p2 lab=vss}
C {ipin.sym} 800 -270 0 0 {name=p3 lab=in_p}
C {ipin.sym} 1200 -270 0 1 {name=p4 lab=in_n}
C {ipin.sym} 100 -300 0 0 {name=p5 lab=clk}
C {opin.sym} 2860 -400 0 0 {name=p6 lab=out_p}
C {opin.sym} 2860 100 0 0 {name=p7 lab=out_n}
N 0 -500 200 -500 {lab=vdd}
N 200 -500 340 -500 {lab=vdd}
N 340 -500 560 -500 {lab=vdd}
N 560 -500 720 -500 {lab=vdd}
N 720 -500 900 -500 {lab=vdd}
N 900 -500 1100 -500 {lab=vdd}
N 1100 -500 1280 -500 {lab=vdd}
N 1280 -500 1440 -500 {lab=vdd}
N 1440 -500 1640 -500 {lab=vdd}
N 1640 -500 1740 -500 {lab=vdd}
N 1740 -500 1840 -500 {lab=vdd}
N 1840 -500 1940 -500 {lab=vdd}
N 1940 -500 2140 -500 {lab=vdd}
N 2140 -500 2300 -500 {lab=vdd}
N 2300 -500 2540 -500 {lab=vdd}
N 2540 -500 2700 -500 {lab=vdd}
N 0 300 200 300 {lab=vss}
N 200 300 340 300 {lab=vss}
N 340 300 1000 300 {lab=vss}
N 1000 300 1640 300 {lab=vss}
N 1640 300 1740 300 {lab=vss}
N 1740 300 1840 300 {lab=vss}
N 1840 300 1940 300 {lab=vss}
N 1940 300 2140 300 {lab=vss}
N 2140 300 2540 300 {lab=vss}
T {clock buffer} 100 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 -350 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 200 -350 0 1 {name=l1 lab=vdd}
T {first stage, light load
on the logic bridge} 20 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -250 0 0 {name=M21 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 200 -250 0 1 {name=l2 lab=vss}
N 200 -380 200 -500 {lab=vdd}
N 200 -220 200 300 {lab=vss}
N 100 -300 160 -300 {lab=clk}
N 160 -350 160 -300 {lab=clk}
N 160 -300 160 -250 {lab=clk}
N 200 -320 200 -300 {lab=clk_b}
N 200 -300 200 -280 {lab=clk_b}
N 200 -300 300 -300 {lab=clk_b}
C {sky130_fd_pr/pfet_01v8.sym} 320 -350 0 0 {name=M22 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -350 0 1 {name=l3 lab=vdd}
T {drives the tail and
four precharge gates} 360 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -250 0 0 {name=M23 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -250 0 1 {name=l4 lab=vss}
N 340 -380 340 -500 {lab=vdd}
N 340 -220 340 300 {lab=vss}
N 300 -350 300 -300 {lab=clk_b}
N 300 -300 300 -250 {lab=clk_b}
N 340 -320 340 -300 {lab=strobe}
N 340 -300 340 -280 {lab=strobe}
N 340 -300 480 -300 {lab=strobe}
N 480 -470 480 -370 {lab=strobe}
N 480 -370 480 -300 {lab=strobe}
N 480 -300 480 -180 {lab=strobe}
N 480 -470 680 -470 {lab=strobe}
N 480 -370 520 -370 {lab=strobe}
N 480 -180 960 -180 {lab=strobe}
C {lab_pin.sym} 480 -300 0 1 {name=l34 lab=strobe}
T {latch: latch_p falls first when in_p > in_n} 540 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -470 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -470 0 1 {name=l5 lab=vdd}
T {precharge} 660 -540 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -470 0 1 {name=M5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 -470 0 0 {name=l6 lab=vdd}
T {regeneration} 960 -540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -370 0 1 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 -370 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -470 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 -470 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -370 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 -370 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -470 0 1 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1280 -470 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 1320 -470 0 1 {name=l11 lab=strobe}
T {precharge} 1300 -540 0 0 0.15 0.15 {}
N 720 -440 900 -440 {lab=latch_p}
N 900 -440 900 -430 {lab=latch_p}
N 900 -430 900 -400 {lab=latch_p}
N 900 -430 1060 -430 {lab=latch_p}
N 1060 -470 1060 -430 {lab=latch_p}
N 1060 -430 1060 -370 {lab=latch_p}
N 1280 -440 1100 -440 {lab=latch_n}
N 1100 -440 1100 -410 {lab=latch_n}
N 1100 -410 1100 -400 {lab=latch_n}
N 940 -410 1100 -410 {lab=latch_n}
N 940 -470 940 -410 {lab=latch_n}
N 940 -410 940 -370 {lab=latch_n}
C {sky130_fd_pr/pfet_01v8.sym} 540 -370 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 560 -370 0 1 {name=l12 lab=vdd}
T {precharge of the pair's drains
removes memory} 580 -330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -370 0 1 {name=M10 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 -370 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1480 -370 0 1 {name=l14 lab=strobe}
N 560 -400 560 -500 {lab=vdd}
N 1440 -400 1440 -500 {lab=vdd}
N 560 -340 900 -340 {lab=integration_p}
N 900 -340 900 -300 {lab=integration_p}
N 1440 -340 1100 -340 {lab=integration_n}
N 1100 -340 1100 -300 {lab=integration_n}
C {sky130_fd_pr/nfet_01v8.sym} 880 -270 0 0 {name=M1 W=16 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 -270 0 1 {name=l15 lab=vss}
T {input pair, W*L = 8 um^2: 4 um^2 read 4.2 mV of
offset sigma over 26 samples, against 4 mV} 560 -140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -270 0 1 {name=M2 W=16 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 -270 0 0 {name=l16 lab=vss}
N 800 -270 860 -270 {lab=in_p}
N 1140 -270 1200 -270 {lab=in_n}
N 900 -240 900 -210 {lab=tail}
N 900 -210 1000 -210 {lab=tail}
N 1000 -210 1100 -210 {lab=tail}
N 1100 -210 1100 -240 {lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 980 -180 0 0 {name=M0 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1000 -180 0 1 {name=l17 lab=vss}
T {tail switch} 1040 -140 0 0 0.15 0.15 {}
N 1000 -150 1000 300 {lab=vss}
N 1060 -430 1600 -430 {lab=latch_p}
N 1100 -410 1560 -410 {lab=latch_n}
N 1560 -410 1560 50 {lab=latch_n}
N 1560 50 1700 50 {lab=latch_n}
T {buffers: latch_p and latch_n see the same load at every strobe} 1560 -620 0 0 0.25 0.25 {}
T {the SR latch's state would load the latch nodes unequally,
a memory of the last decision worth several mV} 1560 -580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -470 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1640 -470 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -370 0 0 {name=M25 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1640 -370 0 1 {name=l19 lab=vss}
N 1640 -340 1640 300 {lab=vss}
N 1600 -470 1600 -430 {lab=latch_p}
N 1600 -430 1600 -370 {lab=latch_p}
N 1640 -440 1640 -430 {lab=latch_p_b}
N 1640 -430 1640 -400 {lab=latch_p_b}
N 1640 -430 1800 -430 {lab=latch_p_b}
C {sky130_fd_pr/pfet_01v8.sym} 1720 0 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1740 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1720 100 0 0 {name=M27 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1740 100 0 1 {name=l21 lab=vss}
N 1740 -30 1740 -500 {lab=vdd}
N 1740 130 1740 300 {lab=vss}
N 1700 0 1700 50 {lab=latch_n}
N 1700 50 1700 100 {lab=latch_n}
N 1740 30 1740 50 {lab=latch_n_b}
N 1740 50 1740 70 {lab=latch_n_b}
N 1740 50 1900 50 {lab=latch_n_b}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -470 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 -470 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -370 0 0 {name=M29 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 -370 0 1 {name=l23 lab=vss}
N 1840 -340 1840 300 {lab=vss}
N 1800 -470 1800 -430 {lab=latch_p_b}
N 1800 -430 1800 -370 {lab=latch_p_b}
N 1840 -440 1840 -430 {lab=set_n}
N 1840 -430 1840 -400 {lab=set_n}
N 1840 -430 2100 -430 {lab=set_n}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=M30 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 100 0 0 {name=M31 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 100 0 1 {name=l25 lab=vss}
N 1940 -30 1940 -500 {lab=vdd}
N 1940 130 1940 300 {lab=vss}
N 1900 0 1900 50 {lab=latch_n_b}
N 1900 50 1900 100 {lab=latch_n_b}
N 1940 30 1940 50 {lab=reset_n}
N 1940 50 1940 70 {lab=reset_n}
N 1940 50 2500 50 {lab=reset_n}
T {SR latch holds the result while clk is low} 2080 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -470 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 -470 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -470 0 1 {name=M12 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2300 -470 0 0 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -370 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 -370 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -270 0 1 {name=M14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 -270 0 0 {name=l29 lab=vss}
N 2100 -470 2100 -430 {lab=set_n}
N 2100 -430 2100 -370 {lab=set_n}
N 2140 -440 2300 -440 {lab=out_p}
N 2140 -440 2140 -400 {lab=out_p}
N 2300 -440 2300 -400 {lab=out_p}
N 2140 -340 2140 -300 {lab=stack_p}
N 2140 -240 2140 300 {lab=vss}
N 2300 -400 2780 -400 {lab=out_p}
N 2780 -400 2860 -400 {lab=out_p}
N 2780 -400 2780 0 {lab=out_p}
N 2780 0 2780 200 {lab=out_p}
N 2780 0 2740 0 {lab=out_p}
N 2780 200 2580 200 {lab=out_p}
C {sky130_fd_pr/pfet_01v8.sym} 2520 0 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 0 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2720 0 0 1 {name=M16 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2700 0 0 0 {name=l31 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2520 100 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 100 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2560 200 0 1 {name=M18 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2540 200 0 0 {name=l33 lab=vss}
N 2540 -30 2540 -500 {lab=vdd}
N 2700 -30 2700 -500 {lab=vdd}
N 2500 0 2500 50 {lab=reset_n}
N 2500 50 2500 100 {lab=reset_n}
N 2540 30 2620 30 {lab=out_n}
N 2620 30 2700 30 {lab=out_n}
N 2540 30 2540 70 {lab=out_n}
N 2540 130 2540 170 {lab=stack_n}
N 2540 230 2540 300 {lab=vss}
N 2700 30 2700 100 {lab=out_n}
N 2700 100 2860 100 {lab=out_n}
N 2620 30 2620 -270 {lab=out_n}
N 2620 -270 2380 -270 {lab=out_n}
N 2380 -270 2180 -270 {lab=out_n}
N 2380 -270 2380 -470 {lab=out_n}
N 2380 -470 2340 -470 {lab=out_n}
C {lab_wire.sym} 290 -300 0 0 {name=lw1 lab=clk_b}
C {lab_wire.sym} 1540 -430 0 0 {name=lw2 lab=latch_p}
C {lab_wire.sym} 1650 50 0 0 {name=lw3 lab=latch_n}
C {lab_wire.sym} 760 -340 0 0 {name=lw4 lab=integration_p}
C {lab_wire.sym} 1300 -340 0 0 {name=lw5 lab=integration_n}
C {lab_wire.sym} 960 -210 0 0 {name=lw6 lab=tail}
C {lab_wire.sym} 1780 -430 0 0 {name=lw7 lab=latch_p_b}
C {lab_wire.sym} 1880 50 0 0 {name=lw8 lab=latch_n_b}
C {lab_wire.sym} 2060 -430 0 0 {name=lw9 lab=set_n}
C {lab_wire.sym} 2460 50 0 0 {name=lw10 lab=reset_n}
C {lab_wire.sym} 2140 -320 0 1 {name=lw11 lab=stack_p}
C {lab_wire.sym} 2540 150 0 1 {name=lw12 lab=stack_n}
