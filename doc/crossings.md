# Crossings of the operating ranges

The four locked corners pair slow transistors with high resistors and capacitors and fast ones with
low. The shortest bench of each block was also run at the crossings that the supply, temperature and
process ranges allow, outside the sign-off: slow and cold, fast and hot at the low supply, and the
passives set against the transistors at both temperatures. You can repeat the run with
`make crossings`, which reads benches/crossings.toml and writes build/crossings.

The table below comes from `make crossings` on commit 56a2ee7, run on 22 December 2026 with the LNA,
LO buffer and mixer as folded extractions of their layouts and the other cells as schematics. Each
block bench holds its own cell alone, extracted. The whole circuit (frontend) was run only at the
two crossings with the smallest and the largest resistor drops. The two bias rows come from
`signoff sim benches/crossings.toml startup restart` on commit 52dcb9c, after the start-up leg was
changed to read the core's PMOS side; no other cell changed there.

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_low | ss | 1.62 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 105 C | low |
| ss_lowrc_cold | ss | 1.62 V | -40 C | low |
| ss_lowrc_hot | ss | 1.62 V | 105 C | low |
| ff_highrc_cold | ff | 1.98 V | -40 C | high |
| ff_highrc_hot | ff | 1.62 V | 105 C | high |

| Figure | Limit | ss_cold_low | ff_hot_low | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot |
|---|---|---|---|---|---|---|---|
| LNA noise figure (dB) | at most 5.0 | 2.73 | 3.24 | 2.28 | 3.26 | 2.28 | 3.82 |
| S11, 2.40 to 2.48 GHz (dB) | at most -8 | -11.36 | -12.31 | -12.64 | -12.97 | -12.13 | -11.02 |
| Least mu, 0.1 to 30 GHz | at least 1 | 1.0025 | 1.0038 | 1.0045 | 1.0044 | 1.0020 | 1.0021 |
| Bias start-up from a ramp (us) | at most 1.0 | 0.421 | 0.292 | 0.378 | 0.332 | 0.089 | 0.327 |
| Bias restart after 2 us off (us) | at most 1.0 | 0.413 | 0.297 | 0.454 | 0.355 | 0.344 | 0.231 |
| Least Vds - Vdsat (mV) | at least 50 | 104.3 | 155.1 | 93.0 | 79.6 | 141.2 | 165.6 |
| Comparator decision time (ns) | at most 20 | 0.79 | 0.53 | 0.79 | 0.73 | 0.39 | 0.53 |
| Conversion gain, whole circuit (dB) | at least 30 | 37.8 | 33.0 | | | | |
| LNA gain into the mixer (dB) | at least 14 | 17.6 | 16.1 | 16.6 | 16.2 | 18.2 | 17.0 |
| LO swing at the switch gates (mV) | at least 1000 | 1773 | 1234 | 1409 | 1348 | 1716 | 1538 |
| Mixer conversion gain (dB) | at least 9 | 15.5 | 9.5 | 13.0 | 11.5 | 15.3 | 11.6 |

Every figure meets its limit. Two crossings failed in earlier runs and were mended:

- At ff_hot_low the mixer alone gave 8.3 dB against its own 9 dB row, and the whole circuit 32.0 dB.
  The mixer's loads went from 750 to about 870 ohm, which gives 9.5 dB and 33.0 dB there.
- That change lowered the IF amplifier's input common mode, and at ss_lowrc_hot its split tails were
  left with 42 mV of Vds - Vdsat. The tails and their reference were widened by half at the same
  ratio, which gave 83 mV, and 80 mV once the loads were redrawn larger for their mismatch.
- Once the DAC drivers' replica joined the headroom figure, its PMOS mirror was the least margin at
  ss_lowrc_hot, 51.8 mV. The mirror went from W = 32 to 64 um, which gives 79.6 mV there.

A narrower mixer transconductor, tried for the IIP3 stretch row, gave 6.7 dB of mixer gain and
30.08 dB for the whole circuit at ff_hot_low and was put back (design notes, Chain linearity).

The fast, hot, low-supply crossing is also a row of the sign-off (headroom_hot_low), because it sets
the largest resistor drops.
