Panif headroom: operating point with the DAC code forced to 0 and to 63, then the LO running
.include spice/panif.spice

* Supply
vsupply vdd 0 {vdd}

* LO, 300 mV peak per side from 50 ohm, idle at the operating points
vlop lo_p_source 0 sin(0 0.3 2.44g 0 0 0)
vlon lo_n_source 0 sin(0 0.3 2.44g 0 0 180)
rlop lo_p_source lo_p 50
rlon lo_n_source lo_n 50

* RF port idle, comparator clock low
rrf rf_in 0 50
vclock cmp_clk 0 0

* Code inputs, set by the control section
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

xcore vdd 0 rf_in lo_p lo_n if_p if_n cmp_clk cmp_out code5 code4 code3 code2 code1 code0 vdd panif_core

* IF loads
cifp if_p 0 1p
cifn if_n 0 1p

.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply

* Write one value a line, after its DAC code, for scripts/opmeas.py
* Print the vectors themselves, because an echo of $& rounds to six digits and a failed let keeps its old value.
set numdgt=12
echo "* headroom operating points" > headroom.txt

* Record the IF outputs, the signal path, the tails, the conducting DAC cells and the drivers' replica at each code end
foreach code 0 63
  if $code = 0
    let level = 0
    set switch = 7
  else
    let level = $supply
    set switch = 6
  end
  alter vcode5 dc = $&level
  alter vcode4 dc = $&level
  alter vcode3 dc = $&level
  alter vcode2 dc = $&level
  alter vcode1 dc = $&level
  alter vcode0 dc = $&level
  op
  foreach net if_p if_n
    echo -n "$code " >> headroom.txt
    print v($net) >> headroom.txt
  end
  set devices = ( xcore.xmix.xm1 xcore.xmix.xm2 xcore.xmix.xm3 )
  set devices = ( $devices xcore.xif.xm1 xcore.xif.xm2 xcore.xif.xm3 xcore.xif.xm4 xcore.xif.xm5 xcore.xif.xm6 )
  set devices = ( $devices xcore.xlo.xm1 xcore.xlo.xm2 xcore.xlo.xm3 )
  foreach bit 0 1 2 3 4 5
    set devices = ( $devices xcore.xdac.xmu{$bit} xcore.xdac.xm{$bit}{$switch} )
  end
  set devices = ( $devices xcore.xdac.xm7 xcore.xdac.xm8 xcore.xdac.xm9 )
  foreach device $devices
    foreach quantity vds vdsat
      echo -n "$code " >> headroom.txt
      print @m.{$device}.msky130_fd_pr__nfet_01v8[{$quantity}] >> headroom.txt
    end
  end

  * PMOS mirror of the replica: ngspice prints its Vds and Vdsat positive, with the polarity taken out
  foreach device xcore.xdac.xm5 xcore.xdac.xm6
    foreach quantity vds vdsat
      echo -n "$code " >> headroom.txt
      print @m.{$device}.msky130_fd_pr__pfet_01v8[{$quantity}] >> headroom.txt
    end
  end
end

* Run the LO for ten periods at code 63 and record the transconductor and LO tail margins
save @m.xcore.xmix.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xmix.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xcore.xlo.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xlo.xm3.msky130_fd_pr__nfet_01v8[vdsat]
tran 2p 4.1n 0 4p
let mixer_vds = @m.xcore.xmix.xm1.msky130_fd_pr__nfet_01v8[vds]
let mixer_vdsat = @m.xcore.xmix.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let tail_vds = @m.xcore.xlo.xm3.msky130_fd_pr__nfet_01v8[vds]
let tail_vdsat = @m.xcore.xlo.xm3.msky130_fd_pr__nfet_01v8[vdsat]
set wr_singlescale
set wr_vecnames
wrdata headroom_lo.dat mixer_vds mixer_vdsat tail_vds tail_vdsat
.endc
.end
