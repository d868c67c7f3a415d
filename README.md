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
IF offset. A constant-gm bias with a start-up leg feeds every block. The LNA is sized by the
drain-current-constrained noise optimisation with finite inductor Q of Deng's dissertation, Design
Techniques for High-Frequency CMOS Integrated Circuits (UC Berkeley 2010), Chapter 1.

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
xschem, Verilator, Icarus Verilog, Python 3 with NumPy) and the kit under `$PDK_ROOT`. You also
need `signoff`, the sign-off command of this project, which runs every bench at every corner and
holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make typ` | runs the whole circuit at typical: the offset search, then a -50 dBm tone 2 MHz above a 2.44 GHz LO |
| `make test` | builds the netlists and the search's Verilator model, runs the project's tests, runs `signoff run` on every configuration, and prints the open items and the CPU time of one frontend and one cal run |
| `make corners` | runs the short benches and the whole circuit at every corner, without mismatch |
| `make mc` | runs the offset search over the fixed-seed mismatch samples |
| `make cal` | runs the start-up search from a supply ramp and from the operating point, at typical |
| `make twice` | runs two CAL_EN edges without reset in the whole circuit, at typical |

## Files

| Folder | Contents |
|---|---|
| xschem | leaf schematics (lna, lo_buffer, mixer, if_amp, bias, comparator, dac) |
| spice | top level (`panif.spice`), off-core coils, the search in d_cosim |
| rtl | offset search and its d_cosim wrapper |
| benches | ngspice decks |
| scripts | LNA optimiser, IF measurements |
| tests | unit tests, the search's testbench, cases, planted faults |
| signoff | configuration, the specification's locked limits, the list of open items |
| doc | design review, design notes |
