"""Tests of the quadrature measurements"""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import iqmeas  # noqa: E402

STOP = 0.7e-6
STEP = 20e-12


def expected_db(ratio, phase_deg):
    """Image rejection of a gain ratio and a phase error, from the textbook expression."""
    cosine = math.cos(math.radians(phase_deg))
    return 10 * math.log10((1 + 2 * ratio * cosine + ratio ** 2) / (1 - 2 * ratio * cosine + ratio ** 2))


def record(ratio=1.0, phase_error=0.0, rf_peak=1e-3, if_peak=0.05, offset=(0.01, -0.02), swap=False):
    """An upper-sideband tone: Q leads I by 90 degrees (plus the error) at the IF, with DC offsets."""
    time = np.arange(0, STOP, STEP)
    angle = 2 * math.pi * iqmeas.IF_HZ * time + 0.4
    in_phase = if_peak * np.cos(angle) + offset[0]
    quadrature = ratio * if_peak * np.cos(angle + math.radians(90 + phase_error)) + offset[1]
    if swap:
        quadrature = offset[1] - (quadrature - offset[1])
    lo = 0.002 * np.sin(2 * math.pi * iqmeas.LO_HZ * time)
    return {
        "time": time,
        "rf_in": rf_peak * np.sin(2 * math.pi * iqmeas.RF_HZ * time),
        "if_ip": 1.2 + (in_phase + lo) / 2, "if_in": 1.2 - (in_phase + lo) / 2,
        "if_qp": 1.2 + (quadrature + lo) / 2, "if_qn": 1.2 - (quadrature + lo) / 2,
    }


def write(columns, drop=None, garble=None):
    folder = tempfile.mkdtemp(prefix="iqmeas")
    path = os.path.join(folder, "irr.dat")
    names = [name for name in columns if name != drop]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index, row in enumerate(np.column_stack([columns[name] for name in names])):
            line = " ".join(f"{value:.12e}" for value in row)
            if index == garble:
                line = line.replace("e", "x", 1)
            handle.write(line + "\n")
    return path


class Known(unittest.TestCase):
    def measure(self, **kwargs):
        columns = record(**kwargs)
        return iqmeas.quadrature(columns, iqmeas.IRR_START, iqmeas.IRR_SPAN)

    def test_gain_and_phase_error(self):
        print("0.3 dB of gain error and 2 degrees of phase error give 32.2 dB")
        ratio = 10 ** (-0.3 / 20)
        figures = self.measure(ratio=ratio, phase_error=2.0)
        self.assertAlmostEqual(figures["irr_db"], expected_db(ratio, 2.0), delta=0.05)
        self.assertAlmostEqual(figures["irr_db"], 32.2, delta=0.1)
        self.assertAlmostEqual(figures["gain_ratio_db"], 0.3, delta=0.01)
        self.assertAlmostEqual(figures["phase_error_deg"], 2.0, delta=0.02)
        self.assertAlmostEqual(figures["iq_phase_deg"], 92.0, delta=0.02)

    def test_phase_alone(self):
        print("one degree of phase error alone gives 41.2 dB")
        figures = self.measure(phase_error=1.0)
        self.assertAlmostEqual(figures["irr_db"], 41.2, delta=0.1)
        self.assertAlmostEqual(figures["phase_error_deg"], 1.0, delta=0.02)

    def test_error_sign_both_ways(self):
        print("a phase error of either sign and a gain ratio either way give the same rejection")
        lag = self.measure(phase_error=-3.0, ratio=1.05)
        lead = self.measure(phase_error=3.0, ratio=1 / 1.05)
        self.assertAlmostEqual(lag["irr_db"], lead["irr_db"], delta=0.05)
        self.assertAlmostEqual(lag["phase_error_deg"], -3.0, delta=0.02)
        self.assertAlmostEqual(lead["gain_ratio_db"], 20 * math.log10(1.05), delta=0.01)

    def test_gain_from_rf_pin(self):
        print("a 50 mV IF tone from a 1 mV RF tone reads 34 dB, and twice the tone 6 dB more")
        base = self.measure()
        doubled = self.measure(if_peak=0.1)
        self.assertAlmostEqual(base["gain_i_db"], 20 * math.log10(50), delta=0.02)
        self.assertAlmostEqual(doubled["gain_q_db"] - base["gain_q_db"], 6.02, delta=0.02)

    def test_swapped_sideband(self):
        print("the Q channel's sign swapped turns the rejection over")
        figures = self.measure(ratio=10 ** (-0.3 / 20), phase_error=2.0, swap=True)
        self.assertAlmostEqual(figures["irr_db"], -32.2, delta=0.1)

    def test_offset_does_not_leak(self):
        print("large DC offsets leave the exact-quadrature rejection above 60 dB")
        figures = self.measure(offset=(0.2, -0.3))
        self.assertGreater(figures["irr_db"], 60)


class Garbled(unittest.TestCase):
    def test_missing_column(self):
        print("a missing Q column fails")
        self.assertEqual(iqmeas.main(["--data", write(record(), drop="if_qp")]), 1)

    def test_missing_file(self):
        print("a missing data file fails")
        self.assertEqual(iqmeas.main(["--data", "/nonexistent/irr.dat"]), 1)

    def test_garbled_number(self):
        print("an unreadable number fails")
        self.assertEqual(iqmeas.main(["--data", write(record(), garble=100)]), 1)

    def test_short_record(self):
        print("a record that ends inside the window fails")
        columns = {name: values[: len(values) // 2] for name, values in record().items()}
        self.assertEqual(iqmeas.main(["--data", write(columns)]), 1)

    def test_no_tone(self):
        print("an IF record with no tone fails")
        self.assertEqual(iqmeas.main(["--data", write(record(if_peak=0.0))]), 1)


if __name__ == "__main__":
    unittest.main(verbosity=2)
