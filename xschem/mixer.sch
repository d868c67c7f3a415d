v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 40 0 0 {name=p3 lab=rf}
C {ipin.sym} -300 60 0 0 {name=p4 lab=lo_p}
C {ipin.sym} -300 80 0 0 {name=p5 lab=lo_n}
C {opin.sym} -300 100 0 0 {name=p6 lab=if_p}
C {opin.sym} -300 120 0 0 {name=p7 lab=if_n}
C {ipin.sym} -300 140 0 0 {name=p8 lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=tail}
C {lab_pin.sym} 20 230 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=gate}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {transconductor, 0.8 mA at 40x the reference} 40 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=M2 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 170 0 0 {name=l5 lab=if_n}
C {lab_pin.sym} 260 230 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 220 200 0 0 {name=l7 lab=lo_p}
C {lab_pin.sym} 260 200 0 0 {name=l8 lab=vss}
T {switch, 0.8 mA on, small LO load} 280 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=M3 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 170 0 0 {name=l9 lab=if_p}
C {lab_pin.sym} 500 230 0 0 {name=l10 lab=tail}
C {lab_pin.sym} 460 200 0 0 {name=l11 lab=lo_n}
C {lab_pin.sym} 500 200 0 0 {name=l12 lab=vss}
T {switch, matched to M2} 520 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 170 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 740 230 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 700 200 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 740 200 0 0 {name=l16 lab=vss}
T {reference diode, 20 uA, same L as M1} 760 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 200 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 170 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 960 230 0 0 {name=l18 lab=gate}
C {lab_pin.sym} 940 200 0 0 {name=l19 lab=vss}
T {gate feed, 60 kohm, keeps the RF off the reference} 1000 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l20 lab=rf}
C {lab_pin.sym} 1200 230 0 0 {name=l21 lab=gate}
T {RF coupling, 1 pF against 70 fF of gate} 1240 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=R2 W=1.41 L=2.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 0 430 0 0 {name=l23 lab=if_p}
C {lab_pin.sym} -20 400 0 0 {name=l24 lab=vss}
T {load, 750 ohm, 0.3 V drop at typical} 40 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 240 400 0 0 {name=R3 W=1.41 L=2.05 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 370 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 240 430 0 0 {name=l26 lab=if_n}
C {lab_pin.sym} 220 400 0 0 {name=l27 lab=vss}
T {load, matched to R2} 280 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 400 0 0 {name=C2 model=cap_mim_m3_1 W=50 L=53 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l28 lab=if_p}
C {lab_pin.sym} 480 430 0 0 {name=l29 lab=if_n}
T {5.3 pF across the loads, IF pole near 20 MHz} 520 435 0 0 0.15 0.15 {}
C {capa.sym} 720 400 0 0 {name=C3 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 370 0 0 {name=l30 lab=rf}
C {lab_pin.sym} 720 430 0 0 {name=l31 lab=vss}
T {wire load, RF net} 760 435 0 0 0.15 0.15 {}
C {capa.sym} 960 400 0 0 {name=C4 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 370 0 0 {name=l32 lab=lo_p}
C {lab_pin.sym} 960 430 0 0 {name=l33 lab=vss}
T {wire load, LO net} 1000 435 0 0 0.15 0.15 {}
C {capa.sym} 1200 400 0 0 {name=C5 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 370 0 0 {name=l34 lab=lo_n}
C {lab_pin.sym} 1200 430 0 0 {name=l35 lab=vss}
T {wire load, LO net} 1240 435 0 0 0.15 0.15 {}
C {capa.sym} 0 600 0 0 {name=C6 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 570 0 0 {name=l36 lab=if_p}
C {lab_pin.sym} 0 630 0 0 {name=l37 lab=vss}
T {wire load, IF net} 40 635 0 0 0.15 0.15 {}
C {capa.sym} 240 600 0 0 {name=C7 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 240 570 0 0 {name=l38 lab=if_n}
C {lab_pin.sym} 240 630 0 0 {name=l39 lab=vss}
T {wire load, IF net} 280 635 0 0 0.15 0.15 {}
