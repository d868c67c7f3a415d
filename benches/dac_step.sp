DAC transfer over all 64 codes, settling and headroom

.param vcm=1.1 ibias_ua=20 hold=125n edge=100p rload=1.3k clock=31.25n
.param vtop={vcm+rload*64u}

* supply, bias current and a binary count of the code, one hold a code
vsupply vdd 0 {vdd}
ibias vdd ibias {ibias_ua*1u}
vcode0 code0_source 0 pulse(0 {vdd} {hold} {edge} {edge} {hold-edge} {2*hold})
vcode1 code1_source 0 pulse(0 {vdd} {2*hold} {edge} {edge} {2*hold-edge} {4*hold})
vcode2 code2_source 0 pulse(0 {vdd} {4*hold} {edge} {edge} {4*hold-edge} {8*hold})
vcode3 code3_source 0 pulse(0 {vdd} {8*hold} {edge} {edge} {8*hold-edge} {16*hold})
vcode4 code4_source 0 pulse(0 {vdd} {16*hold} {edge} {edge} {16*hold-edge} {32*hold})
vcode5 code5_source 0 pulse(0 {vdd} {32*hold} {edge} {edge} {32*hold-edge} {64*hold})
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
.save @m.xdut.xmu0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmu0.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmu1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmu1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmu2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmu2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmu3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmu3.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmu4.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmu4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xmu5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmu5.msky130_fd_pr__nfet_01v8[vdsat]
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

* The search strobes the comparator three clocks after it sets a code.
.csparam strobe={3*clock}
.csparam supply={vdd}

.control
set num_threads=1
let stop = 64*hold
tran 50p $&stop

* Write the differential current sunk from out_p less out_n, and each device's Vds - Vdsat
let sink = -i(vtopp) + i(vtopn)
set columns = ( sink )
foreach device xm1 xmu0 xmu1 xmu2 xmu3 xmu4 xmu5 xm06 xm16 xm26 xm36 xm46 xm56 xm07 xm17 xm27 xm37 xm47 xm57
  let gap_{$device} = @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  set columns = ( $columns gap_{$device} )
end
set numdgt=12
print hold strobe > dac_parameters.txt
set wr_singlescale
set wr_vecnames
wrdata dac_step.dat $columns

* Write the settled sink at every code, from the operating point
* Clear the plots before each op, so a failed op prints nothing rather than the last code's value.
echo "* code, differential sink in amperes" > dac_levels.txt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let value = $code
  let level5 = supply * (floor(value/32) - 2*floor(value/64))
  let level4 = supply * (floor(value/16) - 2*floor(value/32))
  let level3 = supply * (floor(value/8) - 2*floor(value/16))
  let level2 = supply * (floor(value/4) - 2*floor(value/8))
  let level1 = supply * (floor(value/2) - 2*floor(value/4))
  let level0 = supply * (value - 2*floor(value/2))
  alter vcode5 dc = $&level5
  alter vcode4 dc = $&level4
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  destroy all
  op
  let sink = -i(vtopp) + i(vtopn)
  echo -n "$code " >> dac_levels.txt
  print sink >> dac_levels.txt
end
.endc

.end
