v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 20 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 40 0 0 {name=p3 lab=in_p}
C {ipin.sym} -300 60 0 0 {name=p4 lab=in_n}
C {opin.sym} -300 80 0 0 {name=p5 lab=out_p}
C {opin.sym} -300 100 0 0 {name=p6 lab=out_n}
C {ipin.sym} -300 120 0 0 {name=p7 lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 W=40 L=0.3 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=out_n}
C {lab_pin.sym} 20 230 0 0 {name=l2 lab=source_p}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=in_p}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {input pair, L for matching, 0.35 mA} 40 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=M2 W=40 L=0.3 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 170 0 0 {name=l5 lab=out_p}
C {lab_pin.sym} 260 230 0 0 {name=l6 lab=source_n}
C {lab_pin.sym} 220 200 0 0 {name=l7 lab=in_n}
C {lab_pin.sym} 260 200 0 0 {name=l8 lab=vss}
T {input pair, matched to M1} 280 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=M3 W=30 L=0.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 170 0 0 {name=l9 lab=source_p}
C {lab_pin.sym} 500 230 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 460 200 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 500 200 0 0 {name=l12 lab=vss}
T {split tail, 0.35 mA, wide for headroom with slow devices and low resistors at 105 C} 520 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M4 W=30 L=0.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 170 0 0 {name=l13 lab=source_p}
C {lab_pin.sym} 740 230 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 700 200 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 740 200 0 0 {name=l16 lab=vss}
T {split tail slice} 760 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=M5 W=30 L=0.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 170 0 0 {name=l17 lab=source_n}
C {lab_pin.sym} 980 230 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 940 200 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 980 200 0 0 {name=l20 lab=vss}
T {split tail, matched to M3} 1000 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M6 W=30 L=0.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 0 {name=l21 lab=source_n}
C {lab_pin.sym} 1220 230 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} 1220 200 0 0 {name=l24 lab=vss}
T {split tail slice} 1240 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M7 W=3.75 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 20 430 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vss}
T {reference, 20 uA, one sixteenth of each tail} 40 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 240 400 0 0 {name=R1 W=1.41 L=1.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 370 0 0 {name=l29 lab=source_p}
C {lab_pin.sym} 240 430 0 0 {name=l30 lab=source_n}
C {lab_pin.sym} 220 400 0 0 {name=l31 lab=vss}
T {degeneration, 600 ohm, carries no DC} 280 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 480 400 0 0 {name=R2 W=1.41 L=4.45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 370 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 480 430 0 0 {name=l33 lab=out_p}
C {lab_pin.sym} 460 400 0 0 {name=l34 lab=vss}
T {load, 1.3 kohm, sets the 5 mV DAC step} 520 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 720 400 0 0 {name=R3 W=1.41 L=4.45 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 370 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 720 430 0 0 {name=l36 lab=out_n}
C {lab_pin.sym} 700 400 0 0 {name=l37 lab=vss}
T {load, matched to R2} 760 435 0 0 0.15 0.15 {}
C {capa.sym} 960 400 0 0 {name=C1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 960 370 0 0 {name=l38 lab=out_p}
C {lab_pin.sym} 960 430 0 0 {name=l39 lab=vss}
T {wire load, IF net} 1000 435 0 0 0.15 0.15 {}
C {capa.sym} 1200 400 0 0 {name=C2 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 370 0 0 {name=l40 lab=out_n}
C {lab_pin.sym} 1200 430 0 0 {name=l41 lab=vss}
T {wire load, IF net} 1240 435 0 0 0.15 0.15 {}
