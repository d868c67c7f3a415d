"""Tests of the model's measurements and parameter file"""

import math
import os
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import modelmeas  # noqa: E402
from wrdata import MeasureError  # noqa: E402

# Two-tone record as the testbench writes it: 10 ns steps over 5 us a level
STEP = 10e-9
SPAN = 5e-6
LEVELS = np.arange(-60.0, -19.0, 5.0)


def source_amplitude(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def intercept_dbm(a1, a3):
    """Two-tone input intercept of y = a1 x + a3 x^3, per tone, as available power from 50 ohm."""
    amplitude = math.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * math.log10(amplitude ** 2 / (8 * 50 * 1e-3))


def two_tone_record(a1, a3, tones=modelmeas.TONES_HZ):
    time = np.arange(0, SPAN - STEP / 2, STEP)
    levels, times, outputs = [], [], []
    for level in LEVELS:
        source = source_amplitude(level) * sum(np.cos(2 * math.pi * tone * time) for tone in tones)
        levels.append(np.full(time.size, level))
        times.append(time)
        outputs.append(a1 * source + a3 * source ** 3)
    return np.concatenate(levels), np.concatenate(times), np.concatenate(outputs)


def parameters():
    values = {name: 1.0 + index for index, name in enumerate(modelmeas.NAMED)}
    values.update({f"dac_{code}": (31.5 - code) * 5e-3 for code in range(modelmeas.DAC_CODES)})
    return values


class TestIntercept(unittest.TestCase):

    def test_cubic_with_known_intercept(self):
        print("two tones on a cubic with a known intercept")
        a1, a3 = 20.0, -400.0
        results = modelmeas.two_tone(*two_tone_record(a1, a3))
        self.assertAlmostEqual(results["lower"], intercept_dbm(a1, a3), delta=0.05)

    def test_both_products_and_both_tone_orders(self):
        print("lower and upper products, tones in either order")
        a1, a3 = 5.0, -40.0
        levels, time, output = two_tone_record(a1, a3)
        forward = modelmeas.two_tone(levels, time, output, tones=(1.0e6, 2.2e6))
        backward = modelmeas.two_tone(levels, time, output, tones=(2.2e6, 1.0e6))
        for results in (forward, backward):
            self.assertAlmostEqual(results["lower"], intercept_dbm(a1, a3), delta=0.05)
            self.assertAlmostEqual(results["upper"], intercept_dbm(a1, a3), delta=0.05)

    def test_twice_the_cubic_lowers_the_intercept_by_3_db(self):
        print("a third-order coefficient twice as large")
        single = modelmeas.two_tone(*two_tone_record(10.0, -100.0))["lower"]
        double = modelmeas.two_tone(*two_tone_record(10.0, -200.0))["lower"]
        self.assertAlmostEqual(single - double, 10 * math.log10(2), delta=0.02)

    def test_linear_record_has_no_intercept(self):
        print("a linear record")
        levels, time, output = two_tone_record(10.0, 0.0)
        with self.assertRaises(MeasureError):
            modelmeas.two_tone(levels, time, output + 1e-9 * np.sin(2 * math.pi * 0.2e6 * time))


class TestGain(unittest.TestCase):

    def test_twice_the_pin_is_6_db(self):
        print("an IF output twice the RF pin")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "model_gain.dat")
            time = np.arange(0, 5e-6 - STEP / 2, STEP)
            pin = 1e-3 * np.cos(2 * math.pi * modelmeas.IF_HZ * time + 0.3)
            with open(path, "w") as handle:
                handle.write("time rf_pin if_out\n")
                for row in zip(time, pin, 2 * pin + 4e-3):
                    handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
            self.assertAlmostEqual(modelmeas.model_gain_db(path), 20 * math.log10(2), places=6)

    def test_compression_fit(self):
        print("gain against level of a known cubic")
        a1, a3 = 4.0, -20.0
        levels = np.array([0.02, 0.06, 0.1, 0.14])
        gains = a1 + 0.75 * a3 * levels ** 2
        fitted = modelmeas.compression(levels, gains)
        self.assertAlmostEqual(fitted[0], a1, places=9)
        self.assertAlmostEqual(fitted[1], a3, places=9)

    def test_odd_fit_ignores_offset_and_square(self):
        print("DC transfer with an offset and a square term")
        inputs = np.linspace(-0.15, 0.15, 61)
        outputs = 2e-3 + 2.2 * inputs + 0.5 * inputs ** 2 - 1.5 * inputs ** 3
        a1, a3 = modelmeas.odd_fit(inputs, outputs)
        self.assertAlmostEqual(a1, 2.2, places=6)
        self.assertAlmostEqual(a3, -1.5, places=4)


