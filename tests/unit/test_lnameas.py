"""Tests of the LNA measurements"""

import contextlib
import io
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

SCRIPTS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts")
sys.path.insert(0, SCRIPTS)
import lnameas  # noqa: E402

# Same sweeps as benches/lna_sp.sp
FREQUENCY = np.linspace(0.1e9, 30e9, 2991)
MATCH_FREQUENCY = np.linspace(2.3e9, 2.6e9, 301)

SOURCE_DENSITY = math.sqrt(4 * 1.380649e-23 * 290 * 50)


def tank(frequency, peak_hz, resistance=200.0, inductance=1e-9):
    """Reflection of a parallel RLC tank in a 50 ohm port."""
    omega = 2 * math.pi * frequency
    capacitance = 1 / ((2 * math.pi * peak_hz) ** 2 * inductance)
    impedance = 1 / (1 / resistance + 1j * omega * capacitance + 1 / (1j * omega * inductance))
    return (impedance - 50) / (impedance + 50)


def dip(frequency, centre_hz, floor=0.1, slope=0.5):
    """Input reflection with a V-shaped dip, |S11| = floor + slope per GHz away from the centre."""
    return (floor + slope * np.abs(frequency - centre_hz) / 1e9) * np.exp(-1j * frequency / 3e9)


def two_port(**changes):
    """A matched LNA with a 2.45 GHz output tank: |S11| 0.2, |S21| 2.5, |S12| 0.01."""
    ports = {
        "s11": 0.2 * np.exp(1j * 0.4) * np.ones_like(FREQUENCY),
        "s21": -2.5 * np.exp(-1j * FREQUENCY / 2e9),
        "s12": 0.01 * np.exp(1j * 1.2) * np.ones_like(FREQUENCY),
        "s22": tank(FREQUENCY, 2.45e9),
    }
    ports.update(changes)
    return ports


