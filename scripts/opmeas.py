#!/usr/bin/env python3
"""Start-up, headroom, comparator and DAC measurements"""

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
STEPS = 63

# LO-running record of the headroom bench: ten LO periods, margins read over the last five
LO_COLUMNS = ("mixer_vds", "mixer_vdsat", "tail_vds", "tail_vdsat")
LO_DEVICES = {"mixer": "xcore.xmix.xm1", "tail": "xcore.xlo.xm3"}
LO_WINDOW = (2.05e-9, 4.1e-9)
NETS = ("if_p", "if_n")
MODEL = "msky130_fd_pr__nfet_01v8"
PMOS_MODEL = "msky130_fd_pr__pfet_01v8"
QUANTITIES = ("vds", "vdsat")

# DAC switch drivers' replica: PMOS mirror, the copy of the reference and the replica stack
REPLICA_DEVICES = ("xcore.xdac.xm5", "xcore.xdac.xm6", "xcore.xdac.xm7", "xcore.xdac.xm8", "xcore.xdac.xm9")
PMOS_DEVICES = ("xcore.xdac.xm5", "xcore.xdac.xm6")

# Comparator: settings that the deck prints beside its record
# DAC: a code count with one hold a code, and the settled level of every code from an operating point
# The headroom is read over the last tenth of the hold at the two code ends.
DAC_CODES = 64
DAC_MID_CODE = 32
DAC_LEVEL = (0.9, 1e-9)
DAC_SETTLE_BAND = 0.77e-6
DAC_LOW_DEVICES = ("xm1", "xmu0", "xmu1", "xmu2", "xmu3", "xmu4", "xmu5",
                   "xm07", "xm17", "xm27", "xm37", "xm47", "xm57")
DAC_HIGH_DEVICES = ("xm1", "xmu0", "xmu1", "xmu2", "xmu3", "xmu4", "xmu5",
                    "xm06", "xm16", "xm26", "xm36", "xm46", "xm56")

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
    """Sample at which the supply last rose through 90% of its last value, or the first one above it."""
    above = supply >= SUPPLY_LEVEL * supply[-1]
    rises = np.nonzero(~above[:-1] & above[1:])[0] + 1
    if rises.size:
        return time[rises[-1]]
    return time[np.nonzero(above)[0][0]]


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
    """Signal path, tails, the DAC cells that conduct at a code end and the drivers' replica, in the deck's order."""
    switch = 7 if code == 0 else 6
    devices = [f"xcore.xmix.xm{index}" for index in (1, 2, 3)]
    devices += [f"xcore.xif.xm{index}" for index in range(1, 7)]
    devices += [f"xcore.xlo.xm{index}" for index in (1, 2, 3)]
    for bit in range(6):
        devices += [f"xcore.xdac.xmu{bit}", f"xcore.xdac.xm{bit}{switch}"]
    devices += list(REPLICA_DEVICES)
    return devices


def device_model(device):
    return PMOS_MODEL if device in PMOS_DEVICES else MODEL


def device_margin(device, vds, vdsat):
    """Vds - Vdsat, and |Vds| - |Vdsat| for a PMOS.

    ngspice prints a PMOS's values with its polarity taken out (both positive), and negative values
    read the same. A PMOS whose Vds has the other sign than its Vdsat conducts backwards and counts
    as far below its saturation edge."""
    if device not in PMOS_DEVICES:
        return vds - vdsat
    if vdsat == 0:
        raise MeasureError(f"{device} reads a Vdsat of zero, which gives no polarity")
    return (vds - vdsat) * math.copysign(1.0, vdsat)


