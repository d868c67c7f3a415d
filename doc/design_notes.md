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

**At the fast, hot, low-supply crossing the mixer alone gave 8.3 dB against its 9 dB row.** The
weak-inversion bias gives the mixer less current than the old core there, and the load resistors are
at their low corner. The loads went from 2.05 to 2.6 um (about 750 to 870 ohm), which gives 9.5 dB
there and moves the whole circuit from 32.0 to 33.0 dB at that crossing. They were later redrawn
at the same resistance with a larger area (next note).

**The larger mixer drop left the IF amplifier's split tails 42 mV of Vds - Vdsat at ss, 105 C, 1.62 V
with low resistors.** Slow devices raise the input pair's Vgs while low resistors raise its current,
so the tails' drains sit lowest there. The four tail slices went from W = 20 to 30 um and the
reference from 2.5 to 3.75 um, keeping the 16:1 ratio, which gives 83 mV.

**The raw IF offset's sigma was 30 mV, so 4.5 sigma (135 mV and more) overran the DAC's 122 mV span
at ss_cold.** Ten mismatch samples of a 150 ns bench (the LO running, the DAC at the reset code) were
run at tt with the kit's mismatch switched off cell by cell, by giving each cell's subcircuit
`mismatch_factor=0`. The mixer alone gave 31 mV of sigma at the IF output, the IF amplifier 11 mV,
the LO buffer 9.5 mV, and the DAC, bias and LNA under 0.4 mV. Within the mixer the two load
resistors gave almost all of it: with them quiet the mixer gave 6.4 mV. The kit's res_high_po
mismatch goes as 1/sqrt(W L), and the 1.41 x 2.6 um loads carry 0.35 V. The mixer loads are now
5.73 x 14.19 um and the IF loads 5.73 x 21.72 um, at the same resistance (877 and 1303 ohm from a
fit of R against L at each width), which brought the mixer's share to 9.4 mV, the IF amplifier's to
5.2 mV and the total to about 22 mV over ten samples. Of the LO buffer's 9.5 mV, 7.4 mV comes from its
input pair (W = 40 um at L = 0.15 um), which was left as it is.

**The comparator's offset sigma read 4.2 mV against its 4 mV row once its schematic was redrawn.**
The redraw changed no device and only reordered the netlist, so the 26 fixed-seed samples drew other
values (3.60 mV before), and the 4 um^2 input pair had never had margin. The pair is now W = 16 um at
L = 0.5 um (8 um^2), which reads 3.04 mV over the 26 samples.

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

**The DAC's span spread 2.1:1 over the corners, and the drops peaked at the fast, hot, low-supply
crossing.** With the bias core in strong inversion every current went as 1/(mobility x R^2), so the
span and every resistor drop went as 1/(mobility x R): +-97 mV at ss_cold, +-207 mV and a 23 mV least
margin at ff, 105 C, 1.62 V. The core's devices were widened to W/L = 40 (M1) and 160 (M2), near weak
inversion at 10 uA, where the current goes as n kT/q ln(K)/R and the drops as n kT/q. Tried as a
scratch edit of the netlist at tt, ss_cold and the crossing: W = 40/160 um at L = 1 gave a span ratio
of 0.77 (cold) and 1.21 (crossing) to tt, and four times those widths gave 0.77 and 1.22, so the
smaller pair was kept. R1 went from 16.7 to 4.1 um to hold 10 uA at tt, and the DAC reference from
10.4 to 9.8 units for 5 mV steps. The spans are now +-158 mV at tt, +-122 mV at ss_cold and +-189 mV
at the crossing, where the least margin is 159 mV and the IF common mode 1.02 V. The LNA draws
1.69 mA at ss_cold (1.45 mA before) and 2.69 mA at ss_hot.

