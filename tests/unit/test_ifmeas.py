"""Tests of the IF measurements"""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import ifmeas  # noqa: E402

VDD = 1.8
ENABLE = 40e-9
DONE = 915e-9
TONE = 0.98e-6


def synthetic(offset_raw=0.012, offset=-0.004, rf_peak=1e-3, if_peak=0.05, supply_ma=5.0,
              enable=ENABLE, done=DONE, stop=1.6e-6, step=10e-12):
    """A record with known answers: raw offset before the search, residual after it, one tone."""
    time = np.arange(0, stop, step)
    lo = 0.03 * np.sin(2 * math.pi * ifmeas.LO_HZ * time)
    tone = time >= TONE
    differential = np.where(time < enable, offset_raw, offset) + lo
    differential = differential + tone * if_peak * np.sin(2 * math.pi * ifmeas.IF_HZ * (time - TONE) + 0.3)
    rf = tone * rf_peak * np.sin(2 * math.pi * ifmeas.RF_HZ * (time - TONE) + 1.1)
    return {
        "time": time,
        "if_p": 1.2 + differential / 2,
        "if_n": 1.2 - differential / 2,
        "cal_en": VDD * np.clip((time - enable) / 100e-12 + 0.5, 0, 1),
        "cal_done": VDD * np.clip((time - done) / 100e-12 + 0.5, 0, 1),
        "rf_in": rf,
        "vdd": np.full_like(time, VDD),
        "i_vdd": np.full_like(time, -supply_ma * 1e-3),
    }


def write(folder, columns, name="ifmeas.dat", garble=None, drop=None):
    path = os.path.join(folder, name)
    names = [key for key in columns if key != drop]
    table = np.column_stack([columns[key] for key in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index, row in enumerate(table):
            line = " ".join(f"{value:.12e}" for value in row)
            if garble is not None and index == garble:
                line = line.replace("e", "x", 1)
            handle.write(line + "\n")
    return path


class Known(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="ifmeas")

    def run_bench(self, bench, **kwargs):
        path = write(self.folder, synthetic(**kwargs))
        return ifmeas.measure(bench, path, VDD, TONE)

    def test_frontend_known_answers(self):
        print("frontend record with known answers")
        figures = self.run_bench("frontend")
        self.assertAlmostEqual(figures["gain_db"], 20 * math.log10(50), delta=0.05)
        self.assertAlmostEqual(figures["offset_mv"], 4.0, delta=0.05)
        self.assertAlmostEqual(figures["offset_raw_mv"], 12.0, delta=0.05)
        self.assertAlmostEqual(figures["cal_us"], (DONE - ENABLE) * 1e6, delta=1e-3)
        self.assertAlmostEqual(figures["power_mw"], 9.0, delta=0.01)

    def test_factor_of_two(self):
        print("a factor of 2 in the tone, the residual and the supply current")
        base = self.run_bench("frontend")
        doubled = self.run_bench("frontend", if_peak=0.1, offset=-0.008, supply_ma=10.0)
        self.assertAlmostEqual(doubled["gain_db"] - base["gain_db"], 6.02, delta=0.05)
        self.assertAlmostEqual(doubled["offset_mv"] / base["offset_mv"], 2.0, delta=0.02)
        self.assertAlmostEqual(doubled["power_mw"] / base["power_mw"], 2.0, delta=0.01)

    def test_signs(self):
        print("offset signs: raw offset keeps its sign, the residual is a magnitude")
        negative = self.run_bench("cal", offset_raw=-0.02, offset=0.003)
        self.assertAlmostEqual(negative["offset_raw_mv"], -20.0, delta=0.05)
        self.assertAlmostEqual(negative["offset_mv"], 3.0, delta=0.05)

    def test_edges(self):
        print("a later CAL_DONE edge gives a longer search time")
        late = self.run_bench("cal", done=DONE + 31.25e-9)
        self.assertAlmostEqual(late["cal_us"], (DONE + 31.25e-9 - ENABLE) * 1e6, delta=1e-3)

    def test_done_before_enable_fails(self):
        print("CAL_DONE never rising after the edge fails")
        columns = synthetic()
        columns["cal_done"] = np.zeros_like(columns["time"])
        path = write(self.folder, columns)
        with self.assertRaises(ifmeas.MeasureError):
            ifmeas.measure("cal", path, VDD, TONE)

    def test_tone_inside_offset_window_fails(self):
        print("a tone that starts inside the offset window fails")
        path = write(self.folder, synthetic())
        with self.assertRaises(ifmeas.MeasureError):
            ifmeas.measure("frontend", path, VDD, DONE + 30e-9)

    def test_short_record_fails(self):
        print("a record that ends before the gain window fails")
        path = write(self.folder, synthetic(stop=1.2e-6))
        with self.assertRaises(ifmeas.MeasureError):
            ifmeas.measure("frontend", path, VDD, TONE)


class Twice(unittest.TestCase):
    def test_second_enable(self):
        print("second enable: CAL_DONE falls 70 ns after the edge and the search ends 875 ns later")
        folder = tempfile.mkdtemp(prefix="ifmeas")
        columns = synthetic(stop=2.0e-6, if_peak=0.0)
        time = columns["time"]
        second = 1.0e-6
        columns["cal_en"] = VDD * ((time >= ENABLE) & ((time < 0.96e-6) | (time >= second)))
        columns["cal_done"] = VDD * (((time >= DONE) & (time < second + 70e-9))
                                     | (time >= second + 875e-9))
        path = write(folder, columns)
        figures = ifmeas.measure("twice", path, VDD, TONE)
        self.assertAlmostEqual(figures["clear_ns"], 70.0, delta=0.1)
        self.assertAlmostEqual(figures["cal2_us"], 0.875, delta=1e-3)
        self.assertAlmostEqual(figures["offset2_mv"], 4.0, delta=0.05)

    def test_done_that_never_clears_fails(self):
        print("CAL_DONE that stays high through the second edge fails")
        folder = tempfile.mkdtemp(prefix="ifmeas")
        columns = synthetic(stop=2.0e-6, if_peak=0.0)
        time = columns["time"]
        columns["cal_en"] = VDD * ((time >= ENABLE) & ((time < 0.96e-6) | (time >= 1.0e-6)))
        path = write(folder, columns)
        with self.assertRaises(ifmeas.MeasureError):
            ifmeas.measure("twice", path, VDD, TONE)


class Garbled(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="ifmeas")

    def test_missing_file(self):
        print("a missing data file fails")
        self.assertEqual(ifmeas.main(["cal", "--data", os.path.join(self.folder, "none.dat"),
                                      "--vdd", "1.8"]), 1)

    def test_missing_column(self):
        print("a missing column fails")
        path = write(self.folder, synthetic(stop=1.0e-6, step=20e-12), drop="cal_done")
        self.assertEqual(ifmeas.main(["cal", "--data", path, "--vdd", "1.8"]), 1)

    def test_garbled_number(self):
        print("an unreadable number fails")
        path = write(self.folder, synthetic(stop=1.0e-6, step=20e-12), garble=500)
        self.assertEqual(ifmeas.main(["cal", "--data", path, "--vdd", "1.8"]), 1)

    def test_no_supply(self):
        print("a missing supply voltage fails")
        path = write(self.folder, synthetic(stop=1.0e-6, step=20e-12))
        environment = os.environ.pop("SIGNOFF_VDD", None)
        try:
            self.assertEqual(ifmeas.main(["cal", "--data", path]), 2)
        finally:
            if environment is not None:
                os.environ["SIGNOFF_VDD"] = environment


if __name__ == "__main__":
    unittest.main(verbosity=2)
