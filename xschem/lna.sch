v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 40 0 0 {name=p3 lab=in}
C {iopin.sym} -300 60 0 0 {name=p4 lab=src}
C {opin.sym} -300 80 0 0 {name=p5 lab=out}
C {ipin.sym} -300 100 0 0 {name=p6 lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 W=250 L=0.15 nf=125 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=mid}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=src}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {W from lna_opt.py: 2.5 mA at 10 uA/um, 125 fingers of 2 um} 40 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M2 W=250 L=0.15 nf=125 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 170 0 0 {name=l5 lab=out}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=cg}
C {lab_pin.sym} 420 230 0 0 {name=l7 lab=mid}
C {lab_pin.sym} 420 200 0 0 {name=l8 lab=vss}
T {cascode, same fingers as M1} 440 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M3 W=1.72 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 170 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 780 200 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 820 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l12 lab=vss}
T {reference, one finger, 1.72 um for the model's width scaling: 20 uA gives 2.5 mA} 840 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C1 model=cap_mim_m3_1 W=54.62 L=54.62 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l13 lab=gate}
C {lab_pin.sym} 1200 230 0 0 {name=l14 lab=in}
T {DC block, 6 pF, Lg carries its 0.71 nH} 1240 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=C2 model=cap_mim_m3_1 W=12.09 L=12.09 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l15 lab=gate}
C {lab_pin.sym} 1600 230 0 0 {name=l16 lab=src}
T {Ce from lna_opt.py, kappa = 2 (299 fF)} 1640 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=R1 W=0.35 L=19.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 170 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 2000 230 0 0 {name=l18 lab=gate}
C {lab_pin.sym} 1980 200 0 0 {name=l19 lab=vss}
T {gate feed, 20 kohm, under 0.05 dB of NF} 2040 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 200 0 0 {name=C5 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 170 0 0 {name=l20 lab=ibias}
C {lab_pin.sym} 2400 230 0 0 {name=l21 lab=vss}
T {1 pF, shunts the reference noise} 2440 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=C3 model=cap_mim_m3_1 W=29.2 L=29.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l22 lab=out}
C {lab_pin.sym} 0 530 0 0 {name=l23 lab=vdd}
T {tank, tunes 2.2 nH to 2.44 GHz with the drain and mixer load} 40 535 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 500 0 0 {name=R2 W=5.73 L=1.26 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 470 0 0 {name=l24 lab=out}
C {lab_pin.sym} 400 530 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 380 500 0 0 {name=l26 lab=vss}
T {tank shunt, 144 ohm: loaded Q of 3 with the Q = 10 coil} 440 535 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 500 0 0 {name=R3 W=0.35 L=19.11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 470 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 800 530 0 0 {name=l28 lab=cg}
C {lab_pin.sym} 780 500 0 0 {name=l29 lab=vss}
T {cascode gate at 0.78 vdd, 20 uA} 840 535 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=R4 W=0.35 L=69.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 470 0 0 {name=l30 lab=cg}
C {lab_pin.sym} 1200 530 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1180 500 0 0 {name=l32 lab=vss}
T {lower leg of the divider} 1240 535 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 500 0 0 {name=C4 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 470 0 0 {name=l33 lab=cg}
C {lab_pin.sym} 1600 530 0 0 {name=l34 lab=vss}
T {2 pF, cascode gate decoupling} 1640 535 0 0 0.15 0.15 {}
C {capa.sym} 2000 500 0 0 {name=C6 m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 470 0 0 {name=l35 lab=in}
C {lab_pin.sym} 2000 530 0 0 {name=l36 lab=vss}
T {wire load, RF input net} 2040 535 0 0 0.15 0.15 {}
C {capa.sym} 2400 500 0 0 {name=C7 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 470 0 0 {name=l37 lab=out}
C {lab_pin.sym} 2400 530 0 0 {name=l38 lab=vss}
T {wire load, drain to coil and mixer} 2440 535 0 0 0.15 0.15 {}
