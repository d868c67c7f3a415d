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
inversion, so its current goes as absolute temperature over a poly resistor, and every drop across
a poly load, the DAC's span among them, tracks the loads and no longer depends on mobility. The LNA
is sized by the drain-current-constrained noise optimisation with finite inductor Q of Deng's
dissertation, Design Techniques for High-Frequency CMOS Integrated Circuits (UC Berkeley 2010),
Chapter 1, and its off-core coils are retuned on its extracted layout.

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
CAL_EN edge. Each further CAL_EN rising edge clears CAL_DONE and searches again.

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

The figures below come from `.ci/run` (which runs `make test`) on a clean clone of commit
31fd535, run on 21 December 2026. Every block is simulated from its schematic with estimated wire
loads, none is drawn yet, and the noise figure is a .noise estimate. The typical corner is 1.8 V and
27 C. The worst case covers the four corners of the specification (tt, ss_cold, ss_hot, ff_cold)
and the fixed-seed mismatch samples of the rows that have them.

| Row | Limit | Typical | Worst case | Status |
|---|---|---|---|---|
| LNA noise figure at 2.44 GHz (nf) | at most 5.0 dB | 2.46 dB | 3.31 dB (ss_hot) | met on the schematic |
| S11, 2.40 to 2.48 GHz (s11) | at most -8 dB | -13.0 dB | -10.3 dB (ss_cold) | met on the schematic |
| Conversion gain, RF pin to IF (conv_gain) | at least 30 dB | 38.0 dB | 36.0 dB (ss_cold) | met |
| IF offset after calibration (offset, offset_mc) | at most 30 mV | 2.2 to 3.0 mV (3 samples) | 11.5 mV (tt, sample 10 of 10) | met |
| IF offset before calibration (printed) | none | -43.1 to 37.1 mV (10 samples) | -64.3 mV (ss_hot) | printed |
| Calibration time (cal_time) | at most 1.5 us | 0.851 us | 0.851 us | met |
| Supply power (power) | at most 23 mW | 11.9 mW | typical only | met |
| Offset after a power-up record (function_typ) | at most 30 mV | 2.32 mV | typical only | met |
| LNA stability, least mu (lna_stability) | at least 1 | 1.025 | 1.018 (ss_hot) | met |
| Bias start-up (startup) | at most 5 us | 0.306 us | 0.519 us (ss_cold) | met |
| Least Vds - Vdsat (headroom, project row) | at least 50 mV | 145 mV | 79 mV (ss_cold) | met |
| Comparator offset sigma (comparator_sigma, project row) | at most 4 mV | 3.60 mV (26 samples) | typical only | met |
| Model against transistors (model_gain) | at most 1 dB | | | open: no model yet |
| Noise figure stretch (nf_typ) | at most 3.5 dB | 2.46 dB | typical only | met |
| IIP3 stretch (iip3) | at least -15 dBm | | | open: no model yet |

The LNA draws 2.49 mA at typical, and 1.45 mA at ss_cold because the bias holds gm rather than
current. The same run printed 261 CPU seconds for one frontend run and 191 for one cal run at
typical. The rows of the offset search's logic (logic_bench, logic_reset, logic_route,
logic_setup, logic_hold) are open, and `signoff/pending` lists them with everything else that is not
built yet.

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
| `make cal` | runs the start-up search from a supply ramp and from the operating point, at typical |
| `make twice` | runs two CAL_EN edges without reset in the whole circuit, at typical |
| `make sar` | runs the search's own testbench, its reset test and its bench around a real-number model in Icarus |
| `make flow` | takes the search through the OpenROAD flow on sky130_fd_sc_hd and prints violations and slack |
| `make datasheet` | runs the LNA and whole-circuit benches at every corner and draws the datasheet's plots into doc/ |
| `make layout-plots` | draws the pictures of the three layouts into doc/ |

## Files

| Folder | Contents |
|---|---|
| xschem | leaf schematics (lna, lo_buffer, mixer, if_amp, bias, comparator, dac) |
| layout | Magic scripts of the drawn cells (lna, lo_buffer, mixer) |
| spice | top level (`panif.spice`), off-core coils, the search in d_cosim |
| rtl | offset search and its d_cosim wrapper |
| flow | OpenROAD flow configuration, constraints and run script of the search |
| benches | ngspice decks, and the crossings' configuration |
| scripts | LNA optimiser, measurements, the finger fold, plots |
| tests | unit tests, the search's testbenches, cases, planted faults |
| signoff | configurations, the specification's locked limits, the list of open items |
| doc | design review, design notes, crossings, plots |
