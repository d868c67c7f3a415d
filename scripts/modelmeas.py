#!/usr/bin/env python3
"""Block parameters, transistor chain and real-number model of Panif at one corner"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import zlib

import numpy as np

from ifmeas import amplitude
from opmeas import comparator, load_levels, load_settings, number
from wrdata import MeasureError, load, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = ("model_lna", "model_mixer", "model_if", "model_comparator", "model_chain")
MODEL_SOURCES = ("model/panif_model_tb.sv", "model/panif_model.sv", "rtl/offset_search.sv")

LO_HZ = 2.44e9
IF_HZ = 2.0e6
RF_HZ = LO_HZ + IF_HZ
LNA_LEVELS = ("0.03", "0.06", "0.09", "0.12")
MIXER_LEVELS = ("0.02", "0.06", "0.1", "0.14")
LNA_PERIODS = 18
MIXER_PERIODS = 24
IF_FIT_RANGE = 0.15
CHAIN_SETTLE = 100e-9
DAC_CODES = 64
MID_CODE = 32

# Comparator mismatch drawn in the model: the specification's comparator_sigma limit
COMPARATOR_SIGMA = 4e-3
SEARCH_RUNS = 10000

# Two tones 1 and 2.2 MHz above the LO, and their third-order products
TONES_HZ = (1.0e6, 2.2e6)
INTERCEPT_BACKOFF_DB = 25.0

NAMED = ("match_on", "match_muted", "lna_a1", "lna_a3", "lna_a1_muted", "lna_noise",
         "mixer_a1", "mixer_a3", "mixer_noise", "if_a1", "if_a3", "if_noise", "noise_bandwidth",
         "if_offset", "comparator_offset", "comparator_noise")
PARAMETERS = NAMED + tuple(f"dac_{code}" for code in range(DAC_CODES))

# ngspice log lines that void a run
LOG_FAULTS = re.compile(r"^(error|.*\berror:|.*simulation\(s\) aborted|.*transient op)", re.I)


def expand(path):
    """Inline the project's .include files, as the sign-off does for a deck."""
    lines = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.I)
            if match and not os.path.isabs(match.group(1)):
                lines += expand(os.path.join(ROOT, match.group(1)))
            else:
                lines.append(line.replace("$ROOT", ROOT))
    return lines


def write_deck(name, folder, header, netlist):
    """Copy a bench into the run folder with the corner's header and cells after its title."""
    lines = expand(os.path.join(ROOT, "benches", f"{name}.sp"))
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(lines[0])
        handle.write(f".include {header}\n.include {netlist}\n")
        handle.writelines(lines[1:])
    return deck


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, folder, log_name):
    """Run one tool in the run folder, keep its log, and return its CPU seconds."""
    start = child_seconds()
    log_path = os.path.join(folder, log_name)
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(command)} exited with {result.returncode}; see {log_path}")
    return child_seconds() - start, log_path


def run_deck(name, folder, header, netlist):
    deck = write_deck(name, folder, header, netlist)
    seconds, log_path = run(["ngspice", "-b", deck], folder, f"{name}.log")
    with open(log_path) as handle:
        for line in handle:
            if LOG_FAULTS.match(line.strip()):
                raise MeasureError(f"{log_path}: {line.strip()}")
    return seconds


# Block parameters

def single_row(path, needed, scale="frequency"):
    data = load(path, needed, scale=scale, least_rows=1)
    return {name: data[name][0] for name in needed}


def phasor_ratio(row, output, source):
    out = complex(row[f"{output}_re"], row[f"{output}_im"])
    inp = complex(row[f"{source}_re"], row[f"{source}_im"])
    if abs(inp) == 0:
        raise MeasureError(f"no {source} signal")
    return abs(out) / abs(inp)


def compression(levels, gains):
    """Linear gain and third-order coefficient from gain against level: G = a1 + (3/4) a3 A^2."""
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if levels.size < 2:
        raise MeasureError("a compression fit needs two levels")
    slope, intercept = np.polyfit(levels ** 2, gains, 1)
    return intercept, 4.0 / 3.0 * slope


