v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -460 -460 0 1 {name=p1 lab=vdd}
C {iopin.sym} -460 460 0 1 {name=p2 lab=vss}
C {ipin.sym} 240 200 0 0 {name=p3 lab=in}
C {iopin.sym} 1020 400 1 0 {name=p4 lab=src}
C {opin.sym} 1360 -100 0 0 {name=p5 lab=out}
C {ipin.sym} 240 300 0 0 {name=p6 lab=ibias}
C {ipin.sym} -400 180 0 0 {name=p7 lab=lna_on}
N -460 -460 1460 -460 {lab=vdd}
N -460 460 1540 460 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -260 120 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -260 240 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -400 180 -280 180 {lab=lna_on}
N -280 120 -280 240 {lab=lna_on}
N -240 -460 -240 90 {lab=vdd}
N -240 120 -210 120 {lab=vdd}
N -210 120 -210 60 {lab=vdd}
N -210 60 -240 60 {lab=vdd}
N -240 150 -240 210 {lab=mute}
N -240 270 -240 460 {lab=vss}
N -240 240 -210 240 {lab=vss}
N -210 240 -210 320 {lab=vss}
N -210 320 -240 320 {lab=vss}
T {M5, M4: mute inverter,
local to the logic input} -440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 100 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N -240 180 -180 180 {lab=mute}
C {lab_wire.sym} -200 180 0 0 {name=l1 lab=mute}
N -180 180 -180 100 {lab=mute}
N -180 100 -160 100 {lab=mute}
N -120 70 -120 -150 {lab=cg}
N -120 130 -120 460 {lab=vss}
N -120 100 -100 100 {lab=vss}
N -100 100 -100 160 {lab=vss}
N -100 160 -120 160 {lab=vss}
T {M6 mute: pulls the cascode gate
to vss while the search runs,
under 0.1 V with the
divider's 20 uA} -450 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -250 0 1 {name=R3 W=0.35 L=19.11 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -50 0 1 {name=R4 W=0.35 L=69.29 model=res_high_po spiceprefix=X mult=1}
N 0 -280 0 -460 {lab=vdd}
N 0 -220 0 -150 {lab=cg}
N 0 -80 0 -150 {lab=cg}
N 0 -20 0 460 {lab=vss}
N 20 -250 20 -50 {lab=vss}
N 20 -50 20 0 {lab=vss}
N 20 0 0 0 {lab=vss}
T {R3: cascode gate
at 0.78 vdd, 20 uA} -200 -330 0 0 0.2 0.2 {}
T {R4: lower leg
of the divider} 30 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -50 0 0 {name=C4 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
N 160 -150 160 -80 {lab=cg}
N 160 -20 160 460 {lab=vss}
T {2 pF, cascode
gate decoupling} 180 -130 0 0 0.2 0.2 {}
N -120 -150 940 -150 {lab=cg}
C {lab_wire.sym} 240 -150 0 0 {name=l2 lab=cg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 200 1 0 {name=C1 model=cap_mim_m3_1 W=54.62 L=54.62 MF=1 spiceprefix=X}
N 240 200 310 200 {lab=in}
N 370 200 980 200 {lab=gate}
C {lab_wire.sym} 920 200 0 0 {name=l3 lab=gate}
T {DC block, 6 pF,
Lg carries its 0.71 nH} 140 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 360 0 0 {name=C5 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
N 240 300 600 300 {lab=ibias}
N 320 300 320 330 {lab=ibias}
N 320 390 320 460 {lab=vss}
T {1 pF, shunts the
reference noise} 250 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 360 0 0 {name=M3 W=1.72 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 460 300 460 330 {lab=ibias}
N 420 360 400 360 {lab=ibias}
N 400 360 400 300 {lab=ibias}
N 460 390 460 460 {lab=vss}
N 460 360 490 360 {lab=vss}
N 490 360 490 460 {lab=vss}
T {reference, one finger, 1.72 um for the
model's width scaling: 20 uA gives 2.5 mA} 420 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 260 2 0 {name=R1 W=0.35 L=19.11 model=res_high_po spiceprefix=X mult=1}
N 600 200 600 230 {lab=gate}
N 600 290 600 300 {lab=ibias}
N 620 260 660 260 {lab=vss}
N 660 260 660 460 {lab=vss}
T {gate feed, 20 kohm,
under 0.05 dB of NF} 680 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 270 0 0 {name=C2 model=cap_mim_m3_1 W=12.09 L=12.09 MF=1 spiceprefix=X}
N 840 200 840 240 {lab=gate}
N 840 300 840 330 {lab=src}
N 840 330 1020 330 {lab=src}
T {Ce from lna_opt.py,
kappa = 2 (299 fF)} 860 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M1 W=250 L=0.15 nf=125 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1020 230 1020 330 {lab=src}
N 1020 330 1020 400 {lab=src}
N 1020 30 1020 170 {lab=mid}
C {lab_wire.sym} 1020 100 0 0 {name=l4 lab=mid}
N 1020 200 1120 200 {lab=vss}
T {W from lna_opt.py: 2.5 mA at 10 uA/um,
125 fingers of 2 um} 1140 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M2 W=250 L=0.15 nf=125 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 940 -150 940 0 {lab=cg}
N 940 0 980 0 {lab=cg}
N 1020 0 1120 0 {lab=vss}
N 1120 0 1120 200 {lab=vss}
N 1120 200 1120 460 {lab=vss}
T {cascode, same
fingers as M1} 1140 20 0 0 0.2 0.2 {}
N 1020 -30 1020 -250 {lab=out}
N 1020 -250 1300 -250 {lab=out}
N 1300 -250 1460 -250 {lab=out}
N 1360 -250 1360 -100 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -330 2 0 {name=C3 model=cap_mim_m3_1 W=29.2 L=29.2 MF=1 spiceprefix=X}
N 1300 -360 1300 -460 {lab=vdd}
N 1300 -300 1300 -250 {lab=out}
T {tank, tunes 2.2 nH to
2.44 GHz with the drain
and mixer load} 1080 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1460 -330 2 0 {name=R2 W=5.73 L=1.26 model=res_high_po spiceprefix=X mult=1}
N 1460 -360 1460 -460 {lab=vdd}
N 1460 -300 1460 -250 {lab=out}
N 1480 -330 1540 -330 {lab=vss}
N 1540 -330 1540 460 {lab=vss}
T {tank shunt, 144 ohm:
loaded Q of 3 with
the Q = 10 coil} 1560 -300 0 0 0.2 0.2 {}
