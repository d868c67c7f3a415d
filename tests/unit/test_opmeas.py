"""Tests of the start-up, headroom and comparator measurements"""

import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import opmeas  # noqa: E402

VDD = 1.8

# Start-up record
RAMP = 1e-6
BIAS_START = 1.2e-6
TAU = 0.1e-6
STOP = 20e-6

# Comparator timeline, as in the deck
FIRST = 5e-9
PERIOD = 31.25e-9
SPAN = 30e-3
RAMP_START = FIRST + 1.5 * PERIOD
RAMP_END = RAMP_START + 96 * PERIOD


def write_table(path, columns, garble=None, drop=None):
    names = [key for key in columns if key != drop]
    table = np.column_stack([columns[key] for key in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for index, row in enumerate(table):
            line = " ".join(f"{value:.10e}" for value in row)
            if garble is not None and index == garble:
                line = line.replace("e", "x", 1)
            handle.write(line + "\n")
    return path


def run_main(argv, environment=None):
    """Run the command line and return its exit code and output."""
    saved = {name: os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_VDD")}
    output = io.StringIO()
    try:
        for name in saved:
            os.environ.pop(name, None)
        os.environ.update(environment or {})
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            code = opmeas.main(argv)
    finally:
        for name, value in saved.items():
            os.environ.pop(name, None)
            if value is not None:
                os.environ[name] = value
    return code, output.getvalue()


def startup_record(ramp=RAMP, start=BIAS_START, tau=TAU, current=20e-6, overshoot=0.0, step=1e-9, supply=VDD):
    """Supply ramp from zero, then a first-order settle of ib_dac from its start time."""
    time = np.arange(1, int(round(STOP / step)) + 1) * step
    elapsed = np.clip(time - start, 0, None)
    if overshoot:
        output = np.where(time > start, current * (1 + overshoot * np.exp(-elapsed / tau)), 0.0)
    else:
        output = current * (1 - np.exp(-elapsed / tau))
    return {
        "time": time,
        "supply": supply * np.clip(time / ramp, 0, 1),
        "ib_dac": -output,
        "pullup": -(2e-9 + 5e-6 * np.exp(-time / 1e-6)),
        "injector": 3e-9 + 30e-6 * np.exp(-time / 1e-6),
    }


def restart_record(fall=1e-6, off=2e-6, delay=0.3e-6, tau=TAU, floor=0.0, step=1e-9):
    """Settled supply and bias, a power-down with 1 ns edges, then a first-order restart."""
    time = np.arange(0, int(round(STOP / step)) + 1) * step
    back = fall + off
    supply = np.where((time > fall) & (time <= back), floor, VDD)
    start = back + delay
    elapsed = np.clip(time - start, 0, None)
    output = np.where(time <= fall, 20e-6, 20e-6 * (1 - np.exp(-elapsed / tau)))
    return {
        "time": time,
        "supply": supply,
        "ib_dac": -output,
        "pullup": -2e-9 * np.ones_like(time),
        "injector": 3e-9 * np.ones_like(time),
    }


def headroom_lines(margins=None, nets=None, drop=(), extra=(), garble=None):
    """Operating points as the deck prints them, every margin 300 mV unless given."""
    margins = margins or {}
    nets = nets or {0: (1.30, 1.22), 63: (1.21, 1.27)}
    lines = ["* headroom operating points"]
    for code in opmeas.CODES:
        for net, value in zip(opmeas.NETS, nets[code]):
            lines.append(f"{code} v({net}) = {value:.12e}")
        for device in list(opmeas.headroom_devices(code)) + list(extra):
            vdsat = 0.2
            vds = vdsat + margins.get((code, device), 0.3)
            model = opmeas.MODEL
            if device in opmeas.PMOS_DEVICES:
                vds, vdsat, model = -vds, -vdsat, opmeas.PMOS_MODEL
            for quantity, value in (("vds", vds), ("vdsat", vdsat)):
                if (code, device, quantity) in drop or (code, device) in drop:
                    continue
                text = f"{value:.12e}"
                if garble == (code, device, quantity):
                    text = text.replace("e", "x", 1)
                lines.append(f"{code} @m.{device}.{model}[{quantity}] = {text}")
    return lines


def lo_record(mixer=0.3, tail=0.3, dip=None, stop=4.1e-9, drop=None):
    """LO-running margins as the deck writes them: each swings 50 mV above its least value."""
    time = np.linspace(0, stop, 1026)
    swing = 0.05 * (1 + np.sin(2 * math.pi * 2.44e9 * time)) / 2
    columns = {"time": time,
               "mixer_vds": 0.12 + mixer + swing, "mixer_vdsat": 0.12 + 0 * time,
               "tail_vds": 0.13 + tail + swing[::-1], "tail_vdsat": 0.13 + 0 * time}
    if dip is not None:
        name, at, level = dip
        inside = np.abs(time - at) < 20e-12
        columns[f"{name}_vds"] = np.where(inside, columns[f"{name}_vdsat"] + level, columns[f"{name}_vds"])
    return columns, drop


def dac_levels(step=4e-6, steps=None):
    """Settled level of every code, as the deck's operating points give it."""
    return np.arange(64) * step if steps is None else np.concatenate([[0.0], np.cumsum(steps)])


def dac_record(step=4e-6, hold=125e-9, steps=None, tau=1e-9, stop=None, dips=(), sag=0.0, slow=60e-9):
    """A code count as the deck writes it: each level settles exponentially after its code edge.

    sag scales every level down by that fraction at the edge, recovering with the slow time constant."""
    levels = dac_levels(step, steps)
    stop = 64 * hold if stop is None else stop
    time = np.arange(0, stop + 1e-13, 0.25e-9)
    code = np.minimum((time // hold).astype(int), 63)
    since = time - code * hold
    previous = levels[np.maximum(code - 1, 0)]
    sink = levels[code] * (1 - sag * np.exp(-since / slow)) + (previous - levels[code]) * np.exp(-since / tau)
    columns = {"time": time, "sink": sink}
    devices = sorted(set(opmeas.DAC_LOW_DEVICES) | set(opmeas.DAC_HIGH_DEVICES))
    for device in devices:
        columns[f"gap_{device}"] = 0.3 + 0 * time
    for device, at_code, level in dips:
        inside = code == at_code
        columns[f"gap_{device}"] = np.where(inside, level, columns[f"gap_{device}"])
    return columns


def write_levels(path, levels, name="sink", drop=None, repeat=None, garble=None):
    """Settled levels as the deck prints them, one '<code> sink = <value>' line a code."""
    lines = ["* code, differential sink in amperes"]
    for code, value in enumerate(levels):
        if code == drop:
            continue
        text = f"{value:.12e}"
        if code == garble:
            text = text.replace("e", "x", 1)
        lines.append(f"{code} {name} = {text}")
        if code == repeat:
            lines.append(lines[-1])
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def comparator_record(offset, delay=0.54e-9, step=100e-12, rise=400e-12):
    """Held output that rises after the first strobe whose ramp input exceeds the offset."""
    time = np.arange(0, RAMP_END + 2e-9, step)
    strobes = FIRST + PERIOD * np.arange(0, 100)
    differential = -SPAN + 2 * SPAN * np.clip((strobes - RAMP_START) / (RAMP_END - RAMP_START), 0, 1)
    decided = strobes[differential > offset]
    decision = decided[0] + delay if decided.size else math.inf
    return {"time": time, "out_p": VDD * np.clip((time - decision) / rise + 0.5, 0, 1)}


def comparator_settings(drop=None, garble=None):
    settings = {"half": VDD / 2, "first": FIRST, "period": PERIOD, "span": SPAN,
                "ramp_start": RAMP_START, "ramp_end": RAMP_END}
    lines = []
    for name, value in settings.items():
        if name == drop:
            continue
        text = f"{value:.12e}"
        if name == garble:
            text = text.replace("e", "x", 1)
        lines.append(f"{name} = {text}")
    return lines


class Startup(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="opmeas")

    def measure(self, **kwargs):
        path = write_table(os.path.join(self.folder, "startup.dat"), startup_record(**kwargs))
        return opmeas.startup(path, VDD)

    def test_first_order_settle(self):
        print("first-order settle: 2% after tau ln 50, counted from the supply at 90%")
        figures = self.measure()
        expected = BIAS_START + TAU * math.log(50) - 0.9 * RAMP
        self.assertAlmostEqual(figures["start_us"], expected * 1e6, delta=0.003)
        self.assertAlmostEqual(figures["ib_dac_ua"], 20.0, delta=1e-6)

    def test_supply_time(self):
        print("a supply ramp of 0.5 us reaches 90% at 0.45 us")
        figures = self.measure(ramp=0.5e-6)
        expected = BIAS_START + TAU * math.log(50) - 0.45e-6
        self.assertAlmostEqual(figures["start_us"], expected * 1e6, delta=0.003)

    def test_factor_of_two(self):
        print("twice the time constant doubles the settle after the bias starts")
        base = self.measure()["start_us"] - (BIAS_START - 0.9 * RAMP) * 1e6
        doubled = self.measure(tau=2 * TAU)["start_us"] - (BIAS_START - 0.9 * RAMP) * 1e6
        self.assertAlmostEqual(doubled / base, 2.0, delta=0.02)

    def test_settle_from_above(self):
        print("an overshoot of 50% settles into the band after tau ln 25")
        figures = self.measure(overshoot=0.5)
        expected = BIAS_START + TAU * math.log(25) - 0.9 * RAMP
        self.assertAlmostEqual(figures["start_us"], expected * 1e6, delta=0.003)

    def test_settled_before_supply(self):
        print("a bias settled before the supply reaches 90% counts as zero")
        figures = self.measure(start=0.3e-6, tau=0.05e-6)
        self.assertEqual(figures["start_us"], 0.0)

    def test_never_starts(self):
        print("a bias that never starts gives the remaining window")
        figures = self.measure(current=1e-9)
        self.assertAlmostEqual(figures["start_us"], (STOP - 0.9 * RAMP) * 1e6, delta=0.002)
        self.assertGreater(figures["start_us"], 5.0)

    def test_leg_current(self):
        print("leg current is the injector plus the pull-up at the end of the run")
        figures = self.measure()
        self.assertAlmostEqual(figures["leg_ua"], 0.005, delta=1e-6)

    def test_wrong_supply_fails(self):
        print("a supply that ends away from VDD fails")
        path = write_table(os.path.join(self.folder, "startup.dat"), startup_record(supply=1.0))
        with self.assertRaises(opmeas.MeasureError):
            opmeas.startup(path, VDD)

    def test_command_line(self):
        print("the post command reads $SIGNOFF_DIR and prints the three figures")
        write_table(os.path.join(self.folder, "startup.dat"), startup_record())
        code, output = run_main(["startup"], {"SIGNOFF_DIR": self.folder, "SIGNOFF_VDD": "1.8"})
        self.assertEqual(code, 0)
        names = [line.split(" = ")[0] for line in output.splitlines()]
        self.assertEqual(names, ["ib_dac_ua", "start_us", "leg_ua"])

    def test_missing_file(self):
        print("a missing start-up record fails")
        code, _ = run_main(["startup", "--data", os.path.join(self.folder, "none.dat"), "--vdd", "1.8"])
        self.assertEqual(code, 1)

    def test_missing_column(self):
        print("a start-up record without the injector fails")
        path = write_table(os.path.join(self.folder, "startup.dat"), startup_record(), drop="injector")
        self.assertEqual(run_main(["startup", "--data", path, "--vdd", "1.8"])[0], 1)

    def test_garbled_number(self):
        print("an unreadable number in the start-up record fails")
        path = write_table(os.path.join(self.folder, "startup.dat"), startup_record(), garble=700)
        self.assertEqual(run_main(["startup", "--data", path, "--vdd", "1.8"])[0], 1)

    def test_no_supply(self):
        print("a missing supply voltage fails")
        path = write_table(os.path.join(self.folder, "startup.dat"), startup_record())
        self.assertEqual(run_main(["startup", "--data", path])[0], 2)


class Restart(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="opmeas")

    def measure(self, **kwargs):
        path = write_table(os.path.join(self.folder, "startup.dat"), restart_record(**kwargs))
        return opmeas.startup(path, VDD)

    def test_counts_from_the_return(self):
        print("a restart 0.3 us after the supply returns settles after 0.3 us + tau ln 50")
        figures = self.measure()
        expected = 0.3e-6 + TAU * math.log(50)
        self.assertAlmostEqual(figures["start_us"], expected * 1e6, delta=0.003)
        self.assertAlmostEqual(figures["ib_dac_ua"], 20.0, delta=1e-6)

    def test_off_time_does_not_count(self):
        print("the same restart after 5 us off gives the same figure")
        short = self.measure()["start_us"]
        long = self.measure(off=5e-6)["start_us"]
        self.assertAlmostEqual(short, long, delta=0.003)

    def test_factor_of_two(self):
        print("twice the delay and time constant double the figure")
        base = self.measure()["start_us"]
        doubled = self.measure(delay=0.6e-6, tau=2 * TAU)["start_us"]
        self.assertAlmostEqual(doubled / base, 2.0, delta=0.02)

    def test_partial_dip_counts_from_the_start(self):
        print("a supply that dips to 95% never fell through 90%, so the figure counts from the first sample")
        figures = self.measure(floor=0.95 * VDD)
        expected = 1e-6 + 2e-6 + 0.3e-6 + TAU * math.log(50)
        self.assertAlmostEqual(figures["start_us"], expected * 1e6, delta=0.003)

    def test_never_restarts(self):
        print("a bias that never restarts gives the window after the return")
        figures = self.measure(delay=STOP)
        self.assertAlmostEqual(figures["start_us"], (STOP - 3e-6) * 1e6, delta=0.002)


class Headroom(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="opmeas")
        self.path = os.path.join(self.folder, "headroom.txt")
        self.lo_path = os.path.join(self.folder, "headroom_lo.dat")

    def write(self, lo=None, lo_garble=None, **kwargs):
        with open(self.path, "w") as handle:
            handle.write("\n".join(headroom_lines(**kwargs)) + "\n")
        columns, drop = lo or lo_record()
        write_table(self.lo_path, columns, garble=lo_garble, drop=drop)

    def measure(self, lo=None, **kwargs):
        self.write(lo, **kwargs)
        return opmeas.headroom(self.path, self.lo_path)

    def assertFails(self, lo=None, lo_garble=None, **kwargs):
        self.write(lo, lo_garble, **kwargs)
        self.assertEqual(run_main(["headroom", "--data", self.path, "--lo", self.lo_path])[0], 1)

    def test_outputs(self):
        print("IF common mode and differential at each code, with their signs")
        figures, _ = self.measure()
        self.assertAlmostEqual(figures["if_cm0_v"], 1.26, places=9)
        self.assertAlmostEqual(figures["if_diff0_mv"], 80.0, places=6)
        self.assertAlmostEqual(figures["if_cm63_v"], 1.24, places=9)
        self.assertAlmostEqual(figures["if_diff63_mv"], -60.0, places=6)
        self.assertAlmostEqual(figures["margin_mv"], 300.0, places=6)

    def test_span_and_step(self):
        print("code 0 at +80 mV and code 63 at -60 mV: span 70 mV, step 140/63 mV")
        figures, _ = self.measure()
        self.assertAlmostEqual(figures["span_mv"], 70.0, places=6)
        self.assertAlmostEqual(figures["step_mv"], 140.0 / 63, places=6)

    def test_swapped_dac_reads_negative_span(self):
        print("a DAC that moves the wrong way reads a negative span")
        figures, _ = self.measure(nets={0: (1.21, 1.27), 63: (1.30, 1.22)})
        self.assertAlmostEqual(figures["span_mv"], -70.0, places=6)

    def test_lo_margin_sets_least(self):
        print("the transconductor's 40 mV with the LO running sets the least margin")
        figures, where = self.measure(lo=lo_record(mixer=0.04))
        self.assertAlmostEqual(figures["lo_margin_mv"], 40.0, delta=1e-3)
        self.assertAlmostEqual(figures["margin_mv"], 40.0, delta=1e-3)
        self.assertEqual(where, "xcore.xmix.xm1 with the LO running")

    def test_lo_devices_both_orders(self):
        print("mixer 60 mV and tail 90 mV, then the other way round")
        figures, where = self.measure(lo=lo_record(mixer=0.06, tail=0.09))
        self.assertAlmostEqual(figures["lo_margin_mv"], 60.0, delta=0.01)
        self.assertEqual(where, "xcore.xmix.xm1 with the LO running")
        figures, where = self.measure(lo=lo_record(mixer=0.09, tail=0.06))
        self.assertAlmostEqual(figures["lo_margin_mv"], 60.0, delta=0.01)
        self.assertEqual(where, "xcore.xlo.xm3 with the LO running")

    def test_static_margin_below_lo(self):
        print("a static 100 mV stays the least when the LO margins are 300 mV")
        figures, where = self.measure(margins={(63, "xcore.xif.xm4"): 0.1})
        self.assertAlmostEqual(figures["margin_mv"], 100.0, places=6)
        self.assertAlmostEqual(figures["lo_margin_mv"], 300.0, delta=1e-3)
        self.assertEqual(where, "xcore.xif.xm4 at code 63")

    def test_lo_dip_inside_window(self):
        print("a dip of the tail to 50 mV at 3 ns counts")
        figures, _ = self.measure(lo=lo_record(dip=("tail", 3e-9, 0.05)))
        self.assertAlmostEqual(figures["lo_margin_mv"], 50.0, delta=1e-3)

    def test_lo_dip_before_window(self):
        print("a dip to 50 mV at 1 ns, while the LO starts, is left out")
        figures, _ = self.measure(lo=lo_record(dip=("tail", 1e-9, 0.05)))
        self.assertAlmostEqual(figures["lo_margin_mv"], 300.0, delta=1e-3)

    def test_short_lo_record_fails(self):
        print("an LO record that ends at 3 ns fails")
        self.assertFails(lo=lo_record(stop=3e-9))

    def test_missing_lo_column_fails(self):
        print("an LO record without the tail's vdsat fails")
        self.assertFails(lo=lo_record(drop="tail_vdsat"))

    def test_garbled_lo_record_fails(self):
        print("an unreadable LO record fails")
        self.assertFails(lo_garble=500)

    def test_missing_lo_record_fails(self):
        print("a missing LO record fails")
        with open(self.path, "w") as handle:
            handle.write("\n".join(headroom_lines()) + "\n")
        self.assertEqual(run_main(["headroom", "--data", self.path, "--lo",
                                   os.path.join(self.folder, "none.dat")])[0], 1)

    def test_worst_first(self):
        print("the least margin on the first device of code 0")
        figures, where = self.measure(margins={(0, "xcore.xmix.xm1"): 0.12})
        self.assertAlmostEqual(figures["margin_mv"], 120.0, places=6)
        self.assertEqual(where, "xcore.xmix.xm1 at code 0")

    def test_worst_last(self):
        print("the least margin on the last device of code 63")
        figures, where = self.measure(margins={(63, "xcore.xdac.xm56"): 0.12})
        self.assertAlmostEqual(figures["margin_mv"], 120.0, places=6)
        self.assertEqual(where, "xcore.xdac.xm56 at code 63")

    def test_both_orders(self):
        print("two unequal margins, first and last, in both orders")
        first, last = (0, "xcore.xmix.xm1"), (63, "xcore.xdac.xm56")
        figures, where = self.measure(margins={first: 0.10, last: 0.15})
        self.assertAlmostEqual(figures["margin_mv"], 100.0, places=6)
        self.assertEqual(where, "xcore.xmix.xm1 at code 0")
        figures, where = self.measure(margins={first: 0.15, last: 0.10})
        self.assertAlmostEqual(figures["margin_mv"], 100.0, places=6)
        self.assertEqual(where, "xcore.xdac.xm56 at code 63")

    def test_pmos_mirror_sets_least(self):
        print("the replica's PMOS mirror at -0.243 V Vds and -0.2 V Vdsat reads 43 mV")
        figures, where = self.measure(margins={(0, "xcore.xdac.xm6"): 0.043})
        self.assertAlmostEqual(figures["margin_mv"], 43.0, places=6)
        self.assertEqual(where, "xcore.xdac.xm6 at code 0")

    def test_pmos_both_orders(self):
        print("PMOS mirror 60 mV and replica NMOS 80 mV, then the other way round")
        pmos, nmos = (63, "xcore.xdac.xm5"), (63, "xcore.xdac.xm9")
        figures, where = self.measure(margins={pmos: 0.06, nmos: 0.08})
        self.assertAlmostEqual(figures["margin_mv"], 60.0, places=6)
        self.assertEqual(where, "xcore.xdac.xm5 at code 63")
        figures, where = self.measure(margins={pmos: 0.08, nmos: 0.06})
        self.assertAlmostEqual(figures["margin_mv"], 60.0, places=6)
        self.assertEqual(where, "xcore.xdac.xm9 at code 63")

    def test_pmos_against_signal_path_both_orders(self):
        print("PMOS mirror 70 mV against the transconductor's 90 mV, then the other way round")
        pmos, nmos = (0, "xcore.xdac.xm6"), (0, "xcore.xmix.xm1")
        figures, where = self.measure(margins={pmos: 0.07, nmos: 0.09})
        self.assertAlmostEqual(figures["margin_mv"], 70.0, places=6)
        self.assertEqual(where, "xcore.xdac.xm6 at code 0")
        figures, where = self.measure(margins={pmos: 0.09, nmos: 0.07})
        self.assertAlmostEqual(figures["margin_mv"], 70.0, places=6)
        self.assertEqual(where, "xcore.xmix.xm1 at code 0")

    def test_pmos_margin_in_magnitudes(self):
        print("a PMOS at -0.5 V Vds and -0.3 V Vdsat reads 200 mV, not -200 or -800 mV")
        self.assertAlmostEqual(opmeas.device_margin("xcore.xdac.xm6", -0.5, -0.3), 0.2, places=12)
        self.assertAlmostEqual(opmeas.device_margin("xcore.xdac.xm9", 0.5, 0.3), 0.2, places=12)

    def test_pmos_ngspice_polarity(self):
        print("the same PMOS as ngspice prints it, 0.5 V and 0.3 V, reads 200 mV too")
        self.assertAlmostEqual(opmeas.device_margin("xcore.xdac.xm6", 0.5, 0.3), 0.2, places=12)
        self.assertAlmostEqual(opmeas.device_margin("xcore.xdac.xm5", 0.3, 0.5), -0.2, places=12)

    def test_pmos_backwards(self):
        print("a PMOS whose Vds has the other sign than its Vdsat reads below zero")
        self.assertAlmostEqual(opmeas.device_margin("xcore.xdac.xm6", -0.1, 0.3), -0.4, places=12)
        self.assertAlmostEqual(opmeas.device_margin("xcore.xdac.xm6", 0.1, -0.3), -0.4, places=12)

    def test_pmos_backwards_in_file_sets_least(self):
        print("a file with the PMOS mirror's Vds turned positive reads a negative least margin there")
        lines = [line.replace("xm6.msky130_fd_pr__pfet_01v8[vds] = -", "xm6.msky130_fd_pr__pfet_01v8[vds] = ")
                 for line in headroom_lines()]
        with open(self.path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        write_table(self.lo_path, lo_record()[0])
        figures, where = opmeas.headroom(self.path, self.lo_path)
        self.assertAlmostEqual(figures["margin_mv"], -700.0, places=6)
        self.assertEqual(where, "xcore.xdac.xm6 at code 0")

    def test_pmos_zero_vdsat_fails(self):
        print("a PMOS with a Vdsat of zero fails")
        lines = [line.replace("xm5.msky130_fd_pr__pfet_01v8[vdsat] = -2.000000000000e-01",
                              "xm5.msky130_fd_pr__pfet_01v8[vdsat] = 0.0")
                 for line in headroom_lines()]
        with open(self.path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        write_table(self.lo_path, lo_record()[0])
        self.assertEqual(run_main(["headroom", "--data", self.path, "--lo", self.lo_path])[0], 1)

    def test_pmos_under_nfet_model_fails(self):
        print("the PMOS mirror read through the nfet model fails")
        lines = [line.replace("xm5.msky130_fd_pr__pfet_01v8", "xm5.msky130_fd_pr__nfet_01v8")
                 for line in headroom_lines()]
        with open(self.path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        write_table(self.lo_path, lo_record()[0])
        self.assertEqual(run_main(["headroom", "--data", self.path, "--lo", self.lo_path])[0], 1)

    def test_missing_replica_device(self):
        print("the replica stack's XM8 missing at code 0 fails")
        self.assertFails(drop=[(0, "xcore.xdac.xm8")])

    def test_equal_margins(self):
        print("two equal least margins name the first in the deck's order")
        _, where = self.measure(margins={(0, "xcore.xif.xm2"): 0.1, (63, "xcore.xif.xm2"): 0.1})
        self.assertEqual(where, "xcore.xif.xm2 at code 0")

    def test_negative_margin(self):
        print("a device in triode gives a negative margin")
        figures, where = self.measure(margins={(63, "xcore.xif.xm4"): -0.025})
        self.assertAlmostEqual(figures["margin_mv"], -25.0, places=6)
        self.assertEqual(where, "xcore.xif.xm4 at code 63")

    def test_factor_of_two(self):
        print("half the margin everywhere halves the figure")
        every = {(code, device): 0.15 for code in opmeas.CODES for device in opmeas.headroom_devices(code)}
        figures, _ = self.measure(margins=every)
        self.assertAlmostEqual(figures["margin_mv"], 150.0, places=6)

    def test_command_line(self):
        print("the post command prints the eight figures in order")
        self.write()
        code, output = run_main(["headroom"], {"SIGNOFF_DIR": self.folder})
        self.assertEqual(code, 0)
        names = [line.split(" = ")[0] for line in output.splitlines() if " = " in line]
        self.assertEqual(names, ["if_cm0_v", "if_diff0_mv", "if_cm63_v", "if_diff63_mv", "span_mv", "step_mv",
                                 "lo_margin_mv", "margin_mv"])

    def test_missing_file(self):
        print("a missing operating-point file fails")
        self.assertEqual(run_main(["headroom", "--data", os.path.join(self.folder, "none.txt")])[0], 1)

    def test_missing_device(self):
        print("a device missing at code 63 fails")
        self.assertFails(drop=[(63, "xcore.xdac.xm56")])

    def test_missing_quantity(self):
        print("a device without its vdsat fails")
        self.assertFails(drop=[(0, "xcore.xlo.xm2", "vdsat")])

    def test_missing_net(self):
        print("a missing IF output fails")
        with open(self.path, "w") as handle:
            handle.write("\n".join(line for line in headroom_lines() if not line.startswith("63 v(if_n)")) + "\n")
        write_table(self.lo_path, lo_record()[0])
        self.assertEqual(run_main(["headroom", "--data", self.path, "--lo", self.lo_path])[0], 1)

    def test_unknown_device(self):
        print("a device that is not in the list fails")
        self.assertFails(extra=["xcore.xdac.xm57"])

    def test_garbled_number(self):
        print("an unreadable vds fails")
        self.assertFails(garble=(0, "xcore.xif.xm3", "vds"))

    def test_broken_line(self):
        print("a print that wrote nothing after its code fails")
        lines = headroom_lines()
        lines[5] = "0 " + lines[5]
        with open(self.path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        write_table(self.lo_path, lo_record()[0])
        self.assertEqual(run_main(["headroom", "--data", self.path, "--lo", self.lo_path])[0], 1)

    def test_repeated_value(self):
        print("a value given twice fails")
        lines = headroom_lines()
        lines.append(lines[4])
        with open(self.path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        write_table(self.lo_path, lo_record()[0])
        self.assertEqual(run_main(["headroom", "--data", self.path, "--lo", self.lo_path])[0], 1)


class Comparator(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="opmeas")
        self.data = os.path.join(self.folder, "comparator.dat")
        self.settings = os.path.join(self.folder, "comparator_parameters.txt")
        self.write_settings(comparator_settings())

    def write_settings(self, lines):
        with open(self.settings, "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def measure(self, offset, **kwargs):
        write_table(self.data, comparator_record(offset, **kwargs))
        return opmeas.comparator(self.data, self.settings)

    def test_positive_trip(self):
        print("a trip point of +5 mV and a 0.54 ns decision")
        figures = self.measure(5e-3)
        self.assertAlmostEqual(figures["offset_mv"], 5.0, places=6)
        self.assertAlmostEqual(figures["delay_ns"], 0.54, delta=1e-6)

    def test_negative_trip(self):
        print("a trip point of -5 mV")
        figures = self.measure(-5e-3)
        self.assertAlmostEqual(figures["offset_mv"], -5.0, places=6)

    def test_between_steps(self):
        print("a trip point of -3.7 mV reads within half a ramp step, at -3.75 mV")
        figures = self.measure(-3.7e-3)
        self.assertAlmostEqual(figures["offset_mv"], -3.75, places=6)

    def test_factor_of_two(self):
        print("twice the trip point and twice the decision time")
        figures = self.measure(10e-3, delay=1.08e-9)
        self.assertAlmostEqual(figures["offset_mv"], 10.0, places=6)
        self.assertAlmostEqual(figures["delay_ns"], 1.08, delta=1e-6)

    def test_first_strobe(self):
        print("a decision at the first strobe of the ramp reads the ramp start")
        figures = self.measure(-29.9e-3)
        self.assertAlmostEqual(figures["offset_mv"], -30.0, places=6)

    def test_command_line(self):
        print("the post command reads $SIGNOFF_DIR and prints the trip, offset and delay")
        write_table(self.data, comparator_record(5e-3))
        code, output = run_main(["comparator"], {"SIGNOFF_DIR": self.folder})
        self.assertEqual(code, 0)
        names = [line.split(" = ")[0] for line in output.splitlines()]
        self.assertEqual(names, ["trip", "offset_mv", "delay_ns"])

    def test_falling_output_fails(self):
        print("an output that only falls on the ramp fails")
        record = comparator_record(5e-3)
        record["out_p"] = VDD - record["out_p"]
        write_table(self.data, record)
        with self.assertRaises(opmeas.MeasureError):
            opmeas.comparator(self.data, self.settings)

    def test_high_before_ramp_fails(self):
        print("an output already high before the ramp fails")
        with self.assertRaises(opmeas.MeasureError):
            self.measure(-40e-3)

    def test_beyond_ramp_fails(self):
        print("a trip point beyond the ramp fails")
        with self.assertRaises(opmeas.MeasureError):
            self.measure(40e-3)

    def test_late_decision_fails(self):
        print("a rise from a strobe before the ramp fails")
        record = comparator_record(40e-3)
        rise = FIRST + PERIOD + 20e-9
        record["out_p"] = VDD * np.clip((record["time"] - rise) / 400e-12 + 0.5, 0, 1)
        write_table(self.data, record)
        with self.assertRaises(opmeas.MeasureError):
            opmeas.comparator(self.data, self.settings)

    def test_missing_record(self):
        print("a missing comparator record fails")
        code, _ = run_main(["comparator", "--data", self.data, "--settings", self.settings])
        self.assertEqual(code, 1)

    def test_missing_column(self):
        print("a record without out_p fails")
        record = comparator_record(5e-3)
        record["out_n"] = VDD - record["out_p"]
        write_table(self.data, record, drop="out_p")
        self.assertEqual(run_main(["comparator", "--data", self.data, "--settings", self.settings])[0], 1)

    def test_missing_setting(self):
        print("settings without the ramp end fail")
        write_table(self.data, comparator_record(5e-3))
        self.write_settings(comparator_settings(drop="ramp_end"))
        self.assertEqual(run_main(["comparator", "--data", self.data, "--settings", self.settings])[0], 1)

    def test_garbled_setting(self):
        print("an unreadable period fails")
        write_table(self.data, comparator_record(5e-3))
        self.write_settings(comparator_settings(garble="period"))
        self.assertEqual(run_main(["comparator", "--data", self.data, "--settings", self.settings])[0], 1)

    def test_garbled_number(self):
        print("an unreadable number in the record fails")
        write_table(self.data, comparator_record(5e-3), garble=1000)
        self.assertEqual(run_main(["comparator", "--data", self.data, "--settings", self.settings])[0], 1)


class Dac(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="opmeas")
        self.data = os.path.join(self.folder, "dac_step.dat")
        self.settings = os.path.join(self.folder, "dac_parameters.txt")
        self.levels = os.path.join(self.folder, "dac_levels.txt")
        self.write_settings()

    def write_settings(self, text="hold = 1.250000000000e-07\nstrobe = 9.375000000000e-08\n"):
        with open(self.settings, "w") as handle:
            handle.write(text)

    def write(self, levels=None, garble=None, drop=None, **record):
        write_table(self.data, dac_record(**record), garble=garble, drop=drop)
        if levels is None:
            levels = dac_levels(record.get("step", 4e-6), record.get("steps"))
        write_levels(self.levels, levels)

    def measure(self, **arguments):
        self.write(**arguments)
        return opmeas.dac(self.data, self.settings, self.levels)[0]

    def run_command(self):
        return run_main(["dac", "--data", self.data, "--settings", self.settings, "--levels", self.levels])

    def assertFails(self, **arguments):
        self.write(**arguments)
        self.assertEqual(self.run_command()[0], 1)

    def test_even_steps(self):
        print("64 codes of 4 uA: full scale 126 uA, every step 1.0 of the mean")
        figures = self.measure()
        self.assertAlmostEqual(figures["fs_ua"], 126.0, delta=1e-3)
        self.assertAlmostEqual(figures["step_ua"], 4.0, delta=1e-4)
        self.assertAlmostEqual(figures["step_lsb_ua"], 4.0, delta=1e-4)
        self.assertAlmostEqual(figures["step_min"], 1.0, delta=1e-4)
        self.assertAlmostEqual(figures["step_max"], 1.0, delta=1e-4)
        self.assertAlmostEqual(figures["strobe_error_ua"], 0.0, delta=1e-4)

    def test_factor_of_two(self):
        print("8 uA steps read 8 uA and a 252 uA full scale")
        figures = self.measure(step=8e-6)
        self.assertAlmostEqual(figures["step_ua"], 8.0, delta=1e-4)
        self.assertAlmostEqual(figures["fs_ua"], 252.0, delta=1e-3)

    def test_missing_code(self):
        print("an MSB of 31 units leaves codes 31 and 32 equal: least step 0")
        steps = np.full(63, 4e-6)
        steps[31] = 0.0
        figures = self.measure(steps=steps)
        self.assertAlmostEqual(figures["step_mid_ua"], 0.0, delta=1e-4)
        self.assertAlmostEqual(figures["step_min"], 0.0, delta=1e-4)

    def test_large_step(self):
        print("one step of 8 uA among 4 uA steps reads 8/(256/63) of the mean")
        steps = np.full(63, 4e-6)
        steps[10] = 8e-6
        figures = self.measure(steps=steps)
        self.assertAlmostEqual(figures["step_max"], 8.0 / (256.0 / 63), delta=1e-4)
        self.assertAlmostEqual(figures["step_min"], 4.0 / (256.0 / 63), delta=1e-4)

    def test_steps_from_settled_levels(self):
        print("a 2% sag that recovers in 60 ns leaves the settled steps at 1.0 of the mean")
        figures = self.measure(sag=0.02)
        self.assertAlmostEqual(figures["step_min"], 1.0, delta=1e-4)
        self.assertAlmostEqual(figures["step_max"], 1.0, delta=1e-4)

    def test_settling(self):
        print("a 4 uA step with a 2 ns time constant settles to 0.77 uA in 3.3 ns")
        figures = self.measure(tau=2e-9)
        self.assertAlmostEqual(figures["settle_ns"], 2 * math.log(4 / 0.77), delta=0.26)

    def test_settling_doubles(self):
        print("twice the time constant, twice the settling time")
        short = self.measure(tau=2e-9)["settle_ns"]
        long = self.measure(tau=4e-9)["settle_ns"]
        self.assertAlmostEqual(long / short, 2.0, delta=0.15)

    def test_slow_sag(self):
        print("a 2% sag with 60 ns recovery: code 63 settles in 112.7 ns and is 1.056 uA low at the strobe")
        self.write(sag=0.02)
        figures, where = opmeas.dac(self.data, self.settings, self.levels)
        self.assertAlmostEqual(figures["settle_ns"], 60 * math.log(252 * 0.02 / 0.77), delta=0.3)
        self.assertAlmostEqual(figures["strobe_error_ua"], -252 * 0.02 * math.exp(-93.75 / 60), delta=0.005)
        self.assertEqual(where, "code 63")

    def test_sag_upward(self):
        print("a 2% overshoot reads a positive strobe error")
        figures = self.measure(sag=-0.02)
        self.assertAlmostEqual(figures["strobe_error_ua"], 252 * 0.02 * math.exp(-93.75 / 60), delta=0.005)

    def test_strobe_setting(self):
        print("a strobe two clocks after the edge reads the sag at 62.5 ns")
        self.write_settings("hold = 1.250000000000e-07\nstrobe = 6.250000000000e-08\n")
        figures = self.measure(sag=0.02)
        self.assertAlmostEqual(figures["strobe_error_ua"], -252 * 0.02 * math.exp(-62.5 / 60), delta=0.005)

    def test_unsettled_fails(self):
        print("a 5% sag that leaves codes outside the band at the end of their hold fails")
        self.assertFails(sag=0.05)

    def test_margin_both_ends(self):
        print("a 40 mV unit at code 0 and a 70 mV switch at code 63, then the other way round")
        figures = self.measure(dips=[("xmu3", 0, 0.04), ("xm46", 63, 0.07)])
        self.assertAlmostEqual(figures["margin_mv"], 40.0, delta=1e-6)
        figures = self.measure(dips=[("xmu3", 0, 0.07), ("xm46", 63, 0.04)])
        self.assertAlmostEqual(figures["margin_mv"], 40.0, delta=1e-6)

    def test_off_switch_ignored(self):
        print("a switch that is off at code 0 does not count there")
        figures = self.measure(dips=[("xm46", 0, -0.2)])
        self.assertAlmostEqual(figures["margin_mv"], 300.0, delta=1e-6)

    def test_reversed_dac_fails(self):
        print("a current that falls with the code fails")
        self.assertFails(step=-4e-6)

    def test_short_record_fails(self):
        print("a record that ends inside code 63 fails")
        self.assertFails(stop=63.5 * 125e-9)

    def test_missing_column_fails(self):
        print("a record without a switch's margin fails")
        self.assertFails(drop="gap_xm57")

    def test_garbled_fails(self):
        print("an unreadable number fails")
        self.assertFails(garble=100)

    def test_missing_settings_fails(self):
        print("a missing hold fails")
        os.remove(self.settings)
        self.assertFails()

    def test_missing_strobe_fails(self):
        print("settings without the strobe fail")
        self.write_settings("hold = 1.250000000000e-07\n")
        self.assertFails()

    def test_strobe_outside_hold_fails(self):
        print("a strobe after the end of the hold fails")
        self.write_settings("hold = 1.250000000000e-07\nstrobe = 1.300000000000e-07\n")
        self.assertFails()

    def test_missing_levels_fails(self):
        print("a missing file of settled levels fails")
        self.write()
        os.remove(self.levels)
        self.assertEqual(self.run_command()[0], 1)

    def test_dropped_level_fails(self):
        print("settled levels without code 40 fail")
        self.write()
        write_levels(self.levels, dac_levels(), drop=40)
        self.assertEqual(self.run_command()[0], 1)

    def test_repeated_level_fails(self):
        print("a code printed twice fails")
        self.write()
        write_levels(self.levels, dac_levels(), repeat=12)
        self.assertEqual(self.run_command()[0], 1)

    def test_garbled_level_fails(self):
        print("an unreadable settled level fails")
        self.write()
        write_levels(self.levels, dac_levels(), garble=20)
        self.assertEqual(self.run_command()[0], 1)

    def test_levels_of_other_circuit_fail(self):
        print("settled levels 10% above the record fail")
        self.assertFails(levels=dac_levels() * 1.1)

    def test_command_line(self):
        print("the post command prints where the strobe error is largest, then the nine figures in order")
        self.write(sag=0.02)
        code, output = run_main(["dac"], {"SIGNOFF_DIR": self.folder})
        self.assertEqual(code, 0)
        self.assertIn("largest strobe error at code 63", output)
        names = [line.split(" = ")[0] for line in output.splitlines() if " = " in line]
        self.assertEqual(names, ["fs_ua", "step_ua", "step_lsb_ua", "step_mid_ua", "step_min", "step_max",
                                 "settle_ns", "strobe_error_ua", "margin_mv"])


class Levels(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="opmeas")
        self.path = os.path.join(self.folder, "levels.txt")

    def test_reads_named_levels(self):
        print("64 'output' lines read back in code order, -5 mV a code")
        write_levels(self.path, -5e-3 * np.arange(64), name="output")
        levels = opmeas.load_levels(self.path, "output")
        self.assertEqual(len(levels), 64)
        self.assertAlmostEqual(levels[63] - levels[0], -0.315, delta=1e-9)

    def test_other_name_fails(self):
        print("'sink' lines read as 'output' fail")
        write_levels(self.path, -5e-3 * np.arange(64), name="sink")
        with self.assertRaises(opmeas.MeasureError):
            opmeas.load_levels(self.path, "output")

    def test_code_out_of_range_fails(self):
        print("a code beyond 63 fails")
        write_levels(self.path, np.arange(64) * 1e-6)
        with open(self.path, "a") as handle:
            handle.write("64 sink = 1.0e-06\n")
        with self.assertRaises(opmeas.MeasureError):
            opmeas.load_levels(self.path, "sink")


if __name__ == "__main__":
    unittest.main(verbosity=2)
