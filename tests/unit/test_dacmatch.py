"""Tests of the DAC unit against bit current match"""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import dacmatch  # noqa: E402
from wrdata import MeasureError  # noqa: E402

SAMPLES = 40


def spread(count=SAMPLES):
    """A fixed pattern with a mean of exactly 0 and a sample sigma of exactly 1."""
    pattern = np.sin(np.arange(count) * 2.3) + 0.3 * np.cos(np.arange(count) * 0.7)
    pattern -= pattern.mean()
    return pattern / np.std(pattern, ddof=1)


def values_text(unit=None, bit=None, order=("match_unit", "match_bit"), extra=()):
    """signoff's values.csv with one line a sample of each row."""
    unit = 1.92 * (1 + 0.014 * spread()) if unit is None else unit
    bit = 61.4 * (1 + 0.002 * spread()[::-1]) if bit is None else bit
    columns = {"match_unit": unit, "match_bit": bit}
    lines = ["row,where,value,unit,netlist"]
    for row in order:
        for index, value in enumerate(columns[row], 1):
            text = value if isinstance(value, str) else f"{value:.10g}"
            lines.append(f"{row},tt sample {index},{text},uA,configured")
    lines += list(extra)
    return "\n".join(lines) + "\n"


def run_main(argv):
    output, errors = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        code = dacmatch.main(argv)
    return code, output.getvalue()


class Match(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="dacmatch")
        self.path = os.path.join(self.folder, "values.csv")

    def write(self, text):
        with open(self.path, "w") as handle:
            handle.write(text)

    def measure(self, **kwargs):
        self.write(values_text(**kwargs))
        return dacmatch.match(self.path)

    def assertFails(self, text):
        self.write(text)
        self.assertEqual(run_main([self.path])[0], 1)

    def test_kit_expression(self):
        print("the kit's expression: 2.073 mV for the unit, 0.2907 mV for the bit, ratios 7.13 and 4.49")
        self.assertAlmostEqual(dacmatch.threshold_sigma(1.0) * 1e3, 2.0732, places=3)
        self.assertAlmostEqual(dacmatch.threshold_sigma(32.0) * 1e3, 0.29066, places=4)
        relative, absolute = dacmatch.kit_ratios()
        self.assertAlmostEqual(relative, 7.133, places=2)
        self.assertAlmostEqual(absolute, 4.486, places=2)

    def test_known_answer(self):
        print("1.4% unit and 0.2% bit sigma give a ratio of 7, and the bit's absolute sigma 4.48 units")
        figures = self.measure()
        self.assertEqual(figures["samples"], SAMPLES)
        self.assertAlmostEqual(figures["unit_sigma_pct"], 1.4, places=6)
        self.assertAlmostEqual(figures["bit_sigma_pct"], 0.2, places=6)
        self.assertAlmostEqual(figures["relative_ratio"], 7.0, places=6)
        self.assertAlmostEqual(figures["absolute_ratio"], 61.4 * 0.002 / (1.92 * 0.014), places=6)
        self.assertAlmostEqual(figures["unit_mean_ua"], 1.92, places=6)

    def test_rows_in_either_order(self):
        print("the bit's rows before the unit's read the same")
        figures = self.measure(order=("match_bit", "match_unit"))
        self.assertAlmostEqual(figures["relative_ratio"], 7.0, places=6)

    def test_swapped_devices(self):
        print("the unit's and the bit's values swapped turn the ratio over")
        unit = 61.4 * (1 + 0.002 * spread())
        bit = 1.92 * (1 + 0.014 * spread())
        figures = self.measure(unit=unit, bit=bit)
        self.assertAlmostEqual(figures["relative_ratio"], 1 / 7.0, places=6)

    def test_factor_of_two(self):
        print("twice the unit's spread doubles the ratio")
        figures = self.measure(unit=1.92 * (1 + 0.028 * spread()))
        self.assertAlmostEqual(figures["relative_ratio"], 14.0, places=6)

    def test_other_rows_ignored(self):
        print("rows of other benches are left out")
        figures = self.measure(extra=["headroom,tt,139.0,mV,schematic"])
        self.assertAlmostEqual(figures["relative_ratio"], 7.0, places=6)

    def test_command_line(self):
        print("the command prints the figures and the two comparisons with the kit")
        self.write(values_text())
        code, output = run_main([self.path])
        self.assertEqual(code, 0)
        self.assertIn("relative_ratio = 7", output)
        self.assertIn("kit_relative_ratio = 7.13", output)
        self.assertIn("kit_absolute_ratio = 4.48", output)

    def test_missing_file(self):
        print("a missing values file fails")
        self.assertEqual(run_main([os.path.join(self.folder, "none.csv")])[0], 1)

    def test_missing_row(self):
        print("a file without the bit's row fails")
        self.assertFails(values_text(order=("match_unit",)))

    def test_missing_sample(self):
        print("a bit sample missing fails")
        text = values_text()
        lines = [line for line in text.splitlines() if not line.startswith("match_bit,tt sample 7,")]
        self.assertFails("\n".join(lines) + "\n")

    def test_too_few_samples(self):
        print("five samples are too few")
        self.assertFails(values_text(unit=1.92 * (1 + 0.014 * spread(5)), bit=61.4 * (1 + 0.002 * spread(5))))

    def test_garbled_number(self):
        print("an unreadable current fails")
        unit = [f"{value:.10g}" for value in 1.92 * (1 + 0.014 * spread())]
        unit[3] = unit[3].replace(".", "x", 1)
        self.assertFails(values_text(unit=unit))

    def test_negative_current(self):
        print("a negative current fails")
        unit = 1.92 * (1 + 0.014 * spread())
        unit[0] = -unit[0]
        self.assertFails(values_text(unit=unit))

    def test_repeated_sample(self):
        print("a sample given twice fails")
        self.assertFails(values_text(extra=["match_unit,tt sample 1,1.93,uA,configured"]))

    def test_no_spread(self):
        print("currents that never vary fail")
        self.assertFails(values_text(bit=np.full(SAMPLES, 61.4)))

    def test_wrong_header(self):
        print("a file without the row column fails")
        self.assertFails("name,value\nmatch_unit,1.9\n")

    def test_match_error(self):
        print("the function raises on a missing file")
        with self.assertRaises(MeasureError):
            dacmatch.match(os.path.join(self.folder, "none.csv"))


if __name__ == "__main__":
    unittest.main()
