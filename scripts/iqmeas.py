#!/usr/bin/env python3
"""Quadrature measurements: each channel's IF tone and the image rejection of IF_I - j IF_Q"""

import argparse
import cmath
import math
import os
import sys

import numpy as np

from wrdata import MeasureError, load

LO_HZ = 2.44e9
IF_HZ = 2.0e6
RF_HZ = LO_HZ + IF_HZ

# Timeline of the image rejection bench: the tone runs from the start, read over one IF period
IRR_START = 150e-9
IRR_SPAN = 1 / IF_HZ

CHANNELS = ("i", "q")

# Tones below these amplitudes are numerical residue, not a signal (volts)
LEAST_RF = 1e-6
LEAST_IF = 1e-5


def span_of(time, value, start, span):
    """The raw samples inside [start, start + span], with both ends interpolated."""
    stop = start + span
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, value)


def phasor(time, value, frequency, start, span):
    """Complex amplitude of one tone, value = Re(c e^{j w (t - start)}), over whole periods."""
    grid, samples = span_of(time, value, start, span)
    rotation = np.exp(-2j * math.pi * frequency * (grid - start))
    return 2 * np.trapezoid(samples * rotation, grid) / span


def sidebands(time, if_i, if_q, frequency, start, span):
    """Projections of IF_I - j IF_Q on e^{+j w t} (wanted) and e^{-j w t} (image)."""
    grid, complex_if = span_of(time, if_i, start, span)
    complex_if = complex_if - 1j * np.interp(grid, time, if_q)
    offset = grid - start
    wanted = np.trapezoid(complex_if * np.exp(-2j * math.pi * frequency * offset), grid) / span
    image = np.trapezoid(complex_if * np.exp(2j * math.pi * frequency * offset), grid) / span
    return wanted, image


def rejection_db(wanted, image):
    """Image rejection in dB, negative where the image is the larger sideband."""
    if abs(image) == 0:
        raise MeasureError("the image sideband is exactly zero, below what the record resolves")
    if abs(wanted) == 0:
        raise MeasureError("the wanted sideband is exactly zero")
    return 20 * math.log10(abs(wanted) / abs(image))


def quadrature(data, start, span):
    """Each channel's gain from the RF pin, their gain ratio and phase, and the image rejection."""
    time = data["time"]
    rf = abs(phasor(time, data["rf_in"], RF_HZ, start, span))
    if rf < LEAST_RF:
        raise MeasureError("no RF tone found")
    differential = {channel: data[f"if_{channel}p"] - data[f"if_{channel}n"] for channel in CHANNELS}
    tones = {channel: phasor(time, differential[channel], IF_HZ, start, span) for channel in CHANNELS}
    figures = {}
    for channel in CHANNELS:
        if abs(tones[channel]) < LEAST_IF:
            raise MeasureError(f"no IF tone on channel {channel.upper()}")
        figures[f"gain_{channel}_db"] = 20 * math.log10(abs(tones[channel]) / rf)
    figures["gain_ratio_db"] = figures["gain_i_db"] - figures["gain_q_db"]

    # With LO_Q lagging LO_I, Q leads I by a quarter IF period on the upper sideband
    phase = math.degrees(cmath.phase(tones["q"] / tones["i"]))
    figures["iq_phase_deg"] = phase
    figures["phase_error_deg"] = (phase - 90 + 180) % 360 - 180
    wanted, image = sidebands(time, differential["i"], differential["q"], IF_HZ, start, span)
    figures["irr_db"] = rejection_db(wanted, image)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", help="wrdata file (default $SIGNOFF_DIR/irr.dat)")
    parser.add_argument("--start", type=float, default=IRR_START, help="window start in seconds")
    args = parser.parse_args(argv)

    path = args.data or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "irr.dat")
    try:
        data = load(path, ["time", "rf_in", "if_ip", "if_in", "if_qp", "if_qn"])
        figures = quadrature(data, args.start, IRR_SPAN)
    except MeasureError as error:
        print(f"iqmeas: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
