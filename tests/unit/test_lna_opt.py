"""Tests of the LNA noise optimiser"""

import math
import os
import re
import shutil
import stat
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "scripts"))
import lna_opt  # noqa: E402

CASES = os.path.join(HERE, "..", "cases", "lna_opt")
RECORDED_FINGERS = [1.2, 1.6, 2.0, 2.4, 3.0]
FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY
LOSSLESS = lna_opt.Quality(math.inf, math.inf, math.inf)


def device(gamma=1.0, delta=3.8, ci=0.08, alpha=0.85, ratio=8.0, kelvin=290.0):
    """A device in the chapter's terms: its L = 0.18 um noise set, fT = ratio x 2.44 GHz"""
    cgs = 1.2e-9
    gm = ratio * OMEGA * cgs
    return lna_opt.Device(finger_width=2.0, vgs=0.75, density=10.0, gm=gm, cgs=cgs, gd0=gm / alpha,
                          gamma=gamma, delta=delta, ci=ci, kelvin=kelvin)


def chapter(dut, kappa, quality, load_r=200.0):
    psi, chi, xi = lna_opt.coefficients(dut, kappa)
    return lna_opt.Chapter(OMEGA * kappa / dut.omega_t, psi, chi, xi, quality, 50.0, load_r)


def recorded():
    with open(os.path.join(CASES, "characterise.log")) as handle:
        return handle.read()


class LosslessLimit(unittest.TestCase):
    def test_unconstrained_closed_form(self):
        dut = device()
        psi, chi, _ = lna_opt.coefficients(dut, 1.5)
        model = chapter(dut, 1.5, LOSSLESS)
        a, t, constraint = model.optimum(math.inf)
        r = math.sqrt(psi / chi)
        ratio = model.ratio
        expected = 1 + 4 * 50 * ratio ** 2 / 200 + 2 * ratio * math.sqrt(psi * chi)
        print(f"\n  unconstrained: A {a:.4f} (2r {2 * r:.4f}), T {t:.4f}, F {model.factor(a, t):.5f}"
              f" (eq. 1.75 {expected:.5f})")
        self.assertEqual(constraint, "unconstrained")
        self.assertAlmostEqual(t, r, places=12)
        self.assertAlmostEqual(a, 2 * r, places=12)
        self.assertAlmostEqual(model.factor(a, t), expected, places=12)

    def test_current_constrained_closed_form(self):
        dut = device()
        psi, chi, _ = lna_opt.coefficients(dut, 2.0)
        model = chapter(dut, 2.0, LOSSLESS)
        r = math.sqrt(psi / chi)
        a_max = 0.8 * r
        a, t, constraint = model.optimum(a_max)
        ratio = model.ratio
        expected = (1 + 4 * 50 * ratio ** 2 / 200
                    + 2 * chi * ratio * (a_max / 4 + psi / (chi * a_max)))
        print(f"\n  A_max {a_max:.4f}: A {a:.4f}, T {t:.4f} (eq. 1.81 {a_max / 2:.4f}),"
              f" F {model.factor(a, t):.5f} (eq. 1.83 {expected:.5f})")
        self.assertEqual(constraint, "A_max")
        self.assertAlmostEqual(t, a_max / 2, places=12)
        self.assertAlmostEqual(a, a_max, places=12)
        self.assertAlmostEqual(model.factor(a, t), expected, places=12)

    def test_loose_current_is_unconstrained(self):
        dut = device()
        model = chapter(dut, 2.0, LOSSLESS)
        r = model.r()
        a, t, constraint = model.optimum(3 * r)
        self.assertEqual(constraint, "unconstrained")
        self.assertAlmostEqual(a, 2 * r, places=12)


