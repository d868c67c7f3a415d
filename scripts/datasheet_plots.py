#!/usr/bin/env python3
"""Plots of the datasheet from a signoff sim folder"""

import argparse
import csv
import os
import sys

import numpy as np

from ifgain import response
from modelmeas import SEARCH_RUNS, TONES_HZ, intercept_fit, read_two_tone_table, residuals
from opmeas import load_settings
from wrdata import MeasureError, load

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
BAND_GHZ = (2.40, 2.48)
S11_LIMIT_DB = -8.0
GAIN_LIMIT_DB = 30.0
RESIDUAL_LIMIT_MV = 30.0


def row_values(path, row):
    """Figures of one row by corner, from signoff's values.csv."""
    if not os.path.isfile(path):
        raise MeasureError(f"no values file {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        for needed in ("row", "where", "value"):
            if needed not in (reader.fieldnames or []):
                raise MeasureError(f"{path}: no column {needed}")
        for record in reader:
            if record["row"] != row:
                continue
            try:
                values[record["where"]] = float(record["value"])
            except ValueError:
                raise MeasureError(f"{path}: '{record['value']}' of {row} at {record['where']} is not a number")
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        raise MeasureError(f"{path}: no {row} at {', '.join(missing)}")
    return [values[corner] for corner in CORNERS]


def s11_curves(folder):
    """|S11| in dB against frequency in GHz for each corner."""
    curves = {}
    for corner in CORNERS:
        data = load(os.path.join(folder, "lna_sp", corner, "lna_s11.dat"), ["s11_re", "s11_im"],
                    scale="frequency", least_rows=10)
        magnitude = np.hypot(data["s11_re"], data["s11_im"])
        curves[corner] = (data["frequency"] / 1e9, 20 * np.log10(magnitude))
    return curves


def calibration_record(folder, corner="tt"):
    """Time in us, IF differential in mV, the DAC code, and the CAL_EN and CAL_DONE levels."""
    data = load(os.path.join(folder, "frontend", corner, "ifmeas.dat"),
                ["if_p", "if_n", "cal_en", "cal_done", "code", "vdd"])
    return (data["time"] * 1e6, (data["if_p"] - data["if_n"]) * 1e3, data["code"],
            data["cal_en"] / data["vdd"], data["cal_done"] / data["vdd"])


def lna_currents(folder):
    """LNA drain current in mA at each corner, from the noise runs' printed figures."""
    currents = []
    for corner in CORNERS:
        path = os.path.join(folder, "lna_noise", corner, "post.log")
        currents.append(load_settings(path, ["id_ma"])["id_ma"])
    return currents


def if_gain_curve(folder, corner="tt"):
    """IF tones in MHz and the conversion gain at each in dB."""
    run = os.path.join(folder, "if_gain", corner)
    tones, gains, _ = response(os.path.join(run, "if_gain.dat"), os.path.join(run, "if_gain_parameters.txt"))
    return tones / 1e6, gains


def two_tone_levels(folder, corner="tt"):
    """Output levels in dBV against input level in dBm, and the fit of the product with the lower intercept."""
    table = read_two_tone_table(os.path.join(folder, "model", corner, "model_two_tone.dat"))
    levels = np.array(sorted(table))
    output_db = {name: 20 * np.log10([table[level][name] for level in levels])
                 for name in ("fundamental", "lower", "upper")}
    fits = {name: intercept_fit(table, name) for name in ("lower", "upper")}
    worst = min(fits, key=lambda name: fits[name][0])
    point, _, fundamental_line, product_line = fits[worst]
    return levels, output_db, worst, point, fundamental_line, product_line


def search_residuals(folder, corner="tt"):
    """Residual offsets in mV of the model's searches without and with the tone."""
    run = os.path.join(folder, "model", corner)
    return (residuals(os.path.join(run, "model_search.dat"), SEARCH_RUNS) * 1e3,
            residuals(os.path.join(run, "model_search_tone.dat"), SEARCH_RUNS) * 1e3)


def save(figure, path):
    import matplotlib.pyplot as plt

    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_s11(curves, path):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, (frequency, s11) in curves.items():
        axes.plot(frequency, s11, label=corner)
    axes.axvspan(*BAND_GHZ, color="0.9")
    axes.axhline(S11_LIMIT_DB, color="k", linestyle="--", linewidth=1)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.legend(loc="lower left", fontsize=8)
    axes.grid(True, alpha=0.3)
    save(figure, path)


def plot_corners(noise_figure, gain, current, path):
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(7, 3.2))
    positions = np.arange(len(CORNERS))
    left.bar(positions, noise_figure, color="tab:blue")
    for position, value, drain in zip(positions, noise_figure, current):
        left.text(position, value, f"{drain:.2f} mA", ha="center", va="bottom", fontsize=7)
    left.axhline(5.0, color="k", linestyle="--", linewidth=1)
    left.set_ylabel("LNA noise figure (dB)")
    right.bar(positions, gain, color="tab:green")
    right.axhline(30.0, color="k", linestyle="--", linewidth=1)
    right.set_ylabel("conversion gain (dB)")
    for axes in (left, right):
        axes.set_xticks(positions, CORNERS, fontsize=8)
        axes.grid(True, axis="y", alpha=0.3)
    save(figure, path)


