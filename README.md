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

RESULTS_TABLE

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
