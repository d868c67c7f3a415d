v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1200 -440 -1050 -440 {lab=vdd}
N -1050 -440 -300 -440 {lab=vdd}
N -300 -440 300 -440 {lab=vdd}
N -300 -440 -300 -370 {lab=vdd}
N 300 -440 300 -370 {lab=vdd}
N -320 -340 -350 -340 {lab=vss}
N 320 -340 350 -340 {lab=vss}
N -300 -310 -300 -250 {lab=out_n}
N -300 -250 -300 -160 {lab=out_n}
N -300 -250 -260 -250 {lab=out_n}
N 300 -310 300 -250 {lab=out_p}
N 300 -250 300 -160 {lab=out_p}
N 300 -250 800 -250 {lab=out_p}
N 800 -250 1000 -250 {lab=out_p}
N 800 -190 800 240 {lab=vss}
N 900 -130 1000 -130 {lab=out_n}
N 900 -70 900 240 {lab=vss}
N -1200 -130 -340 -130 {lab=in_p}
N -1050 -440 -1050 -380 {lab=vdd}
N -1050 -350 -1000 -350 {lab=vdd}
N -1050 -320 -1050 -300 {lab=en_b}
N -1050 -300 -1050 -280 {lab=en_b}
N -1050 -300 -960 -300 {lab=en_b}
N -1050 -250 -1000 -250 {lab=vss}
N -1050 -220 -1050 -190 {lab=vss}
N -1090 -350 -1090 -300 {lab=en}
N -1090 -300 -1090 -250 {lab=en}
N -1200 -300 -1090 -300 {lab=en}
N 340 -130 380 -130 {lab=in_n}
N -300 -130 -230 -130 {lab=vss}
N 300 -130 230 -130 {lab=vss}
N -300 -100 -300 -40 {lab=source_p}
N -300 -40 -30 -40 {lab=source_p}
N -300 -40 -300 20 {lab=source_p}
N -300 20 -300 100 {lab=source_p}
N -600 20 -300 20 {lab=source_p}
N -600 20 -600 100 {lab=source_p}
N 300 -100 300 -40 {lab=source_n}
N 30 -40 300 -40 {lab=source_n}
N 300 -40 300 20 {lab=source_n}
N 300 20 300 100 {lab=source_n}
N 300 20 600 20 {lab=source_n}
N 600 20 600 100 {lab=source_n}
N 0 -20 0 10 {lab=vss}
N -1200 60 -990 60 {lab=ibias}
N -990 60 -990 130 {lab=ibias}
N -990 60 -950 60 {lab=ibias}
N -950 60 -950 100 {lab=ibias}
N -950 60 -810 60 {lab=ibias}
N -810 60 -810 -20 {lab=ibias}
N -750 60 -750 -20 {lab=tail_gate}
N -750 60 -680 60 {lab=tail_gate}
N -680 60 -450 60 {lab=tail_gate}
N -680 60 -680 70 {lab=tail_gate}
N -680 130 -680 240 {lab=vss}
N -680 100 -650 100 {lab=vss}
N -720 100 -740 100 {lab=en_b}
N -780 100 -780 120 {lab=en}
N -780 60 -780 40 {lab=vss}
N -780 -20 -780 0 {lab=vdd}
N -780 -60 -780 -90 {lab=en_b}
N -450 60 -450 130 {lab=tail_gate}
N -560 130 -450 130 {lab=tail_gate}
N -450 130 -340 130 {lab=tail_gate}
N 340 130 450 130 {lab=tail_gate}
N 450 130 560 130 {lab=tail_gate}
N 450 60 450 130 {lab=tail_gate}
N -950 130 -880 130 {lab=vss}
N -600 130 -670 130 {lab=vss}
N -300 130 -230 130 {lab=vss}
N 300 130 230 130 {lab=vss}
N 600 130 670 130 {lab=vss}
N -950 160 -950 240 {lab=vss}
N -600 160 -600 240 {lab=vss}
N -300 160 -300 240 {lab=vss}
N 300 160 300 240 {lab=vss}
N 600 160 600 240 {lab=vss}
N -1200 240 -950 240 {lab=vss}
N -950 240 -680 240 {lab=vss}
N -680 240 -600 240 {lab=vss}
N -600 240 -300 240 {lab=vss}
N -300 240 300 240 {lab=vss}
N 300 240 600 240 {lab=vss}
N 600 240 800 240 {lab=vss}
N 800 240 900 240 {lab=vss}
C {iopin.sym} -1200 -440 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1200 240 0 1 {name=p2 lab=vss}
C {ipin.sym} -1200 -130 0 0 {name=p3 lab=in_p}
C {ipin.sym} -1200 -60 0 0 {name=p4 lab=in_n}
C {opin.sym} 1000 -250 0 0 {name=p5 lab=out_p}
C {opin.sym} 1000 -130 0 0 {name=p6 lab=out_n}
C {ipin.sym} -1200 60 0 0 {name=p7 lab=ibias}
C {ipin.sym} -1200 -300 0 0 {name=p8 lab=en}
C {sky130_fd_pr/pfet_01v8.sym} -1070 -350 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1000 -350 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1070 -250 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1000 -250 0 1 {name=l41 lab=vss}
C {lab_pin.sym} -1050 -190 3 0 {name=l42 lab=vss}
C {lab_pin.sym} -960 -300 0 1 {name=l43 lab=en_b}
T {enable inverter, logic size} -1180 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -780 80 3 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -780 40 1 0 {name=l44 lab=vss}
C {lab_pin.sym} -780 120 3 0 {name=l45 lab=en}
C {sky130_fd_pr/pfet_01v8.sym} -780 -40 1 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -780 0 3 0 {name=l46 lab=vdd}
C {lab_pin.sym} -780 -90 1 0 {name=l47 lab=en_b}
T {tail gate feed, closed while en is high;
it carries no DC, so logic size will do,
and the PMOS keeps it closed at ss_cold, 1.62 V} -1170 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 100 0 0 {name=M12 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -650 100 0 1 {name=l48 lab=vss}
C {lab_pin.sym} -740 100 0 0 {name=l49 lab=en_b}
T {tails off while en is low;
L=0.5 for low leakage when on} -910 190 0 0 0.15 0.15 {}
C {lab_wire.sym} -720 60 0 0 {name=lw3 lab=tail_gate}
C {sky130_fd_pr/nfet_01v8.sym} -320 -130 0 0 {name=M1 W=40 L=0.3 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -230 -130 0 1 {name=l4 lab=vss}
T {input pair, L for matching, 0.35 mA} -660 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -130 0 1 {name=M2 W=40 L=0.3 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -130 0 1 {name=l7 lab=in_n}
C {lab_pin.sym} 230 -130 0 0 {name=l8 lab=vss}
T {input pair, matched to M1} 500 -110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -320 130 0 0 {name=M3 W=30 L=0.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -230 130 0 1 {name=l12 lab=vss}
T {split tail, 0.35 mA, wide for headroom with
slow devices and low resistors at 105 C} -380 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -580 130 0 1 {name=M4 W=30 L=0.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -670 130 0 0 {name=l16 lab=vss}
T {split tail slice} -650 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 130 0 1 {name=M5 W=30 L=0.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 230 130 0 0 {name=l20 lab=vss}
T {split tail, matched to M3} 220 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 130 0 0 {name=M6 W=30 L=0.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 670 130 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 450 60 0 0 {name=l23 lab=tail_gate}
T {split tail slice} 550 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -970 130 0 0 {name=M7 W=3.75 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -880 130 0 1 {name=l28 lab=vss}
T {reference, 20 uA, one
sixteenth of each tail} -1040 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 -40 3 0 {name=R1 W=5.73 L=9.31 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 10 3 0 {name=l31 lab=vss}
T {degeneration, 600 ohm, carries no DC;
at the loads' width its mismatch is
0.35%, not 2%, for the I/Q gain match} 30 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 -340 0 1 {name=R2 W=5.73 L=21.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 350 -340 0 1 {name=l34 lab=vss}
T {load, 1.3 kohm, sets the 5 mV DAC step} 440 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -300 -340 0 0 {name=R3 W=5.73 L=21.72 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -350 -340 0 0 {name=l37 lab=vss}
C {lab_pin.sym} -260 -250 0 1 {name=l36 lab=out_n}
T {load, matched to R2} -620 -350 0 0 0.15 0.15 {}
C {capa.sym} 800 -220 0 0 {name=C1 m=1 value=20f footprint=1206 device="wire load"}
T {wire load, IF net} 860 -200 0 0 0.15 0.15 {}
C {capa.sym} 900 -100 0 0 {name=C2 m=1 value=20f footprint=1206 device="wire load"}
T {wire load, IF net} 960 -70 0 0 0.15 0.15 {}
C {lab_wire.sym} -300 -100 0 0 {name=lw1 lab=source_p}
C {lab_wire.sym} 300 -100 0 0 {name=lw2 lab=source_n}
