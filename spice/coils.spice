* Off-core coils of the LNA

* Values from scripts/lna_opt.py (Lg, Ls) and the drain tank of xschem/lna.sch (Ld)
.param lg_value=7.016n ls_value=0.498n ld_value=2.2n

* Ideal inductor with the series loss of Q = 10 at 2.44 GHz
.subckt coil a b l=1n
l1 a mid {l}
r1 mid b {2*3.141592653589793*2.44e9*l/10}
.ends coil