**The DAC span row.** The search can only null an offset that lies inside the span. Over the ten
mismatch samples at tt the raw offset had a standard deviation of 23.9 mV (`signoff sim
signoff/panif.toml cal --corner tt`, schematic netlists of the weak-inversion bias), so 4.5 sigma is
108 mV. That is the limit of the dac_span row at every corner. The least span is 122 mV, at ss_cold.
After the load resistors were enlarged (below), forty samples of the settled raw offset at tt (the
150 ns bench with the LO running and the DAC at the reset code) gave a standard deviation of
15.1 mV, with one sample at -60 mV, and the ten samples of the cal bench gave 28 mV, with one at
-74.5 mV. The distribution has a long tail, so the limit stays at 108 mV, which is 4.5 sigma of the
forty samples with 40 mV to spare and 1.45 times the largest raw offset seen.

**DAC units had 40 mV of margin at ss_cold.** A longer reference resistor (19 um, I x R about
0.37 V) gives 79 mV or more at every corner.

**Long PMOS devices need over 1 V of Vsg.** pfet_01v8 at L = 4 has a threshold of 1.05 to 1.17 V, so
the bias PMOS devices use L = 2 and W = 32, which leaves 0.28 V of Vds at ss_cold and 1.62 V.

**The startup bench read its 90% time as zero.** Inside `.control`, `vdd` names the node vector, not
the parameter. The bench now takes the supply's last value.

**The bias restarted 1.6 us late after a short power-down at ss_cold.** Nothing discharges gate_n
while the supply is off, and at -40 C the core's diode M1 bleeds it so slowly that 0.2 to 20 us off
left 0.43 to 0.52 V on it, which the returning supply coupled up to about 0.58 V. The start-up leg
read gate_n through M11, a copy of M1, so it took that charge for a running core and held kick low
against the weak pull-up for about 1.3 us. The restart bench gave 1.76 us at ss_cold, and the
powercycle bench, which raises CAL_EN 1 us after the return, left 109.6, 127.1 and 102.3 mV over its
three samples, because the first decisions were taken on an unbiased chain. No earlier bench cycled
the supply: the startup and poweron benches start with every node at zero and the cal runs from the
operating point. The leg now reads the core's PMOS side. M21, one finger of M4, feeds a small diode
(M22), and M11, two M22 units, holds kick low once it can sink more than the pull-up gives. gate_p
follows the supply down and comes back with it, so a power-down leaves no current on that side, and
the sense node holds too little charge to matter for more than about 0.1 us.

Two versions were tried first, on the restart bench as a scratch edit of the netlist. A pull-down of
four series 0.5/20 um NMOS with their gates at vdd, in place of the diode, needed no mirror, but its
channels coupled the sense node up with the returning supply and took 0.2 us to discharge it, so the
restart took 0.77 us at ss_hot. With the diode and M11 as one M22 unit and the pull-up M10 at
L = 10 um, the restart took 0.50 us at ss_cold, where M10 gives 20 to 50 nA. M10 at L = 4 um with M11
at two units gives 0.41 us there, and M10 still carries at most 0.77 uA while the core runs (ff,
1.98 V, -40 C, high resistors), against the 3.6 uA that M11 can sink there. The sense branch draws a
quarter of the core current, 1.8 to 2.6 uA at the four corners. The bias outputs moved by less
than 0.01%.

Over the four corners and the six crossings of benches/crossings.toml, the bias settles 0.09 to
0.42 us after a ramp from zero and 0.23 to 0.45 us after a 2 us power-down. Off times of 0.2, 0.5,
5, 20 and 100 us and a fall over 10 us, run at the four corners and at ss, -40 C, 1.62 V with low
resistors, give at most 0.48 us (that crossing, 0.5 us off). After the power-down the powercycle bench leaves 1.39 to 7.25 mV over the three samples
at ss_cold. The planted fault cut_startup_leg was re-cut for the new schematic and still leaves the
core at zero current. The fixed-seed samples of the whole circuit moved, as they did with the
compacted DAC, which is what a change in the order of the instances that the seeds are assigned to
gives: in the clean-clone CI run at db182a0 the offset after calibration read 0.43 to 11.31 mV over
the 19 samples (1.02 to 14.98 mV at 88afd58) and the raw offset at tt -19.3 to 44.2 mV. A run without
mismatch was not repeated.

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

