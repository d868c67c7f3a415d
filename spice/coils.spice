* Off-core coils of the LNA

* Lg and Ls from scripts/lna_opt.py, retuned with Ld on the extracted LNA
* The drawn core adds about 50 fF at the RF input and 30 fF at the gate, which left S11 at -7.8 dB
* at ss_cold with the optimiser's values (7.016 nH, 0.498 nH, 2.2 nH). The design notes give the sweep.
.param lg_value=6.1n ls_value=0.7n ld_value=2.05n

* Ideal inductor with the series loss of Q = 10 at 2.44 GHz
.subckt coil a b l=1n
l1 a mid {l}
r1 mid b {2*3.141592653589793*2.44e9*l/10}
.ends coil
