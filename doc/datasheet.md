# Panif datasheet

Panif is a 2.4 GHz low-IF receiver front end in SKY130 for a Bluetooth-class radio. It takes a
50 ohm antenna port down to a differential 2 MHz IF with about 38 dB of voltage gain, and it nulls
its own IF offset each time you enable its calibration. It runs from one supply of 1.62 to 1.98 V
over -40 to 105 C.

```
              Lg      +-----+      +-------+      +--------+
 RF_IN --pad--coil--->| LNA |----->| mixer |----->| IF amp |---+--------------> IF_P, IF_N
            (Ls, Ld)  +-----+      +-------+      +--------+   |                (1 pF each)
                         ^  mute    ^  ^  RC pole        ^      |  +------------+
                         |          |  |                 | DAC  +->| comparator |
 LO_P, LO_N ---------------> LO buffer              +-----+       +------------+
                         |                          | DAC |<---code---+     | decision
                   +-----------+                    +-----+           |     v
                   | const-gm  |--- bias currents to every block   +-------------+
                   | bias      |                                   | offset      |<-- CLK, RST_N,
                   +-----------+                                   | search (SV) |    CAL_EN
                                                                   +-------------+--> CAL_DONE
```

The gate, source and drain coils of the LNA (Lg = 6.1 nH, Ls = 0.7 nH, Ld = 2.05 nH, each with a Q
of 10 at 2.44 GHz) are outside the drawn core. Every figure below whose text names no other run
comes from one run of `.ci/run` (`make test`) on a clean clone of commit db182a0 on 23 December
2026. The LNA, LO buffer and mixer were simulated as their extracted layouts and the IF amplifier,
bias, comparator and DAC as schematics. Figures marked "model" come from the real-number model,
whose parameters that same run measured on the transistors at each corner.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RF_IN | input | 50 ohm antenna port, DC-blocked inside the LNA |
| LO_P, LO_N | input | 2.44 GHz LO, AC-coupled inside the LO buffer |
| CLK | input | 32 MHz calibration clock, rail to rail |
| RST_N | input | active-low reset of the offset search, asserted asynchronously |
| CAL_EN | input | each rising edge, synchronised to CLK, clears CAL_DONE and starts a search |
| CAL_DONE | output | high from the end of a search until the next CAL_EN rising edge or reset |
| IF_P, IF_N | output | differential IF, each side loaded by 1 pF to ground and the comparator |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 105 | C |
| LO frequency | | 2.44 | | GHz |
| LO level, each side from 50 ohm | | 300 | | mV peak |
| Calibration clock | | 32 | | MHz |
| Wait from the supply at 90% to the CAL_EN rising edge | 1 | | | us |
| LO running before the CAL_EN rising edge, and until CAL_DONE | 100 | | | ns |
| RF input level during a search | | | -65 | dBm |

The bias settles within 0.48 us of the supply reaching 90% at every corner and crossing that was
run, from a ramp and after a power-down, which the 1 us wait covers. Apply the same wait after a
power-down of any length. After 2 us off at ss, 1.62 V, -40 C, a search started 1 us after the
supply's return left 1.4 to 7.2 mV over three mismatch samples. These figures come from the startup,
restart and powercycle benches at commit 52dcb9c, with the restart swept over off times of 0.2 to
100 us and a 10 us fall. The search mutes the LNA from the CAL_EN edge to its last decision,
so a signal at the allowed level cannot move its result. The switching pair's offset differs between
a static and a running LO, so keep the LO running through the whole search.

## Electrical characteristics