## Drawn core

**Magic's sky130 generator contacts the gate of each finger at one end only at L = 0.15 um.** The
contacts alternate between the top and bottom of the fingers. In the LO buffer a poly bar joins the
two fingers of each pair unit at one end. In the LNA both ends of the device carry a gate bus, so
every finger is contacted, at one end.

**The generator's unused single-finger gate pads broke metal1's minimum area.** Each pad is
0.29 x 0.23 um. The layout scripts widen every unused pad in the top cell.

**A via1 on a gate pad sat 0.115 um from the drain strips.** The via lands 0.045 um further out.

**Port labels on small metal4 squares broke met4.4a, and a label on a MIM plate fell into a subcell.**
Each label now sits on a metal pad of its own, painted in the top cell.

**The LNA's first LVS run found 129 transistors against 5.** Every strip that joins a finger of M1's
drain to M2's source was a net of its own. A metal2 bar across the mid strips joins them.

**Each MIM cell carries its bottom plate up to metal4 on one side, which a top-plate feed would
short.** C1, C3 and C4 are mirrored so that the strip faces away from the feed.

**A rerun in a folder that still held the cell's .mag wrote an empty GDS.** Magic loaded the old cell
without its subcells. The scripts save no .mag, and the Makefile runs each in an emptied folder.

**The drawn LNA missed S11 at ss_cold (-7.8 dB) and lost 1.3 to 2.9 dB of gain.** The extraction adds
about 50 fF from the RF input to the substrate (C1's bottom plate) and 30 fF on the gate, which
lowers the real part of the input impedance. Ls and Lg were swept on the extracted LNA at all four
corners (`signoff sim signoff/panif.toml lna_sp lna_noise --at lg_value=... --at ls_value=...`).
Ls = 0.7 nH and Lg = 6.1 nH give S11 of -11.4 dB at ss_cold and lower the noise figure at every
corner (3.79 dB at ss_hot, 2.78 dB at tt), and Ld = 2.05 nH puts the tank's peak back near
2.45 GHz at tt. The optimiser's Ls (0.498 nH) had assumed a 50 ohm real part that the lossless gate
path of the schematic never reached.

**Magic extracts every finger as its own transistor.** The LNA comes out as 254 transistors and the LO
buffer as 61, against 6 and 13 in their schematics. scripts/fold_fingers.py folds each group of
fingers with the same model, length, gate, body and diffusion nets into one instance with the summed
width, the finger count and the junction areas summed on their own nets, and names it after the
schematic's device, so that the benches' probes still reach it. Dummies, whose every terminal is on
vss, are left out. The wiring capacitors are kept as they are.

## Chain linearity

**The stretch intercept of -15 dBm is out of reach without taking gain from the mixer that its hot
crossings need.** The model bench's third-order coefficients (run of commit 6972e8b) put the mixer at
about -16 dBm and the IF amplifier at about -17 dBm referred to RF_IN at tt, and the LNA near +6 dBm,
so the two stages after the LNA set the chain's -17.5 dBm (-20.0 dBm at ff_cold). Each stage's
intercept referred to RF_IN was estimated from the block decks of the model bench (model_lna,
model_mixer, model_if, run by hand on copies of the netlist) as the power sum of sqrt(4/3 |a1/a3|)
over the gain ahead. That estimate reads about 2 dB below the model's two-tone figure at the same
corner, so it ranked the changes, and the last one was run on the model. Three changes to the mixer's
transconductor were tried:

| Change | Chain gain tt / ff_cold (dB) | Estimate tt / ff_cold (dBm) |
|---|---|---|
| as drawn, W = 40 um | 38.1 / 37.7 | -19.6 / -21.7 |
| 1. 50 ohm of source degeneration | 33.0 / 32.7 | -14.6 / -15.2 |
| 2. W = 25 um at 1.25 times the current | 36.2 / 35.2 | -17.8 / -17.3 |
| 3. W = 20 um at the same current | 34.5 / 33.7 | -15.8 / -16.0 |

At the same current the mixer's output intercept stayed within 0.5 dB whether its gain was lowered by
degeneration or by width, and W = 30 um at 1.5 times the current lowered it by 2.5 dB. That points at
the switches' headroom under the loads rather than at the transconductor, so the chain's intercept
trades about 1:1 with the mixer's gain. The third change was drawn (four fingers, the bias cell's
mixer output doubled to keep the current) and met the row on the model at every corner:
`signoff sim signoff/panif.toml model` read -14.2, -14.4, -14.3 and -14.9 dBm at tt, ss_cold, ss_hot
and ff_cold, and the mixer's own configuration passed with 10.4 to 11.7 dB. `make crossings` on it
then read 6.7 dB of mixer gain at ff_hot_low against the mixer's 9 dB row (8.3 and 8.8 dB at the two
other hot crossings) and 30.08 dB for the whole circuit against the 30 dB row, where the drawn mixer
gives 9.5 and 33.0 dB. The mixer's gain at the fast, hot, low-supply crossing had 0.5 dB to spare, so
the width was put back, and the row stays open. Reaching it needs a larger output intercept in the
mixer and the IF amplifier (lower LO common mode for the switches' headroom, more IF current, or a
feedback IF stage), not less gain.

