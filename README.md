# Panif

Panif is a 2.4 GHz low-IF receiver front end in SKY130 for a Bluetooth-class radio. It takes the
50 ohm antenna port down to a differential 2 MHz IF and nulls its own IF offset every time it is
enabled. It runs from one supply of 1.62 to 1.98 V over -40 to 105 C.

```
              Lg      +-----+      +-------+      +--------+
 RF_IN --pad--coil--->| LNA |----->| mixer |----->| IF amp |---+--------------> IF_P, IF_N
            (Ls, Ld)  +-----+      +-------+      +--------+   |                (1 pF each)
                         ^          ^  ^  RC pole        ^      |  +------------+
                         |          |  |                 | DAC  +->| comparator |
 LO_P, LO_N ---------------> LO buffer              +-----+       +------------+
                         |                          | DAC |<---code---+     | decision
                   +-----------+                    +-----+           |     v
                   | const-gm  |--- bias currents to every block   +-------------+
                   | bias      |                                   | offset      |<-- CLK, RST_N,
                   +-----------+                                   | search (SV) |    CAL_EN
                                                                   +-------------+--> CAL_DONE
```

An inductively degenerated cascode LNA drives a single-balanced mixer whose switches are driven by
an LO buffer. The mixer's resistive loads carry a capacitor whose pole passes the IF and strips the
LO. A resistively loaded IF amplifier follows. A StrongARM comparator reads the IF output, and a
6-bit current-steering DAC, set by a successive-approximation search in SystemVerilog, cancels the
IF offset. The search mutes the LNA while it runs, so an RF signal at the input cannot move its
decisions. A constant-gm bias with a start-up leg feeds every block. Its core runs near weak
inversion, so its current goes nearly as absolute temperature over a poly resistor, and every drop
across a poly load, the DAC's span among them, tracks the loads and depends little on mobility. The LNA
is sized by the drain-current-constrained noise optimisation with finite inductor Q of Deng's
dissertation, Design Techniques for High-Frequency CMOS Integrated Circuits (UC Berkeley 2010),
Chapter 1, and its off-core coils are retuned on its extracted layout.

The cells are ready for a quadrature pair. Two mixers can share one bias reference, and so can two
IF amplifiers, each behind an enable that opens its transconductor's or tails' gate feed and pulls the
gate to vss. The bias cell has switched outputs for a second LO buffer and a second DAC, steered in
their drains so that switching them leaves the other currents alone. The offset search runs one or both
channels: its IQ_EN input powers the Q channel through q_on, and one state machine searches both
codes at once. The top level still has one channel, with these enables on, the second outputs off
and the search's IQ_EN tied low. `make match` measures how closely two channels built from these
cells match (design notes, Cells for two channels).

The LNA, the LO buffer and the mixer are drawn in Magic. Every whole-circuit bench runs them as
their extracted netlists, with each device's parallel fingers folded back into one instance and
every wiring capacitor kept. The IF amplifier, bias, comparator and DAC are simulated from their
schematics.

| LNA | LO buffer | Mixer |
|---|---|---|
| ![LNA layout](doc/lna_layout.png) | ![LO buffer layout](doc/lo_buffer_layout.png) | ![Mixer layout](doc/mixer_layout.png) |

The pictures are drawn from the GDS by scripts/layout_png.py (`make layout-plots`).

## Using Panif

Apply the supply, wait at least 1 us after it passes 90% before you raise CAL_EN, and run the LO at
its specified level from at least 100 ns before CAL_EN rises until CAL_DONE. The RF input may carry
up to -65 dBm during the search. CAL_DONE rises 27 or 28 clocks (844 to 875 ns at 32 MHz) after the
CAL_EN edge. Each further CAL_EN rising edge clears CAL_DONE and searches again. The CAL_EN low time
counts only while CLK runs, so if CLK is stopped during reset, raise CAL_EN no sooner than two CLK
periods after CLK starts.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RF_IN | input | 50 ohm antenna port, DC-blocked inside the LNA |
| LO_P, LO_N | input | 2.44 GHz LO, 300 mV peak per side from 50 ohm |
| CLK | input | 32 MHz calibration clock |
| RST_N | input | active-low reset of the offset search |
| CAL_EN | input | each rising edge starts the offset search |
| CAL_DONE | output | high from the end of a search until the next CAL_EN edge or reset |
| IF_P, IF_N | output | differential IF, 1 pF to ground on each side |

## Results

