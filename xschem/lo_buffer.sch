v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1100 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1100 20 0 1 {name=p2 lab=vss}
C {ipin.sym} -1100 -310 0 0 {name=p3 lab=in_p}
C {ipin.sym} -1100 -270 0 0 {name=p4 lab=in_n}
C {opin.sym} 1100 -430 0 0 {name=p5 lab=out_p}
C {opin.sym} 1100 -370 0 0 {name=p6 lab=out_n}
C {ipin.sym} -1100 -200 0 0 {name=p7 lab=ibias}
N -1100 -600 -150 -600 {lab=vdd}
N -150 -600 150 -600 {lab=vdd}
N -150 -600 -150 -520 {lab=vdd}
N 150 -600 150 -520 {lab=vdd}
C {sky130_fd_pr/res_high_po.sym} -150 -490 0 0 {name=R4 W=2.85 L=1.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -170 -490 0 0 {name=l1 lab=vss}
T {load, matched to R3} -420 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 -490 0 1 {name=R3 W=2.85 L=1.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 170 -490 0 1 {name=l2 lab=vss}
T {load, 300 ohm, keeps the switch gates
high at ss_hot} 230 -515 0 0 0.2 0.2 {}
N -150 -460 -150 -370 {lab=out_n}
N -150 -370 -150 -340 {lab=out_n}
N -150 -370 1100 -370 {lab=out_n}
N 150 -460 150 -430 {lab=out_p}
N 150 -430 150 -340 {lab=out_p}
N 150 -430 1100 -430 {lab=out_p}
C {sky130_fd_pr/nfet_01v8.sym} -170 -310 0 0 {name=M1 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -150 -310 0 1 {name=l3 lab=vss}
T {input pair, switches 2 mA
with 0.6 V differential} -420 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 170 -310 0 1 {name=M2 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 150 -310 0 0 {name=l4 lab=vss}
T {input pair, matched to M1} 230 -410 0 0 0.2 0.2 {}
N -150 -280 -150 -240 {lab=common}
N -150 -240 0 -240 {lab=common}
N 150 -280 150 -240 {lab=common}
N 150 -240 0 -240 {lab=common}
N 0 -240 0 -160 {lab=common}
N 0 -160 0 -140 {lab=common}
N -1100 -310 -580 -310 {lab=in_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} -550 -310 3 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {LO coupling, 1 pF} -790 -345 0 0 0.2 0.2 {}
N -520 -310 -320 -310 {lab=gate_p}
N -320 -310 -250 -310 {lab=gate_p}
N -250 -310 -190 -310 {lab=gate_p}
N -320 -310 -320 -280 {lab=gate_p}
C {sky130_fd_pr/res_high_po.sym} -320 -250 2 0 {name=R1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -250 0 1 {name=l5 lab=vss}
T {input bias feed,
30 kohm} -560 -265 0 0 0.2 0.2 {}
N -320 -220 -320 -200 {lab=ibias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -310 1 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {LO coupling, 1 pF} 650 -345 0 0 0.2 0.2 {}
N 580 -310 620 -310 {lab=in_n}
C {lab_pin.sym} 620 -310 0 1 {name=l6 lab=in_n}
N 520 -310 320 -310 {lab=gate_n}
N 320 -310 250 -310 {lab=gate_n}
N 250 -310 190 -310 {lab=gate_n}
N 320 -310 320 -280 {lab=gate_n}
C {sky130_fd_pr/res_high_po.sym} 320 -250 2 1 {name=R2 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -250 0 0 {name=l7 lab=vss}
T {input bias feed,
30 kohm} 430 -265 0 0 0.2 0.2 {}
N 320 -220 320 -200 {lab=ibias}
N -1100 -200 -880 -200 {lab=ibias}
N -880 -200 -320 -200 {lab=ibias}
N -320 -200 320 -200 {lab=ibias}
C {sky130_fd_pr/res_high_po.sym} -880 -170 0 0 {name=R5 W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -900 -170 0 0 {name=l8 lab=vss}
T {25 kohm lifts the input common
mode 0.5 V above the reference} -1060 -255 0 0 0.2 0.2 {}
N -880 -140 -880 -110 {lab=mirror}
C {sky130_fd_pr/nfet_01v8.sym} -900 -80 0 0 {name=M13 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reference, 20 uA, one hundredth
of the tail, low Vgs} -1090 -140 0 0 0.2 0.2 {}
N -920 -80 -920 -110 {lab=mirror}
N -920 -110 -880 -110 {lab=mirror}
N -920 -80 -920 -20 {lab=mirror}
N -880 -80 -880 -50 {lab=vss}
N -880 -50 -880 20 {lab=vss}
N -920 -20 -820 -20 {lab=mirror}
N -820 -20 -740 -20 {lab=mirror}
N -740 -20 -580 -20 {lab=mirror}
N -580 -20 -420 -20 {lab=mirror}
N -420 -20 -260 -20 {lab=mirror}
N -260 -20 -100 -20 {lab=mirror}
N -100 -20 60 -20 {lab=mirror}
N 60 -20 220 -20 {lab=mirror}
N 220 -20 380 -20 {lab=mirror}
N 380 -20 540 -20 {lab=mirror}
N 540 -20 700 -20 {lab=mirror}
N -700 -140 -540 -140 {lab=common}
N -540 -140 -380 -140 {lab=common}
N -380 -140 -220 -140 {lab=common}
N -220 -140 -60 -140 {lab=common}
N -60 -140 0 -140 {lab=common}
N 0 -140 100 -140 {lab=common}
N 100 -140 260 -140 {lab=common}
N 260 -140 420 -140 {lab=common}
N 420 -140 580 -140 {lab=common}
N 580 -140 740 -140 {lab=common}
N -1100 20 -880 20 {lab=vss}
N -880 20 -700 20 {lab=vss}
N -700 20 -540 20 {lab=vss}
N -540 20 -380 20 {lab=vss}
N -380 20 -220 20 {lab=vss}
N -220 20 -60 20 {lab=vss}
N -60 20 100 20 {lab=vss}
N 100 20 260 20 {lab=vss}
N 260 20 420 20 {lab=vss}
N 420 20 580 20 {lab=vss}
N 580 20 740 20 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -720 -80 0 0 {name=M3 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -700 -110 -700 -140 {lab=common}
N -740 -80 -740 -20 {lab=mirror}
N -700 -80 -700 -50 {lab=vss}
N -700 -50 -700 20 {lab=vss}
T {tail, one tenth
of 2 mA} -730 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -560 -80 0 0 {name=M4 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -540 -110 -540 -140 {lab=common}
N -580 -80 -580 -20 {lab=mirror}
N -540 -80 -540 -50 {lab=vss}
N -540 -50 -540 20 {lab=vss}
T {tail slice} -570 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -80 0 0 {name=M5 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -380 -110 -380 -140 {lab=common}
N -420 -80 -420 -20 {lab=mirror}
N -380 -80 -380 -50 {lab=vss}
N -380 -50 -380 20 {lab=vss}
T {tail slice} -410 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -240 -80 0 0 {name=M6 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -220 -110 -220 -140 {lab=common}
N -260 -80 -260 -20 {lab=mirror}
N -220 -80 -220 -50 {lab=vss}
N -220 -50 -220 20 {lab=vss}
T {tail slice} -250 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -80 -80 0 0 {name=M7 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -60 -110 -60 -140 {lab=common}
N -100 -80 -100 -20 {lab=mirror}
N -60 -80 -60 -50 {lab=vss}
N -60 -50 -60 20 {lab=vss}
T {tail slice} -90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 -80 0 0 {name=M8 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 100 -110 100 -140 {lab=common}
N 60 -80 60 -20 {lab=mirror}
N 100 -80 100 -50 {lab=vss}
N 100 -50 100 20 {lab=vss}
T {tail slice} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 -80 0 0 {name=M9 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 260 -110 260 -140 {lab=common}
N 220 -80 220 -20 {lab=mirror}
N 260 -80 260 -50 {lab=vss}
N 260 -50 260 20 {lab=vss}
T {tail slice} 230 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -80 0 0 {name=M10 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 420 -110 420 -140 {lab=common}
N 380 -80 380 -20 {lab=mirror}
N 420 -80 420 -50 {lab=vss}
N 420 -50 420 20 {lab=vss}
T {tail slice} 390 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -80 0 0 {name=M11 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 580 -110 580 -140 {lab=common}
N 540 -80 540 -20 {lab=mirror}
N 580 -80 580 -50 {lab=vss}
N 580 -50 580 20 {lab=vss}
T {tail slice} 550 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -80 0 0 {name=M12 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 740 -110 740 -140 {lab=common}
N 700 -80 700 -20 {lab=mirror}
N 740 -80 740 -50 {lab=vss}
N 740 -50 740 20 {lab=vss}
T {tail slice} 710 -10 0 0 0.2 0.2 {}
C {lab_wire.sym} -250 -310 0 0 {name=l9 lab=gate_p}
C {lab_wire.sym} 250 -310 0 1 {name=l10 lab=gate_n}
C {lab_wire.sym} 0 -160 0 0 {name=l11 lab=common}
C {lab_wire.sym} -820 -20 0 0 {name=l12 lab=mirror}