**The LO buffer's block bench still loaded the switches with the mixer's old loads.**
benches/lo_buffer_block.sp modelled the mixer's loads as 1.41 x 2.05 um from before the loads were
redrawn for their mismatch. It now carries the drawn 5.73 x 14.19 um.

## Offset search under an RF tone

**A -65 dBm tone during the search took most of the residual budget.** With the tone at 2.442 GHz
present from the start, three tone phases left 11.8, 7.0 and 2.3 mV at tt against 2.3 mV without it,
because the LNA's 36 dB of chain gain put about 11 mV of IF tone on the comparator's input. The search
now drives lna_on low from the CAL_EN edge to its last decision, and the LNA's inverter pulls the
cascode gate to vss, which leaves the drain tank and the mixer's operating point as they were.

With the mute, `signoff sim signoff/panif.toml cal_tone --corner tt --at tone_phase=120,240` (design
of commit d5b8f94) left 2.75 and 2.69 mV, and the cal_tone run at phase 0 in an earlier state of the
same day left 2.75 mV. Without a tone the mute moves the calibrated offset by less than 0.5 mV. On
the first three mismatch samples at tt, with the LNA and LO buffer extracted, a copy with lna_on tied
high left +14.63, -0.57 and -0.69 mV and the muted circuit +15.07, -0.82 and -0.20 mV (signed values
read from the two runs' records with scripts/ifmeas.py).

## Real-number model

**The model's comparator noise read zero after the comparator was redrawn.** benches/model_comparator.sp
held and probed the input pair's drains by their old names (xdut.p, xdut.q), which the redrawn
schematic netlisted as net4 and net5, so the hold resistors sat on two new floating nodes and .noise
measured nothing. The nets now carry wire labels (integration_p, integration_n), the bench uses them,
and scripts/modelmeas.py fails on a zero noise density. With the noise in, `signoff sim signoff/panif.toml model` at the four
corners (design of commit c456ef5 with the labels) read 0.24 to 0.35 mV of comparator noise and a
largest residual of 21.6 mV, at tt.

**An aborted .noise left the previous analysis's data in the output.** ngspice wrote the last plot
again after "Noise input source has no AC value", so a noise figure could be read from an AC run.
scripts/modelmeas.py treats "aborted", "Error" and "Transient op" in any block deck's log as a failed
run.

**A two-tone fit with 10 dB of backoff read the intercept 0.6 dB high.** Its own unit test showed
the bias. The fit now uses only levels at least 25 dB below the intercept.

**The DAC's transient bench read a least step of 0.91 because the DAC had not settled within its
125 ns hold.** The switch drivers' inverters run from the DAC's `ibias` node, so each code step takes
their gate charge from the reference branch. That node drops by 20 to 40 mV, the mirror gate follows
by up to 6 mV, and every unit current sags by up to 4% and recovers with a time constant of about
57 ns. The error scales with the output, so it was largest after the carries into codes 48 and 16
and could not be seen at mid-scale, where the bench used to read its 3.7 ns settling time. Copies of
the bench run by hand at tt showed the cause. A 477 ns hold read 0.998 over the last tenth, as the
operating points do, and so did the 125 ns hold with the driver inverters fed from a separate stiff
rail at the same voltage. A 10 ps time step, 1 ns code edges, a 1 ohm code source and the IF
amplifier with the bias cell in place of the 1.3 kohm loads each moved the figure by 0.001 or less.
Holds of 375 and 500 ns stopped with 'timestep too small' at a code edge, so that run used 2^-21 s.

The bench now takes its steps from an operating point at every code, and measures against those
levels the settling after each code step and the error left at the comparator's strobe, three clocks
after the step. `signoff sim signoff/panif.toml dac_step --corner tt`, at commit 9c8c8d0 with the
changes that add this note, reads a least step of 0.998, 80.8 ns to settle within 0.77 uA (1 mV at
the IF) and 0.61 uA (0.80 mV) left at the strobe after the carry into code 48. ss_hot is the worst
corner at 88 ns and 0.72 uA. The search sees the same sag. A copy of the model bench's circuit (bias
cell, mixer and IF amplifier, LO idle) driven through all 32 search paths at tt was 1.57 mV from the
settled IF output two clocks after a step and 0.92 mV at the strobe, both on the first step from
code 32 to 16, which misses the 1 mV within two clocks that the IF output needs. Four times the
capacitance on `ibias` only raised the least step at the strobe from 0.86 to 0.90 and left the end of
the hold less settled, and four times on the mirror gate lowered it to 0.84, because the charge still
comes out of the reference current.

