DAC code step, full scale and headroom

.param vcm=1.1 ibias_ua=20 hold=125n edge=100p rload=1.3k
.param vtop={vcm+rload*60.5u}

* supply, bias current and code sources
vsupply vdd 0 {vdd}
ibias vdd ibias {ibias_ua*1u}

* code sequence 0, 1, 31, 32, 63, one hold each
vcode0 code0_source 0 pwl(0 0 {hold} 0 {hold+edge} {vdd} {3*hold} {vdd} {3*hold+edge} 0 {4*hold} 0 {4*hold+edge} {vdd})
vcode1 code1_source 0 pwl(0 0 {2*hold} 0 {2*hold+edge} {vdd} {3*hold} {vdd} {3*hold+edge} 0 {4*hold} 0 {4*hold+edge} {vdd})
vcode2 code2_source 0 pwl(0 0 {2*hold} 0 {2*hold+edge} {vdd} {3*hold} {vdd} {3*hold+edge} 0 {4*hold} 0 {4*hold+edge} {vdd})
vcode3 code3_source 0 pwl(0 0 {2*hold} 0 {2*hold+edge} {vdd} {3*hold} {vdd} {3*hold+edge} 0 {4*hold} 0 {4*hold+edge} {vdd})
vcode4 code4_source 0 pwl(0 0 {2*hold} 0 {2*hold+edge} {vdd} {3*hold} {vdd} {3*hold+edge} 0 {4*hold} 0 {4*hold+edge} {vdd})
vcode5 code5_source 0 pwl(0 0 {3*hold} 0 {3*hold+edge} {vdd})
rcode0 code0_source code0 50
rcode1 code1_source code1 50
rcode2 code2_source code2 50
rcode3 code3_source code3 50
rcode4 code4_source code4 50
rcode5 code5_source code5 50

xdut vdd 0 ibias code5 code4 code3 code2 code1 code0 out_p out_n dac

* IF loads, centred on vcm at mid code
vtopp top_p 0 {vtop}
vtopn top_n 0 {vtop}
rloadp top_p out_p {rload}
rloadn top_n out_n {rload}
cloadp out_p 0 1p
cloadn out_n 0 1p

.save i(vtopp) i(vtopn)
.save @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmu0_0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmu0_0.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmu1_0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmu1_0.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmu2_0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmu2_0.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmu3_0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmu3_0.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmu4_0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmu4_0.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmu5_0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmu5_0.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm06.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm06.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm16.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm16.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm26.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm26.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm36.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm36.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm46.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm46.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm56.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm56.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm07.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm07.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm17.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm17.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm27.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm27.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm37.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm37.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm47.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm47.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xm57.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm57.msky130_fd_pr__nfet_01v8[vdsat]
.csparam hold={hold}

.control
set num_threads=1
let stop = 5*hold
tran 50p $&stop

* differential current sunk from out_p less out_n
let sink = -i(vtopp) + i(vtopn)
let level = vector(5)
let index = 0
while index lt 5
  let settled = (time gt (index + 0.9)*hold) * (time lt (index + 1)*hold - 1n)
  let level[index] = mean(sink*settled)/mean(settled)
  let index = index + 1
end
let fs_ua = (level[4] - level[0])/2/1u
let step_ua = (level[4] - level[0])/63/1u
let step_lsb_ua = (level[1] - level[0])/1u
let step_mid_ua = (level[3] - level[2])/1u

* settling after the 31 to 32 carry, to 0.77 uA (1 mV on the IF load)
let window = (time gt 3*hold) * (time lt 4*hold - 1n)
let outside = window * (abs(sink - level[3]) gt 0.77u)
let settle_ns = (vecmax(time*outside + 3*hold*(1 - outside)) - 3*hold)/1n

* least Vds - Vdsat of the reference, the units and the conducting switches, at code 0 and 63
let at0 = (time gt 0.9*hold) * (time lt hold - 1n)
let at63 = (time gt 4.9*hold) * (time lt 5*hold - 1n)
let margin = 10
foreach device xm1 xmu0_0 xmu1_0 xmu2_0 xmu3_0 xmu4_0 xmu5_0 xm07 xm17 xm27 xm37 xm47 xm57
  let gap = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = min(margin, vecmin(gap + 10*(1 - at0)))
end
foreach device xm1 xmu0_0 xmu1_0 xmu2_0 xmu3_0 xmu4_0 xmu5_0 xm06 xm16 xm26 xm36 xm46 xm56
  let gap = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = min(margin, vecmin(gap + 10*(1 - at63)))
end
let margin_mv = margin/1m
print fs_ua
print step_ua
print step_lsb_ua
print step_mid_ua
print settle_ns
print margin_mv
.endc

.end
