#!/usr/bin/env python3
"""LNA measurements of the S-parameter and noise benches"""

import argparse
import math
import os
import sys

import numpy as np

from wrdata import MeasureError, load

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0

# Windows of the S-parameter sweep, in hertz
BAND = (2.40e9, 2.48e9)
STABILITY_BAND = (0.1e9, 30e9)
TANK_WINDOW = (1e9, 5e9)
TANK_EDGE = 0.01e9
GAIN_HZ = 2.442e9

NOISE_HZ = 2.44e9

# Slack on window ends, because wrdata rounds the frequencies it writes
SLACK = 1e-9

SP_COLUMNS = ["s11_re", "s11_im", "s21_re", "s21_im", "s12_re", "s12_im", "s22_re", "s22_im"]
MATCH_COLUMNS = ["s11_re", "s11_im"]
NOISE_COLUMNS = ["inoise_spectrum", "drain", "out_re", "out_im", "in_re", "in_im"]


def complex_column(columns, name):
    return columns[f"{name}_re"] + 1j * columns[f"{name}_im"]


def inside(frequency, band):
    """Mask of the points in a band, which the sweep must span."""
    low, high = band
    if frequency[0] > low * (1 + SLACK) or frequency[-1] < high * (1 - SLACK):
        raise MeasureError(f"sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not span "
                           f"{low:.4g} to {high:.4g} Hz")
    mask = (frequency >= low * (1 - SLACK)) & (frequency <= high * (1 + SLACK))
    if np.count_nonzero(mask) < 2:
        raise MeasureError(f"fewer than two points in {low:.4g} to {high:.4g} Hz")
    return mask


def decibels(value):
    return 20 * np.log10(np.abs(value))


def stability(s11, s21, s12, s22):
    """Edwards-Sinsky mu: distance from the Smith chart centre to the nearest unstable load."""
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def tank_peak(frequency, s22):
    """Frequency of the largest port-2 impedance magnitude in the tank window."""
    mask = inside(frequency, TANK_WINDOW)
    impedance = np.abs(Z0 * (1 + s22[mask]) / (1 - s22[mask]))
    peak = float(frequency[mask][np.argmax(impedance)])

    # Reject a peak on the window edge: the impedance is still rising there
    low, high = TANK_WINDOW
    if peak <= (low + TANK_EDGE) * (1 + SLACK) or peak >= (high - TANK_EDGE) * (1 - SLACK):
        raise MeasureError(f"tank peak at {peak / 1e9:.4g} GHz, on the edge of "
                           f"{low / 1e9:.4g} to {high / 1e9:.4g} GHz")
    return peak


def worst_match(frequency, s11):
    """Largest |S11| in dB over the band."""
    return float(decibels(s11[inside(frequency, BAND)]).max())


def least_stability(frequency, s11, s21, s12, s22):
    """Least mu over the stability band, and the frequency where it lies."""
    mask = inside(frequency, STABILITY_BAND)
    mu = stability(s11, s21, s12, s22)[mask]
    least = int(np.argmin(mu))
    return float(mu[least]), float(frequency[mask][least])


def gain_at(frequency, s21):
    """S21 in dB at the gain frequency, interpolated in dB between the neighbouring points."""
    if not frequency[0] <= GAIN_HZ <= frequency[-1]:
        raise MeasureError(f"{GAIN_HZ:.4g} Hz lies outside the sweep")
    return float(np.interp(GAIN_HZ, frequency, decibels(s21)))


def measure_sp(path, match_path):
    # Take the match from the one-port run, where the LNA drives only its tank and the mixer
    match = load(match_path, MATCH_COLUMNS, scale="frequency", least_rows=1)
    s11_db = worst_match(match["frequency"], complex_column(match, "s11"))

    data = load(path, SP_COLUMNS, scale="frequency", least_rows=1)
    frequency = data["frequency"]
    s11 = complex_column(data, "s11")
    s21 = complex_column(data, "s21")
    s12 = complex_column(data, "s12")
    s22 = complex_column(data, "s22")
    mu_min, mu_hz = least_stability(frequency, s11, s21, s12, s22)
    return {"s11_db": s11_db,
            "mu_min": mu_min,
            "mu_min_ghz": mu_hz / 1e9,
            "tank_peak_ghz": tank_peak(frequency, s22) / 1e9,
            "s21_db": gain_at(frequency, s21)}


def measure_noise(path):
    data = load(path, NOISE_COLUMNS, scale="frequency", least_rows=1)
    frequency = data["frequency"]
    if frequency.size != 1 or abs(frequency[0] / NOISE_HZ - 1) > SLACK:
        raise MeasureError(f"{path}: expected one row at {NOISE_HZ:.4g} Hz")

    # Refer the input noise to the source resistor's own noise at 290 K
    density = data["inoise_spectrum"][0]
    if not density > 0:
        raise MeasureError(f"{path}: input noise density {density:.4g} is not positive")
    source = 4 * BOLTZMANN * T0 * Z0
    nf_db = 10 * math.log10(1 + density ** 2 / source)

    # Take the gain from the RF pin to the LNA output
    pin = complex(data["in_re"][0], data["in_im"][0])
    output = complex(data["out_re"][0], data["out_im"][0])
    if pin == 0 or output == 0:
        raise MeasureError(f"{path}: no signal at the RF pin or the LNA output")
    gain_db = 20 * math.log10(abs(output / pin))

    return {"nf_db": nf_db,
            "id_ma": float(data["drain"][0]) * 1e3,
            "gain_db": gain_db}


def measure(bench, path, match_path=None):
    with np.errstate(divide="ignore", invalid="ignore"):
        figures = measure_sp(path, match_path) if bench == "sp" else measure_noise(path)
    broken = [name for name, value in figures.items() if not math.isfinite(value)]
    if broken:
        raise MeasureError(f"{path}: {', '.join(broken)} not a finite number")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["sp", "noise"])
    parser.add_argument("--data", help="wrdata file (default $SIGNOFF_DIR/lna_sp.dat or lna_noise.dat)")
    parser.add_argument("--match", help="one-port wrdata file of sp (default $SIGNOFF_DIR/lna_s11.dat)")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = args.data or os.path.join(folder, f"lna_{args.bench}.dat")
    match_path = args.match or os.path.join(folder, "lna_s11.dat")
    try:
        figures = measure(args.bench, path, match_path)
    except MeasureError as error:
        print(f"lnameas: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
