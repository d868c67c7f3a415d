"""Tests of the datasheet's readers"""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import datasheet_plots  # noqa: E402
from modelmeas import SEARCH_RUNS, TONES_HZ  # noqa: E402
from wrdata import MeasureError  # noqa: E402

VALUES = """row,where,value,unit,netlist
nf,tt,2.78,dB,schematic
nf,ss_cold,2.73,dB,schematic
nf,ss_hot,3.79,dB,schematic
nf,ff_cold,1.94,dB,schematic
conv_gain,ff_cold,37.2,dB,schematic
conv_gain,tt,36.8,dB,schematic
conv_gain,ss_hot,36.7,dB,schematic
conv_gain,ss_cold,36.9,dB,schematic
"""


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="datasheet")

    def write(self, relative, text):
        path = os.path.join(self.folder, relative)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(text)
        return path


class Values(Folder):
    def test_corner_order(self):
        print("conv_gain given as ff_cold, tt, ss_hot, ss_cold reads back in the corners' order")
        path = self.write("values.csv", VALUES)
        self.assertEqual(datasheet_plots.row_values(path, "conv_gain"), [36.8, 36.9, 36.7, 37.2])
        self.assertEqual(datasheet_plots.row_values(path, "nf"), [2.78, 2.73, 3.79, 1.94])

    def test_missing_corner_fails(self):
        print("a row without ss_hot fails")
        path = self.write("values.csv", VALUES.replace("nf,ss_hot,3.79,dB,schematic\n", ""))
        with self.assertRaises(MeasureError):
            datasheet_plots.row_values(path, "nf")

    def test_garbled_value_fails(self):
        print("an unreadable value fails")
        path = self.write("values.csv", VALUES.replace("2.73", "2.7x3"))
        with self.assertRaises(MeasureError):
            datasheet_plots.row_values(path, "nf")

    def test_missing_file_fails(self):
        print("a missing values file fails")
        with self.assertRaises(MeasureError):
            datasheet_plots.row_values(os.path.join(self.folder, "none.csv"), "nf")


class Currents(Folder):
    def write_logs(self, text="nf_db = 2.5\nid_ma = {current}\ngain_db = 17\n"):
        for index, corner in enumerate(datasheet_plots.CORNERS):
            self.write(os.path.join("lna_noise", corner, "post.log"), text.format(current=1.5 + index))

    def test_currents_by_corner(self):
        print("id_ma of each corner's noise run, in the corners' order")
        self.write_logs()
        self.assertEqual(datasheet_plots.lna_currents(self.folder), [1.5, 2.5, 3.5, 4.5])

    def test_missing_current_fails(self):
        print("a noise run without id_ma fails")
        self.write_logs("nf_db = 2.5\n")
        with self.assertRaises(MeasureError):
            datasheet_plots.lna_currents(self.folder)

    def test_repeated_current_fails(self):
        print("a noise run with two id_ma lines fails")
        self.write_logs("id_ma = {current}\nid_ma = 9\n")
        with self.assertRaises(MeasureError):
            datasheet_plots.lna_currents(self.folder)


class Calibration(Folder):
    def test_record(self):
        print("IF differential in mV and time in us")
        time = np.linspace(0, 1e-6, 200)
        columns = ["time", "if_p", "if_n", "cal_en", "cal_done", "code", "vdd"]
        rows = np.column_stack([time, 1.25 + 0 * time, 1.2 + 0 * time, 0 * time, 0 * time, 32 + 0 * time,
                                1.8 + 0 * time])
        text = " " + " ".join(columns) + "\n" + "\n".join(" ".join(f"{v:.10e}" for v in row) for row in rows)
        self.write(os.path.join("frontend", "tt", "ifmeas.dat"), text + "\n")
        record = datasheet_plots.calibration_record(self.folder)
        self.assertAlmostEqual(record[0][-1], 1.0)
        self.assertAlmostEqual(record[1][0], 50.0)

    def test_record_without_code_fails(self):
        print("a frontend record without the code fails")
        time = np.linspace(0, 1e-6, 200)
        text = " time if_p if_n cal_en cal_done vdd\n" + "\n".join(
            f"{t:.10e} 1.25 1.2 0 0 1.8" for t in time)
        self.write(os.path.join("frontend", "tt", "ifmeas.dat"), text + "\n")
        with self.assertRaises(MeasureError):
            datasheet_plots.calibration_record(self.folder)


def table_text(columns, rows):
    return " ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"