class FiniteQuality(unittest.TestCase):
    def test_matched_circuit_equals_closed_form(self):
        """Table 1.1 at the power match gives eq. 1.85 plus the Ls loss noise, 2 w T / (A Qs (1 + 1/Qs^2))"""
        dut = device(kelvin=300.15)
        for quality, current in ((lna_opt.Quality(), 2.5e-3), (lna_opt.Quality(20, 8, 12), 10e-3),
                                 (lna_opt.Quality(10, 10, math.inf), 2.5e-3)):
            design = lna_opt.solve(dut, 2.0, current, FREQUENCY, quality, load_r=150.0)
            general = lna_opt.circuit_factor(dut, design.width, design.kappa, FREQUENCY, design.lg,
                                             design.rg, design.ls, quality.source, load_r=150.0)
            ratio = OMEGA * design.kappa / dut.omega_t
            loss = 2 * ratio * design.t / (design.a * quality.source * (1 + 1 / quality.source ** 2))
            print(f"\n  {design.constraint}: F {design.factor:.6f} from eq. 1.85,"
                  f" {general:.6f} from Table 1.1 of which {loss:.6f} from the Ls loss")
            self.assertAlmostEqual(general, design.factor + loss, places=9)
            self.assertAlmostEqual(design.complete, general, places=12)

    def test_noiseless_device_keeps_the_coil_noise(self):
        dut = device(gamma=1e-12, delta=1e-12, ci=0.0)
        quality = lna_opt.Quality(math.inf, math.inf, 10.0)
        design = lna_opt.solve(dut, 2.0, 2.5e-3, FREQUENCY, quality)
        ratio = OMEGA * 2.0 / dut.omega_t
        self.assertAlmostEqual(design.rg, 0.0, places=9)
        self.assertAlmostEqual(design.factor, 1.0, places=9)
        self.assertAlmostEqual(design.complete, 1 + ratio / (10.0 + ratio), places=9)

    def test_mismatched_circuit_is_worse(self):
        dut = device()
        design = lna_opt.solve(dut, 2.0, 2.5e-3, FREQUENCY, lna_opt.Quality(), load_r=150.0)
        detuned = lna_opt.circuit_factor(dut, design.width, 2.0, FREQUENCY, 1.3 * design.lg, design.rg,
                                         design.ls, 10.0, load_r=150.0)
        self.assertGreater(detuned, design.factor + 0.01)

    def test_closed_form_is_the_grid_minimum(self):
        dut = device()
        for quality in (lna_opt.Quality(), lna_opt.Quality(5, 5, 5)):
            model = chapter(dut, 2.0, quality)
            for a_max in (1.2 * model.m(0), 2 * model.m(0), 10 * model.m(0)):
                a, t, constraint = model.optimum(a_max)
                best = math.inf
                t_top = model.q(a_max)
                for step in range(4001):
                    trial_t = t_top * step / 4000
                    low = model.m(trial_t)
                    for share in range(0, 201):
                        trial_a = low + (a_max - low) * share / 200
                        best = min(best, model.factor(trial_a, trial_t))
                print(f"\n  Q {quality.source:g}, A_max {a_max:.3f}: {constraint} F {model.factor(a, t):.6f},"
                      f" grid {best:.6f}")
                self.assertLessEqual(model.factor(a, t), best + 1e-9)
                self.assertAlmostEqual(model.factor(a, t), best, places=4)

    def test_loss_floor_raises(self):
        model = chapter(device(), 2.0, lna_opt.Quality())
        with self.assertRaises(lna_opt.OptError):
            model.optimum(0.9 * model.m(0))


class FactorOfTwo(unittest.TestCase):
    """Each factor of 2 must move the optimum by more than rounding and in its own direction"""

    def base(self, **changes):
        settings = dict(kappa=2.0, drain_current=2.5e-3, frequency=FREQUENCY,
                        quality=lna_opt.Quality(), load_r=100.0)
        settings.update(changes)
        return lna_opt.solve(device(ratio=7.0, kelvin=300.15), **settings)

    def test_quality(self):
        nominal, lossy = self.base(), self.base(quality=lna_opt.Quality(5, 5, 5))
        print(f"\n  Q 10: NF {nominal.nf_db:.3f} dB, A {nominal.a:.3f};"
              f" Q 5: NF {lossy.nf_db:.3f} dB, A {lossy.a:.3f}")
        self.assertGreater(lossy.nf_db, nominal.nf_db + 0.3)
        self.assertLess(lossy.t, 0.8 * nominal.t)

    def test_drain_current(self):
        nominal, starved = self.base(), self.base(drain_current=1.25e-3)
        print(f"\n  2.5 mA: NF {nominal.nf_db:.3f} dB, W {nominal.width * 1e6:.1f} um;"
              f" 1.25 mA: NF {starved.nf_db:.3f} dB, W {starved.width * 1e6:.1f} um")
        self.assertEqual(nominal.constraint, "A_max")
        self.assertAlmostEqual(starved.a, nominal.a / 2, places=9)
        self.assertAlmostEqual(starved.width, nominal.width / 2, places=12)
        self.assertGreater(starved.nf_db, nominal.nf_db + 0.3)

    def test_frequency(self):
        nominal, doubled = self.base(), self.base(frequency=2 * FREQUENCY)
        print(f"\n  2.44 GHz: NF {nominal.nf_db:.3f} dB, Lg {nominal.lg * 1e9:.3f} nH;"
              f" 4.88 GHz: NF {doubled.nf_db:.3f} dB, Lg {doubled.lg * 1e9:.3f} nH")
        self.assertGreater(doubled.nf_db, nominal.nf_db + 0.3)
        self.assertLess(doubled.lg, 0.7 * nominal.lg)


