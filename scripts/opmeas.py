#!/usr/bin/env python3
"""Start-up, headroom and comparator measurements"""

import argparse
import math
import os
import re
import sys

import numpy as np

from wrdata import MeasureError, load

# Start-up: supply at 90% to ib_dac within 2% of its last value
SUPPLY_LEVEL = 0.9
SETTLE_BAND = 0.02
SUPPLY_TOLERANCE = 0.02

# An ib_dac output under 5 uA at the end of the run counts as a bias that never started.
NO_START = 5e-6

# Headroom: DAC code ends and the devices checked at each
CODES = (0, 63)
NETS = ("if_p", "if_n")
MODEL = "msky130_fd_pr__nfet_01v8"
QUANTITIES = ("vds", "vdsat")

# Comparator: settings that the deck prints beside its record
COMPARATOR_SETTINGS = ("half", "first", "period", "span", "ramp_start", "ramp_end")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise MeasureError(f"{where}: '{text}' is not a finite number")
    return value


def load_settings(path, needed):
    """Read 'name = value' lines, as ngspice's print writes them."""
    if not os.path.isfile(path):
        raise MeasureError(f"no settings file {path}")
    settings = {}
    with open(path) as handle:
        for line_number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            where = f"{path}:{line_number}"
            name, equals, value = line.partition("=")
            name = name.strip().lower()
            if not equals or not name:
                raise MeasureError(f"{where}: no 'name = value'")
            if name in settings:
                raise MeasureError(f"{where}: {name} given twice")
            settings[name] = number(value.strip(), where)
    missing = [name for name in needed if name not in settings]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return settings