The driver inverters now run from `drive`, the top of a replica of the reference stack (R2, M8, M9
repeat R1, M2, M1) with its own 30 x 30 um MIM capacitor. Its 20 uA comes from a copy of M1 (M7)
through a PMOS mirror (M5, M6), so the replica takes its current from the unit gate's level without
loading it, and the drivers' gate charge never reaches `ibias`. It costs 40 uA (72 uW). With it,
`signoff sim signoff/panif.toml dac_step` at each corner (this change, 22 December 2026) read 3.4 to
5.4 ns to settle within 0.77 uA and at most 0.009 uA left at the strobe, with the least step 0.995 to
0.999. The mirror's output keeps 74 mV past Vdsat at ss_hot (1.62 V) and 149 mV at ss_cold, read from
an operating point of the same bench. The row dac_settle now holds the settling within two clocks.

## Cells for two channels

**The mixer's NMOS feed switch did not turn on at ss, -40 C.** The enable opens the transconductor's
gate feed at the ibias end, where the shared reference sits at 0.85 V at tt and 0.92 V at ss_cold, and
the switch's gate only reaches vdd. A 1/0.15 um NMOS had 58 mV of overdrive at tt, was 284 mV below
threshold at ss_cold (21.6 Mohm) and took 77 us to wake the gate there, against 0.21 us at tt. A
4/0.15 um PMOS beside it, driven by the inverted enable, makes a transmission gate, which wakes the
gate in 3.0 us at ss_cold on the schematic (3.3 us extracted) and 0.29 us at ss_hot. The mixer gain
row moved by less than 0.01 dB at every corner. The IF amplifier's tail feed was built as a
transmission gate from the start.

**Waking one mixer pulls the other's tail.** When the Q mixer is enabled, its 1 pF gate node charges
from the shared ibias node, and the enabled mixer's tail dips for 0.1 to 0.3 us, by 27% at tt and
2.6% at ss_cold (pair deck outside the repository, schematic and extracted). The wait after an IQ_EN
change must cover this dip and the 3 us wake at ss_cold.