def plot_calibration(record, path):
    import matplotlib.pyplot as plt

    time, offset, code, enable, done = record
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot(time, offset, color="tab:blue", linewidth=0.6)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("IF_P - IF_N (mV)", color="tab:blue")
    axes.set_ylim(-200, 200)
    codes = axes.twinx()
    codes.step(time, code, where="post", color="tab:red")
    codes.plot(time, enable * 63, color="0.5", linestyle=":", label="CAL_EN")
    codes.plot(time, done * 63, color="k", linestyle="--", label="CAL_DONE")
    codes.set_ylabel("DAC code", color="tab:red")
    codes.set_ylim(-2, 66)
    codes.legend(loc="lower right", fontsize=8)
    save(figure, path)


def plot_if_gain(curve, path):
    import matplotlib.pyplot as plt

    frequency, gain = curve
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.semilogx(frequency, gain, marker="o", color="tab:blue", label="extracted core, tt, mid code")
    axes.axhline(GAIN_LIMIT_DB, color="k", linestyle="--", linewidth=1, label="limit")
    axes.set_xticks(frequency, [f"{value:g}" for value in frequency], fontsize=8)
    axes.minorticks_off()
    axes.set_xlabel("IF frequency (MHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_ylim(GAIN_LIMIT_DB - 2, max(gain) + 2)
    axes.legend(loc="lower left", fontsize=8)
    axes.grid(True, alpha=0.3)
    save(figure, path)


def plot_two_tone(record, path):
    import matplotlib.pyplot as plt

    levels, output_db, worst, point, fundamental_line, product_line = record
    low, high = sorted(TONES_HZ)
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot(levels, output_db["fundamental"], "o", color="tab:blue", label=f"fundamental, {low / 1e6:g} MHz")
    axes.plot(levels, output_db["lower"], "s", color="tab:red",
              label=f"third order, {abs(2 * low - high) / 1e6:g} MHz")
    axes.plot(levels, output_db["upper"], "^", color="tab:orange", markerfacecolor="none",
              label=f"third order, {(2 * high - low) / 1e6:g} MHz")

    # Extend the fitted lines of the lower intercept up to it
    reach = np.array([levels[0], point])
    axes.plot(reach, np.polyval(fundamental_line, reach), color="tab:blue", linestyle="--", linewidth=1)
    axes.plot(reach, np.polyval(product_line, reach), color="tab:red", linestyle="--", linewidth=1)
    axes.plot([point], [np.polyval(fundamental_line, point)], "kx",
              label=f"IIP3 {point:.1f} dBm, {worst} product")
    axes.set_xlabel("input level per tone (dBm)")
    axes.set_ylabel("IF output per tone (dBV)")
    axes.set_title("model, tt", fontsize=9)
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(True, alpha=0.3)
    save(figure, path)


def plot_residuals(record, path):
    import matplotlib.pyplot as plt

    quiet, tone = record

    # Widen the bins past the limit to hold every search
    reach = max(RESIDUAL_LIMIT_MV + 2, np.ceil(max(np.abs(quiet).max(), np.abs(tone).max())) + 1)
    edges = np.arange(-reach, reach + 0.5, 1.0)
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.hist(quiet, bins=edges, histtype="step", color="tab:blue", label="no tone")
    axes.hist(tone, bins=edges, histtype="step", color="tab:red", label="-65 dBm tone, LNA muted")
    axes.axvline(-RESIDUAL_LIMIT_MV, color="k", linestyle="--", linewidth=1, label="limit")
    axes.axvline(RESIDUAL_LIMIT_MV, color="k", linestyle="--", linewidth=1)
    axes.set_xlabel("IF offset after the search (mV)")
    axes.set_ylabel("searches per 1 mV")
    axes.set_title(f"model, tt, {quiet.size} searches each", fontsize=9)
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(True, alpha=0.3)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the spec folder that signoff sim wrote for signoff/panif.toml")
    parser.add_argument("gain_runs", help="the spec folder that signoff sim wrote for benches/datasheet.toml")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args(argv)
    values = os.path.join(args.runs, "values.csv")
    try:
        print("datasheet_plots: reading the runs")
        curves = s11_curves(args.runs)
        noise_figure = row_values(values, "nf")
        gain = row_values(values, "conv_gain")
        current = lna_currents(args.runs)
        record = calibration_record(args.runs)
        gain_curve = if_gain_curve(args.gain_runs)
        two_tone = two_tone_levels(args.runs)
        residual = search_residuals(args.runs)
    except MeasureError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    plot_s11(curves, os.path.join(args.out, "s11.png"))
    plot_corners(noise_figure, gain, current, os.path.join(args.out, "corners.png"))
    plot_calibration(record, os.path.join(args.out, "calibration.png"))
    plot_if_gain(gain_curve, os.path.join(args.out, "if_gain.png"))
    plot_two_tone(two_tone, os.path.join(args.out, "two_tone.png"))
    plot_residuals(residual, os.path.join(args.out, "residuals.png"))
    print(f"datasheet_plots: wrote s11.png, corners.png, calibration.png, if_gain.png, two_tone.png "
          f"and residuals.png in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
