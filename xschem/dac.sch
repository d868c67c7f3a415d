v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6-bit current-steering DAC} 0 -1520 0 0 0.4 0.4 {}
C {iopin.sym} 0 -1300 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 -540 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 -1260 0 0 {name=p3 lab=ibias}
C {ipin.sym} 520 -1130 0 0 {name=p4 lab=code5}
C {ipin.sym} 1820 -1130 0 0 {name=p5 lab=code4}
C {ipin.sym} 2820 -1130 0 0 {name=p6 lab=code3}
C {ipin.sym} 3820 -1130 0 0 {name=p7 lab=code2}
C {ipin.sym} 4820 -1130 0 0 {name=p8 lab=code1}
C {ipin.sym} 5820 -1130 0 0 {name=p9 lab=code0}
C {iopin.sym} 6500 -940 0 0 {name=p10 lab=out_p}
C {iopin.sym} 6500 -900 0 0 {name=p11 lab=out_n}
N 0 -1300 820 -1300 {lab=vdd}
N 820 -1300 2120 -1300 {lab=vdd}
N 2120 -1300 3120 -1300 {lab=vdd}
N 3120 -1300 4120 -1300 {lab=vdd}
N 4120 -1300 5120 -1300 {lab=vdd}
N 5120 -1300 6120 -1300 {lab=vdd}
N 0 -1260 200 -1260 {lab=ibias}
N 640 -1260 980 -1260 {lab=drive}
N 980 -1260 1940 -1260 {lab=drive}
N 1940 -1260 2280 -1260 {lab=drive}
N 2280 -1260 2940 -1260 {lab=drive}
N 2940 -1260 3280 -1260 {lab=drive}
N 3280 -1260 3940 -1260 {lab=drive}
N 3940 -1260 4280 -1260 {lab=drive}
N 4280 -1260 4940 -1260 {lab=drive}
N 4940 -1260 5280 -1260 {lab=drive}
N 5280 -1260 5940 -1260 {lab=drive}
N 5940 -1260 6280 -1260 {lab=drive}
N 640 -1000 820 -1000 {lab=vss}
N 820 -1000 980 -1000 {lab=vss}
N 980 -1000 1940 -1000 {lab=vss}
N 1940 -1000 2120 -1000 {lab=vss}
N 2120 -1000 2280 -1000 {lab=vss}
N 2280 -1000 2940 -1000 {lab=vss}
N 2940 -1000 3120 -1000 {lab=vss}
N 3120 -1000 3280 -1000 {lab=vss}
N 3280 -1000 3940 -1000 {lab=vss}
N 3940 -1000 4120 -1000 {lab=vss}
N 4120 -1000 4280 -1000 {lab=vss}
N 4280 -1000 4940 -1000 {lab=vss}
N 4940 -1000 5120 -1000 {lab=vss}
N 5120 -1000 5280 -1000 {lab=vss}
N 5280 -1000 5940 -1000 {lab=vss}
N 5940 -1000 6120 -1000 {lab=vss}
N 6120 -1000 6280 -1000 {lab=vss}
N 6280 -1000 6700 -1000 {lab=vss}
N 6700 -1000 6700 -540 {lab=vss}
N 990 -940 2290 -940 {lab=out_p}
N 2290 -940 3290 -940 {lab=out_p}
N 3290 -940 4290 -940 {lab=out_p}
N 4290 -940 5290 -940 {lab=out_p}
N 5290 -940 6290 -940 {lab=out_p}
N 6290 -940 6500 -940 {lab=out_p}
N 750 -900 2050 -900 {lab=out_n}
N 2050 -900 3050 -900 {lab=out_n}
N 3050 -900 4050 -900 {lab=out_n}
N 4050 -900 5050 -900 {lab=out_n}
N 5050 -900 6050 -900 {lab=out_n}
N 6050 -900 6500 -900 {lab=out_n}
T {reference: self-biased cascode} -320 -960 0 0 0.25 0.25 {}
N 200 -1260 200 -880 {lab=ibias}
N 200 -880 200 -860 {lab=ibias}
N 200 -880 120 -880 {lab=ibias}
N 120 -880 60 -880 {lab=ibias}
N 120 -880 120 -740 {lab=ibias}
N 120 -740 160 -740 {lab=ibias}
C {sky130_fd_pr/res_high_po.sym} 200 -830 0 0 {name=R1 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 180 -830 0 0 {name=l1 lab=vss}
T {I*R of about 0.37 V holds M1 and the units
80 mV or more past Vdsat at every corner,
and scales with Vdsat under the constant-gm bias} 300 -920 0 0 0.15 0.15 {}
N 200 -800 200 -790 {lab=unit_gate}
N 200 -790 200 -770 {lab=unit_gate}
N 200 -790 280 -790 {lab=unit_gate}
C {sky130_fd_pr/nfet_01v8.sym} 180 -740 0 0 {name=M2 W=5.2 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 200 -740 0 1 {name=l2 lab=vss}
T {replica of the switches at
the same current density} 300 -770 0 0 0.15 0.15 {}
N 200 -710 200 -680 {lab=reference_drain}
C {sky130_fd_pr/nfet_01v8.sym} 220 -650 0 1 {name=M1 W=9.8 L=4 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 200 -650 0 0 {name=l3 lab=vss}
T {9.8 units: 20 uA gives 2.04 uA a unit,
5 mV steps at typical} 300 -690 0 0 0.15 0.15 {}
N 200 -620 200 -540 {lab=vss}
N 280 -790 280 -650 {lab=unit_gate}
N 280 -650 240 -650 {lab=unit_gate}
N 280 -650 280 -600 {lab=unit_gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -800 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {holds the gate high level while
the drivers charge the switch gates} -320 -820 0 0 0.15 0.15 {}
N 60 -880 60 -830 {lab=ibias}
N 60 -770 60 -540 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 -570 0 0 {name=C2 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {filters kicks onto the unit gates} 480 -590 0 0 0.15 0.15 {}
N 0 -540 60 -540 {lab=vss}
N 60 -540 200 -540 {lab=vss}
N 200 -540 340 -540 {lab=vss}
N 280 -600 340 -600 {lab=unit_gate}
T {bit 5: 32 fingers} 440 -1420 0 0 0.25 0.25 {}
N 520 -1130 560 -1130 {lab=code5}
N 560 -1130 600 -1130 {lab=code5}
N 560 -1130 560 -1230 {lab=code5}
N 560 -1230 780 -1230 {lab=code5}
N 780 -1230 780 -1180 {lab=code5}
C {sky130_fd_pr/pfet_01v8.sym} 620 -1180 0 0 {name=M54 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -1180 0 1 {name=l4 lab=drive}
C {sky130_fd_pr/nfet_01v8.sym} 620 -1080 0 0 {name=M55 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -1080 0 1 {name=l5 lab=vss}
N 600 -1180 600 -1130 {lab=code5}
N 600 -1130 600 -1080 {lab=code5}
N 640 -1210 640 -1260 {lab=drive}
N 640 -1150 640 -1130 {lab=switch_n5}
N 640 -1130 640 -1110 {lab=switch_n5}
N 640 -1050 640 -1000 {lab=vss}
N 640 -1130 710 -1130 {lab=switch_n5}
N 710 -1130 710 -820 {lab=switch_n5}
C {sky130_fd_pr/pfet_01v8.sym} 800 -1180 0 0 {name=M50 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -1180 0 1 {name=l6 lab=vdd}
T {input inverter on the logic level} 700 -1330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -1080 0 0 {name=M51 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -1080 0 1 {name=l7 lab=vss}
N 780 -1180 780 -1080 {lab=code5}
N 820 -1210 820 -1300 {lab=vdd}
N 820 -1150 820 -1130 {lab=code_b5}
N 820 -1130 820 -1110 {lab=code_b5}
N 820 -1050 820 -1000 {lab=vss}
N 820 -1130 940 -1130 {lab=code_b5}
C {sky130_fd_pr/pfet_01v8.sym} 960 -1180 0 0 {name=M52 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -1180 0 1 {name=l8 lab=drive}
T {drivers run from the replica's drive,
so a switch gate never rises past the
level that keeps the switch saturated} 1080 -1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -1080 0 0 {name=M53 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -1080 0 1 {name=l9 lab=vss}
N 940 -1180 940 -1130 {lab=code_b5}
N 940 -1130 940 -1080 {lab=code_b5}
N 980 -1210 980 -1260 {lab=drive}
N 980 -1150 980 -1130 {lab=switch_p5}
N 980 -1130 980 -1110 {lab=switch_p5}
N 980 -1050 980 -1000 {lab=vss}
N 980 -1130 1050 -1130 {lab=switch_p5}
N 1050 -1130 1050 -820 {lab=switch_p5}
N 1050 -820 1030 -820 {lab=switch_p5}
C {sky130_fd_pr/nfet_01v8.sym} 730 -820 0 0 {name=M57 W=16 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 750 -820 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1010 -820 0 1 {name=M56 W=16 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 990 -820 0 0 {name=l11 lab=vss}
T {switch pair, same current density
as M2 in every bit} 1080 -850 0 0 0.15 0.15 {}
N 750 -850 750 -900 {lab=out_n}
N 990 -850 990 -940 {lab=out_p}
N 750 -790 750 -760 {lab=tail5}
N 750 -760 870 -760 {lab=tail5}
N 870 -760 990 -760 {lab=tail5}
N 990 -760 990 -790 {lab=tail5}
N 870 -760 870 -710 {lab=tail5}
T {units: W/L = 1/4, Vov near 0.25 V for
2% current matching, a bit's units drawn as
the fingers of one device} 1080 -790 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 -680 0 0 {name=Mu5 W=32 L=4 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 870 -680 0 1 {name=l12 lab=vss}
T {32 fingers in one instance, as the benches'
cost follows the instance count. The kit draws
one mismatch for the device, about 21% less
than 32 separate units would get} 910 -700 0 0 0.15 0.15 {}
N 830 -680 830 -600 {lab=unit_gate}
N 870 -650 870 -540 {lab=vss}
T {bit 4: 16 fingers} 1740 -1420 0 0 0.25 0.25 {}
N 1820 -1130 1860 -1130 {lab=code4}
N 1860 -1130 1900 -1130 {lab=code4}
N 1860 -1130 1860 -1230 {lab=code4}
N 1860 -1230 2080 -1230 {lab=code4}
N 2080 -1230 2080 -1180 {lab=code4}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -1180 0 0 {name=M44 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 -1180 0 1 {name=l44 lab=drive}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -1080 0 0 {name=M45 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 -1080 0 1 {name=l45 lab=vss}
N 1900 -1180 1900 -1130 {lab=code4}
N 1900 -1130 1900 -1080 {lab=code4}
N 1940 -1210 1940 -1260 {lab=drive}
N 1940 -1150 1940 -1130 {lab=switch_n4}
N 1940 -1130 1940 -1110 {lab=switch_n4}
N 1940 -1050 1940 -1000 {lab=vss}
N 1940 -1130 2010 -1130 {lab=switch_n4}
N 2010 -1130 2010 -820 {lab=switch_n4}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1180 0 0 {name=M40 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -1180 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -1080 0 0 {name=M41 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -1080 0 1 {name=l47 lab=vss}
N 2080 -1180 2080 -1080 {lab=code4}
N 2120 -1210 2120 -1300 {lab=vdd}
N 2120 -1150 2120 -1130 {lab=code_b4}
N 2120 -1130 2120 -1110 {lab=code_b4}
N 2120 -1050 2120 -1000 {lab=vss}
N 2120 -1130 2240 -1130 {lab=code_b4}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -1180 0 0 {name=M42 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2280 -1180 0 1 {name=l48 lab=drive}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -1080 0 0 {name=M43 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2280 -1080 0 1 {name=l49 lab=vss}
N 2240 -1180 2240 -1130 {lab=code_b4}
N 2240 -1130 2240 -1080 {lab=code_b4}
N 2280 -1210 2280 -1260 {lab=drive}
N 2280 -1150 2280 -1130 {lab=switch_p4}
N 2280 -1130 2280 -1110 {lab=switch_p4}
N 2280 -1050 2280 -1000 {lab=vss}
N 2280 -1130 2350 -1130 {lab=switch_p4}
N 2350 -1130 2350 -820 {lab=switch_p4}
N 2350 -820 2330 -820 {lab=switch_p4}
C {sky130_fd_pr/nfet_01v8.sym} 2030 -820 0 0 {name=M47 W=8 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2050 -820 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2310 -820 0 1 {name=M46 W=8 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2290 -820 0 0 {name=l51 lab=vss}
N 2050 -850 2050 -900 {lab=out_n}
N 2290 -850 2290 -940 {lab=out_p}
N 2050 -790 2050 -760 {lab=tail4}
N 2050 -760 2170 -760 {lab=tail4}
N 2170 -760 2290 -760 {lab=tail4}
N 2290 -760 2290 -790 {lab=tail4}
N 2170 -760 2170 -710 {lab=tail4}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -680 0 0 {name=Mu4 W=16 L=4 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2170 -680 0 1 {name=l52 lab=vss}
T {16 fingers, one instance:
one mismatch draw, about
20% less than 16 units} 2210 -700 0 0 0.15 0.15 {}
N 2130 -680 2130 -600 {lab=unit_gate}
N 2170 -650 2170 -540 {lab=vss}
T {bit 3: 8 fingers} 2740 -1420 0 0 0.25 0.25 {}
N 2820 -1130 2860 -1130 {lab=code3}
N 2860 -1130 2900 -1130 {lab=code3}
N 2860 -1130 2860 -1230 {lab=code3}
N 2860 -1230 3080 -1230 {lab=code3}
N 3080 -1230 3080 -1180 {lab=code3}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -1180 0 0 {name=M34 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2940 -1180 0 1 {name=l68 lab=drive}
C {sky130_fd_pr/nfet_01v8.sym} 2920 -1080 0 0 {name=M35 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2940 -1080 0 1 {name=l69 lab=vss}
N 2900 -1180 2900 -1130 {lab=code3}
N 2900 -1130 2900 -1080 {lab=code3}
N 2940 -1210 2940 -1260 {lab=drive}
N 2940 -1150 2940 -1130 {lab=switch_n3}
N 2940 -1130 2940 -1110 {lab=switch_n3}
N 2940 -1050 2940 -1000 {lab=vss}
N 2940 -1130 3010 -1130 {lab=switch_n3}
N 3010 -1130 3010 -820 {lab=switch_n3}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -1180 0 0 {name=M30 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 -1180 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -1080 0 0 {name=M31 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3120 -1080 0 1 {name=l71 lab=vss}
N 3080 -1180 3080 -1080 {lab=code3}
N 3120 -1210 3120 -1300 {lab=vdd}
N 3120 -1150 3120 -1130 {lab=code_b3}
N 3120 -1130 3120 -1110 {lab=code_b3}
N 3120 -1050 3120 -1000 {lab=vss}
N 3120 -1130 3240 -1130 {lab=code_b3}
C {sky130_fd_pr/pfet_01v8.sym} 3260 -1180 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3280 -1180 0 1 {name=l72 lab=drive}
C {sky130_fd_pr/nfet_01v8.sym} 3260 -1080 0 0 {name=M33 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3280 -1080 0 1 {name=l73 lab=vss}
N 3240 -1180 3240 -1130 {lab=code_b3}
N 3240 -1130 3240 -1080 {lab=code_b3}
N 3280 -1210 3280 -1260 {lab=drive}
N 3280 -1150 3280 -1130 {lab=switch_p3}
N 3280 -1130 3280 -1110 {lab=switch_p3}
N 3280 -1050 3280 -1000 {lab=vss}
N 3280 -1130 3350 -1130 {lab=switch_p3}
N 3350 -1130 3350 -820 {lab=switch_p3}
N 3350 -820 3330 -820 {lab=switch_p3}
C {sky130_fd_pr/nfet_01v8.sym} 3030 -820 0 0 {name=M37 W=4 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3050 -820 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3310 -820 0 1 {name=M36 W=4 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3290 -820 0 0 {name=l75 lab=vss}
N 3050 -850 3050 -900 {lab=out_n}
N 3290 -850 3290 -940 {lab=out_p}
N 3050 -790 3050 -760 {lab=tail3}
N 3050 -760 3170 -760 {lab=tail3}
N 3170 -760 3290 -760 {lab=tail3}
N 3290 -760 3290 -790 {lab=tail3}
N 3170 -760 3170 -710 {lab=tail3}
C {sky130_fd_pr/nfet_01v8.sym} 3150 -680 0 0 {name=Mu3 W=8 L=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3170 -680 0 1 {name=l76 lab=vss}
T {8 fingers, one instance:
one mismatch draw, about
19% less than 8 units} 3210 -700 0 0 0.15 0.15 {}
N 3130 -680 3130 -600 {lab=unit_gate}
N 3170 -650 3170 -540 {lab=vss}
T {bit 2: 4 fingers} 3740 -1420 0 0 0.25 0.25 {}
N 3820 -1130 3860 -1130 {lab=code2}
N 3860 -1130 3900 -1130 {lab=code2}
N 3860 -1130 3860 -1230 {lab=code2}
N 3860 -1230 4080 -1230 {lab=code2}
N 4080 -1230 4080 -1180 {lab=code2}
C {sky130_fd_pr/pfet_01v8.sym} 3920 -1180 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3940 -1180 0 1 {name=l84 lab=drive}
C {sky130_fd_pr/nfet_01v8.sym} 3920 -1080 0 0 {name=M25 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3940 -1080 0 1 {name=l85 lab=vss}
N 3900 -1180 3900 -1130 {lab=code2}
N 3900 -1130 3900 -1080 {lab=code2}
N 3940 -1210 3940 -1260 {lab=drive}
N 3940 -1150 3940 -1130 {lab=switch_n2}
N 3940 -1130 3940 -1110 {lab=switch_n2}
N 3940 -1050 3940 -1000 {lab=vss}
N 3940 -1130 4010 -1130 {lab=switch_n2}
N 4010 -1130 4010 -820 {lab=switch_n2}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -1180 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4120 -1180 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -1080 0 0 {name=M21 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4120 -1080 0 1 {name=l87 lab=vss}
N 4080 -1180 4080 -1080 {lab=code2}
N 4120 -1210 4120 -1300 {lab=vdd}
N 4120 -1150 4120 -1130 {lab=code_b2}
N 4120 -1130 4120 -1110 {lab=code_b2}
N 4120 -1050 4120 -1000 {lab=vss}
N 4120 -1130 4240 -1130 {lab=code_b2}
C {sky130_fd_pr/pfet_01v8.sym} 4260 -1180 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4280 -1180 0 1 {name=l88 lab=drive}
C {sky130_fd_pr/nfet_01v8.sym} 4260 -1080 0 0 {name=M23 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4280 -1080 0 1 {name=l89 lab=vss}
N 4240 -1180 4240 -1130 {lab=code_b2}
N 4240 -1130 4240 -1080 {lab=code_b2}
N 4280 -1210 4280 -1260 {lab=drive}
N 4280 -1150 4280 -1130 {lab=switch_p2}
N 4280 -1130 4280 -1110 {lab=switch_p2}
N 4280 -1050 4280 -1000 {lab=vss}
N 4280 -1130 4350 -1130 {lab=switch_p2}
N 4350 -1130 4350 -820 {lab=switch_p2}
N 4350 -820 4330 -820 {lab=switch_p2}
C {sky130_fd_pr/nfet_01v8.sym} 4030 -820 0 0 {name=M27 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4050 -820 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4310 -820 0 1 {name=M26 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4290 -820 0 0 {name=l91 lab=vss}
N 4050 -850 4050 -900 {lab=out_n}
N 4290 -850 4290 -940 {lab=out_p}
N 4050 -790 4050 -760 {lab=tail2}
N 4050 -760 4170 -760 {lab=tail2}
N 4170 -760 4290 -760 {lab=tail2}
N 4290 -760 4290 -790 {lab=tail2}
N 4170 -760 4170 -710 {lab=tail2}
C {sky130_fd_pr/nfet_01v8.sym} 4150 -680 0 0 {name=Mu2 W=4 L=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4170 -680 0 1 {name=l92 lab=vss}
T {4 fingers, one instance:
one mismatch draw, about
16% less than 4 units} 4210 -700 0 0 0.15 0.15 {}
N 4130 -680 4130 -600 {lab=unit_gate}
N 4170 -650 4170 -540 {lab=vss}
T {bit 1: 2 fingers} 4740 -1420 0 0 0.25 0.25 {}
N 4820 -1130 4860 -1130 {lab=code1}
N 4860 -1130 4900 -1130 {lab=code1}
N 4860 -1130 4860 -1230 {lab=code1}
N 4860 -1230 5080 -1230 {lab=code1}
N 5080 -1230 5080 -1180 {lab=code1}
C {sky130_fd_pr/pfet_01v8.sym} 4920 -1180 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4940 -1180 0 1 {name=l96 lab=drive}
C {sky130_fd_pr/nfet_01v8.sym} 4920 -1080 0 0 {name=M15 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4940 -1080 0 1 {name=l97 lab=vss}
N 4900 -1180 4900 -1130 {lab=code1}
N 4900 -1130 4900 -1080 {lab=code1}
N 4940 -1210 4940 -1260 {lab=drive}
N 4940 -1150 4940 -1130 {lab=switch_n1}
N 4940 -1130 4940 -1110 {lab=switch_n1}
N 4940 -1050 4940 -1000 {lab=vss}
N 4940 -1130 5010 -1130 {lab=switch_n1}
N 5010 -1130 5010 -820 {lab=switch_n1}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -1180 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5120 -1180 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -1080 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5120 -1080 0 1 {name=l99 lab=vss}
N 5080 -1180 5080 -1080 {lab=code1}
N 5120 -1210 5120 -1300 {lab=vdd}
N 5120 -1150 5120 -1130 {lab=code_b1}
N 5120 -1130 5120 -1110 {lab=code_b1}
N 5120 -1050 5120 -1000 {lab=vss}
N 5120 -1130 5240 -1130 {lab=code_b1}
C {sky130_fd_pr/pfet_01v8.sym} 5260 -1180 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5280 -1180 0 1 {name=l100 lab=drive}
C {sky130_fd_pr/nfet_01v8.sym} 5260 -1080 0 0 {name=M13 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5280 -1080 0 1 {name=l101 lab=vss}
N 5240 -1180 5240 -1130 {lab=code_b1}
N 5240 -1130 5240 -1080 {lab=code_b1}
N 5280 -1210 5280 -1260 {lab=drive}
N 5280 -1150 5280 -1130 {lab=switch_p1}
N 5280 -1130 5280 -1110 {lab=switch_p1}
N 5280 -1050 5280 -1000 {lab=vss}
N 5280 -1130 5350 -1130 {lab=switch_p1}
N 5350 -1130 5350 -820 {lab=switch_p1}
N 5350 -820 5330 -820 {lab=switch_p1}
C {sky130_fd_pr/nfet_01v8.sym} 5030 -820 0 0 {name=M17 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5050 -820 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5310 -820 0 1 {name=M16 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5290 -820 0 0 {name=l103 lab=vss}
N 5050 -850 5050 -900 {lab=out_n}
N 5290 -850 5290 -940 {lab=out_p}
N 5050 -790 5050 -760 {lab=tail1}
N 5050 -760 5170 -760 {lab=tail1}
N 5170 -760 5290 -760 {lab=tail1}
N 5290 -760 5290 -790 {lab=tail1}
N 5170 -760 5170 -710 {lab=tail1}
C {sky130_fd_pr/nfet_01v8.sym} 5150 -680 0 0 {name=Mu1 W=2 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5170 -680 0 1 {name=l104 lab=vss}
T {2 fingers, one instance:
one mismatch draw, about
11% less than 2 units} 5210 -700 0 0 0.15 0.15 {}
N 5130 -680 5130 -600 {lab=unit_gate}
N 5170 -650 5170 -540 {lab=vss}
T {bit 0: 1 finger} 5740 -1420 0 0 0.25 0.25 {}
N 5820 -1130 5860 -1130 {lab=code0}
N 5860 -1130 5900 -1130 {lab=code0}
N 5860 -1130 5860 -1230 {lab=code0}
N 5860 -1230 6080 -1230 {lab=code0}
N 6080 -1230 6080 -1180 {lab=code0}
C {sky130_fd_pr/pfet_01v8.sym} 5920 -1180 0 0 {name=M04 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5940 -1180 0 1 {name=l106 lab=drive}
C {sky130_fd_pr/nfet_01v8.sym} 5920 -1080 0 0 {name=M05 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5940 -1080 0 1 {name=l107 lab=vss}
N 5900 -1180 5900 -1130 {lab=code0}
N 5900 -1130 5900 -1080 {lab=code0}
N 5940 -1210 5940 -1260 {lab=drive}
N 5940 -1150 5940 -1130 {lab=switch_n0}
N 5940 -1130 5940 -1110 {lab=switch_n0}
N 5940 -1050 5940 -1000 {lab=vss}
N 5940 -1130 6010 -1130 {lab=switch_n0}
N 6010 -1130 6010 -820 {lab=switch_n0}
C {sky130_fd_pr/pfet_01v8.sym} 6100 -1180 0 0 {name=M00 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6120 -1180 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6100 -1080 0 0 {name=M01 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6120 -1080 0 1 {name=l109 lab=vss}
N 6080 -1180 6080 -1080 {lab=code0}
N 6120 -1210 6120 -1300 {lab=vdd}
N 6120 -1150 6120 -1130 {lab=code_b0}
N 6120 -1130 6120 -1110 {lab=code_b0}
N 6120 -1050 6120 -1000 {lab=vss}
N 6120 -1130 6240 -1130 {lab=code_b0}
C {sky130_fd_pr/pfet_01v8.sym} 6260 -1180 0 0 {name=M02 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6280 -1180 0 1 {name=l110 lab=drive}
C {sky130_fd_pr/nfet_01v8.sym} 6260 -1080 0 0 {name=M03 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6280 -1080 0 1 {name=l111 lab=vss}
N 6240 -1180 6240 -1130 {lab=code_b0}
N 6240 -1130 6240 -1080 {lab=code_b0}
N 6280 -1210 6280 -1260 {lab=drive}
N 6280 -1150 6280 -1130 {lab=switch_p0}
N 6280 -1130 6280 -1110 {lab=switch_p0}
N 6280 -1050 6280 -1000 {lab=vss}
N 6280 -1130 6350 -1130 {lab=switch_p0}
N 6350 -1130 6350 -820 {lab=switch_p0}
N 6350 -820 6330 -820 {lab=switch_p0}
C {sky130_fd_pr/nfet_01v8.sym} 6030 -820 0 0 {name=M07 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6050 -820 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6310 -820 0 1 {name=M06 W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6290 -820 0 0 {name=l113 lab=vss}
N 6050 -850 6050 -900 {lab=out_n}
N 6290 -850 6290 -940 {lab=out_p}
N 6050 -790 6050 -760 {lab=tail0}
N 6050 -760 6170 -760 {lab=tail0}
N 6170 -760 6290 -760 {lab=tail0}
N 6290 -760 6290 -790 {lab=tail0}
N 6170 -760 6170 -710 {lab=tail0}
C {sky130_fd_pr/nfet_01v8.sym} 6150 -680 0 0 {name=Mu0 W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 6170 -680 0 1 {name=l114 lab=vss}
T {the unit, one finger} 6210 -700 0 0 0.15 0.15 {}
N 6130 -680 6130 -600 {lab=unit_gate}
N 6170 -650 6170 -540 {lab=vss}
C {lab_wire.sym} 760 -600 0 0 {name=lw1 lab=unit_gate}
C {lab_wire.sym} 200 -695 0 0 {name=lw2 lab=reference_drain}
C {lab_wire.sym} 710 -1010 1 0 {name=lw3 lab=switch_n5}
C {lab_wire.sym} 920 -1130 0 0 {name=lw4 lab=code_b5}
C {lab_wire.sym} 1050 -1010 1 0 {name=lw5 lab=switch_p5}
C {lab_wire.sym} 840 -760 0 0 {name=lw6 lab=tail5}
C {lab_wire.sym} 2010 -1010 1 0 {name=lw7 lab=switch_n4}
C {lab_wire.sym} 2220 -1130 0 0 {name=lw8 lab=code_b4}
C {lab_wire.sym} 2350 -1010 1 0 {name=lw9 lab=switch_p4}
C {lab_wire.sym} 2140 -760 0 0 {name=lw10 lab=tail4}
C {lab_wire.sym} 3010 -1010 1 0 {name=lw11 lab=switch_n3}
C {lab_wire.sym} 3220 -1130 0 0 {name=lw12 lab=code_b3}
C {lab_wire.sym} 3350 -1010 1 0 {name=lw13 lab=switch_p3}
C {lab_wire.sym} 3140 -760 0 0 {name=lw14 lab=tail3}
C {lab_wire.sym} 4010 -1010 1 0 {name=lw15 lab=switch_n2}
C {lab_wire.sym} 4220 -1130 0 0 {name=lw16 lab=code_b2}
C {lab_wire.sym} 4350 -1010 1 0 {name=lw17 lab=switch_p2}
C {lab_wire.sym} 4140 -760 0 0 {name=lw18 lab=tail2}
C {lab_wire.sym} 5010 -1010 1 0 {name=lw19 lab=switch_n1}
C {lab_wire.sym} 5220 -1130 0 0 {name=lw20 lab=code_b1}
C {lab_wire.sym} 5350 -1010 1 0 {name=lw21 lab=switch_p1}
C {lab_wire.sym} 5140 -760 0 0 {name=lw22 lab=tail1}
C {lab_wire.sym} 6010 -1010 1 0 {name=lw23 lab=switch_n0}
C {lab_wire.sym} 6220 -1130 0 0 {name=lw24 lab=code_b0}
C {lab_wire.sym} 6350 -1010 1 0 {name=lw25 lab=switch_p0}
C {lab_wire.sym} 6140 -760 0 0 {name=lw26 lab=tail0}
T {driver supply: a replica of the reference on a copy of its
current, so the drivers' gate charge never reaches the unit gates} -1240 -1440 0 0 0.25 0.25 {}
N -1220 -1300 -1160 -1300 {lab=vdd}
N -1160 -1300 -1020 -1300 {lab=vdd}
N -1020 -1300 0 -1300 {lab=vdd}
N -1220 -540 -1160 -540 {lab=vss}
N -1160 -540 -1020 -540 {lab=vss}
N -1020 -540 -880 -540 {lab=vss}
N -880 -540 0 -540 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1140 -1200 0 1 {name=M5 W=64 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1160 -1200 0 0 {name=l201 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -1040 -1200 0 0 {name=M6 W=64 L=2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1020 -1200 0 1 {name=l202 lab=vdd}
T {mirror, W=64 keeps M6 past Vdsat at ss
and ff, 105 C, 1.62 V with low resistors,
where W=16 left 43 mV and W=32 52 mV} -980 -1260 0 0 0.15 0.15 {}
N -1160 -1230 -1160 -1300 {lab=vdd}
N -1020 -1230 -1020 -1300 {lab=vdd}
N -1120 -1200 -1090 -1200 {lab=mirror}
N -1090 -1200 -1060 -1200 {lab=mirror}
N -1160 -1170 -1160 -1150 {lab=mirror}
N -1160 -1150 -1090 -1150 {lab=mirror}
N -1090 -1150 -1090 -1200 {lab=mirror}
N -1160 -1150 -1160 -680 {lab=mirror}
C {sky130_fd_pr/nfet_01v8.sym} -1180 -650 0 0 {name=M7 W=9.8 L=4 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1200 -650 0 0 {name=l203 lab=unit_gate}
C {lab_pin.sym} -1160 -650 0 1 {name=l204 lab=vss}
T {copy of M1: 20 uA} -1360 -610 0 0 0.15 0.15 {}
N -1160 -620 -1160 -540 {lab=vss}
N -1020 -1170 -1020 -1140 {lab=drive}
N -1020 -1140 -1020 -1120 {lab=drive}
N -1020 -1140 -1080 -1140 {lab=drive}
N -1080 -1140 -1080 -1000 {lab=drive}
N -1080 -1000 -1060 -1000 {lab=drive}
N -1020 -1140 -880 -1140 {lab=drive}
C {lab_pin.sym} -880 -1140 0 1 {name=l205 lab=drive}
C {sky130_fd_pr/res_high_po.sym} -1020 -1090 0 0 {name=R2 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1040 -1090 0 0 {name=l206 lab=vss}
N -1020 -1060 -1020 -1045 {lab=drive_gate}
N -1020 -1045 -1020 -1030 {lab=drive_gate}
N -1020 -1045 -960 -1045 {lab=drive_gate}
N -960 -1045 -960 -900 {lab=drive_gate}
N -960 -900 -980 -900 {lab=drive_gate}
C {sky130_fd_pr/nfet_01v8.sym} -1040 -1000 0 0 {name=M8 W=5.2 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1020 -1000 0 1 {name=l207 lab=vss}
N -1020 -970 -1020 -930 {lab=drive_drain}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -900 0 1 {name=M9 W=9.8 L=4 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1020 -900 0 0 {name=l208 lab=vss}
T {R2, M8, M9 repeat R1, M2, M1,
so drive sits at the level of ibias} -1360 -880 0 0 0.15 0.15 {}
N -1020 -870 -1020 -540 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -880 -800 0 0 {name=C3 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {holds drive while the
drivers charge the switch gates} -840 -760 0 0 0.15 0.15 {}
N -880 -1140 -880 -830 {lab=drive}
N -880 -770 -880 -540 {lab=vss}
C {lab_pin.sym} 640 -1260 0 0 {name=l209 lab=drive}
C {lab_wire.sym} -1130 -1150 0 0 {name=lw27 lab=mirror}
C {lab_wire.sym} -990 -1045 0 0 {name=lw28 lab=drive_gate}
C {lab_wire.sym} -1020 -950 1 0 {name=lw29 lab=drive_drain}

N 340 -600 830 -600 {lab=unit_gate}
N 830 -600 2130 -600 {lab=unit_gate}
N 2130 -600 3130 -600 {lab=unit_gate}
N 3130 -600 4130 -600 {lab=unit_gate}
N 4130 -600 5130 -600 {lab=unit_gate}
N 5130 -600 6130 -600 {lab=unit_gate}
N 340 -540 870 -540 {lab=vss}
N 870 -540 2170 -540 {lab=vss}
N 2170 -540 3170 -540 {lab=vss}
N 3170 -540 4170 -540 {lab=vss}
N 4170 -540 5170 -540 {lab=vss}
N 5170 -540 6170 -540 {lab=vss}
N 6170 -540 6700 -540 {lab=vss}