Minimum and maximum are over the four corners (tt at 1.8 V and 27 C, ss at 1.62 V and -40 C, ss at
1.62 V and 105 C, ff at 1.98 V and -40 C), with the fixed-seed mismatch samples where the row
has them.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| LNA noise figure at 2.44 GHz | 1.94 | 2.78 | 3.79 | dB | extracted core, .noise estimate |
| S11, 2.40 to 2.48 GHz | | -13.1 | -11.4 | dB | extracted core |
| Conversion gain, RF pin to IF | 37.8 | 38.0 | 38.0 | dB | extracted core |
| IF offset after calibration, magnitude | | | 11.3 | mV | extracted core, 19 mismatch runs |
| IF offset before calibration, ten samples at tt | -19.3 | | 44.2 | mV | extracted core |
| Calibration time, CAL_EN edge to CAL_DONE | | 0.851 | 0.851 | us | extracted core |
| Supply power while receiving | | 12.0 | | mW | extracted core |
| Input third-order intercept | -20.0 | -17.5 | -17.2 | dBm | model |
| DAC span, half range at the IF output | 127 | 159 | 195 | mV | extracted core |
| DAC step | 4.0 | 5.0 | 6.2 | mV | extracted core |
| DAC settling within 1 mV after a code step | 3.0 | 3.5 | 5.0 | ns | schematic |
| Bias start-up, from a supply ramp or after a power-down | 0.09 | 0.26 | 0.48 | us | schematic, corners and crossings |
| Comparator input offset sigma | | 3.04 | | mV | schematic, 26 samples |

The bias holds the drops across its poly resistors, not the currents, so the LNA's drain current
moves with the corner. Its gain and match move little.

| Corner | LNA drain current (mA) | Noise figure (dB) | Conversion gain (dB) |
|---|---|---|---|
| tt | 2.45 | 2.78 | 38.0 |
| ss, 1.62 V, -40 C | 1.68 | 2.73 | 37.8 |
| ss, 1.62 V, 105 C | 2.66 | 3.79 | 38.0 |
| ff, 1.98 V, -40 C | 2.38 | 1.94 | 37.8 |

![Noise figure and conversion gain at the corners](corners.png)

![S11 at the corners](s11.png)

![Conversion gain over IF frequency at typical](if_gain.png)

The conversion gain is flat to 1 MHz and falls by 1.4 dB at 10 MHz, mostly in the mixer's RC pole
near 20 MHz. It was measured on the extracted core at tt with the DAC at mid code and no search,
from eight tones of -60 dBm each, 0.25 to 10 MHz above the LO, in one 4.1 us transient. The largest
output at a frequency without a tone was 67 dB under the weakest tone, and a product of that size
would move a point by less than 0.01 dB. The dashed line is the specification's 30 dB limit.
This plot was drawn by `make datasheet` at commit b3c5ac9.

![Two-tone test on the model at typical](two_tone.png)

The input intercept is a model figure. The model applies each block's third-order coefficient, as
measured on the transistors at the same corner, to two equal tones 1 and 2.2 MHz above the LO from
-60 to -20 dBm each, with its noise off. The lines are fitted to the levels at least 25 dB below the
intercept, and both third-order products meet the fundamental at -17.5 dBm at tt. This plot was drawn
by `make datasheet` at commit b3c5ac9, whose model run at tt gave the same figures as the CI run.

## Calibration

A search takes four clocks for each of the six bits: the trial bit is set, the DAC and the IF settle
for two clocks, and the comparator is strobed for one. With two clocks to synchronise CAL_EN and one
to raise CAL_DONE, CAL_DONE rises 27 or 28 clocks (844 to 875 ns at 32 MHz) after the CAL_EN edge.
The search always ends on the last code on one side of zero, so the residual can reach one full step
plus the comparator's offset. Over 10,000 drawn offsets on the model the largest residual was
21.6 mV (tt), and 23.9 mV with a -65 dBm tone of random phase present.

### Timing

CAL_EN, RST_N and IQ_EN are asynchronous to CLK. Each of CAL_EN and IQ_EN passes two flops before
the search sees it, and RST_N is asserted asynchronously. The search block runs the I channel alone or both
channels at once, and its timing is the same in either mode. This release has the I channel only,
so the top level ties the search's IQ_EN input low. The quadrature rows below hold for the search
itself and are checked by its testbench (`make sar`).

