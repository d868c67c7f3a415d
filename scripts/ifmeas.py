#!/usr/bin/env python3
"""IF measurements of the whole-circuit transients"""

import argparse
import math
import os
import sys

import numpy as np

from wrdata import MeasureError, load

LO_HZ = 2.44e9
IF_HZ = 2.0e6
RF_HZ = LO_HZ + IF_HZ

# Timeline of the cal, frontend and poweron benches, in seconds
OFFSET_DELAY = 20e-9
OFFSET_SPAN = 40e-9
GAIN_SETTLE = 50e-9
RAW_SPAN = 20e-9


def crossing(time, value, level, after=0.0, rising=True):
    """Time of the first crossing of level after a given time, linearly interpolated."""
    above = value > level
    if rising:
        edges = np.nonzero(~above[:-1] & above[1:])[0] + 1
    else:
        edges = np.nonzero(above[:-1] & ~above[1:])[0] + 1
    edges = edges[time[edges] >= after]
    if edges.size:
        index = edges[0]
        t0, t1 = time[index - 1], time[index]
        v0, v1 = value[index - 1], value[index]
        return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {level:.3g} after {after:.4g} s")


def window(time, value, start, span, step):
    """Resample a signal on a uniform grid over [start, start + span]."""
    if start < time[0] or start + span > time[-1]:
        raise MeasureError(f"window {start:.4g} to {start + span:.4g} s lies outside the run "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")
    count = int(math.ceil(span / step)) + 1
    grid = np.linspace(start, start + span, count)
    return grid, np.interp(grid, time, value)


def mean_over_periods(time, value, start, span, period):
    """Mean over the whole periods that fit in the span, so a carrier averages out."""
    periods = math.floor(span / period)
    if periods < 1:
        raise MeasureError("span shorter than one period")
    grid, samples = window(time, value, start, periods * period, period / 64)
    return np.trapezoid(samples, grid) / (grid[-1] - grid[0])


def amplitude(time, value, frequency, start, span):
    """Peak amplitude of one tone by projection over the span (a whole number of its periods)."""
    grid, samples = window(time, value, start, span, 1 / (frequency * 32))
    phase = 2 * math.pi * frequency * (grid - start)
    duration = grid[-1] - grid[0]
    in_phase = np.trapezoid(samples * np.cos(phase), grid) * 2 / duration
    quadrature = np.trapezoid(samples * np.sin(phase), grid) * 2 / duration
    return math.hypot(in_phase, quadrature)


def search_times(data, vdd):
    """Times of the CAL_EN edge and of CAL_DONE rising after it."""
    time = data["time"]
    enable = crossing(time, data["cal_en"], vdd / 2)
    done = crossing(time, data["cal_done"], vdd / 2, after=enable)
    return enable, done


def offset(data, done):
    """Differential IF offset in volts, averaged over whole LO periods after CAL_DONE."""
    time = data["time"]
    differential = data["if_p"] - data["if_n"]
    return mean_over_periods(time, differential, done + OFFSET_DELAY, OFFSET_SPAN, 1 / LO_HZ)


def raw_offset(data, enable):
    """Differential IF offset in volts at the reset code, just before the CAL_EN edge."""
    time = data["time"]
    differential = data["if_p"] - data["if_n"]
    return mean_over_periods(time, differential, enable - RAW_SPAN - 2e-9, RAW_SPAN, 1 / LO_HZ)


def gain(data, tone_start, done):
    """Voltage conversion gain in dB, RF pin to differential IF, over one IF period."""
    if tone_start < done + OFFSET_DELAY + OFFSET_SPAN:
        raise MeasureError(f"the RF tone at {tone_start:.4g} s starts inside the offset window")
    time = data["time"]
    start = tone_start + GAIN_SETTLE
    span = 1 / IF_HZ
    rf = amplitude(time, data["rf_in"], RF_HZ, start, span)
    intermediate = amplitude(time, data["if_p"] - data["if_n"], IF_HZ, start, span)
    if rf <= 0 or intermediate <= 0:
        raise MeasureError("no tone found")
    return 20 * math.log10(intermediate / rf)


def power(data, tone_start):
    """Supply power in watts over the gain window."""
    time = data["time"]
    start = tone_start + GAIN_SETTLE
    grid, supply = window(time, data["vdd"] * -data["i_vdd"], start, 1 / IF_HZ, 1e-10)
    return np.trapezoid(supply, grid) / (grid[-1] - grid[0])


def second_search(data, vdd, first_done):
    """Second enable without reset: CAL_DONE falls after the second edge and rises again."""
    time = data["time"]
    enable = crossing(time, data["cal_en"], vdd / 2, after=first_done)
    fall = crossing(time, data["cal_done"], vdd / 2, after=enable, rising=False)
    done = crossing(time, data["cal_done"], vdd / 2, after=fall)
    return enable, fall, done


def measure(bench, path, vdd, tone_start):
    needed = ["time", "if_p", "if_n", "cal_en", "cal_done"]
    if bench in ("frontend", "poweron"):
        needed += ["rf_in", "vdd", "i_vdd"]
    data = load(path, needed)
    enable, done = search_times(data, vdd)
    figures = {"cal_us": (done - enable) * 1e6,
               "offset_mv": abs(offset(data, done)) * 1e3}
    if bench in ("cal", "frontend"):
        figures["offset_raw_mv"] = raw_offset(data, enable) * 1e3
    if bench in ("frontend", "poweron"):
        figures["gain_db"] = gain(data, tone_start, done)
    if bench == "frontend":
        figures["power_mw"] = power(data, tone_start) * 1e3
    if bench == "twice":
        second_enable, fall, second_done = second_search(data, vdd, done)
        figures["clear_ns"] = (fall - second_enable) * 1e9
        figures["cal2_us"] = (second_done - second_enable) * 1e6
        figures["offset2_mv"] = abs(offset(data, second_done)) * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["cal", "frontend", "poweron", "twice"])
    parser.add_argument("--data", help="wrdata file (default $SIGNOFF_DIR/ifmeas.dat)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default $SIGNOFF_VDD)")
    parser.add_argument("--tone", type=float, default=0.98e-6, help="RF tone start in seconds")
    args = parser.parse_args(argv)

    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ifmeas.dat")
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        print("ifmeas: no supply voltage given", file=sys.stderr)
        return 2
    try:
        figures = measure(args.bench, path, vdd, args.tone)
    except MeasureError as error:
        print(f"ifmeas: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