class Parser(unittest.TestCase):
    def test_recorded_output(self):
        devices = lna_opt.parse_characterisation(recorded(), RECORDED_FINGERS, FREQUENCY, 300.15)
        chosen = devices[2]
        print(f"\n  2 um finger: fT {chosen.omega_t / 2 / math.pi / 1e9:.2f} GHz, gamma {chosen.gamma:.3f},"
              f" delta {chosen.delta:.3f}, c_i {chosen.ci:.3f}")
        self.assertEqual(len(devices), 5)
        self.assertAlmostEqual(chosen.density * 250e-6, 2.5e-3, delta=1e-5)
        self.assertGreater(chosen.omega_t / OMEGA, 5)
        self.assertLess(chosen.omega_t / OMEGA, 10)

    def test_known_coefficients(self):
        gm, gd0, cgg, kelvin = 30e-3, 25e-3, 300e-15, 300.15
        four_kt = 4 * lna_opt.BOLTZMANN * kelvin
        gamma, delta, ci = 1.7, 0.3, -0.25
        sd = four_kt * gamma * gd0
        sg = four_kt * delta * OMEGA ** 2 * cgg ** 2 / (5 * gd0)
        sc = sg + sd + 2 * ci * math.sqrt(sg * sd)
        values = dict(vgs=0.76, id=2.5e-3, gm=gm, gd0=gd0, cgg=cgg, sd=sd, sg=sg, sc=sc)
        text = "\n".join(f"lna_opt 0 {key} {value:.9e}" for key, value in values.items())
        found = lna_opt.parse_characterisation(text, [2.0], FREQUENCY, kelvin)[0]
        self.assertAlmostEqual(found.gamma, gamma, places=6)
        self.assertAlmostEqual(found.delta, delta, places=6)
        self.assertAlmostEqual(found.ci, ci, places=6)
        self.assertAlmostEqual(found.alpha, gm / gd0, places=9)
        self.assertAlmostEqual(found.cgs, cgg / 250e-6, delta=1e-15)

    def test_missing_line_fails(self):
        text = recorded().replace("lna_opt 2 sg", "lna_opt 2 xx", 1)
        with self.assertRaisesRegex(lna_opt.OptError, "no sg"):
            lna_opt.parse_characterisation(text, RECORDED_FINGERS, FREQUENCY, 300.15)

    def test_missing_width_fails(self):
        with self.assertRaisesRegex(lna_opt.OptError, "3.5 um"):
            lna_opt.parse_characterisation(recorded(), RECORDED_FINGERS + [3.5], FREQUENCY, 300.15)

    def test_garbled_value_fails(self):
        lines = recorded().splitlines()
        for index, line in enumerate(lines):
            if line.startswith("lna_opt 1 gm"):
                lines[index] = "lna_opt 1 gm 0.02.8"
        with self.assertRaisesRegex(lna_opt.OptError, "garbled"):
            lna_opt.parse_characterisation("\n".join(lines), RECORDED_FINGERS, FREQUENCY, 300.15)

    def test_empty_value_fails(self):
        text = re.sub(r"^lna_opt 0 vgs .*$", "lna_opt 0 vgs", recorded(), flags=re.M)
        self.assertNotEqual(text, recorded())
        with self.assertRaises(lna_opt.OptError):
            lna_opt.parse_characterisation(text, RECORDED_FINGERS, FREQUENCY, 300.15)

    def test_not_a_number_fails(self):
        text = recorded().replace("lna_opt 4 cgg", "lna_opt 4 cgg nan\nlna_opt 4 was", 1)
        with self.assertRaisesRegex(lna_opt.OptError, "non-finite"):
            lna_opt.parse_characterisation(text, RECORDED_FINGERS, FREQUENCY, 300.15)

    def test_negative_capacitance_fails(self):
        text = recorded().replace("lna_opt 3 cgg ", "lna_opt 3 cgg -", 1)
        with self.assertRaisesRegex(lna_opt.OptError, "not positive"):
            lna_opt.parse_characterisation(text, RECORDED_FINGERS, FREQUENCY, 300.15)

    def test_empty_output_fails(self):
        with self.assertRaises(lna_opt.OptError):
            lna_opt.parse_characterisation("", RECORDED_FINGERS, FREQUENCY, 300.15)
        with self.assertRaises(lna_opt.OptError):
            lna_opt.parse_cells("", 1, lna_opt.CELL_KEYS)