**The Q bias outputs slowed the bias start-up.** The two new 64 um mirrors add about 2 pF on gate_p,
and start_us went from 0.219 to 0.298 us at tt and from 0.382 to 0.467 us at ss_cold. Shrinking the
mirrors in a scratch copy restored 0.219 us, and doubling the start-up injector did not help. The cost
is accepted, because switching the outputs at their gates would kick gate_p (R25), and the 1 us wait
before CAL_EN keeps its margin. Each Q output is steered between its pin and a dump to vss, so the
mirror stays saturated in both states. On a q_on edge gate_p moved 0.34 mV at tt and the LNA's bias
current peaked at 1.4% for under a nanosecond (displacement current) and was within 0.2% after 5 ns.
The steering switch takes 40 to 70 mV of the mirror's Vds, so ib_lo_q runs about 0.9% below ib_lo.

**xschem orders a subcircuit's ports by the order of the pins in the file.** The q_on pin had to be
placed after the two Q output pins. A net name written only in a wire's lab field is not kept, so
the steering nodes carry their own labels.

**ngspice prints a PMOS's Vds and Vdsat positive.** The first headroom run with the DAC drivers'
replica expected negative values and failed on XM5 at 1.29 V. The margin is now taken from the
magnitudes with the sign of Vdsat, so a device that conducts backwards still reads below zero.

