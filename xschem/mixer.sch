v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -560 -240 -160 -240 {lab=vdd}
N -160 -240 160 -240 {lab=vdd}
N -160 -240 -160 -180 {lab=vdd}
N 160 -240 160 -180 {lab=vdd}
N -160 -120 -160 -100 {lab=if_n}
N -160 -100 -160 -70 {lab=if_n}
N -160 -70 -160 -50 {lab=if_n}
N 160 -120 160 -100 {lab=if_p}
N 160 -100 160 -50 {lab=if_p}
N -160 -100 -30 -100 {lab=if_n}
N 30 -100 160 -100 {lab=if_p}
N 160 -100 320 -100 {lab=if_p}
N -160 -70 320 -70 {lab=if_n}
N -560 -20 -200 -20 {lab=lo_p}
N 200 -20 320 -20 {lab=lo_n}
N -160 -20 -130 -20 {lab=vss}
N 160 -20 130 -20 {lab=vss}
N -160 10 -160 40 {lab=tail}
N 160 10 160 40 {lab=tail}
N -160 40 0 40 {lab=tail}
N 0 40 40 40 {lab=tail}
N 40 40 160 40 {lab=tail}
N 0 40 0 100 {lab=tail}
N -560 130 -230 130 {lab=rf}
N -170 130 -120 130 {lab=gate}
N -120 130 -80 130 {lab=gate}
N -80 130 -40 130 {lab=gate}
N -560 220 -320 220 {lab=ibias}
N -320 220 -280 220 {lab=ibias}
N -320 220 -320 250 {lab=ibias}
N 0 130 30 130 {lab=vss}
N -280 250 -250 250 {lab=vss}
N -280 220 -190 220 {lab=ibias}
N -190 220 -190 300 {lab=ibias}
N -130 220 -120 220 {lab=feed}
N -130 220 -130 300 {lab=feed}
N -120 190 -120 220 {lab=feed}
N -560 180 -230 180 {lab=en}
N -230 180 -160 180 {lab=en}
N -230 180 -230 400 {lab=en}
N -230 400 -230 490 {lab=en}
N -160 220 -160 240 {lab=vss}
N -160 300 -160 270 {lab=vdd}
N -190 430 -190 445 {lab=en_n}
N -190 445 -190 460 {lab=en_n}
N -190 445 -160 445 {lab=en_n}
N -160 445 -80 445 {lab=en_n}
N -160 340 -160 445 {lab=en_n}
N -40 130 -40 415 {lab=gate}
N -40 445 0 445 {lab=vss}
N 0 160 0 445 {lab=vss}
N 0 445 0 560 {lab=vss}
N -40 475 -40 560 {lab=vss}
N 30 130 30 560 {lab=vss}
N -280 280 -280 560 {lab=vss}
N -250 250 -250 560 {lab=vss}
N -190 520 -190 560 {lab=vss}
N -190 490 -160 490 {lab=vss}
N -160 490 -160 560 {lab=vss}
N -560 560 -280 560 {lab=vss}
N -280 560 -250 560 {lab=vss}
N -250 560 -190 560 {lab=vss}
N -190 560 -160 560 {lab=vss}
N -160 560 -40 560 {lab=vss}
N -40 560 0 560 {lab=vss}
N 0 560 30 560 {lab=vss}
C {iopin.sym} -560 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} -560 560 0 1 {name=p2 lab=vss}
C {ipin.sym} -560 130 0 0 {name=p3 lab=rf}
C {ipin.sym} -560 -20 0 0 {name=p4 lab=lo_p}
C {ipin.sym} 320 -20 0 1 {name=p5 lab=lo_n}
C {opin.sym} 320 -100 0 0 {name=p6 lab=if_p}
C {opin.sym} 320 -70 0 0 {name=p7 lab=if_n}
C {ipin.sym} -560 220 0 0 {name=p8 lab=ibias}
C {ipin.sym} -560 180 0 0 {name=p9 lab=en}
C {sky130_fd_pr/res_high_po.sym} -160 -150 0 0 {name=R3 W=5.73 L=14.19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -180 -150 0 0 {name=l1 lab=vss}
T {load, matched to R2} -330 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 160 -150 0 1 {name=R2 W=5.73 L=14.19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 180 -150 0 1 {name=l2 lab=vss}
T {load, about 870 ohm, 0.35 V drop at typical;
holds 9 dB of conversion gain hot with low resistors} 220 -175 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 1 0 {name=C2 model=cap_mim_m3_1 W=50 L=53 MF=1 spiceprefix=X}
T {5.3 pF across the loads,
IF pole near 17 MHz} -60 -215 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -180 -20 0 0 {name=M2 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -130 -20 0 1 {name=l3 lab=vss}
T {switch, 0.8 mA on,
small LO load} -330 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -20 0 1 {name=M3 W=20 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 130 -20 0 0 {name=l4 lab=vss}
T {switch, matched to M2} 220 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 130 0 0 {name=M1 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {transconductor, 0.8 mA
at 40x the reference} 50 120 0 0 0.15 0.15 {}
C {lab_wire.sym} 40 40 0 0 {name=l5 lab=tail}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 130 3 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
T {RF coupling, 1 pF
against 70 fF of gate} -340 80 0 0 0.15 0.15 {}
C {lab_wire.sym} -80 130 0 0 {name=l6 lab=gate}
C {sky130_fd_pr/res_high_po.sym} -120 160 2 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 160 0 1 {name=l7 lab=vss}
T {gate feed, 20 kohm, keeps
the RF off the reference} -90 182 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 250 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reference diode, 20 uA,
same L as M1} -480 260 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -160 200 1 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -160 240 0 1 {name=l8 lab=vss}
T {M5, M9: feed switch on the ibias side, off
the RF gate; no DC current, a few kohm beside R1} -450 143 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -210 400 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -190 370 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -190 400 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -210 490 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {M8, M7: enable inverter, least
size, drives one static gate} -540 490 0 0 0.15 0.15 {}
C {lab_wire.sym} -120 445 0 0 {name=l11 lab=en_n}
C {lab_wire.sym} -120 220 0 0 {name=l12 lab=feed}
C {sky130_fd_pr/nfet_01v8.sym} -60 445 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down, least width: holds the
gate at vss with the feed open,
0.3 fF on the gate} 50 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 320 3 0 {name=M9 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -160 270 0 1 {name=l13 lab=vdd}
T {M9: at ss, -40 C, 1.62 V the NMOS half is below
threshold at the reference's 0.92 V, and this
PMOS half wakes the gate in about 3 us, not 77} -540 300 0 0 0.15 0.15 {}