def tone(time, value, frequency, periods):
    """Amplitude over the last whole periods of a record."""
    span = periods / frequency
    return amplitude(time, value, frequency, time[-1] - span, span)


def lna_parameters(folder):
    on = single_row(os.path.join(folder, "model_lna_ac.dat"), ["out_re", "out_im", "pin_re", "pin_im"])
    muted = single_row(os.path.join(folder, "model_lna_muted.dat"), ["out_re", "out_im", "pin_re", "pin_im"])
    noise = single_row(os.path.join(folder, "model_lna_noise.dat"), ["inoise_spectrum"])
    match_on = abs(complex(on["pin_re"], on["pin_im"]))
    match_muted = abs(complex(muted["pin_re"], muted["pin_im"]))
    a1 = phasor_ratio(on, "out", "pin")

    # Fit the tone's gain from pin to LNA output against the pin amplitude
    pins, gains = [], []
    for level in LNA_LEVELS:
        data = load(os.path.join(folder, f"model_lna_tran_{level}.dat"), ["time", "pin", "out"])
        pin = tone(data["time"], data["pin"], LO_HZ, LNA_PERIODS)
        pins.append(pin)
        gains.append(tone(data["time"], data["out"], LO_HZ, LNA_PERIODS) / pin)
    g1, a3 = compression(pins, gains)

    # Scale the fitted cubic to the small-signal gain, so a3 / a1 is the tone's own
    return {"match_on": match_on, "match_muted": match_muted,
            "lna_a1": a1, "lna_a3": a3 * a1 / g1,
            "lna_a1_muted": phasor_ratio(muted, "out", "pin"),
            "lna_noise": noise["inoise_spectrum"] * match_on}


def mixer_parameters(folder):
    """Conversion gain of an LO-rate tone from in-phase and quadrature runs, less the zero-level run."""
    def level_output(level, angle):
        data = load(os.path.join(folder, f"model_mixer_tran_{level}_{angle}.dat"), ["time", "output"])
        time, output = data["time"], data["output"]
        span = MIXER_PERIODS / LO_HZ
        start = time[-1] - span
        grid = np.linspace(start, time[-1], MIXER_PERIODS * 64 + 1)
        return np.trapezoid(np.interp(grid, time, output), grid) / span

    zero = level_output("0", 0)
    levels, gains = [], []
    for level in MIXER_LEVELS:
        in_phase = level_output(level, 0) - zero
        quadrature = level_output(level, 90) - zero
        levels.append(float(level))
        gains.append(math.hypot(in_phase, quadrature) / float(level))
    a1, a3 = compression(levels, gains)

    # Refer the output noise at 2 MHz to the input, and take the IF noise bandwidth from its integral
    spectrum = load(os.path.join(folder, "model_mixer_noise.dat"), ["onoise_spectrum"], scale="frequency",
                    least_rows=10)
    density = float(np.exp(np.interp(math.log(IF_HZ), np.log(spectrum["frequency"]),
                                     np.log(spectrum["onoise_spectrum"]))))
    total = load_settings(os.path.join(folder, "model_mixer_noise_total.txt"), ["onoise_total"])["onoise_total"]
    pole = load(os.path.join(folder, "model_mixer_pole.dat"), ["load"], scale="frequency", least_rows=10)
    load_db = 20 * np.log10(pole["load"] / pole["load"][0])
    below = np.nonzero(load_db < -3.0)[0]
    if not below.size:
        raise MeasureError("the mixer's load has no -3 dB point below 1 GHz")
    index = below[0]
    corner = np.interp(-3.0, [load_db[index], load_db[index - 1]],
                       [pole["frequency"][index], pole["frequency"][index - 1]])
    return {"mixer_a1": a1, "mixer_a3": a3, "mixer_noise": density / a1,
            "noise_bandwidth": (total / density) ** 2, "mixer_pole_hz": float(corner)}


