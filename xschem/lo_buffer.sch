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
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=out_n}
C {lab_pin.sym} 20 230 0 0 {name=l2 lab=common}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=gate_p}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {input pair, switches 2 mA with 0.6 V differential} 40 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=M2 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 170 0 0 {name=l5 lab=out_p}
C {lab_pin.sym} 260 230 0 0 {name=l6 lab=common}
C {lab_pin.sym} 220 200 0 0 {name=l7 lab=gate_n}
C {lab_pin.sym} 260 200 0 0 {name=l8 lab=vss}
T {input pair, matched to M1} 280 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=M3 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 170 0 0 {name=l9 lab=common}
C {lab_pin.sym} 500 230 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 460 200 0 0 {name=l11 lab=mirror}
C {lab_pin.sym} 500 200 0 0 {name=l12 lab=vss}
T {tail, one tenth of 2 mA} 520 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M4 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 170 0 0 {name=l13 lab=common}
C {lab_pin.sym} 740 230 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 700 200 0 0 {name=l15 lab=mirror}
C {lab_pin.sym} 740 200 0 0 {name=l16 lab=vss}
T {tail slice} 760 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=M5 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 170 0 0 {name=l17 lab=common}
C {lab_pin.sym} 980 230 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 940 200 0 0 {name=l19 lab=mirror}
C {lab_pin.sym} 980 200 0 0 {name=l20 lab=vss}
T {tail slice} 1000 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M6 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 0 {name=l21 lab=common}
C {lab_pin.sym} 1220 230 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l23 lab=mirror}
C {lab_pin.sym} 1220 200 0 0 {name=l24 lab=vss}
T {tail slice} 1240 235 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M7 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=common}
C {lab_pin.sym} 20 430 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l27 lab=mirror}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vss}
T {tail slice} 40 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 400 0 0 {name=M8 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 370 0 0 {name=l29 lab=common}
C {lab_pin.sym} 260 430 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l31 lab=mirror}
C {lab_pin.sym} 260 400 0 0 {name=l32 lab=vss}
T {tail slice} 280 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 400 0 0 {name=M9 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 370 0 0 {name=l33 lab=common}
C {lab_pin.sym} 500 430 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 460 400 0 0 {name=l35 lab=mirror}
C {lab_pin.sym} 500 400 0 0 {name=l36 lab=vss}
T {tail slice} 520 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=M10 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 370 0 0 {name=l37 lab=common}
C {lab_pin.sym} 740 430 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 700 400 0 0 {name=l39 lab=mirror}
C {lab_pin.sym} 740 400 0 0 {name=l40 lab=vss}
T {tail slice} 760 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=M11 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 370 0 0 {name=l41 lab=common}
C {lab_pin.sym} 980 430 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 940 400 0 0 {name=l43 lab=mirror}
C {lab_pin.sym} 980 400 0 0 {name=l44 lab=vss}
T {tail slice} 1000 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M12 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 370 0 0 {name=l45 lab=common}
C {lab_pin.sym} 1220 430 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l47 lab=mirror}
C {lab_pin.sym} 1220 400 0 0 {name=l48 lab=vss}
T {tail slice} 1240 435 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M13 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=mirror}
C {lab_pin.sym} 20 630 0 0 {name=l50 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=mirror}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
T {reference, 20 uA, one hundredth of the tail, low Vgs} 40 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 240 600 0 0 {name=R5 W=0.35 L=24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 570 0 0 {name=l53 lab=ibias}
C {lab_pin.sym} 240 630 0 0 {name=l54 lab=mirror}
C {lab_pin.sym} 220 600 0 0 {name=l55 lab=vss}
T {25 kohm lifts the input common mode 0.5 V above the reference} 280 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 480 600 0 0 {name=R1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 570 0 0 {name=l56 lab=ibias}
C {lab_pin.sym} 480 630 0 0 {name=l57 lab=gate_p}
C {lab_pin.sym} 460 600 0 0 {name=l58 lab=vss}
T {input bias feed, 30 kohm} 520 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 720 600 0 0 {name=R2 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 570 0 0 {name=l59 lab=ibias}
C {lab_pin.sym} 720 630 0 0 {name=l60 lab=gate_n}
C {lab_pin.sym} 700 600 0 0 {name=l61 lab=vss}
T {input bias feed, 30 kohm} 760 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 600 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 570 0 0 {name=l62 lab=in_p}
C {lab_pin.sym} 960 630 0 0 {name=l63 lab=gate_p}
T {LO coupling, 1 pF} 1000 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l64 lab=in_n}
C {lab_pin.sym} 1200 630 0 0 {name=l65 lab=gate_n}
T {LO coupling, 1 pF} 1240 635 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=R3 W=2.85 L=1.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 0 830 0 0 {name=l67 lab=out_p}
C {lab_pin.sym} -20 800 0 0 {name=l68 lab=vss}
T {load, 300 ohm, keeps the switch gates high at ss_hot} 40 835 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 240 800 0 0 {name=R4 W=2.85 L=1.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 770 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 240 830 0 0 {name=l70 lab=out_n}
C {lab_pin.sym} 220 800 0 0 {name=l71 lab=vss}
T {load, matched to R3} 280 835 0 0 0.15 0.15 {}
C {capa.sym} 480 800 0 0 {name=C3 m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 480 770 0 0 {name=l72 lab=out_p}
C {lab_pin.sym} 480 830 0 0 {name=l73 lab=vss}
T {wire load, LO net to the mixer} 520 835 0 0 0.15 0.15 {}
C {capa.sym} 720 800 0 0 {name=C4 m=1 value=15f footprint=1206 device="wire load"}
C {lab_pin.sym} 720 770 0 0 {name=l74 lab=out_n}
C {lab_pin.sym} 720 830 0 0 {name=l75 lab=vss}
T {wire load, LO net to the mixer} 760 835 0 0 0.15 0.15 {}