class TestDac(unittest.TestCase):

    def test_missing_code_shows(self):
        print("DAC with codes 31 and 32 equal")
        levels = (31.5 - np.arange(64)) * 5e-3
        self.assertAlmostEqual(modelmeas.dac_steps(levels)[0], 1.0, places=9)
        levels[32:] += 5e-3
        low, high = modelmeas.dac_steps(levels)
        self.assertAlmostEqual(low, 0.0, places=9)
        self.assertGreater(high, 0.99)

    def test_rising_output_fails(self):
        print("DAC whose IF output rises with the code")
        with self.assertRaises(MeasureError):
            modelmeas.dac_steps(np.arange(64) * 5e-3)


class TestComparatorNoise(unittest.TestCase):

    def measure(self, density):
        trip = {"offset_mv": 1.5, "delay_ns": 0.5}
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "model_comparator_noise.dat"), "w") as handle:
                handle.write(" frequency inoise_spectrum onoise_spectrum\n")
                handle.write(f" 1.0e+08 {density:.6e} {3 * density:.6e}\n")
            with mock.patch.object(modelmeas, "comparator", return_value=trip):
                return modelmeas.comparator_parameters(folder)

    def test_density_over_decision_bandwidth(self):
        print("comparator noise density over 1 / (2 x 0.5 ns)")
        figures = self.measure(1e-8)
        self.assertAlmostEqual(figures["comparator_offset"], 1.5e-3, places=12)
        self.assertAlmostEqual(figures["comparator_noise"], 1e-8 * math.sqrt(1e9), places=12)

    def test_zero_noise_fails(self):
        print("comparator noise of zero, as from hold resistors on a missing node")
        with self.assertRaises(MeasureError):
            self.measure(0.0)


class TestParameterFile(unittest.TestCase):

    def write(self, folder, lines):
        path = os.path.join(folder, "model_parameters.txt")
        with open(path, "w") as handle:
            handle.writelines(line + "\n" for line in lines)
        return path

    def good_lines(self):
        return [f"{name} = {value:.12g}" for name, value in parameters().items()]

    def test_round_trip(self):
        print("parameter file written and read back")
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "model_parameters.txt")
            modelmeas.write_parameters(path, parameters())
            self.assertEqual(modelmeas.read_parameters(path), parameters())

    def test_missing_file_fails(self):
        print("no parameter file")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                modelmeas.read_parameters(os.path.join(folder, "model_parameters.txt"))

    def test_garbled_files_fail(self):
        print("garbled, incomplete and repeated parameters")
        good = self.good_lines()
        cases = {"garbled number": [good[0].replace("=", "= x")] + good[1:],
                 "not a number": good[:5] + ["lna_noise = nan"] + good[6:],
                 "missing code": [line for line in good if not line.startswith("dac_17 ")],
                 "repeated name": good + [good[3]],
                 "unknown name": good + ["lna_a5 = 1"],
                 "no equals sign": [good[0].replace(" = ", " ")] + good[1:]}
        with tempfile.TemporaryDirectory() as folder:
            for case, lines in cases.items():
                with self.subTest(case):
                    with self.assertRaises(MeasureError):
                        modelmeas.read_parameters(self.write(folder, lines))

    def test_model_stops_on_a_garbled_file(self):
        print("the SystemVerilog model on a good, a missing and a garbled file")
        good = self.good_lines()
        with tempfile.TemporaryDirectory() as folder:
            self.assertGreater(modelmeas.run_model(folder, self.write(folder, good), seed=1, runs=10), 0)
            missing_code = self.write(folder, [line for line in good if not line.startswith("dac_63 ")])
            with self.assertRaises(MeasureError):
                modelmeas.run_model(folder, missing_code, seed=1, runs=10)
            garbled = self.write(folder, [good[0].replace("=", "= x")] + good[1:])
            with self.assertRaises(MeasureError):
                modelmeas.run_model(folder, garbled, seed=1, runs=10)
            with self.assertRaises(MeasureError):
                modelmeas.run_model(folder, os.path.join(folder, "absent.txt"), seed=1, runs=10)


if __name__ == "__main__":
    unittest.main()
