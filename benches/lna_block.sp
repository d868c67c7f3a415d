Panif LNA voltage gain at 2.44 GHz, RF pin to output, loaded by the mixer's input

.include spice/coils.spice

vsupply vdd 0 {vdd}

* LNA with its off-core coils, the RF pad and the mute released
xdut vdd 0 lna_in lna_src lna_out ibias vdd lna
xlg rf_in lna_in coil l=lg_value
xls lna_src 0 coil l=ls_value
xld vdd lna_out coil l=ld_value
cpad rf_in 0 100f
iref 0 ibias 20u

* 50 ohm source
vrf rf_source 0 dc 0 ac 1
rsource rf_source rf_in 50

* Mixer input: coupling MIM into the transconductor's gate, biased as in the mixer from 20 uA.
* The transconductor's drain is held at vdd, which keeps it saturated as the switches' tail does.
xcouple lna_out gm_gate sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xgm vdd gm_gate 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
imix 0 gm_bias 20u
xgm_diode gm_bias gm_bias 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xgm_feed gm_gate gm_bias 0 sky130_fd_pr__res_high_po W=0.35 L=20

.control
set num_threads=1
save v(rf_in) v(lna_out)
op

* Gain from the RF pin, read at the middle point of three around 2.44 GHz
ac lin 3 2.43e9 2.45e9
if length(frequency) ne 3 or abs(frequency[1] - 2.44e9) gt 1
  echo "error: the ac run did not land on 2.44 GHz"
else
  let gain = db(v(lna_out) / v(rf_in))
  let gain_db = gain[1]
  echo "gain_db = $&gain_db"
end
.endc
.end