def write(folder, columns, name="lna_sp.dat", garble=None, drop=None):
    """Write columns as wrdata does with wr_singlescale and wr_vecnames."""
    path = os.path.join(folder, name)
    names = [key for key in columns if key != drop]
    table = np.column_stack([columns[key] for key in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{key:<17}" for key in names) + "\n")
        for index, row in enumerate(table):
            line = " ".join(f"{value: .10e}" for value in row)
            if garble is not None and index == garble:
                line = line.replace("e", "x", 1)
            handle.write(" " + line + " \n")
    return path


def sp_columns(frequency=FREQUENCY, **changes):
    columns = {"frequency": frequency}
    for port, value in two_port(**changes).items():
        columns[f"{port}_re"] = np.real(value)
        columns[f"{port}_im"] = np.imag(value)
    return columns


def match_columns(magnitude=0.2):
    return {"frequency": MATCH_FREQUENCY,
            "s11_re": magnitude * np.cos(0.4) + 0 * MATCH_FREQUENCY,
            "s11_im": magnitude * np.sin(0.4) + 0 * MATCH_FREQUENCY}


def noise_columns(density=SOURCE_DENSITY, drain=2.5e-3, output=3 + 4j, pin=0.5 + 0j,
                  frequency=2.44e9):
    return {"frequency": np.array([frequency]),
            "inoise_spectrum": np.array([density]),
            "drain": np.array([drain]),
            "out_re": np.array([output.real]),
            "out_im": np.array([output.imag]),
            "in_re": np.array([pin.real]),
            "in_im": np.array([pin.imag])}


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="lnameas")

    def sp(self, match=None, **changes):
        """Measure a two-port record and a one-port record that holds the same S11, or match."""
        columns = sp_columns(**changes)
        one_port = {"frequency": MATCH_FREQUENCY}
        if match is None:
            match = np.interp(MATCH_FREQUENCY, FREQUENCY, columns["s11_re"]) + \
                1j * np.interp(MATCH_FREQUENCY, FREQUENCY, columns["s11_im"])
        one_port["s11_re"] = np.real(match)
        one_port["s11_im"] = np.imag(match)
        return lnameas.measure("sp", write(self.folder, columns),
                               write(self.folder, one_port, "lna_s11.dat"))

    def noise(self, **values):
        return lnameas.measure("noise", write(self.folder, noise_columns(**values), "lna_noise.dat"))


class Match(Folder):
    def test_flat_match(self):
        print("flat |S11| of 0.2 reads -13.98 dB")
        self.assertAlmostEqual(self.sp()["s11_db"], 20 * math.log10(0.2), delta=1e-6)

    def test_worst_at_low_edge(self):
        print("dip at 2.46 GHz: worst |S11| 0.13 at 2.40 GHz, 0.11 at 2.48 GHz")
        figures = self.sp(s11=dip(FREQUENCY, 2.46e9))
        self.assertAlmostEqual(figures["s11_db"], 20 * math.log10(0.13), delta=1e-6)

    def test_worst_at_high_edge(self):
        print("dip at 2.42 GHz: worst |S11| 0.13 at 2.48 GHz, 0.11 at 2.40 GHz")
        figures = self.sp(s11=dip(FREQUENCY, 2.42e9))
        self.assertAlmostEqual(figures["s11_db"], 20 * math.log10(0.13), delta=1e-6)

    def test_worst_inside_band(self):
        print("a bump of |S11| 0.3 at 2.44 GHz is the worst")
        s11 = np.where(np.abs(FREQUENCY - 2.44e9) < 1e6, 0.3, 0.1) + 0j
        self.assertAlmostEqual(self.sp(s11=s11)["s11_db"], 20 * math.log10(0.3), delta=1e-6)

    def test_out_of_band_ignored(self):
        print("|S11| of 0.9 at 2.39 and 2.49 GHz lies outside the band")
        s11 = np.where((FREQUENCY < 2.395e9) | (FREQUENCY > 2.485e9), 0.9, 0.1) + 0j
        self.assertAlmostEqual(self.sp(s11=s11)["s11_db"], -20.0, delta=1e-6)

    def test_short_sweep_fails(self):
        print("a sweep that stops at 2.45 GHz fails")
        frequency = np.linspace(0.1e9, 2.45e9, 236)
        s11 = 0.2 * np.ones_like(frequency)
        with self.assertRaises(lnameas.MeasureError):
            lnameas.worst_match(frequency, s11)


class Gain(Folder):
    def test_flat_gain(self):
        print("|S21| of 2.5 reads 7.96 dB, S12 and S11 left out")
        self.assertAlmostEqual(self.sp()["s21_db"], 20 * math.log10(2.5), delta=1e-6)

    def test_interpolated_at_2442(self):
        print("S21 rising 10 dB per GHz through 8 dB at 2.442 GHz")
        s21 = 10 ** ((8 + 10 * (FREQUENCY - 2.442e9) / 1e9) / 20) * np.exp(1j * 0.7)
        self.assertAlmostEqual(self.sp(s21=s21)["s21_db"], 8.0, delta=1e-6)

    def test_factor_of_two(self):
        print("twice the S21 reads 6.02 dB more")
        base = self.sp()["s21_db"]
        doubled = self.sp(s21=2 * two_port()["s21"])["s21_db"]
        self.assertAlmostEqual(doubled - base, 20 * math.log10(2), delta=1e-6)

    def test_s12_not_read_as_gain(self):
        print("a larger S12 leaves s21_db alone")
        base = self.sp()["s21_db"]
        reverse = self.sp(s12=0.1 * np.ones_like(FREQUENCY) + 0j)["s21_db"]
        self.assertAlmostEqual(reverse, base, delta=1e-9)


class Stability(Folder):
    def test_unilateral(self):
        print("unilateral two-port: mu = 1/|S22| = 1.25, not 1/|S11| = 2")
        mu = lnameas.stability(np.array([0.5j]), np.array([3.0]), np.array([0.0]), np.array([-0.8]))
        self.assertAlmostEqual(mu[0], 1.25, delta=1e-9)

    def test_bilateral_closed_form(self):
        print("S11 0.5, S22 0.4, S12 S21 0.2: delta is 0, mu = 0.75/0.6 = 1.25")
        mu = lnameas.stability(np.array([0.5]), np.array([2.0]), np.array([0.1]), np.array([0.4]))
        self.assertAlmostEqual(mu[0], 1.25, delta=1e-9)

    def test_feedback_lowers_mu(self):
        print("S11 0, S22 0.5, S12 S21 0.4: mu = 1/0.9")
        mu = lnameas.stability(np.array([0.0]), np.array([4.0]), np.array([0.1]), np.array([0.5]))
        self.assertAlmostEqual(mu[0], 1 / 0.9, delta=1e-9)

    def test_least_at_high_end(self):
        print("|S22| rising 0.6 to 0.9: least mu 1/0.9 at 30 GHz")
        s22 = np.linspace(0.6, 0.9, FREQUENCY.size) + 0j
        mu, where = lnameas.least_stability(FREQUENCY, 0 * s22, 2 + 0 * s22, 0 * s22, s22)
        self.assertAlmostEqual(mu, 1 / 0.9, delta=1e-9)
        self.assertAlmostEqual(where, 30e9, delta=1e6)

    def test_least_at_low_end(self):
        print("|S22| falling 0.95 to 0.7: least mu 1/0.95 at 0.1 GHz")
        s22 = np.linspace(0.95, 0.7, FREQUENCY.size) + 0j
        mu, where = lnameas.least_stability(FREQUENCY, 0 * s22, 2 + 0 * s22, 0 * s22, s22)
        self.assertAlmostEqual(mu, 1 / 0.95, delta=1e-9)
        self.assertAlmostEqual(where, 0.1e9, delta=1e6)

    def test_least_inside_sweep(self):
        print("a unilateral two-port with |S22| of 0.995 at 14.6 GHz reads mu 1/0.995 there")
        s22 = np.where((FREQUENCY > 1e9) & (FREQUENCY < 5e9), tank(FREQUENCY, 2.45e9), 0.5)
        s22[1450] = 0.995
        figures = self.sp(s22=s22, s12=0 * s22)
        self.assertAlmostEqual(figures["mu_min"], 1 / 0.995, delta=1e-9)
        self.assertAlmostEqual(figures["mu_min_ghz"], 14.6, delta=1e-6)

    def test_stability_sweep_short_of_30_ghz_fails(self):
        print("a two-port sweep that ends at 10 GHz fails")
        frequency = np.linspace(0.1e9, 10e9, 991)
        with self.assertRaises(lnameas.MeasureError):
            lnameas.least_stability(frequency, *(0 * frequency + 0.5 + 0j for _ in range(4)))

    def test_unstable_reads_below_one(self):
        print("a unilateral two-port with |S22| of 1.2 at 5.1 GHz reads mu 1/1.2")
        s22 = tank(FREQUENCY, 2.45e9)
        s22[500] = 1.2
        figures = self.sp(s22=s22, s12=0 * s22)
        self.assertAlmostEqual(figures["mu_min"], 1 / 1.2, delta=1e-9)


class Tank(Folder):
    def test_peak_at_245(self):
        print("tank at 2.45 GHz")
        self.assertAlmostEqual(self.sp()["tank_peak_ghz"], 2.45, delta=1e-9)

    def test_peak_at_232(self):
        print("tank at 2.32 GHz")
        self.assertAlmostEqual(self.sp(s22=tank(FREQUENCY, 2.32e9))["tank_peak_ghz"], 2.32, delta=1e-9)

    def test_peak_between_points(self):
        print("tank at 3.004 GHz reads the nearest point, 3.00 GHz")
        self.assertAlmostEqual(self.sp(s22=tank(FREQUENCY, 3.004e9))["tank_peak_ghz"], 3.0, delta=1e-9)

    def test_peak_below_window_fails(self):
        print("tank at 0.8 GHz peaks on the 1 GHz edge and fails")
        with self.assertRaises(lnameas.MeasureError):
            self.sp(s22=tank(FREQUENCY, 0.8e9))

    def test_peak_above_window_fails(self):
        print("tank at 6 GHz peaks on the 5 GHz edge and fails")
        with self.assertRaises(lnameas.MeasureError):
            self.sp(s22=tank(FREQUENCY, 6e9))

    def test_peak_next_to_edge_fails(self):
        print("tank at 4.99 GHz is within 10 MHz of the edge and fails")
        with self.assertRaises(lnameas.MeasureError):
            self.sp(s22=tank(FREQUENCY, 4.99e9))

    def test_flat_port_fails(self):
        print("a flat S22 has its peak on the edge and fails")
        with self.assertRaises(lnameas.MeasureError):
            self.sp(s22=0.2 * np.ones_like(FREQUENCY) + 0j)


class Noise(Folder):
    def test_source_noise_doubles(self):
        print("input noise equal to the source's: F = 2, 3.01 dB")
        self.assertAlmostEqual(self.noise()["nf_db"], 10 * math.log10(2), delta=1e-6)

    def test_factor_of_two(self):
        print("twice the input density: F = 1 + 4, 6.99 dB")
        self.assertAlmostEqual(self.noise(density=2 * SOURCE_DENSITY)["nf_db"], 10 * math.log10(5),
                               delta=1e-6)

    def test_noise_power_doubled(self):
        print("twice the input noise power: F = 1 + 2, 4.77 dB")
        figures = self.noise(density=math.sqrt(2) * SOURCE_DENSITY)
        self.assertAlmostEqual(figures["nf_db"], 10 * math.log10(3), delta=1e-6)

    def test_gain_and_current(self):
        print("|3+4j| over 0.5 reads 20 dB, 2.5 mA drain current")
        figures = self.noise()
        self.assertAlmostEqual(figures["gain_db"], 20.0, delta=1e-9)
        self.assertAlmostEqual(figures["id_ma"], 2.5, delta=1e-9)

    def test_gain_direction(self):
        print("output smaller than the pin reads a loss")
        self.assertAlmostEqual(self.noise(output=0.25j, pin=0.5 + 0j)["gain_db"], -6.0206, delta=1e-4)

    def test_current_doubled(self):
        print("twice the drain current")
        self.assertAlmostEqual(self.noise(drain=5e-3)["id_ma"], 5.0, delta=1e-9)

    def test_order_of_names(self):
        print("noise prints nf_db, id_ma, gain_db")
        self.assertEqual(list(self.noise()), ["nf_db", "id_ma", "gain_db"])

    def test_wrong_frequency_fails(self):
        print("a noise point at 2.40 GHz fails")
        with self.assertRaises(lnameas.MeasureError):
            self.noise(frequency=2.40e9)

    def test_silent_input_fails(self):
        print("zero input noise fails")
        with self.assertRaises(lnameas.MeasureError):
            self.noise(density=0.0)

    def test_dead_pin_fails(self):
        print("no signal at the RF pin fails")
        with self.assertRaises(lnameas.MeasureError):
            self.noise(pin=0j)


class Garbled(Folder):
    def run_main(self, arguments):
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            status = lnameas.main(arguments)
        return status, output.getvalue()

    def run_sp(self, path, match=None):
        match = match or write(self.folder, match_columns(), "lna_s11.dat")
        return self.run_main(["sp", "--data", path, "--match", match])

    def test_good_file(self):
        print("sp prints its five names in order and exits 0")
        path = write(self.folder, sp_columns())
        status, text = self.run_sp(path)
        self.assertEqual(status, 0)
        names = [line.split(" = ")[0] for line in text.splitlines()]
        self.assertEqual(names, ["s11_db", "mu_min", "mu_min_ghz", "tank_peak_ghz", "s21_db"])

    def test_match_from_one_port(self):
        print("S11 comes from the one-port record (0.3), not the two-port one (0.2)")
        path = write(self.folder, sp_columns())
        match = write(self.folder, match_columns(0.3), "lna_s11.dat")
        status, text = self.run_sp(path, match)
        self.assertEqual(status, 0)
        self.assertIn(f"s11_db = {20 * math.log10(0.3):.6g}", text)

    def test_missing_match_fails(self):
        print("a missing one-port record fails")
        path = write(self.folder, sp_columns())
        self.assertEqual(self.run_sp(path, os.path.join(self.folder, "none.dat"))[0], 1)

    def test_garbled_match_fails(self):
        print("a garbled one-port record fails")
        path = write(self.folder, sp_columns())
        match = write(self.folder, match_columns(), "lna_s11.dat", garble=10)
        self.assertEqual(self.run_sp(path, match)[0], 1)

    def test_match_outside_band_fails(self):
        print("a one-port record that misses 2.40 to 2.48 GHz fails")
        path = write(self.folder, sp_columns())
        columns = match_columns()
        columns["frequency"] = np.linspace(2.5e9, 2.8e9, 301)
        self.assertEqual(self.run_sp(path, write(self.folder, columns, "lna_s11.dat"))[0], 1)

    def test_signoff_dir(self):
        print("noise reads lna_noise.dat in $SIGNOFF_DIR")
        write(self.folder, noise_columns(), "lna_noise.dat")
        saved = os.environ.get("SIGNOFF_DIR")
        os.environ["SIGNOFF_DIR"] = self.folder
        try:
            status, text = self.run_main(["noise"])
        finally:
            if saved is None:
                del os.environ["SIGNOFF_DIR"]
            else:
                os.environ["SIGNOFF_DIR"] = saved
        self.assertEqual(status, 0)
        self.assertIn("nf_db = 3.0103", text)

    def test_missing_file(self):
        print("a missing data file fails, both benches")
        for bench in ("sp", "noise"):
            missing = os.path.join(self.folder, "none.dat")
            status, _ = self.run_sp(missing) if bench == "sp" else self.run_main([bench, "--data", missing])
            self.assertEqual(status, 1)

    def test_missing_column(self):
        print("a missing column fails, both benches")
        status, _ = self.run_sp(write(self.folder, sp_columns(), drop="s21_im"))
        self.assertEqual(status, 1)
        path = write(self.folder, noise_columns(), "lna_noise.dat", drop="inoise_spectrum")
        self.assertEqual(self.run_main(["noise", "--data", path])[0], 1)

    def test_garbled_number(self):
        print("a garbled number fails, both benches")
        status, _ = self.run_sp(write(self.folder, sp_columns(), garble=400))
        self.assertEqual(status, 1)
        path = write(self.folder, noise_columns(), "lna_noise.dat", garble=0)
        self.assertEqual(self.run_main(["noise", "--data", path])[0], 1)

    def test_not_a_number(self):
        print("a nan in the sweep fails")
        columns = sp_columns()
        columns["s22_re"][300] = float("nan")
        self.assertEqual(self.run_sp(write(self.folder, columns))[0], 1)

    def test_short_row(self):
        print("a row cut short fails")
        path = write(self.folder, sp_columns())
        with open(path, "a") as handle:
            handle.write(" 3.0001000000e+10  1.0e-01\n")
        self.assertEqual(self.run_sp(path)[0], 1)

    def test_header_without_frequency(self):
        print("a header that does not start with frequency fails")
        columns = sp_columns()
        columns["time"] = columns.pop("frequency")
        columns = {"time": columns.pop("time"), **columns}
        self.assertEqual(self.run_sp(write(self.folder, columns))[0], 1)

    def test_frequency_out_of_order(self):
        print("a frequency column that does not increase fails")
        columns = sp_columns()
        columns["frequency"] = columns["frequency"][::-1].copy()
        self.assertEqual(self.run_sp(write(self.folder, columns))[0], 1)

    def test_empty_file(self):
        print("a header with no rows fails")
        path = os.path.join(self.folder, "lna_noise.dat")
        with open(path, "w") as handle:
            handle.write(" frequency inoise_spectrum drain out_re out_im in_re in_im\n")
        self.assertEqual(self.run_main(["noise", "--data", path])[0], 1)

    def test_command_line_status(self):
        print("the script exits non-zero from the command line")
        result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "lnameas.py"), "sp", "--data",
                                 os.path.join(self.folder, "none.dat")], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no data file", result.stderr)


if __name__ == "__main__":
    unittest.main(verbosity=2)