class IfGain(Folder):
    def write_run(self, gains_db, columns=("time", "if_p", "if_n", "rf_in")):
        """Three IF tones at known gains behind a 20 MHz LO, 2 us window after 50 ns."""
        tones = (0.5e6, 2e6, 5e6)
        self.write(os.path.join("if_gain", "tt", "if_gain_parameters.txt"),
                   "lo_hz = 20e6\nsettle = 50e-9\nspan = 2e-6\n" +
                   "".join(f"tone{index} = {tone}\n" for index, tone in enumerate(tones, 1)))
        time = np.arange(0, 2.05e-6 + 1e-10, 0.25e-9)
        rf = sum(1e-3 * np.cos(2 * math.pi * (20e6 + tone) * time) for tone in tones)
        differential = sum(1e-3 * 10 ** (gain / 20) * np.cos(2 * math.pi * tone * time)
                           for tone, gain in zip(tones, gains_db))
        rows = np.column_stack([time, 1.2 + differential / 2, 1.2 - differential / 2, rf])
        self.write(os.path.join("if_gain", "tt", "if_gain.dat"), " " + table_text(columns, rows[:, :len(columns)]))

    def test_curve(self):
        print("gain over IF frequency in MHz and dB")
        self.write_run((38.0, 37.5, 36.0))
        frequency, gain = datasheet_plots.if_gain_curve(self.folder)
        self.assertEqual(list(frequency), [0.5, 2.0, 5.0])
        for value, expected in zip(gain, (38.0, 37.5, 36.0)):
            self.assertAlmostEqual(value, expected, delta=0.02)

    def test_record_without_pin_fails(self):
        print("a gain record without rf_in fails")
        self.write_run((38.0, 37.5, 36.0), columns=("time", "if_p", "if_n"))
        with self.assertRaises(MeasureError):
            datasheet_plots.if_gain_curve(self.folder)


class TwoTone(Folder):
    def write_record(self, lower, upper):
        """Linear tones with each third-order product set apart by its own cubic coefficient."""
        low, high = sorted(TONES_HZ)
        time = np.arange(0, 5e-6 - 5e-9, 10e-9)
        rows = []
        for level in np.arange(-60.0, -19.0, 5.0):
            amplitude = math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
            output = 10 * amplitude * (np.cos(2 * math.pi * low * time) + np.cos(2 * math.pi * high * time))
            output += lower * amplitude ** 3 * np.cos(2 * math.pi * abs(2 * low - high) * time)
            output += upper * amplitude ** 3 * np.cos(2 * math.pi * (2 * high - low) * time)
            rows += [(level, moment, value) for moment, value in zip(time, output)]
        self.write(os.path.join("model", "tt", "model_two_tone.dat"), table_text(("level_dbm", "time", "if_out"), rows))

    def test_worst_product_in_both_orders(self):
        print("the product with the lower intercept is drawn, whichever it is")
        for lower, upper, worst in ((300.0, 30.0, "lower"), (30.0, 300.0, "upper")):
            self.write_record(lower, upper)
            levels, output_db, name, point, fundamental_line, product_line = datasheet_plots.two_tone_levels(self.folder)
            self.assertEqual(name, worst)

            # Intercept where 10 A meets 300 A^3, as available dBm from 50 ohm
            expected = 10 * math.log10((10 / 300) / (8 * 50 * 1e-3))
            self.assertAlmostEqual(point, expected, delta=0.05)
            self.assertAlmostEqual(fundamental_line[0], 1.0, delta=0.01)
            self.assertAlmostEqual(product_line[0], 3.0, delta=0.01)
            self.assertAlmostEqual(output_db["fundamental"][0], 20 * math.log10(10 * math.sqrt(4e-7)), delta=0.01)

    def test_missing_record_fails(self):
        print("a model run without its two-tone record fails")
        with self.assertRaises(MeasureError):
            datasheet_plots.two_tone_levels(self.folder)


class Residuals(Folder):
    COLUMNS = ("run", "offset", "comparator", "phase", "code", "residual")

    def write_searches(self, name, residual, runs=SEARCH_RUNS):
        rows = [(run, 0.05, 1e-3, 1.0, 32, residual * (-1) ** run) for run in range(runs)]
        self.write(os.path.join("model", "tt", name), table_text(self.COLUMNS, rows))

    def test_residuals_in_millivolts_with_sign(self):
        print("residuals of 12 and 21 mV keep their signs and units")
        self.write_searches("model_search.dat", 0.012)
        self.write_searches("model_search_tone.dat", 0.021)
        quiet, tone = datasheet_plots.search_residuals(self.folder)
        self.assertAlmostEqual(quiet[0], 12.0)
        self.assertAlmostEqual(quiet[1], -12.0)
        self.assertAlmostEqual(tone.max(), 21.0)
        self.assertEqual(quiet.size, SEARCH_RUNS)

    def test_short_run_fails(self):
        print("a search record with fewer searches than the model runs fails")
        self.write_searches("model_search.dat", 0.012, runs=10)
        self.write_searches("model_search_tone.dat", 0.021)
        with self.assertRaises(MeasureError):
            datasheet_plots.search_residuals(self.folder)

    def test_missing_tone_record_fails(self):
        print("a model run without the searches under a tone fails")
        self.write_searches("model_search.dat", 0.012)
        with self.assertRaises(MeasureError):
            datasheet_plots.search_residuals(self.folder)


if __name__ == "__main__":
    unittest.main(verbosity=2)
