#!/usr/bin/env python3
"""DAC unit against 32-finger bit: current match over mismatch samples"""

import argparse
import csv
import math
import os
import sys

import numpy as np

from wrdata import MeasureError

UNIT_ROW = "match_unit"
BIT_ROW = "match_bit"
LEAST_SAMPLES = 10

# Unit and bit geometry in um
LENGTH = 4.0
UNIT_WIDTH = 1.0
FINGERS = 32

# The kit's nfet_01v8 threshold mismatch (models_fet.spice, sky130_fd_pr__nfet_01v8):
# sw_mm_vth0 / sqrt(l*w*mult) * (0.008*8/l + 0.992) * (0.035*7/w + 0.965) * (0.001*56/(w*l) + 0.999),
# one draw an instance on its total width. It gives 2.073 mV for the unit and 0.2908 mV for the bit,
# so the unit's relative current sigma is 7.13 times the bit's at equal current density, and the bit's
# absolute sigma is 4.49 times the unit's, against sqrt(32) = 5.66 for 32 separate units.
SW_MM_VTH0 = 3.356e-3


def threshold_sigma(width, length=LENGTH):
    """Threshold sigma in volts of one nfet_01v8 instance of total width and length in um."""
    return (SW_MM_VTH0 / math.sqrt(length * width) * (0.008 * 8 / length + 0.992)
            * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999))


def kit_ratios():
    """Unit over bit relative sigma, and bit over unit absolute sigma, from the kit's expression."""
    relative = threshold_sigma(UNIT_WIDTH) / threshold_sigma(FINGERS * UNIT_WIDTH)
    return relative, FINGERS / relative


def load_samples(path):
    """Each row's values over the samples, read from signoff's values.csv."""
    if not os.path.isfile(path):
        raise MeasureError(f"no values file {path}")
    samples = {UNIT_ROW: {}, BIT_ROW: {}}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: no row, where and value columns")
        for line_number, record in enumerate(reader, 2):
            row = record["row"]
            if row not in samples:
                continue
            where = f"{path}:{line_number}"
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{where}: '{record['value']}' is not a number")
            if not math.isfinite(value) or value <= 0:
                raise MeasureError(f"{where}: {row} reads {value}, not a positive current")
            if record["where"] in samples[row]:
                raise MeasureError(f"{where}: {row} at {record['where']} given twice")
            samples[row][record["where"]] = value

    # Every sample of both devices, and the same samples
    for row, values in samples.items():
        if len(values) < LEAST_SAMPLES:
            raise MeasureError(f"{path}: {len(values)} samples of {row}, fewer than {LEAST_SAMPLES}")
    if samples[UNIT_ROW].keys() != samples[BIT_ROW].keys():
        raise MeasureError(f"{path}: {UNIT_ROW} and {BIT_ROW} hold different samples")
    places = sorted(samples[UNIT_ROW])
    return (np.array([samples[UNIT_ROW][place] for place in places]),
            np.array([samples[BIT_ROW][place] for place in places]))


def match(path):
    unit, bit = load_samples(path)
    unit_sigma = float(np.std(unit, ddof=1))
    bit_sigma = float(np.std(bit, ddof=1))
    if not bit_sigma > 0 or not unit_sigma > 0:
        raise MeasureError(f"{path}: a device's current does not vary over the samples")
    unit_relative = unit_sigma / float(np.mean(unit))
    bit_relative = bit_sigma / float(np.mean(bit))
    kit_relative, kit_absolute = kit_ratios()
    return {"samples": len(unit),
            "unit_mean_ua": float(np.mean(unit)),
            "bit_mean_ua": float(np.mean(bit)),
            "unit_sigma_pct": unit_relative * 100,
            "bit_sigma_pct": bit_relative * 100,
            "relative_ratio": unit_relative / bit_relative,
            "kit_relative_ratio": kit_relative,
            "absolute_ratio": bit_sigma / unit_sigma,
            "kit_absolute_ratio": kit_absolute,
            "separate_units_ratio": math.sqrt(FINGERS)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="?", default="build/match_dac/spec/values.csv",
                        help="values.csv of the matching run (default build/match_dac/spec/values.csv)")
    args = parser.parse_args(argv)
    print(f"dacmatch: reading {args.values}")
    try:
        figures = match(args.values)
    except MeasureError as error:
        print(f"dacmatch: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"unit over bit, relative sigma: {figures['relative_ratio']:.3g} "
          f"(kit {figures['kit_relative_ratio']:.3g})")
    print(f"bit over unit, absolute sigma: {figures['absolute_ratio']:.3g} "
          f"(kit {figures['kit_absolute_ratio']:.3g}, separate units {figures['separate_units_ratio']:.3g})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