| Parameter | Min | Max | Unit |
|---|---|---|---|
| CAL_EN high time | 2 | | CLK periods |
| CAL_EN low time before a rising edge | 2 | | CLK periods |
| CAL_EN rising edge to CAL_DONE low | 2 | 3 | CLK periods |
| CAL_EN rising edge to CAL_DONE high, either mode | 27 | 28 | CLK periods |
| RST_N release to CAL_EN rising edge, with CLK running during reset | 0 | | ns |
| IQ_EN held after RST_N release | 3 | | CLK periods |
| IQ_EN change to q_on | 2 | 3 | CLK periods |
| IQ_EN change to CAL_DONE low | 2 | 3 | CLK periods |
| IQ_EN change to CAL_EN rising edge, logic alone | 3 | | CLK periods |

A CAL_EN pulse that spans no rising CLK edge starts nothing (a 10 ns pulse, for example). Two CLK
periods high or low always give the synchroniser one clean sample, even when the edge next to the
change leaves its first flop metastable. A rising edge during a search restarts it.
The CAL_EN low time counts only while CLK runs, so if CLK is stopped during reset, raise CAL_EN no
sooner than two CLK periods after CLK starts.

While RST_N is low, q_on follows the IQ_EN pin. From the third CLK edge after release it follows the
synchronised pin, so a release with IQ_EN held still changes nothing. A change in the first three
periods after release would reach q_on at once and then be undone for up to two periods while the
synchroniser catches up. A synchronised change of IQ_EN moves q_on, lowers CAL_DONE, stops a running
search and returns a channel that is now off to mid-scale, all at the same CLK edge, so the Q
comparator is never clocked with q_on low. The I code holds. The codes were found for
the other mode, so you must raise CAL_EN again after every IQ_EN change. The wait that the Q channel's
bias needs after the change is not measured yet, so the last row gives only the logic's own time.

![A search at typical, then the IF tone](calibration.png)

The record above is the whole circuit at typical: CAL_EN rises at 40 ns, the code steps through the
search, and a -50 dBm tone 2 MHz above the LO starts after CAL_DONE.

![Residual offset after the search on the model at typical](residuals.png)

The histogram holds the model's 10,000 searches at tt from offsets drawn across the DAC's span, with
the comparator's offset drawn at 4 mV sigma, without and with the -65 dBm tone. The largest residual
was 21.6 mV without the tone and 23.9 mV with it, inside the 30 mV limit (dashed). This plot was drawn
from the same model run as the two-tone test.

Each DAC bit is one device of 2^k fingers of a 1 x 4 um unit. The PDK's models draw one mismatch for
a whole device, so a simulated bit is about 20% better matched than 2^k separate units would be, and
the simulated DAC mismatch is lower by about that much. Over 100 samples at tt (`make match-dac` at
commit 3f05367) the 32-finger bit's current sigma was 4.54 times a unit's, where the kit's expression
gives 4.49 and separate units would give sqrt(32) = 5.66.

## Layout

The LNA (146 x 89 um), the LO buffer (53 x 53 um) and the mixer are drawn in Magic.

| LNA | LO buffer | Mixer |
|---|---|---|
| ![LNA layout](lna_layout.png) | ![LO buffer layout](lo_buffer_layout.png) | ![Mixer layout](mixer_layout.png) |

The plots are drawn by scripts/datasheet_plots.py, and the layout pictures by scripts/layout_png.py
(`make datasheet` and `make layout-plots`). `make datasheet` runs the benches behind the plots at
every corner, except the gain over IF frequency, which it runs at typical only because its transient
of the whole chain takes about 6 CPU minutes. Every plot here was drawn by `make datasheet` at commit b3c5ac9 (its
benches took about 10 minutes on 8 cores, and the plot step was run again by hand after Matplotlib
was installed), whose runs gave the same row figures as the CI run at c2ecc41.
