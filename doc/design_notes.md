# Design notes

Each entry is a failure met while building Panif, with its cause and the fix that went in.

## Netlists

**Leaf netlists came out as commented subcircuits.** xschem keeps only the last `--tcl` option,
so `set top_is_subckt 1` was lost when `set undo_type memory` followed it. Both commands now go in
one `--tcl` string, and the Makefile checks that each netlist has its `.subckt` line.

## LO buffer, mixer and IF amplifier

**IF amplifier tails drew no current.** The tail gates were on a net that nothing drove, because the
reference diode sat on `ibias` and the tails on a separate mirror net. The tails now share the
reference's gate.

**LO buffer output sat at 0.9 V and put the mixer's transconductor in triode.** res_high_po has about
280 ohm of end resistance at W = 1.41 um, so a 2 um load measured 738 ohm, not 500. The loads were
refitted from a measured R(L) line (about 143 + 114 L ohm at W = 2.85 um).

**At ss_hot and 1.62 V the mixer's transconductor still fell into triode.** The LO buffer's load drop
grows with the bias current and the resistor corner, and the switch gates follow its output common
mode. The LO loads went down to 300 ohm, which keeps the transconductor's drain near 0.5 V at typical
and its output swing above what the switches need.

**The LO buffer's bias stack needed 1.75 V.** Two stacked diodes set the input common mode, and the
top one carried body effect, so the bias cell's PMOS output fell into triode. A 25 kohm poly
resistor in series with one diode now lifts the input common mode by about 0.5 V, with the node at
1.25 V.

## LNA

**Plain ngspice disagreed with sign-off by 10 mV of threshold.** The kit's spinit and the sign-off
tool run ngspice with `set ngbehavior=hsa`, which bins multi-finger devices differently. Without it
the 125-finger input device drew 1.72 mA, not 2.5 mA. Every design run now uses hsa mode, and the
mirror reference was resized in it.

**The gain peak was not the tank peak.** The input network's roll-off pulls the pin-to-output gain
peak down to 2.40 GHz while the tank sat at 2.59 GHz. The tank is now tuned on |Zout| seen from the
LNA output, which is what lna_sp prints as tank_peak_ghz.

**An edge check never fired.** ngspice `destroy` deletes plots, not vectors, so the check that the
tank peak lies inside its window read a stale vector. It uses `unlet` now.

**The chapter's noise factor leaves out the noise of the Ls loss.** A noiseless device with a lossy Ls
gives F = 1 in equation 1.85. scripts/lna_opt.py adds it from the transfer functions of Table 1.1
(+0.04 dB here), and a unit test pins the difference.

**The gate path is lossless in simulation.** The optimiser assumes Q = 10 in the gate path, but the
cell's DC block and the kit's MIM add no loss there, so Re(Zin) is 33 ohm and S11 is -12.6 dB at
typical, while the predicted noise figure (3.07 dB) sits above the simulated one (2.45 dB).

**mu_min sits near 1 at 10 GHz.** mu tends to 1/|S22| where the tank capacitor becomes lossless.
Reverse gain is not the cause.

## Bias, comparator and DAC

**The comparator had 12.5 mV of systematic offset.** The SR latch's held state loaded the two latch
nodes unequally. Inverters now buffer the latch nodes ahead of the NAND latch.

**DAC units had 40 mV of margin at ss_cold.** A longer reference resistor (19 um, I x R about
0.37 V) gives 79 mV or more at every corner.

**Long PMOS devices need over 1 V of Vsg.** pfet_01v8 at L = 4 has a threshold of 1.05 to 1.17 V, so
the bias PMOS devices use L = 2 and W = 32, which leaves 0.28 V of Vds at ss_cold and 1.62 V.

**The startup bench read its 90% time as zero.** Inside `.control`, `vdd` names the node vector, not
the parameter. The bench now takes the supply's last value.

## Offset search and d_cosim

**vlnggen ignores .sv file names.** It names the library after the first `.v` argument, so with
SystemVerilog sources it writes a hidden file called `.so`. The Makefile moves it to
build/logic/offset_search.so.

**Verilator applied the asynchronous reset only on an edge.** With RST_N low from time zero the
synchroniser started at 0. The library is built with `--x-initial-edge`.

**A synchroniser fully set by reset missed a CAL_EN that rose 20 ns after reset release.** The first
stage now has no reset, so a CAL_EN seen low at the last clock in reset and high after it is an edge.

**`let v = (a > b)` in ngspice's control language is an output redirect.** It left an empty file in
the project root. Comparisons use `gt`.

## Whole circuit

**The whole-circuit transient stopped at the second clock edge.** With every block connected and a
10 ps maximum step, the timestep collapsed to 1e-23 s at the first breakpoint after about 40 ns, on
the output branch of a logic bridge or on a node of the bias start-up leg. It ran with the DAC's code
inputs tied off, with the logic and DAC alone, and with any other maximum step tried (12, 20 and
50 ps). A smaller charge tolerance (`chgtol` 1e-15) let the typical run through but not the ff_cold
one, and a capacitor on the start-up sense node changed nothing. The 10 ps step divides the 100 ps
bridge edges and the clock's breakpoints exactly, which is the likely trigger. Every whole-circuit
bench now uses a 12 ps maximum step, still more than 30 steps per LO period, and keeps
`chgtol` 1e-15.

## Two enables in the whole circuit

`make twice` runs the whole circuit at typical from the operating point, with CAL_EN rising at
40 ns, falling at 960 ns and rising again at 1 us, and no reset in between. In the run of
21 December 2026 (schematic netlists of that day, `signoff sim signoff/panif.toml twice --corner tt`)
the first search took 0.851 us and left 2.39 mV. CAL_DONE fell 78.3 ns after the second edge, the
second search took 0.860 us and left 2.35 mV. No mismatch was drawn in this run.
