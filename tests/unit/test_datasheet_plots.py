"""Tests of the datasheet's readers"""

import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import datasheet_plots  # noqa: E402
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


if __name__ == "__main__":
    unittest.main(verbosity=2)
