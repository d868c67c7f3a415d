v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with SR latch} -400 -800 0 0 0.4 0.4 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=in_p}
C {ipin.sym} -400 -610 0 0 {name=p4 lab=in_n}
C {ipin.sym} -400 -580 0 0 {name=p5 lab=clk}
C {opin.sym} -400 -550 0 0 {name=p6 lab=out_p}
C {opin.sym} -400 -520 0 0 {name=p7 lab=out_n}
T {clock buffer} -400 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -250 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 -280 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -420 -250 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -380 -220 0 1 {name=l3 lab=clk_b}
C {lab_pin.sym} -380 -250 0 1 {name=l4 lab=vdd}
T {first stage, light load on the logic bridge} -330 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -100 0 0 {name=M21 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 -130 0 1 {name=l5 lab=clk_b}
C {lab_pin.sym} -420 -100 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -380 -70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -380 -100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 100 0 0 {name=M22 W=4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 70 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -420 100 0 0 {name=l10 lab=clk_b}
C {lab_pin.sym} -380 130 0 1 {name=l11 lab=strobe}
C {lab_pin.sym} -380 100 0 1 {name=l12 lab=vdd}
T {drives the tail and four precharge gates} -330 80 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 250 0 0 {name=M23 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -380 220 0 1 {name=l13 lab=strobe}
C {lab_pin.sym} -420 250 0 0 {name=l14 lab=clk_b}
C {lab_pin.sym} -380 280 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -380 250 0 1 {name=l16 lab=vss}
T {latch: a falls first when in_p > in_n} 300 -800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -630 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 280 -600 0 0 {name=l18 lab=strobe}
C {lab_pin.sym} 320 -570 0 1 {name=l19 lab=a}
C {lab_pin.sym} 320 -600 0 1 {name=l20 lab=vdd}
T {precharge} 370 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -630 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 580 -600 0 0 {name=l22 lab=b}
C {lab_pin.sym} 620 -570 0 1 {name=l23 lab=a}
C {lab_pin.sym} 620 -600 0 1 {name=l24 lab=vdd}
T {regeneration} 670 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -630 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 880 -600 0 0 {name=l26 lab=a}
C {lab_pin.sym} 920 -570 0 1 {name=l27 lab=b}
C {lab_pin.sym} 920 -600 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -630 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 -600 0 0 {name=l30 lab=strobe}
C {lab_pin.sym} 1220 -570 0 1 {name=l31 lab=b}
C {lab_pin.sym} 1220 -600 0 1 {name=l32 lab=vdd}
T {precharge} 1270 -620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -430 0 1 {name=l33 lab=a}
C {lab_pin.sym} 580 -400 0 0 {name=l34 lab=b}
C {lab_pin.sym} 620 -370 0 1 {name=l35 lab=p}
C {lab_pin.sym} 620 -400 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -430 0 1 {name=l37 lab=b}
C {lab_pin.sym} 880 -400 0 0 {name=l38 lab=a}
C {lab_pin.sym} 920 -370 0 1 {name=l39 lab=q}
C {lab_pin.sym} 920 -400 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -280 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 280 -250 0 0 {name=l42 lab=strobe}
C {lab_pin.sym} 320 -220 0 1 {name=l43 lab=p}
C {lab_pin.sym} 320 -250 0 1 {name=l44 lab=vdd}
T {precharge of the pair's drains
removes memory} 370 -270 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -280 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1180 -250 0 0 {name=l46 lab=strobe}
C {lab_pin.sym} 1220 -220 0 1 {name=l47 lab=q}
C {lab_pin.sym} 1220 -250 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M1 W=8 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -130 0 1 {name=l49 lab=p}
C {lab_pin.sym} 580 -100 0 0 {name=l50 lab=in_p}
C {lab_pin.sym} 620 -70 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 620 -100 0 1 {name=l52 lab=vss}
T {input pair, W*L = 4 um^2 for an offset
sigma under 4 mV with the latch included} 670 -120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=M2 W=8 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -130 0 1 {name=l53 lab=q}
C {lab_pin.sym} 880 -100 0 0 {name=l54 lab=in_n}
C {lab_pin.sym} 920 -70 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 920 -100 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 150 0 0 {name=M0 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 120 0 1 {name=l57 lab=tail}
C {lab_pin.sym} 730 150 0 0 {name=l58 lab=strobe}
C {lab_pin.sym} 770 180 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 770 150 0 1 {name=l60 lab=vss}
T {tail switch} 820 130 0 0 0.15 0.15 {}
T {buffers: a and b see the same load at every strobe} 1600 -1200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1050 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -1080 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1580 -1050 0 0 {name=l62 lab=a}
C {lab_pin.sym} 1620 -1020 0 1 {name=l63 lab=a_inv}
C {lab_pin.sym} 1620 -1050 0 1 {name=l64 lab=vdd}
T {the SR latch's state would load a and b unequally,
a memory of the last decision worth several mV} 1670 -1070 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -900 0 0 {name=M25 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -930 0 1 {name=l65 lab=a_inv}
C {lab_pin.sym} 1580 -900 0 0 {name=l66 lab=a}
C {lab_pin.sym} 1620 -870 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1620 -900 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -1050 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -1080 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 2280 -1050 0 0 {name=l70 lab=b}
C {lab_pin.sym} 2320 -1020 0 1 {name=l71 lab=b_inv}
C {lab_pin.sym} 2320 -1050 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -900 0 0 {name=M27 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -930 0 1 {name=l73 lab=b_inv}
C {lab_pin.sym} 2280 -900 0 0 {name=l74 lab=b}
C {lab_pin.sym} 2320 -870 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2320 -900 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -1050 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -1080 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1880 -1050 0 0 {name=l78 lab=a_inv}
C {lab_pin.sym} 1920 -1020 0 1 {name=l79 lab=set_n}
C {lab_pin.sym} 1920 -1050 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -900 0 0 {name=M29 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -930 0 1 {name=l81 lab=set_n}
C {lab_pin.sym} 1880 -900 0 0 {name=l82 lab=a_inv}
C {lab_pin.sym} 1920 -870 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1920 -900 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -1050 0 0 {name=M30 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -1080 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2580 -1050 0 0 {name=l86 lab=b_inv}
C {lab_pin.sym} 2620 -1020 0 1 {name=l87 lab=reset_n}
C {lab_pin.sym} 2620 -1050 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -900 0 0 {name=M31 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -930 0 1 {name=l89 lab=reset_n}
C {lab_pin.sym} 2580 -900 0 0 {name=l90 lab=b_inv}
C {lab_pin.sym} 2620 -870 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2620 -900 0 1 {name=l92 lab=vss}
T {SR latch holds the result while clk is low} 1600 -800 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -600 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -630 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1580 -600 0 0 {name=l94 lab=set_n}
C {lab_pin.sym} 1620 -570 0 1 {name=l95 lab=out_p}
C {lab_pin.sym} 1620 -600 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -600 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -630 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1880 -600 0 0 {name=l98 lab=out_n}
C {lab_pin.sym} 1920 -570 0 1 {name=l99 lab=out_p}
C {lab_pin.sym} 1920 -600 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -430 0 1 {name=l101 lab=out_p}
C {lab_pin.sym} 1580 -400 0 0 {name=l102 lab=set_n}
C {lab_pin.sym} 1620 -370 0 1 {name=l103 lab=stack_p}
C {lab_pin.sym} 1620 -400 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -250 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -280 0 1 {name=l105 lab=stack_p}
C {lab_pin.sym} 1580 -250 0 0 {name=l106 lab=out_n}
C {lab_pin.sym} 1620 -220 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1620 -250 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -600 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -630 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2280 -600 0 0 {name=l110 lab=reset_n}
C {lab_pin.sym} 2320 -570 0 1 {name=l111 lab=out_n}
C {lab_pin.sym} 2320 -600 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -600 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -630 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2580 -600 0 0 {name=l114 lab=out_p}
C {lab_pin.sym} 2620 -570 0 1 {name=l115 lab=out_n}
C {lab_pin.sym} 2620 -600 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -400 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -430 0 1 {name=l117 lab=out_n}
C {lab_pin.sym} 2280 -400 0 0 {name=l118 lab=reset_n}
C {lab_pin.sym} 2320 -370 0 1 {name=l119 lab=stack_n}
C {lab_pin.sym} 2320 -400 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -250 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -280 0 1 {name=l121 lab=stack_n}
C {lab_pin.sym} 2280 -250 0 0 {name=l122 lab=out_p}
C {lab_pin.sym} 2320 -220 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 2320 -250 0 1 {name=l124 lab=vss}