**The drivers' replica mirror had 43 mV of margin at ff, 105 C, 1.62 V.** With the replica in the
headroom figure (R28), M6 (W = 16) read 43.1 mV at that crossing and 60.0 mV at ss_hot. Its Vds is the
supply less the drive level, which the replica must hold, so M5 and M6 went to W = 32 (nf = 4) at the
same length, which lowers Vdsat from 0.300 to 0.220 V and gives 108.4 mV at the crossing. \`make
crossings\` then found 51.8 mV on M6 at ss, 105 C, 1.62 V with low resistors, the least margin of the
receiver there, so M5 and M6 went to W = 64 (nf = 8), which gives 79.6 mV at that crossing, 155 mV at
ff, 105 C, 1.62 V, and leaves dac_step's settling at 3.0 to 5.0 ns over the corners.

**The compacted DAC's steps spread more at the process corners.** The kit scales a corner's threshold
shift by (0.035 x 7/W + 0.965) on a device's total width, so a 1 um LSB moves about 1.21 times the base
figure and the 32-finger MSB about 0.97 times. With separate 1 um units every bit shared the factor.
The mid-code step now reads 1.13 of the mean at ss_cold and 0.86 at ff_cold in dac_step, and the
largest step 1.155 on the model at ss_cold, inside the 0.5 to 1.5 rows. The cause was read from the
kit's expression and not simulated on its own. One cal run at tt took 123 CPU seconds with the
compacted DAC against 211 s before (this machine, shared with other runs at the time).

**The worst offset after calibration rose from 6.9 to 15.0 mV.** In the clean-clone CI run at
c2ecc41 the cal bench's tt sample 5 ended at 14.97 mV. Its IF record shows the search's trial levels
at 85.7, 45.1, 24.9, 14.8 and 9.7 mV, each step half the last, and the comparator called 9.7 mV below
zero and 14.8 mV above it. Its threshold in that sample therefore lies 9.7 to 14.8 mV off, about 3.5
sigma of the comparator's 3.04 mV, and the DAC and the search did what they should. The mismatch draws
moved because the compacted DAC changed the order of the instances that the seeds are assigned to. A
cal run without mismatch gave 2.71 mV before the cells for two channels (41cb09e) and 2.64 mV after
(c2ecc41), so the circuit's own residual did not move. The row keeps 15 mV of margin, and the
residual budget of the plan (23 mV) takes three sigma of the comparator, which this sample exceeds.

**The I/Q pair's gain match is set by the mixers' transconductors.** `make match` at commit 3caebc1
(two drawn LO buffers in quadrature, two drawn mixers on one shared reference, two IF amplifiers on
one shared reference, 30 samples) gave a gain ratio sigma of 0.111 dB and a phase sigma of 0.30
degrees at tt, and 0.139 dB and 0.41 degrees at ss_cold. That is 33.4 and 31.3 dB of image rejection
at three sigma (mean plus three sigma of each error), against 30 dB. The IF pair alone gave 0.035 dB
over 40 samples. The gain figure is above the plan's 0.1 dB for both pairs together, so the devices
that set the ratio were found one by one: a threshold shift on one device of the I channel at a time,
with the mixer extracted, at tt. Scaled to each device's threshold sigma from the kit's expression,
the transconductor (1.90 mV) moves the ratio by 0.053 dB and 0.13 degrees, the LO buffer's 4 x 0.5 um
reference (2.80 mV) by 0.020 dB and 0.10 degrees, and the switches and the shared references by less
than 0.002 dB. With the schematic mixer the transconductor moves the phase only half as much, and 30
samples with every cell on its schematic gave 0.075 dB and 0.17 degrees, so the extracted mixer's
wiring capacitance on the tail makes the phase follow the transconductor's current. Three attempts
were run as scratch edits with 30 samples each at tt, none of which improved the match:

1. The transconductor at four times the area (W = 80, L = 0.3, same W/L), all schematic: 0.067 dB and
   0.18 degrees against 0.075 dB and 0.17 degrees. Its larger drain adds capacitance on the tail,
   which costs back the phase that the smaller threshold sigma saves.
2. The LO buffer's loads at 5.73 um wide (L = 4.06 um for the same 302 ohm), extracted mixer:
   0.097 dB and 0.26 degrees against 0.098 dB and 0.27 degrees.
3. The LO buffer's reference at four and sixteen times the area with longer gates (8/1 and 16/2 um),
   extracted mixer: 0.13 and 0.17 dB. The longer diode no longer matches the tails' 0.5 um, so the LO
   buffer's current fell and the channel gain with it.

The cells therefore stay as drawn. The pair meets 30 dB at three sigma at both corners, with the
transconductors taking most of it, as the plan estimated.

## Offset search over two channels

**q_on taken from the second synchroniser stage could fall on the edge that raised the Q
comparator's clock.** The search stopped on a mode change one edge after q_on moved, so when the
synchronised IQ_EN fell on the edge that ends phase 2, cmp_clk_q rose while the Q channel was turning
off. It was found by reading the RTL while the bench around the model was brought to two
channels, and no sequence of either testbench placed a change on that edge. q_on and the search's mode now come from a
third stage, which loads on the same edge as the stop, so the new mode, the falling CAL_DONE, the Q
code's return to mid-scale and the stopped comparator clocks all take one edge.

**A direct hand-over from the IQ_EN pin to its synchroniser undoes a change made just after
release.** q_on follows the pin while RST_N is low and the synchronised pin from the third CLK edge
after release. A pin change in the first three periods reaches q_on at once, and the synchroniser,
which still holds the old level, takes it back for up to two periods. Loading the synchroniser from
the pin in reset would avoid the pulse, but needs flops with a data-dependent asynchronous set and
reset. The pin is a mode input, so the datasheet asks for it to be held for three CLK periods after
release instead, and the testbench changes it only after the third edge.

**The first testbench did not tell which edge hands q_on over.** With q_on taken from the
synchroniser one edge earlier or one edge later, every sequence still passed, because the pin stood
still around each release. The reset sequence now moves the pin in reset and back 4 ns before
release, after the last clk edge in reset, which catches the early hand-over. A new sequence changes
the pin between the third and fourth edges after release, which catches the late one.

**Icarus 12 crashes on a queue passed to a task as an input.** The testbench's strobe check took the
I or Q channel's queues as arguments, and vvp stopped with a segmentation fault. It now takes a flag
and reads the module's queues.

**Icarus 12 rejects some SystemVerilog forms in testbenches.** An array of two-element offset pairs,
output ports bound to an element of an unpacked array in a generate loop, and an element of an
integer array as the seed of `$dist_normal` all failed. The pairs are two plain arrays, the reset
test has two named copies of the search (IQ_EN low and high), and the bench around the model keeps
one named seed for each channel's die and noise draws.

**The planted fault of the search no longer applied.** Its patch carried the old line numbers and
context of the one-channel search. It was cut again against the new file, with the same bug.
