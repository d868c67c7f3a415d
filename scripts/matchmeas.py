#!/usr/bin/env python3
"""I/Q matching runs: the IF amplifier pair's ratio, and the spread over mismatch samples"""

import argparse
import cmath
import glob
import math
import os
import statistics
import sys

from opmeas import load_settings
from wrdata import MeasureError, load

# Every sample of a matching run must print these figures
FIGURES = {
    "match_iq": ["gain_ratio_db", "phase_error_deg", "irr_db"],
    "match_if": ["gain_ratio_db", "phase_deg"],
}
OFF_FIGURES = ["mixer_i_both_ua", "mixer_i_alone_ua", "mixer_q_off_ua", "supply_both_ma",
               "supply_alone_ma"]

LEAST_SAMPLES = 3


def if_pair(path):
    """Gain ratio in dB and phase in degrees of the Q amplifier against the I amplifier."""
    data = load(path, ["out_i_re", "out_i_im", "out_q_re", "out_q_im"], scale="frequency",
                least_rows=1)
    out_i = complex(data["out_i_re"][0], data["out_i_im"][0])
    out_q = complex(data["out_q_re"][0], data["out_q_im"][0])
    if abs(out_i) == 0 or abs(out_q) == 0:
        raise MeasureError(f"{path}: an amplifier has no output")
    ratio = out_i / out_q
    return {"gain_i_db": 20 * math.log10(abs(out_i)), "gain_q_db": 20 * math.log10(abs(out_q)),
            "gain_ratio_db": 20 * math.log10(abs(ratio)),
            "phase_deg": math.degrees(cmath.phase(out_q / out_i))}


def rejection_db(gain_ratio_db, phase_deg):
    """Image rejection of two channels that differ by a gain ratio and a phase error."""
    gain = 10 ** (gain_ratio_db / 20)
    cross = 2 * gain * math.cos(math.radians(phase_deg))
    image = 1 - cross + gain ** 2
    if image <= 0:
        raise MeasureError("the channels match exactly, so the image rejection is unbounded")
    return 10 * math.log10((1 + cross + gain ** 2) / image)


def samples(spec_folder, bench, corner):
    """Each sample's figures of a bench at one corner, in sample order."""
    pattern = os.path.join(spec_folder, bench, f"{corner}_sample_*")
    folders = sorted(glob.glob(pattern), key=lambda path: int(path.rsplit("_", 1)[1]))
    if len(folders) < LEAST_SAMPLES:
        raise MeasureError(f"{bench} at {corner}: {len(folders)} samples, at least "
                           f"{LEAST_SAMPLES} needed")
    return [load_settings(os.path.join(folder, "post.log"), FIGURES[bench]) for folder in folders]


def spread(results, gain_name, phase_name):
    """Mean and sigma of the gain ratio and phase error, and the image rejection at three sigma."""
    gains = [figures[gain_name] for figures in results]
    phases = [figures[phase_name] for figures in results]
    summary = {"samples": len(results),
               "gain_mean_db": statistics.fmean(gains), "gain_sigma_db": statistics.stdev(gains),
               "phase_mean_deg": statistics.fmean(phases),
               "phase_sigma_deg": statistics.stdev(phases)}
    summary["gain_3sigma_db"] = abs(summary["gain_mean_db"]) + 3 * summary["gain_sigma_db"]
    summary["phase_3sigma_deg"] = abs(summary["phase_mean_deg"]) + 3 * summary["phase_sigma_deg"]
    summary["irr_3sigma_db"] = rejection_db(summary["gain_3sigma_db"], summary["phase_3sigma_deg"])
    return summary


def corners_of(spec_folder, bench):
    """Corners at which a bench ran samples."""
    names = {os.path.basename(path).rsplit("_sample_", 1)[0]
             for path in glob.glob(os.path.join(spec_folder, bench, "*_sample_*"))}
    return sorted(names)


def off_summary(path):
    """Mixer and supply currents with the Q channel on and off, and the I mixer's change."""
    figures = load_settings(path, OFF_FIGURES)
    if figures["mixer_i_both_ua"] <= 0:
        raise MeasureError(f"{path}: the I mixer draws no current with both channels on")
    change = 100 * (figures["mixer_i_alone_ua"] / figures["mixer_i_both_ua"] - 1)
    return {name: figures[name] for name in OFF_FIGURES} | {"mixer_i_change_pct": change}


def report(spec_folder):
    """Lines of the matching record for every bench and corner found in a run's output."""
    lines = []
    phase_names = {"match_iq": "phase_error_deg", "match_if": "phase_deg"}
    found = False
    for bench, phase_name in phase_names.items():
        for corner in corners_of(spec_folder, bench):
            found = True
            results = samples(spec_folder, bench, corner)
            summary = spread(results, "gain_ratio_db", phase_name)
            prefix = f"{bench}.{corner}"
            for name, value in summary.items():
                lines.append(f"{prefix}.{name} = {value:.6g}")
            if bench == "match_iq":
                least = min(figures["irr_db"] for figures in results)
                lines.append(f"{prefix}.irr_least_db = {least:.6g}")
    for folder in sorted(glob.glob(os.path.join(spec_folder, "match_off", "*"))):
        if os.path.isdir(folder):
            found = True
            corner = os.path.basename(folder)
            figures = load_settings(os.path.join(folder, "post.log"), OFF_FIGURES + ["mixer_i_change_pct"])
            for name, value in figures.items():
                lines.append(f"match_off.{corner}.{name} = {value:.6g}")
    if not found:
        raise MeasureError(f"{spec_folder}: no matching run found")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=["if", "off", "report"])
    parser.add_argument("paths", nargs="*",
                        help="match_if.dat, match_off.txt, or the spec folders of the runs")
    args = parser.parse_args(argv)

    try:
        if args.step == "if":
            default = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "match_if.dat")
            path = args.paths[0] if args.paths else default
            lines = [f"{name} = {value:.6g}" for name, value in if_pair(path).items()]
        elif args.step == "off":
            default = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "match_off.txt")
            path = args.paths[0] if args.paths else default
            lines = [f"{name} = {value:.6g}" for name, value in off_summary(path).items()]
        else:
            if not args.paths:
                raise MeasureError("report needs the spec folder of a run")
            lines = []
            for path in args.paths:
                print(f"matchmeas: reading {path}", file=sys.stderr)
                lines += report(path)
    except (MeasureError, OSError) as error:
        print(f"matchmeas: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