def data_lines(path):
    """Yield each line that is neither blank nor a '*' comment, with its place in the file."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {path}")
    with open(path) as handle:
        for line_number, line in enumerate(handle, 1):
            line = line.strip()
            if line and not line.startswith("*"):
                yield f"{path}:{line_number}", line


LINE = re.compile(r"^(\d+)\s+(v\((\w+)\)|@m\.(\S+)\.(" + MODEL + "|" + PMOS_MODEL + r")\[(\w+)\])\s*=\s*(\S+)$")


def load_headroom(path):
    """Read the operating points: '<code> v(<net>) = <value>' and '<code> @m.<device>.<model>[<quantity>] = <value>'."""
    values = {}
    for where, line in data_lines(path):
        match = LINE.match(line.lower())
        if not match:
            raise MeasureError(f"{where}: unreadable line '{line}'")
        code, _, net, device, model, quantity, value = match.groups()
        if device and model != device_model(device):
            raise MeasureError(f"{where}: {device} read with {model}, not {device_model(device)}")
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


def lo_margins(path):
    """Least Vds - Vdsat of the transconductor and the LO tail over the window, and where it lies."""
    data = load(path, ["time", *LO_COLUMNS], least_rows=10)
    time = data["time"]
    start, stop = LO_WINDOW
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: the record ends at {time[-1]:.4g} s, before {stop:.4g} s")
    window = time >= start
    least = math.inf
    where = None
    for name, device in LO_DEVICES.items():
        margin = float(np.min(data[f"{name}_vds"][window] - data[f"{name}_vdsat"][window]))
        if margin < least:
            least = margin
            where = f"{device} with the LO running"
    return least, where


def headroom(path, lo_path):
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
            gap = device_margin(device, values[(code, device, "vds")], values[(code, device, "vdsat")])
            if gap < worst:
                worst = gap
                where = f"{device} at code {code}"

    # Take the span between the code ends: code 0 drives if_p up, code 63 down
    span = (figures["if_diff0_mv"] - figures[f"if_diff{CODES[-1]}_mv"]) / 2
    figures["span_mv"] = span
    figures["step_mv"] = 2 * span / STEPS

    lo_margin, lo_where = lo_margins(lo_path)
    figures["lo_margin_mv"] = lo_margin * 1e3
    if lo_margin < worst:
        worst = lo_margin
        where = lo_where
    figures["margin_mv"] = worst * 1e3
    return figures, where


def load_levels(path, name, count=DAC_CODES):
    """Read '<code> NAME = <value>' lines, every code exactly once."""
    levels = {}
    for where, line in data_lines(path):
        match = re.match(rf"^(\d+)\s+{re.escape(name)}\s*=\s*(\S+)$", line)
        if not match:
            raise MeasureError(f"{where}: unreadable line '{line}'")
        code = int(match.group(1))
        if code in levels or code >= count:
            raise MeasureError(f"{where}: code {code} repeated or out of range")
        levels[code] = number(match.group(2), where)
    if len(levels) != count:
        raise MeasureError(f"{path}: {len(levels)} codes, not {count}")
    return np.array([levels[code] for code in range(count)])


def dac(path, settings_path, levels_path):
    """Settled steps, settling and strobe error after every code step, and headroom of the DAC's code count."""
    settings = load_settings(settings_path, ["hold", "strobe"])
    hold, strobe = settings["hold"], settings["strobe"]
    if not 0 < strobe < hold:
        raise MeasureError(f"{settings_path}: the strobe must fall inside the hold")

    # Steps between the settled levels
    levels = load_levels(levels_path, "sink")
    steps = np.diff(levels)
    mean_step = (levels[-1] - levels[0]) / (DAC_CODES - 1)
    if not mean_step > 0:
        raise MeasureError(f"{levels_path}: the sunk current does not rise from code 0 to code {DAC_CODES - 1}")

    devices = sorted(set(DAC_LOW_DEVICES) | set(DAC_HIGH_DEVICES))
    data = load(path, ["time", "sink", *(f"gap_{device}" for device in devices)])
    time, sink = data["time"], data["sink"]
    if time[-1] < DAC_CODES * hold * (1 - 1e-6):
        raise MeasureError(f"{path}: the record ends at {time[-1]:.4g} s, before code {DAC_CODES - 1} ends")

    # Settle to the band around each code's settled level, and the error left at the strobe
    # A code still outside the band at the end of its hold has no settling time, so it fails.
    guard = DAC_LEVEL[1]
    settle = 0.0
    error, error_code = 0.0, 1
    for code in range(1, DAC_CODES):
        start = code * hold
        inside = (time > start) & (time <= start + hold - guard)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"{path}: fewer than two points in the hold of code {code}")
        distance = np.abs(sink[inside] - levels[code])
        if distance[-1] > DAC_SETTLE_BAND:
            raise MeasureError(f"{path}: code {code} is still {distance[-1] * 1e6:.3g} uA from its settled level "
                               f"at the end of its hold")
        outside = distance > DAC_SETTLE_BAND
        if outside.any():
            settle = max(settle, time[inside][outside].max() - start)
        left = float(np.interp(start + strobe, time, sink)) - levels[code]
        if abs(left) > abs(error):
            error, error_code = left, code

    # Least Vds - Vdsat at the two code ends, with the switches that conduct there
    fraction = DAC_LEVEL[0]
    margin = math.inf
    for code, names in ((0, DAC_LOW_DEVICES), (DAC_CODES - 1, DAC_HIGH_DEVICES)):
        window = (time >= (code + fraction) * hold) & (time <= (code + 1) * hold - guard)
        if np.count_nonzero(window) < 2:
            raise MeasureError(f"{path}: fewer than two points at the end of code {code}")
        for device in names:
            margin = min(margin, float(data[f"gap_{device}"][window].min()))

    figures = {"fs_ua": (levels[-1] - levels[0]) / 2 * 1e6,
               "step_ua": mean_step * 1e6,
               "step_lsb_ua": steps[0] * 1e6,
               "step_mid_ua": steps[DAC_MID_CODE - 1] * 1e6,
               "step_min": float(steps.min() / mean_step),
               "step_max": float(steps.max() / mean_step),
               "settle_ns": settle * 1e9,
               "strobe_error_ua": error * 1e6,
               "margin_mv": margin * 1e3}
    return figures, f"code {error_code}"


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
    parser.add_argument("bench", choices=["startup", "headroom", "comparator", "dac"])
    parser.add_argument("--data", help="record of the deck (default $SIGNOFF_DIR/startup.dat, "
                                       "headroom.txt or comparator.dat)")
    parser.add_argument("--lo", help="LO-running record of headroom (default $SIGNOFF_DIR/headroom_lo.dat)")
    parser.add_argument("--settings", help="comparator or DAC settings (default $SIGNOFF_DIR/comparator_parameters.txt "
                                           "or dac_parameters.txt)")
    parser.add_argument("--levels", help="settled DAC levels (default $SIGNOFF_DIR/dac_levels.txt)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    names = {"startup": "startup.dat", "headroom": "headroom.txt", "comparator": "comparator.dat",
             "dac": "dac_step.dat"}
    path = args.data or os.path.join(folder, names[args.bench])
    lo_path = args.lo or os.path.join(folder, "headroom_lo.dat")
    settings_name = "dac_parameters.txt" if args.bench == "dac" else "comparator_parameters.txt"
    settings_path = args.settings or os.path.join(folder, settings_name)
    levels_path = args.levels or os.path.join(folder, "dac_levels.txt")
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if args.bench == "startup" and not vdd > 0:
        print("opmeas: no supply voltage given", file=sys.stderr)
        return 2
    try:
        if args.bench == "startup":
            figures = startup(path, vdd)
        elif args.bench == "headroom":
            figures, where = headroom(path, lo_path)
            print(f"least margin at {where}")
        elif args.bench == "dac":
            figures, where = dac(path, settings_path, levels_path)
            print(f"largest strobe error at {where}")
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