def odd_fit(inputs, outputs):
    """a1 and a3 of the odd part of a DC transfer, fitted with a fifth-order term."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    mirrored = np.interp(-inputs, inputs, outputs)
    odd = (outputs - mirrored) / 2
    design = np.column_stack([inputs, inputs ** 3, inputs ** 5])
    coefficients, *_ = np.linalg.lstsq(design, odd, rcond=None)
    return coefficients[0], coefficients[1]


def dac_steps(levels):
    """Least and largest step, as fractions of the mean step; the output falls as the code rises."""
    steps = -np.diff(np.asarray(levels, dtype=float))
    mean = (levels[0] - levels[-1]) / (len(levels) - 1)
    if not mean > 0:
        raise MeasureError("the IF output does not fall from code 0 to the last code")
    return float(steps.min() / mean), float(steps.max() / mean)


def if_parameters(folder):
    transfer = load(os.path.join(folder, "model_if_dc.dat"), ["output"], scale="v-sweep", least_rows=11)
    inside = np.abs(transfer["v-sweep"]) <= IF_FIT_RANGE + 1e-9
    a1, a3 = odd_fit(transfer["v-sweep"][inside], transfer["output"][inside])

    # Take the mixer's output noise out of the IF amplifier's input noise
    total = single_row(os.path.join(folder, "model_if_noise.dat"), ["inoise_spectrum"])["inoise_spectrum"]
    mixer = single_row(os.path.join(folder, "model_if_mixer_noise.dat"), ["onoise_spectrum"])["onoise_spectrum"]
    if not total > mixer:
        raise MeasureError(f"IF input noise {total:.4g} does not exceed the mixer's output noise {mixer:.4g}")

    levels = load_levels(os.path.join(folder, "model_if_codes.txt"), "output")
    parameters = {"if_a1": a1, "if_a3": a3, "if_noise": math.sqrt(total ** 2 - mixer ** 2),
                  "if_offset": levels[MID_CODE]}
    for code in range(DAC_CODES):
        parameters[f"dac_{code}"] = levels[code] - levels[MID_CODE]
    return parameters, levels


def comparator_parameters(folder):
    trip = comparator(os.path.join(folder, "model_comparator.dat"),
                      os.path.join(folder, "model_comparator_parameters.txt"))
    density = single_row(os.path.join(folder, "model_comparator_noise.dat"), ["inoise_spectrum"])["inoise_spectrum"]

    # Fail on zero noise, which hold resistors on a node name the comparator lacks would give
    if not density > 0:
        raise MeasureError(f"comparator input noise {density:.4g}; the hold resistors reached no comparator node")

    # Integrate the input pair's density over 1 / (2 x decision time)
    bandwidth = 1.0 / (2.0 * trip["delay_ns"] * 1e-9)
    return {"comparator_offset": trip["offset_mv"] * 1e-3,
            "comparator_noise": density * math.sqrt(bandwidth)}


def chain_gain_db(folder):
    data = load(os.path.join(folder, "model_chain.dat"), ["time", "if_p", "if_n", "rf_in"])
    time = data["time"]
    span = 1.0 / IF_HZ
    intermediate = amplitude(time, data["if_p"] - data["if_n"], IF_HZ, CHAIN_SETTLE, span)
    rf = amplitude(time, data["rf_in"], RF_HZ, CHAIN_SETTLE, span)
    if not (rf > 0 and intermediate > 0):
        raise MeasureError("no tone in the chain run")
    return 20 * math.log10(intermediate / rf)


# Parameter file

def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for name in PARAMETERS:
            handle.write(f"{name} = {parameters[name]:.17g}\n")


def read_parameters(path):
    """Every parameter exactly once as 'name = number', and nothing else."""
    if not os.path.isfile(path):
        raise MeasureError(f"no parameter file {path}")
    values = {}
    with open(path) as handle:
        for line_number, line in enumerate(handle, 1):
            where = f"{path}:{line_number}"
            match = re.match(r"^(\w+) = (\S+)$", line.rstrip("\n"))
            if not match:
                raise MeasureError(f"{where}: no 'name = number'")
            name = match.group(1)
            if name not in PARAMETERS:
                raise MeasureError(f"{where}: unknown parameter {name}")
            if name in values:
                raise MeasureError(f"{where}: {name} given twice")
            values[name] = number(match.group(2), where)
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"{path}: no {missing[0]} ({len(missing)} missing)")
    return values


# Model records

def tone_phasor(time, value, frequency):
    """Complex amplitude of one tone over a uniformly sampled record of whole periods."""
    phase = 2 * math.pi * frequency * time
    return 2 * np.mean(value * np.exp(-1j * phase))


def model_gain_db(path):
    data = load(path, ["time", "rf_pin", "if_out"])
    pin = abs(tone_phasor(data["time"], data["rf_pin"], IF_HZ))
    output = abs(tone_phasor(data["time"], data["if_out"], IF_HZ))
    if not (pin > 0 and output > 0):
        raise MeasureError(f"{path}: no tone")
    return 20 * math.log10(output / pin)


def intercept(levels, fundamental_db, product_db):
    """Input level where the fitted fundamental and third-order lines meet."""
    fundamental_slope, fundamental_offset = np.polyfit(levels, fundamental_db, 1)
    product_slope, product_offset = np.polyfit(levels, product_db, 1)
    if not product_slope > fundamental_slope + 1.0:
        raise MeasureError(f"third-order slope {product_slope:.3g} against {fundamental_slope:.3g} "
                           "for the fundamental")
    return (fundamental_offset - product_offset) / (product_slope - fundamental_slope)


def two_tone_table(levels, time, output, tones=TONES_HZ):
    """Output amplitude of the lower tone and of each third-order product at each input level."""
    low, high = sorted(tones)
    products = {"lower": 2 * low - high, "upper": 2 * high - low}
    table = {}
    for level in np.unique(levels):
        rows = levels == level
        record_time = time[rows] - time[rows][0]
        table[level] = {name: abs(tone_phasor(record_time, output[rows], abs(frequency)))
                        for name, frequency in products.items()}
        table[level]["fundamental"] = abs(tone_phasor(record_time, output[rows], low))
    if len(table) < 3:
        raise MeasureError("a two-tone record needs three levels")
    return table


def intercept_fit(table, name):
    """Intercept of one product, the levels fitted and the fundamental's and product's lines in dB."""
    ordered = sorted(table)

    # Fit the lowest levels, then keep those at least 25 dB under the intercept
    chosen = ordered[:3]
    for _ in range(3):
        x = np.array(chosen)
        fundamental_db = 20 * np.log10([table[level]["fundamental"] for level in chosen])
        product_db = 20 * np.log10([table[level][name] for level in chosen])
        point = intercept(x, fundamental_db, product_db)
        below = [level for level in ordered if level <= point - INTERCEPT_BACKOFF_DB]
        if len(below) < 3 or below == chosen:
            break
        chosen = below
    return point, list(x), np.polyfit(x, fundamental_db, 1), np.polyfit(x, product_db, 1)


def intercepts(table):
    """Intercept of each third-order product, from the levels well below it."""
    return {name: intercept_fit(table, name)[0] for name in ("lower", "upper")}


def two_tone(levels, time, output, tones=TONES_HZ):
    return intercepts(two_tone_table(levels, time, output, tones))


def load_table(path, columns):
    """Read a testbench record with exactly the given header and finite numbers."""
    header, data = read_table(path)
    if header != list(columns):
        raise MeasureError(f"{path}: header '{' '.join(header)}', not '{' '.join(columns)}'")
    if data.shape[0] == 0 or data.shape[1] != len(columns):
        raise MeasureError(f"{path}: no rows of {len(columns)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not a finite number")
    return data


def read_two_tone_table(path):
    data = load_table(path, ("level_dbm", "time", "if_out"))
    return two_tone_table(data[:, 0], data[:, 1], data[:, 2])


def read_two_tone(path):
    return intercepts(read_two_tone_table(path))


def residuals(path, runs):
    """Signed IF offset left by each search, in volts."""
    data = load_table(path, ("run", "offset", "comparator", "phase", "code", "residual"))
    if data.shape[0] != runs:
        raise MeasureError(f"{path}: {data.shape[0]} searches, not {runs}")
    return data[:, 5]


def read_residuals(path, runs):
    return float(np.max(np.abs(residuals(path, runs))))


def run_model(folder, parameter_path, seed, runs):
    """Compile and run the model and its testbench in Icarus, and return the CPU seconds."""
    binary = os.path.join(folder, "panif_model.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    compile_seconds, _ = run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", binary, *sources],
                             folder, "model_compile.log")
    seconds, log_path = run(["vvp", "-n", binary, f"+parameters={parameter_path}", f"+seed={seed}",
                             f"+runs={runs}", f"+folder={folder}", f"+comparator_sigma={COMPARATOR_SIGMA}"],
                            folder, "model_run.log")
    with open(log_path) as handle:
        text = handle.read()
    if re.search(r"FATAL|ERROR|error", text) or "panif_model_tb: done" not in text:
        raise MeasureError(f"the model run failed; see {log_path}")
    return compile_seconds + seconds


def corner_seed(corner):
    return zlib.crc32(corner.encode()) % 100000 + 1


def bench(folder, header, netlist, corner, runs):
    seconds = {}
    for name in DECKS:
        print(f"modelmeas: running {name}", flush=True)
        seconds[name] = run_deck(name, folder, header, netlist)

    # Gather the corner's parameters
    parameters = lna_parameters(folder)
    mixer = mixer_parameters(folder)
    pole_hz = mixer.pop("mixer_pole_hz")
    parameters.update(mixer)
    if_values, levels = if_parameters(folder)
    parameters.update(if_values)
    parameters.update(comparator_parameters(folder))
    parameter_path = os.path.join(folder, "model_parameters.txt")
    write_parameters(parameter_path, parameters)
    read_parameters(parameter_path)

    print("modelmeas: running the model", flush=True)
    model_seconds = run_model(folder, parameter_path, corner_seed(corner), runs)

    gain = model_gain_db(os.path.join(folder, "model_gain.dat"))
    chain = chain_gain_db(folder)
    intercepts = read_two_tone(os.path.join(folder, "model_two_tone.dat"))
    step_min, step_max = dac_steps(levels)
    return {"gain_db": gain,
            "chain_gain_db": chain,
            "gain_error_db": abs(gain - chain),
            "iip3_dbm": min(intercepts.values()),
            "iip3_lower_dbm": intercepts["lower"],
            "iip3_upper_dbm": intercepts["upper"],
            "residual_mv": read_residuals(os.path.join(folder, "model_search.dat"), runs) * 1e3,
            "residual_tone_mv": read_residuals(os.path.join(folder, "model_search_tone.dat"), runs) * 1e3,
            "step_min": step_min,
            "step_max": step_max,
            "lna_gain_db": 20 * math.log10(parameters["lna_a1"]),
            "lna_muted_gain_db": 20 * math.log10(parameters["lna_a1_muted"]),
            "mixer_gain_db": 20 * math.log10(parameters["mixer_a1"]),
            "if_gain_db": 20 * math.log10(parameters["if_a1"]),
            "mixer_pole_mhz": pole_hz * 1e-6,
            "if_offset_mv": parameters["if_offset"] * 1e3,
            "dac_span_mv": (levels[0] - levels[-1]) / 2 * 1e3,
            "comparator_offset_mv": parameters["comparator_offset"] * 1e3,
            "comparator_noise_mv": parameters["comparator_noise"] * 1e3,
            "chain_cpu_s": seconds["model_chain"],
            "blocks_cpu_s": sum(seconds.values()) - seconds["model_chain"],
            "model_cpu_s": model_seconds}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=int, default=SEARCH_RUNS, help="searches of each kind")
    args = parser.parse_args(argv)

    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"modelmeas: {', '.join(missing)} not set; run it through signoff", file=sys.stderr)
        return 2
    folder = os.environ["SIGNOFF_DIR"]
    try:
        figures = bench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                        os.environ["SIGNOFF_CORNER"], args.runs)
    except (MeasureError, OSError) as error:
        print(f"modelmeas: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