class Command(unittest.TestCase):
    """A simulator that writes the wrong thing must stop the script with a non-zero status"""

    def fake(self, body):
        folder = tempfile.mkdtemp(prefix="lna_opt")
        self.addCleanup(shutil.rmtree, folder)
        path = os.path.join(folder, "fake_ngspice")
        with open(path, "w") as handle:
            handle.write("#!/bin/sh\n" + body + "\n")
        os.chmod(path, os.stat(path).st_mode | stat.S_IEXEC)
        return folder, path

    def run_script(self, body):
        folder, path = self.fake(body)
        result = subprocess.run([sys.executable, os.path.join(HERE, "..", "..", "scripts", "lna_opt.py"),
                                 os.path.join(folder, "run"), "--ngspice", path, "--no-cell"],
                                capture_output=True, text=True)
        print(f"\n  exit {result.returncode}: {result.stderr.strip()}")
        return result

    def test_garbled_output(self):
        self.assertNotEqual(self.run_script("echo 'lna_opt 0 vgs 0.7x'").returncode, 0)

    def test_no_output(self):
        self.assertNotEqual(self.run_script("true").returncode, 0)

    def test_simulator_failure(self):
        self.assertNotEqual(self.run_script("echo 'lna_opt 0 vgs 0.7'; exit 1").returncode, 0)

    def test_recorded_output_runs_through(self):
        result = self.run_script(f"cat {os.path.join(CASES, 'characterise.log')}")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("kappa  = 2.000", result.stdout)


@unittest.skipIf(shutil.which("ngspice") is None, "no ngspice")
class Simulated(unittest.TestCase):
    def run_deck(self, text, name):
        folder = tempfile.mkdtemp(prefix="lna_opt")
        self.addCleanup(shutil.rmtree, folder)
        return lna_opt.run_ngspice(["ngspice"], text, folder, name)

    def test_correlation_sign(self):
        """A noise voltage at the source reaches gate (by C) and drain (by gm): c_i = +1, delta/gamma = 5"""
        gm, capacitance = 10e-3, 100e-15
        deck = ["* source-side noise", "vd0 dx0 0 0", "vmd0 dx0 d0 0", "vg0 gx0 0 0 ac 1", "vmg0 gx0 g0 0",
                "rn s0 0 100", f"cgs0 g0 s0 {capacitance}", f"gdev0 d0 s0 g0 s0 {gm}"]
        deck += lna_opt.probe_lines(0, FREQUENCY)
        deck += [".control"] + lna_opt.noise_lines(0, FREQUENCY)
        for key, value in (("vgs", 0.7), ("id", 1e-3), ("gm", gm), ("gd0", gm), ("cgg", capacitance)):
            deck.append(f"echo \"lna_opt 0 {key} {value}\"")
        deck += [".endc", ".end"]
        found = lna_opt.parse_characterisation(self.run_deck("\n".join(deck) + "\n", "correlation"),
                                               [2.0], FREQUENCY, 300.15)[0]
        print(f"\n  c_i {found.ci:.4f}, delta/gamma {found.delta / found.gamma:.4f}")
        self.assertAlmostEqual(found.ci, 1.0, places=3)
        self.assertAlmostEqual(found.delta / found.gamma, 5.0, places=3)

    def test_characterisation_matches_record(self):
        deck = lna_opt.characterisation_deck([2.0], 2.5e-3, 0.57, FREQUENCY, "tt", 27)
        found = lna_opt.parse_characterisation(self.run_deck(deck, "characterise"), [2.0], FREQUENCY, 300.15)[0]
        record = lna_opt.parse_characterisation(recorded(), RECORDED_FINGERS, FREQUENCY, 300.15)[2]
        print(f"\n  fT {found.omega_t / 2 / math.pi / 1e9:.2f} GHz (recorded {record.omega_t / 2 / math.pi / 1e9:.2f}),"
              f" gamma {found.gamma:.3f} ({record.gamma:.3f})")
        for name in ("density", "gm", "cgs", "gd0", "gamma", "delta"):
            self.assertAlmostEqual(getattr(found, name) / getattr(record, name), 1.0, delta=0.01, msg=name)


if __name__ == "__main__":
    unittest.main(verbosity=2)