The figures below come from `.ci/run` (which runs `make test`) on a clean clone of commit db182a0,
run on 23 December 2026 with an empty HOME. It passed in 33 minutes of wall time on 8 cores, and
`signoff run signoff/panif.toml` ended SIGNOFF PASS, with the stretch row iip3 printed as missed.
The LNA, LO buffer and mixer are simulated as their extracted layouts and the other cells as
schematics, so every figure of the receiver is marked "extracted core". signoff's own report says
"on the schematic" for these rows because each bench also holds the cells that are not drawn. The
typical corner is 1.8 V and 27 C. The worst case covers the four corners of the specification (tt,
ss_cold, ss_hot, ff_cold) and the fixed-seed mismatch samples of the rows that have them. The noise
figure is a .noise estimate.

| Row | Limit | Typical | Worst case | Source | Status |
|---|---|---|---|---|---|
| LNA noise figure at 2.44 GHz (nf) | at most 5.0 dB | 2.78 dB | 3.79 dB (ss_hot) | extracted core, .noise | met |
| S11, 2.40 to 2.48 GHz (s11) | at most -8 dB | -13.1 dB | -11.4 dB (ss_cold) | extracted core | met |
| Conversion gain, RF pin to IF (conv_gain) | at least 30 dB | 38.0 dB | 37.8 dB (ss_cold) | extracted core | met |
| IF offset after calibration (offset, offset_mc) | at most 30 mV | 0.43 to 10.61 mV (10 samples) | 11.31 mV (ff_cold, sample 2) | extracted core | met |
| IF offset before calibration (printed) | none | -19.3 to 44.2 mV (10 samples) | | extracted core | printed |
| Calibration time (cal_time) | at most 1.5 us | 0.851 us | 0.851 us | extracted core | met |
| Supply power (power) | at most 23 mW | 12.0 mW | typical only | extracted core | met |
| Offset after a power-up record (function_typ) | at most 30 mV | 2.68 mV | typical only | extracted core | met |
| Model against transistors (model_gain) | at most 1 dB | 0.11 dB | 0.21 dB (ss_cold) | model and extracted core | met |
| LNA stability, least mu to 30 GHz (lna_stability) | at least 1 | 1.003 | 1.002 (ss_hot) | extracted core | met |
| Bias start-up (startup) | at most 5 us | 0.259 us | 0.421 us (ss_cold) | schematic | met |
| Logic bench, reset test, routing of the search over two channels (logic_bench, logic_reset, logic_route) | 0 | 0, 0, 0 | | RTL, routed layout | met |
| Setup and hold slack at the slow and fast corners (logic_setup, logic_hold) | at least 0 | 17.40 ns, 0.182 ns | | routed layout | met |
| Noise figure stretch (nf_typ) | at most 3.5 dB | 2.78 dB | typical only | extracted core, .noise | met |
| IIP3 stretch (iip3) | at least -15 dBm | -17.5 dBm | -20.0 dBm (ff_cold) | model | missed |

The project adds rows of its own, which CI holds in the same way.

| Row | Limit | Typical | Worst case |
|---|---|---|---|
| Least Vds - Vdsat, DAC at code 0 and 63 and over LO cycles (headroom) | at least 50 mV | 143 mV | 104 mV (ss_cold) |
| The same at ff, 105 C, 1.62 V with low resistors (headroom_hot_low) | at least 50 mV | | 155 mV |
| Half the DAC's span (dac_span) | at least 108 mV | 158.6 mV | 127.2 mV (ss_cold) |
| Bias start-up against the 1 us wait before CAL_EN (startup_wait) | at most 1 us | 0.259 us | 0.421 us (ss_cold) |
| Bias restart after a 2 us power-down, against the same wait (restart_wait) | at most 1 us | 0.251 us | 0.413 us (ss_cold) |
| Offset after calibration, CAL_EN 1 us after a 2 us power-down (offset_powercycle) | at most 30 mV | ss_cold only | 7.25 mV (ss_cold, 3 samples) |
| Offset after calibration with a -65 dBm tone during the search (offset_tone) | at most 30 mV | 2.72 mV | typical only |
| Comparator offset sigma (comparator_sigma) | at most 4 mV | 3.04 mV (26 samples) | typical only |
| Largest residual over 10,000 drawn offsets on the model (convergence) | at most 30 mV | 21.6 mV | 22.4 mV (ss_hot) |
| The same with a -65 dBm tone of random phase (convergence_tone) | at most 30 mV | 23.9 mV | 23.9 mV (tt) |
| Least and largest DAC step over 64 codes (dac_steps_low, dac_steps_high) | 0.5 to 1.5 of the mean | 0.998, 1.001 | 0.860 (ff_cold), 1.155 (ss_cold) |
| DAC settling within 1 mV after every code step (dac_settle) | at most 62.5 ns | 3.5 ns | 5.0 ns (ss_cold) |

