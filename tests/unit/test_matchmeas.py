"""Tests of the I/Q matching runs' measurements"""

import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import matchmeas  # noqa: E402
from wrdata import MeasureError  # noqa: E402


def write(folder, name, text):
    path = os.path.join(folder, name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def if_record(folder, out_i, out_q):
    """One-point .ac record of the two amplifiers' differential outputs."""
    text = "frequency out_i_re out_i_im out_q_re out_q_im\n"
    text += f"2e6 {out_i.real} {out_i.imag} {out_q.real} {out_q.imag}\n"
    return write(folder, "match_if.dat", text)


def iq_samples(folder, corner, pairs):
    """Sample folders of match_iq, each with its gain ratio and phase error in post.log."""
    for index, (gain, phase) in enumerate(pairs, start=1):
        irr = matchmeas.rejection_db(gain, phase)
        write(folder, f"match_iq/{corner}_sample_{index}/post.log",
              f"gain_ratio_db = {gain}\nphase_error_deg = {phase}\nirr_db = {irr}\n")


class RejectionTest(unittest.TestCase):
    def test_known_answers(self):
        print("image rejection: 0.3 dB with 2 degrees, 1 degree alone")
        self.assertAlmostEqual(matchmeas.rejection_db(0.3, 2.0), 32.2, delta=0.05)
        self.assertAlmostEqual(matchmeas.rejection_db(0.0, 1.0), 41.2, delta=0.05)

    def test_sign_of_either_error_does_not_matter(self):
        self.assertAlmostEqual(matchmeas.rejection_db(-0.3, -2.0), matchmeas.rejection_db(0.3, 2.0),
                               delta=0.01)

    def test_exact_match_fails(self):
        with self.assertRaises(MeasureError):
            matchmeas.rejection_db(0.0, 0.0)


class IfPairTest(unittest.TestCase):
    def test_gain_ratio_and_phase(self):
        print("IF pair: Q amplifier 6 dB below I and 3 degrees ahead")
        with tempfile.TemporaryDirectory() as folder:
            out_i = 2.0 + 0j
            out_q = 1.0 * complex(math.cos(math.radians(3)), math.sin(math.radians(3)))
            figures = matchmeas.if_pair(if_record(folder, out_i, out_q))
        self.assertAlmostEqual(figures["gain_ratio_db"], 6.02, delta=0.01)
        self.assertAlmostEqual(figures["phase_deg"], 3.0, delta=1e-6)
        self.assertAlmostEqual(figures["gain_i_db"], 6.02, delta=0.01)

    def test_swapped_amplifiers_turn_both_signs(self):
        with tempfile.TemporaryDirectory() as folder:
            out_i = 2.0 + 0j
            out_q = complex(math.cos(math.radians(3)), math.sin(math.radians(3)))
            figures = matchmeas.if_pair(if_record(folder, out_q, out_i))
        self.assertAlmostEqual(figures["gain_ratio_db"], -6.02, delta=0.01)
        self.assertAlmostEqual(figures["phase_deg"], -3.0, delta=1e-6)

    def test_missing_or_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                matchmeas.if_pair(os.path.join(folder, "match_if.dat"))
            path = write(folder, "match_if.dat", "frequency out_i_re out_i_im out_q_re\n2e6 1 x 1\n")
            with self.assertRaises(MeasureError):
                matchmeas.if_pair(path)

    def test_silent_amplifier_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                matchmeas.if_pair(if_record(folder, 1 + 0j, 0j))


class SpreadTest(unittest.TestCase):
    def test_sigma_and_three_sigma_rejection(self):
        print("spread: four samples of known sigma")
        with tempfile.TemporaryDirectory() as folder:
            iq_samples(folder, "tt", [(0.1, 0.5), (-0.1, -0.5), (0.1, -0.5), (-0.1, 0.5)])
            results = matchmeas.samples(folder, "match_iq", "tt")
        summary = matchmeas.spread(results, "gain_ratio_db", "phase_error_deg")
        sigma_gain = math.sqrt(4 * 0.01 / 3)
        sigma_phase = math.sqrt(4 * 0.25 / 3)
        self.assertEqual(summary["samples"], 4)
        self.assertAlmostEqual(summary["gain_sigma_db"], sigma_gain, places=9)
        self.assertAlmostEqual(summary["phase_sigma_deg"], sigma_phase, places=9)
        self.assertAlmostEqual(summary["irr_3sigma_db"],
                               matchmeas.rejection_db(3 * sigma_gain, 3 * sigma_phase), places=9)

    def test_mean_adds_to_the_three_sigma_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            iq_samples(folder, "tt", [(0.2, 0.5), (0.4, 0.5), (0.2, 1.5), (0.4, 1.5)])
            summary = matchmeas.spread(matchmeas.samples(folder, "match_iq", "tt"),
                                       "gain_ratio_db", "phase_error_deg")
        self.assertAlmostEqual(summary["gain_3sigma_db"], 0.3 + 3 * summary["gain_sigma_db"], places=9)
        self.assertAlmostEqual(summary["phase_3sigma_deg"], 1.0 + 3 * summary["phase_sigma_deg"],
                               places=9)

    def test_report_gives_least_rejection_in_either_order(self):
        for pairs in ([(0.05, 0.1), (0.5, 3.0), (-0.05, 0.2)], [(0.5, 3.0), (0.05, 0.1), (-0.05, 0.2)]):
            with tempfile.TemporaryDirectory() as folder:
                iq_samples(folder, "ss_cold", pairs)
                lines = matchmeas.report(folder)
            least = [line for line in lines if line.startswith("match_iq.ss_cold.irr_least_db")]
            self.assertEqual(len(least), 1)
            value = float(least[0].split("=")[1])
            self.assertAlmostEqual(value, matchmeas.rejection_db(0.5, 3.0), delta=1e-3)

    def test_too_few_or_incomplete_samples_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            iq_samples(folder, "tt", [(0.1, 0.5), (0.2, 0.5)])
            with self.assertRaises(MeasureError):
                matchmeas.samples(folder, "match_iq", "tt")
        with tempfile.TemporaryDirectory() as folder:
            iq_samples(folder, "tt", [(0.1, 0.5), (0.2, 0.5), (0.3, 0.5)])
            write(folder, "match_iq/tt_sample_2/post.log", "gain_ratio_db = 0.2\n")
            with self.assertRaises(MeasureError):
                matchmeas.samples(folder, "match_iq", "tt")

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            iq_samples(folder, "tt", [(0.1, 0.5), (0.2, 0.5), (0.3, 0.5)])
            write(folder, "match_iq/tt_sample_3/post.log",
                  "gain_ratio_db = 0.3x\nphase_error_deg = 0.5\nirr_db = 40\n")
            with self.assertRaises(MeasureError):
                matchmeas.samples(folder, "match_iq", "tt")

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                matchmeas.report(folder)


class OffTest(unittest.TestCase):
    def test_change_of_the_enabled_mixer(self):
        print("Q channel off: the I mixer's current change")
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "match_off.txt", "mixer_i_both_ua = 800\nmixer_i_alone_ua = 792\n"
                         "mixer_q_off_ua = 0.001\nsupply_both_ma = 10\nsupply_alone_ma = 6.5\n")
            summary = matchmeas.off_summary(path)
        self.assertAlmostEqual(summary["mixer_i_change_pct"], -1.0, places=9)

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "match_off.txt", "mixer_i_both_ua = 800\n")
            with self.assertRaises(MeasureError):
                matchmeas.off_summary(path)
            with self.assertRaises(MeasureError):
                matchmeas.off_summary(os.path.join(folder, "absent.txt"))


if __name__ == "__main__":
    unittest.main()
