"""Tests of the gain over IF frequency"""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import ifgain  # noqa: E402
from wrdata import MeasureError  # noqa: E402

# A scaled-down record: 40 MHz LO, 4 us window after 100 ns, 0.25 ns steps
LO_HZ = 40e6
SETTLE = 100e-9
SPAN = 4e-6
STEP = 0.25e-9
TONES = (0.25e6, 0.5e6, 1e6, 2e6, 5e6, 10e6)
GAINS_DB = (38.2, 38.1, 38.0, 37.8, 37.1, 35.6)
PIN = 0.3e-3


def settings_text(lo=LO_HZ, span=SPAN, tones=TONES):
    lines = [f"lo_hz = {lo:.12g}", f"settle = {SETTLE:.12g}", f"span = {span:.12g}"]
    lines += [f"tone{index} = {tone:.12g}" for index, tone in enumerate(tones, 1)]
    return "\n".join(lines) + "\n"


def record(gains_db=GAINS_DB, common=0.0, spur=0.0, stop=SETTLE + SPAN):
    """Pin tones of equal size and IF tones at known gains, with a common-mode tone and a spur."""
    time = np.arange(0, stop + STEP / 2, STEP)
    rf = np.zeros_like(time)
    differential = np.zeros_like(time)
    for index, (tone, gain) in enumerate(zip(TONES, gains_db)):
        phase = 0.7 * index
        rf += PIN * np.cos(2 * math.pi * (LO_HZ + tone) * time + phase)
        differential += PIN * 10 ** (gain / 20) * np.cos(2 * math.pi * tone * time + phase + 1.1)
    differential += spur * np.sin(2 * math.pi * 0.75e6 * time)
    mode = 1.2 + common * np.cos(2 * math.pi * 1e6 * time)
    return np.column_stack([time, mode + differential / 2, mode - differential / 2, rf])


class Response(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="ifgain")
        self.settings = self.write("if_gain_parameters.txt", settings_text())

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def write_record(self, rows, header="time if_p if_n rf_in"):
        path = os.path.join(self.folder, "if_gain.dat")
        np.savetxt(path, rows, fmt="%.12e", header=" " + header, comments="")
        return path

    def test_known_gains(self):
        print("six tones with known gains read back in frequency order")
        path = self.write_record(record())
        tones, gains, margin = ifgain.response(path, self.settings)
        self.assertEqual(list(tones), list(TONES))
        for gain, expected in zip(gains, GAINS_DB):
            self.assertAlmostEqual(gain, expected, delta=0.02)
        self.assertGreater(margin, 80)

    def test_factor_of_two(self):
        print("twice the IF output reads 6 dB more at every tone")
        single = ifgain.response(self.write_record(record()), self.settings)[1]
        double = ifgain.response(self.write_record(record([gain + 20 * math.log10(2) for gain in GAINS_DB])),
                                 self.settings)[1]
        for low, high in zip(single, double):
            self.assertAlmostEqual(high - low, 6.02, delta=0.02)

    def test_common_mode_does_not_count(self):
        print("a 100 mV common-mode tone on both outputs leaves the gains alone")
        path = self.write_record(record(common=0.1))
        gains = ifgain.response(path, self.settings)[1]
        for gain, expected in zip(gains, GAINS_DB):
            self.assertAlmostEqual(gain, expected, delta=0.02)

    def test_spur_margin(self):
        print("a spur at 0.75 MHz 50 dB under the weakest tone")
        weakest = PIN * 10 ** (min(GAINS_DB) / 20)
        path = self.write_record(record(spur=weakest * 10 ** (-50 / 20)))
        margin = ifgain.response(path, self.settings)[2]
        self.assertAlmostEqual(margin, 50.0, delta=0.1)

    def test_figures(self):
        print("figure names, least gain and flatness")
        values = ifgain.figures(np.array(TONES), np.array(GAINS_DB), 55.0)
        self.assertAlmostEqual(values["gain_250khz_db"], 38.2)
        self.assertAlmostEqual(values["gain_10000khz_db"], 35.6)
        self.assertAlmostEqual(values["least_db"], 35.6)
        self.assertAlmostEqual(values["flatness_db"], 2.6)

    def test_short_record_fails(self):
        print("a record that ends before the window fails")
        path = self.write_record(record(stop=SETTLE + SPAN / 2))
        with self.assertRaises(MeasureError):
            ifgain.response(path, self.settings)

    def test_missing_pin_fails(self):
        print("a record without rf_in fails")
        path = self.write_record(record()[:, :3], header="time if_p if_n")
        with self.assertRaises(MeasureError):
            ifgain.response(path, self.settings)

    def test_garbled_record_fails(self):
        print("a record with an unreadable number fails")
        path = self.write_record(record())
        with open(path) as handle:
            lines = handle.readlines()
        lines[50] = lines[50].replace("e", "x", 1)
        with open(path, "w") as handle:
            handle.writelines(lines)
        with self.assertRaises(MeasureError):
            ifgain.response(path, self.settings)

    def test_missing_settings_fail(self):
        print("no settings file, no window and too few tones fail")
        path = self.write_record(record())
        with self.assertRaises(MeasureError):
            ifgain.response(path, os.path.join(self.folder, "none.txt"))
        no_span = self.write("no_span.txt", settings_text().replace(f"span = {SPAN:.12g}\n", ""))
        with self.assertRaises(MeasureError):
            ifgain.response(path, no_span)
        two = self.write("two.txt", settings_text(tones=TONES[:2]))
        with self.assertRaises(MeasureError):
            ifgain.response(path, two)

    def test_tone_off_the_window_fails(self):
        print("a tone with no whole number of periods in the window fails")
        odd = self.write("odd.txt", settings_text(tones=(0.3e6, 1e6, 2e6)))
        with self.assertRaises(MeasureError):
            ifgain.read_settings(odd)


if __name__ == "__main__":
    unittest.main(verbosity=2)