The LNA draws 2.45 mA at typical, 1.68 mA at ss_cold, 2.66 mA at ss_hot and 2.38 mA at ff_cold,
because the bias holds the drops across its poly resistors, not the current. Five planted faults are
caught: a cut start-up leg (startup), a DAC MSB of 31 fingers (dac_steps_low, while model_gain
passes), a search that ignores an enable during a search and one that holds q_on low in reset
(both logic_bench), and a switch finger of the mixer on the wrong LO phase (LVS of
signoff/mixer.toml). The same run printed 284 CPU seconds for one frontend run, 186 for one cal run
and 434 for one poweron run at typical, and its three powercycle runs at ss_cold took 561 to 572 s
each (their cputime.txt). These times move with the machine's load: two cal runs at typical outside CI, at commits c22b374 and
0266877, took 118 and 127 s. The three drawn cells pass their own configurations (DRC in KLayout's
deck and Magic's full rules, LVS, extraction and one row each). The crossings of the operating
ranges are in doc/crossings.md, the review's findings in doc/design_review.rst and the failures met
on the way in doc/design_notes.md. `make core`, `make typ`, `make cal`, `make corners`, `make model`
and `make mc` were last run at commit 35a1877, before the cells for two channels, on 8 cores (30,
243, 412, 306, 192 and 534 s of wall time), and were not run again since. `make datasheet` was run
at commit b3c5ac9 (its plot step again by hand after Matplotlib was installed), and its row figures
were the same as those of the CI run at c2ecc41, the commit before the replica mirror's last resize
and the crossings. `make match` and `make match-dac` were run at commits 3caebc1 and 3f05367, and
their figures are in the design notes and the datasheet. The datasheet, doc/datasheet.md, gives the
figures as a user guide, with its plots.

## Commands

You need the tools of the SKY130 analog flow on your PATH (ngspice 45 with XSPICE and d_cosim,
xschem, Magic, Netgen, KLayout, Verilator, Icarus Verilog, Yosys with read_slang, OpenROAD and the
OpenROAD flow scripts in `$FLOW_HOME`, Python 3 with NumPy, and Matplotlib for `make datasheet`) and
the kit under `$PDK_ROOT`. You also need `signoff`, the sign-off command of this project, which runs
every bench at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make typ` | runs the whole circuit at typical: the offset search, then a -50 dBm tone 2 MHz above a 2.44 GHz LO |
| `make test` | builds the netlists, the layouts, their folded extractions and the search's Verilator model, runs the project's tests, runs `signoff run` on every configuration, and prints the open items and the CPU time of one frontend, cal and poweron run |
| `make core` | draws the LNA, LO buffer and mixer in Magic and signs off each alone (DRC, LVS, extraction and its own row) |
| `make corners` | runs the short benches and the whole circuit at every corner, without mismatch |
| `make crossings` | runs the shortest bench of each block at the crossings of the supply, temperature and process ranges (doc/crossings.md) |
| `make mc` | runs the offset search over the fixed-seed mismatch samples |
| `make match` | runs the I/Q matching benches (two LO buffers in quadrature, two mixers and two IF amplifiers on shared references) over 30 mismatch samples at tt and ss_cold, the IF amplifier pair over 40 at tt and the Q channel switched off, and prints the spread and the image rejection at three sigma |
| `make match-dac` | runs one DAC unit against one 32-finger bit over 100 mismatch samples and compares their match with the PDK's expression |
| `make cal` | runs the start-up search from a supply ramp and from the operating point, at typical |
| `make twice` | runs two CAL_EN edges without reset in the whole circuit, at typical |
| `make sar` | runs the search's own testbench, its reset test and its bench around a real-number model in Icarus |
| `make flow` | takes the search through the OpenROAD flow on sky130_fd_sc_hd and prints violations and slack |
| `make datasheet` | runs the LNA, whole-circuit and model benches at every corner and the chain's gain over IF frequency at typical, and draws the datasheet's plots into doc/ |
| `make layout-plots` | draws the pictures of the three layouts into doc/ |

## Files

| Folder | Contents |
|---|---|
| xschem | leaf schematics (lna, lo_buffer, mixer, if_amp, bias, comparator, dac) |
| layout | Magic scripts of the drawn cells (lna, lo_buffer, mixer) |
| spice | top level (`panif.spice`), off-core coils, the search in d_cosim |
| rtl | offset search and its d_cosim wrapper |
| flow | OpenROAD flow configuration, constraints and run script of the search |
| benches | ngspice decks, and the configurations of the crossings and of the datasheet's own runs |
| scripts | LNA optimiser, measurements, the finger fold, plots |
| tests | unit tests, the search's testbenches, cases, planted faults |
| signoff | configurations, the specification's locked limits, the list of open items |
| doc | design review, design notes, crossings, plots |
