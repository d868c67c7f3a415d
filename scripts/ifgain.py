#!/usr/bin/env python3
"""Conversion gain over IF frequency"""

import argparse
import math
import os
import re
import sys

import numpy as np

from ifmeas import window
from opmeas import load_settings
from wrdata import MeasureError, load

# Resampling steps: fine enough that no LO harmonic aliases near an IF tone or an RF tone
IF_STEP = 0.25e-9
RF_STEP = 10e-12

# Empty frequencies are read up to 1.2 times the highest tone
SPUR_REACH = 1.2

# A tone must fit the window to within a thousandth of a period
PERIOD_TOLERANCE = 1e-3


def read_settings(path):
    """LO frequency, settling time, window and the IF tones in rising order."""
    settings = load_settings(path, ["lo_hz", "settle", "span"])
    tones = sorted(value for name, value in settings.items() if re.fullmatch(r"tone\d+", name))
    if len(tones) < 3:
        raise MeasureError(f"{path}: {len(tones)} tones, at least 3 needed")
    lo, settle, span = settings["lo_hz"], settings["settle"], settings["span"]
    if not (lo > 0 and settle >= 0 and span > 0 and tones[0] > 0):
        raise MeasureError(f"{path}: the LO, window and tones must be positive")
    if len(set(tones)) != len(tones):
        raise MeasureError(f"{path}: a tone is given twice")

    # Check that every IF and RF tone has whole periods in the window
    for frequency in tones + [lo + tone for tone in tones]:
        periods = frequency * span
        if abs(periods - round(periods)) > PERIOD_TOLERANCE:
            raise MeasureError(f"{path}: {frequency:.6g} Hz has {periods:.6g} periods in the window")
    return lo, settle, span, tones


def phasors(time, value, frequencies, start, span, step):
    """Complex amplitude of each frequency over the window, which holds whole periods of each."""
    grid, samples = window(time, value, start, span, step)
    duration = grid[-1] - grid[0]
    results = []
    for frequency in frequencies:
        rotation = np.exp(-2j * math.pi * frequency * (grid - start))
        results.append(np.trapezoid(samples * rotation, grid) * 2 / duration)
    return np.array(results)


def empty_frequencies(tones, span):
    """Steps of 1 / span up to the reach above the highest tone, with the tones left out."""
    steps = math.floor(SPUR_REACH * max(tones) * span)
    taken = {round(tone * span) for tone in tones}
    return [index / span for index in range(1, steps + 1) if index not in taken]


def response(data_path, settings_path):
    """IF tones, the gain at each in dB, and the weakest tone over the largest empty frequency in dB."""
    lo, settle, span, tones = read_settings(settings_path)
    data = load(data_path, ["if_p", "if_n", "rf_in"])
    time = data["time"]
    differential = data["if_p"] - data["if_n"]

    # Measure the pin at each RF tone and the IF output at each IF tone
    rf = np.abs(phasors(time, data["rf_in"], [lo + tone for tone in tones], settle, span, RF_STEP))
    intermediate = np.abs(phasors(time, differential, tones, settle, span, IF_STEP))
    if not (np.all(rf > 0) and np.all(intermediate > 0)):
        raise MeasureError(f"{data_path}: a tone is missing at the pin or at the IF output")
    gains = 20 * np.log10(intermediate / rf)

    # Compare the weakest tone with the largest output where no tone lies
    empty = np.abs(phasors(time, differential, empty_frequencies(tones, span), settle, span, IF_STEP))
    largest = max(float(empty.max()), np.finfo(float).tiny)
    margin = 20 * math.log10(float(intermediate.min()) / largest)
    return np.array(tones), gains, margin


def figures(tones, gains, margin):
    values = {f"gain_{round(tone / 1e3)}khz_db": float(gain) for tone, gain in zip(tones, gains)}
    values["least_db"] = float(gains.min())
    values["flatness_db"] = float(gains.max() - gains.min())
    values["spur_margin_db"] = margin
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", help="record of the deck (default $SIGNOFF_DIR/if_gain.dat)")
    parser.add_argument("--settings", help="tones and window (default $SIGNOFF_DIR/if_gain_parameters.txt)")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    data_path = args.data or os.path.join(folder, "if_gain.dat")
    settings_path = args.settings or os.path.join(folder, "if_gain_parameters.txt")
    try:
        print(f"ifgain: reading {data_path}", flush=True)
        tones, gains, margin = response(data_path, settings_path)
    except MeasureError as error:
        print(f"ifgain: {error}", file=sys.stderr)
        return 1
    for name, value in figures(tones, gains, margin).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