def crossing(time, value, level, after=0.0):
    """Time of the first rising crossing of level in an interval that starts after a given time."""
    above = value >= level
    edges = np.nonzero((value[:-1] < level) & above[1:] & (time[:-1] >= after))[0]
    if not edges.size:
        raise MeasureError(f"no rising crossing of {level:.3g} after {after:.4g} s")
    index = edges[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def supply_time(time, supply):
    """First sample at which the supply has reached 90% of its last value."""
    reached = np.nonzero(supply >= SUPPLY_LEVEL * supply[-1])[0]
    return time[reached[0]]


def settle_time(time, value):
    """Last sample outside a band of 2% around the last value, or the start if there is none."""
    outside = np.abs(value - value[-1]) > SETTLE_BAND * value[-1]
    if not np.any(outside):
        return time[0]
    return time[outside][-1]


def startup(path, vdd):
    data = load(path, ["time", "supply", "ib_dac", "pullup", "injector"])
    time = data["time"]
    supply = data["supply"]
    if abs(supply[-1] - vdd) > SUPPLY_TOLERANCE * vdd:
        raise MeasureError(f"{path}: the supply ends at {supply[-1]:.4g} V, not {vdd:.4g} V")
    supply_up = supply_time(time, supply)

    # Settle from the supply at 90%, never negative
    output = np.abs(data["ib_dac"])
    final = output[-1]
    start = max(settle_time(time, output) - supply_up, 0.0)

    # Count a bias that never started as the whole remaining window
    if final < NO_START:
        start = time[-1] - supply_up

    leg = abs(data["injector"][-1]) + abs(data["pullup"][-1])
    return {"ib_dac_ua": final * 1e6, "start_us": start * 1e6, "leg_ua": leg * 1e6}


def headroom_devices(code):
    """Signal path, tails and the DAC cells that conduct at a code end, in the deck's order."""
    switch = 7 if code == 0 else 6
    devices = [f"xcore.xmix.xm{index}" for index in (1, 2, 3)]
    devices += [f"xcore.xif.xm{index}" for index in range(1, 7)]
    devices += [f"xcore.xlo.xm{index}" for index in (1, 2, 3)]
    for bit in range(6):
        devices += [f"xcore.xdac.xmu{bit}_0", f"xcore.xdac.xm{bit}{switch}"]
    return devices


LINE = re.compile(r"^(\d+)\s+(v\((\w+)\)|@m\.(\S+)\." + MODEL + r"\[(\w+)\])\s*=\s*(\S+)$")


def load_headroom(path):
    """Read the operating points: '<code> v(<net>) = <value>' and '<code> @m.<device>.<model>[<quantity>] = <value>'."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {path}")
    values = {}
    with open(path) as handle:
        for line_number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("*"):
                continue
            where = f"{path}:{line_number}"
            match = LINE.match(line.lower())
            if not match:
                raise MeasureError(f"{where}: unreadable line '{line}'")
            code, _, net, device, quantity, value = match.groups()
            key = (int(code), net, "voltage") if net else (int(code), device, quantity)
            if key in values:
                raise MeasureError(f"{where}: {key[1]} {key[2]} at code {key[0]} given twice")
            values[key] = number(value, where)

    # Every net and device at both code ends, and nothing else
    expected = set()
    for code in CODES:
        expected |= {(code, net, "voltage") for net in NETS}
        expected |= {(code, device, quantity) for device in headroom_devices(code) for quantity in QUANTITIES}
    missing = sorted(expected - values.keys())
    if missing:
        code, name, quantity = missing[0]
        raise MeasureError(f"{path}: no {quantity} of {name} at code {code} ({len(missing)} missing)")
    extra = sorted(values.keys() - expected)
    if extra:
        code, name, quantity = extra[0]
        raise MeasureError(f"{path}: {name} at code {code} is not in the device list")
    return values


def headroom(path):
    values = load_headroom(path)
    figures = {}
    worst = math.inf
    where = None
    for code in CODES:
        positive = values[(code, "if_p", "voltage")]
        negative = values[(code, "if_n", "voltage")]
        figures[f"if_cm{code}_v"] = (positive + negative) / 2
        figures[f"if_diff{code}_mv"] = (positive - negative) * 1e3

        # Keep the first device of the least margin
        for device in headroom_devices(code):
            margin = values[(code, device, "vds")] - values[(code, device, "vdsat")]
            if margin < worst:
                worst = margin
                where = f"{device} at code {code}"
    figures["margin_mv"] = worst * 1e3
    return figures, where


def comparator(path, settings_path):
    settings = load_settings(settings_path, COMPARATOR_SETTINGS)
    first, period, span = settings["first"], settings["period"], settings["span"]
    ramp_start, ramp_end = settings["ramp_start"], settings["ramp_end"]
    if period <= 0 or ramp_end <= ramp_start or span <= 0:
        raise MeasureError(f"{settings_path}: the period, span and ramp must be positive")
    data = load(path, ["time", "out_p"])
    time = data["time"]
    if time[-1] < ramp_end:
        raise MeasureError(f"{path}: the record ends at {time[-1]:.4g} s, before the ramp ends")

    # First decision for out_p on the ramp, and the strobe that made it
    trip = crossing(time, data["out_p"], settings["half"], after=ramp_start)
    strobe = first + math.floor((trip - first) / period) * period

    # Take the trip point half a ramp step before that strobe.
    # A strobe before the ramp would mean a decision more than half a period late, so it fails.
    sample = strobe - period / 2
    if sample < ramp_start - period / 4:
        raise MeasureError(f"out_p rose at {trip:.4g} s from a strobe before the ramp")
    offset = -span + 2 * span * (sample - ramp_start) / (ramp_end - ramp_start)
    return {"trip": trip, "offset_mv": offset * 1e3, "delay_ns": (trip - strobe) * 1e9}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["startup", "headroom", "comparator"])
    parser.add_argument("--data", help="record of the deck (default $SIGNOFF_DIR/startup.dat, "
                                       "headroom.txt or comparator.dat)")
    parser.add_argument("--settings", help="comparator settings (default $SIGNOFF_DIR/comparator_parameters.txt)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    names = {"startup": "startup.dat", "headroom": "headroom.txt", "comparator": "comparator.dat"}
    path = args.data or os.path.join(folder, names[args.bench])
    settings_path = args.settings or os.path.join(folder, "comparator_parameters.txt")
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if args.bench == "startup" and not vdd > 0:
        print("opmeas: no supply voltage given", file=sys.stderr)
        return 2
    try:
        if args.bench == "startup":
            figures = startup(path, vdd)
        elif args.bench == "headroom":
            figures, where = headroom(path)
            print(f"least margin at {where}")
        else:
            figures = comparator(path, settings_path)
    except MeasureError as error:
        print(f"opmeas: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
