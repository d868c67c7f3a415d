#!/usr/bin/env python3
"""LNA noise optimisation with finite coil Q"""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "sky130A/libs.tech/combined/sky130.lib.spice")

# Input device: 125 fingers, so that one finger of the same width is the 1:125 mirror reference
FINGERS = 125
LENGTH = 0.15

# cap_mim_m3_1 as modelled: 2 fF/um^2 on sides grown by 0.15 um
MIM_DENSITY = 2e-15
MIM_GROWTH = 0.15

CHARACTERISATION_KEYS = ("vgs", "id", "gm", "gd0", "cgg", "sd", "sg", "sc")
CELL_KEYS = ("id", "vds", "zin_re", "zin_im", "gain")


class OptError(Exception):
    pass


@dataclass
class Device:
    """nfet_01v8 at one current density, per metre of gate width"""
    finger_width: float
    vgs: float
    density: float
    gm: float
    cgs: float
    gd0: float
    gamma: float
    delta: float
    ci: float
    kelvin: float

    @property
    def omega_t(self):
        return self.gm / self.cgs

    @property
    def alpha(self):
        return self.gm / self.gd0


@dataclass
class Quality:
    gate_coil: float = 10.0
    gate_path: float = 10.0
    source: float = 10.0


@dataclass
class Design:
    device: Device
    kappa: float
    a: float
    t: float
    a_max: float
    factor: float
    constraint: str
    frequency: float
    drain_current: float
    width: float
    gm: float
    cgs: float
    ce: float
    lg: float
    ls: float
    rg: float
    complete: float

    @property
    def nf_db(self):
        return noise_figure_db(self.factor, self.device.kelvin)

    @property
    def complete_nf_db(self):
        return noise_figure_db(self.complete, self.device.kelvin)


def noise_figure_db(factor, kelvin):
    """Noise figure against a source at 290 K, for device noise computed at kelvin"""
    return 10 * math.log10(1 + (factor - 1) * kelvin / REFERENCE_KELVIN)


def coefficients(device, kappa):
    """psi, chi and xi of the chapter, equations 1.53 to 1.55"""
    cross = math.sqrt(device.gamma * device.delta / (5 * kappa ** 2))
    psi = device.alpha * device.delta / (5 * kappa ** 2)
    chi = psi + device.gamma / device.alpha - 2 * device.ci * cross
    xi = psi - device.ci * cross
    return psi, chi, xi


# Equations from Deng, Design Techniques for High-Frequency CMOS Integrated Circuits
# (UC Berkeley 2010), chapter 1, sections 1.2 and 1.3
class Chapter:
    """Noise factor of the CS LNA with lossy Lg, gate path and Ls, no back gate (case II)"""

    def __init__(self, ratio, psi, chi, xi, quality, source_r=50.0, load_r=math.inf):
        self.ratio = ratio
        self.psi = psi
        self.chi = chi
        self.xi = xi
        self.output = 4 * source_r * ratio ** 2 / load_r
        qs, qg, qc = quality.source, quality.gate_coil, quality.gate_path
        self.s = 1 + 1 / qs ** 2
        self.e1 = (1 - 2 * xi) / (qs * chi)
        self.e2 = (ratio / qs - ratio / qg + 1 / (qg * qs) - 1 / qs ** 2) / self.s
        self.e3 = (1 / qc + 1 / qg) / (1 + self.e2)
        self.e4 = 4 * (1 + self.e2) * (self.s * (1 + self.e2) - 1)

    def n(self, t):
        return (t * t - (1 / (self.chi * self.ratio) + self.e1) * t + self.s * self.psi / self.chi) / self.s

    def m(self, t):
        return 2 * (1 + self.e2) * (t + self.e3)

    def factor(self, a, t):
        """Equation 1.85"""
        slope = 2 * self.chi * self.ratio
        return 2 + self.output - 2 * slope * t / self.s + slope * (a + self.n(t) / a)

    def r(self):
        """Equation 1.98"""
        inner = (self.s * self.psi / self.chi
                 + self.e3 * (1 / (self.chi * self.ratio) + self.e3 + self.e1)) / (1 + self.e4)
        return math.sqrt(inner) - self.e3

    def q(self, a_max):
        """Equation 1.93"""
        return a_max / (2 * (1 + self.e2)) - self.e3

    def best_a(self, t, a_max):
        """Conditional optimum of equation 1.91: sqrt(N) clipped to the region M <= A <= A_max"""
        return min(max(math.sqrt(max(self.n(t), 0.0)), self.m(t)), a_max)

    def optimum(self, a_max, t_max=math.inf):
        """Equation 1.99 and the matching A, with the name of the critical constraint"""
        if self.q(a_max) < 0:
            raise OptError(f"A_max = {a_max:.3f} is below the loss floor M(0) = {self.m(0):.3f}: "
                           "the input can't be matched at this current")
        r = max(self.r(), 0.0)
        t = min(r, self.q(a_max), t_max)
        if t == r:
            constraint = "unconstrained"
        elif t == t_max:
            constraint = "T_max"
        else:
            constraint = "A_max"
        a = self.best_a(t, a_max)
        return a, t, constraint


def solve(device, kappa, drain_current=2.5e-3, frequency=2.44e9, quality=None,
          source_r=50.0, load_r=math.inf):
    """Optimal A and T at the drain current, and the components they give"""
    quality = quality or Quality()
    omega = 2 * math.pi * frequency
    width = drain_current / device.density
    a_max = 2 * source_r * omega * kappa * device.cgs * width
    psi, chi, xi = coefficients(device, kappa)
    chapter = Chapter(omega * kappa / device.omega_t, psi, chi, xi, quality, source_r, load_r)
    a, t, constraint = chapter.optimum(a_max)

    # Shrink the device where the optimum needs less than the current allows
    width = a / (2 * source_r * omega * kappa * device.cgs)
    gm = device.gm * width
    cgs = device.cgs * width
    ratio = chapter.ratio
    qs = quality.source
    ls = t / (gm * omega)
    lg = 2 * source_r / (omega * a) * (1 - t * (ratio - 1 / qs) / (1 + 1 / qs ** 2))
    rg = source_r - 2 * source_r / a * t * (1 + ratio / qs) / (1 + 1 / qs ** 2)

    # Table 1.7 leaves out the noise of the Ls loss; the noise transfer functions keep it
    complete = circuit_factor(device, width, kappa, frequency, lg, rg, ls, qs, source_r, load_r)
    return Design(device=device, kappa=kappa, a=a, t=t, a_max=a_max, factor=chapter.factor(a, t),
                  constraint=constraint, frequency=frequency, drain_current=device.density * width,
                  width=width, gm=gm, cgs=cgs, ce=(kappa - 1) * cgs, lg=lg, ls=ls, rg=rg,
                  complete=complete)


def circuit_factor(device, width, kappa, frequency, lg, rg, ls, q_source, source_r=50.0,
                   load_r=math.inf):
    """Noise factor of given components from the noise transfer functions of Table 1.1 (b = 0),
    valid off the power match too"""
    omega = 2 * math.pi * frequency
    gm = device.gm * width
    cgs = device.cgs * width
    ratio = omega * kappa / device.omega_t
    a = 2 * source_r * omega * kappa * cgs
    t = gm * omega * ls
    scale = 2 * source_r / a
    damping = 1 + 1j / q_source
    h11 = rg + 1j * omega * lg + scale * (-1j + (1 + 1j * ratio) * t / damping)
    h21 = device.omega_t / (1j * omega * kappa)
    source = source_r + h11

    # Sources as (spectrum / 4kT, H_n1, H_n2)
    gate = (device.alpha * device.delta * omega ** 2 * cgs ** 2 / (5 * gm),
            -scale * (t + 1 / q_source - 1j) / damping, -h21)
    drain = (device.gamma / device.alpha * gm, scale * 1j * ratio * t / damping, 1.0)
    others = [
        (1 / (q_source * omega * ls) if ls > 0 else 0.0, -scale * 1j * ratio * t / damping, 0.0),
        (rg, 1.0, 0.0),
        (1 / load_r, 0.0, 1.0),
    ]

    def weight(term):
        return source * term[2] / h21 - term[1]

    total = 0.0
    for term in [gate, drain] + others:
        total += abs(weight(term)) ** 2 * term[0]
    correlation = 1j * device.ci * math.sqrt(gate[0] * drain[0])
    total += 2 * (weight(gate) * weight(drain).conjugate() * correlation).real
    return 1 + total / source_r


def mim_side(capacitance):
    """Side of a square cap_mim_m3_1 in um"""
    return math.sqrt(capacitance / MIM_DENSITY) - MIM_GROWTH


def probe_lines(index, frequency):
    """Noise currents into drain and gate of device INDEX as voltages, and i_g + j i_d for their
    correlation; the probes are controlled sources, so they add no noise"""
    return [
        f"hd{index} od{index} 0 vmd{index} 1",
        f"hg{index} og{index} 0 vmg{index} 1",
        f"fq{index} 0 nq{index} vmd{index} 1",
        f"lq{index} nq{index} 0 {1 / (2 * math.pi * frequency):.9e}",
        f"hq{index} oc{index} nq{index} vmg{index} 1",
    ]


def noise_lines(index, frequency):
    lines = []
    for key, node in (("sd", "od"), ("sg", "og"), ("sc", "oc")):
        lines += [
            f"noise v({node}{index}) vg{index} lin 1 {frequency} {frequency}",
            "let density = onoise_spectrum^2",
            f"echo \"lna_opt {index} {key} $&density\"",
        ]
    return lines


def characterisation_deck(finger_widths, drain_current, vds, frequency, corner, celsius):
    """One nfet_01v8 of 125 fingers per candidate width, each in its own loop of sources"""
    lines = ["* nfet_01v8 noise and capacitance at the LNA bias",
             f".lib {LIBRARY} {corner}",
             f".temp {celsius}"]
    for index, finger in enumerate(finger_widths):
        width = finger * FINGERS
        lines += [
            f"vd{index} dx{index} 0 {vds}",
            f"vmd{index} dx{index} d{index} 0",
            f"vg{index} gx{index} 0 0.7 ac 1",
            f"vmg{index} gx{index} g{index} 0",
            f"xm{index} d{index} g{index} 0 0 sky130_fd_pr__nfet_01v8 L={LENGTH} W={width:.4f} nf={FINGERS}",
            f"+ ad={int((FINGERS + 1) / 2) * finger * 0.29:.6f} as={int((FINGERS + 2) / 2) * finger * 0.29:.6f}",
            f"+ pd={2 * int((FINGERS + 1) / 2) * (finger + 0.29):.6f} ps={2 * int((FINGERS + 2) / 2) * (finger + 0.29):.6f}",
            f"+ nrd={0.29 / width:.6e} nrs={0.29 / width:.6e} sa=0 sb=0 sd=0",
        ] + probe_lines(index, frequency)
    lines += [".control", "set num_threads=1"]
    for index, _ in enumerate(finger_widths):
        device = f"@m.xm{index}.msky130_fd_pr__nfet_01v8"
        tag = f"lna_opt {index}"

        # Bias for the drain current, then gd0 at Vds = 0
        lines += [
            f"dc vg{index} 0.3 1.2 0.001",
            f"let idrain = -i(vd{index})",
            f"meas dc vgs{index} find v(gx{index}) when idrain={drain_current:.6e}",
            f"echo \"{tag} vgs $&vgs{index}\"",
            f"alter vg{index} dc = $&vgs{index}",
            f"alter vd{index} dc = 0",
            "op",
            f"echo \"{tag} gd0 $&{device}[gds]\"",
            f"alter vd{index} dc = {vds}",
            "op",
            f"let id = -i(vd{index})",
            f"echo \"{tag} id $&id\"",
            f"echo \"{tag} gm $&{device}[gm]\"",
            f"ac lin 1 {frequency} {frequency}",
            f"let cgg = imag(i(vmg{index})) / (2 * pi * {frequency})",
            f"echo \"{tag} cgg $&cgg\"",
        ] + noise_lines(index, frequency) + ["destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_tagged(text, keys, tag_pattern):
    """Collect 'lna_opt TAG KEY VALUE' lines; every key of every tag must be there, as a finite number"""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^lna_opt\s+(\S+)\s+(\w+)\s*(.*)$", line.strip())
        if not match or not re.fullmatch(tag_pattern, match.group(1)):
            continue
        tag, key, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise OptError(f"garbled value for {tag} {key}: {value!r}")
        if not math.isfinite(number):
            raise OptError(f"non-finite value for {tag} {key}: {value!r}")
        found.setdefault(tag, {})[key] = number
    for tag, values in found.items():
        missing = [key for key in keys if key not in values]
        if missing:
            raise OptError(f"no {', '.join(missing)} for {tag} in the ngspice output")
    return found


def parse_characterisation(text, finger_widths, frequency, kelvin):
    found = parse_tagged(text, CHARACTERISATION_KEYS, r"\d+")
    devices = []
    omega = 2 * math.pi * frequency
    four_kt = 4 * BOLTZMANN * kelvin
    for index, finger in enumerate(finger_widths):
        values = found.get(str(index))
        if values is None:
            raise OptError(f"no characterisation of the {finger} um finger in the ngspice output")
        for key in ("id", "gm", "gd0", "cgg", "sd", "sg"):
            if values[key] <= 0:
                raise OptError(f"{key} = {values[key]} of the {finger} um finger is not positive")
        width = finger * FINGERS * 1e-6
        cross = (values["sc"] - values["sg"] - values["sd"]) / 2
        devices.append(Device(
            finger_width=finger,
            vgs=values["vgs"],
            density=values["id"] / width,
            gm=values["gm"] / width,
            cgs=values["cgg"] / width,
            gd0=values["gd0"] / width,
            gamma=values["sd"] / (four_kt * values["gd0"]),
            delta=5 * values["gd0"] * values["sg"] / (four_kt * omega ** 2 * values["cgg"] ** 2),
            ci=cross / math.sqrt(values["sg"] * values["sd"]),
            kelvin=kelvin))
    return devices


def run_ngspice(command, deck_text, folder, name):
    """Run one deck in batch mode and return its log"""
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)

    # The kit's models bin nf and W as BSIM does only in HSPICE mode, which the kit's spinit sets
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\n")
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    with open(log, "w") as handle:
        result = subprocess.run(command + ["-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise OptError(f"ngspice exited with {result.returncode}, see {log}")
    return text


def cell_deck(netlist, coils, gate_coils, ls, ld, pad, frequency, celsius, vdd, noise=True):
    """The cell with its coils and the RF pad, once for each gate coil, from a noiseless 50 ohm source"""
    lines = ["* LNA cell with its coils and pad, 50 ohm noiseless source",
             f".lib {LIBRARY} tt",
             f".temp {celsius}",
             f".include {netlist}",
             f".include {coils}",
             f"vdd vdd 0 {vdd}"]
    for index, lg in enumerate(gate_coils):
        lines += [
            f"ibias{index} vdd nib{index} 20u",
            f"vrf{index} nrf{index} 0 dc 0 ac 1",
            f"rsource{index} nrf{index} rf{index} 50 noisy=0",
            f"cpad{index} rf{index} 0 {pad:.6e}",
            f"xlg{index} rf{index} in{index} coil l={lg:.6e}",
            f"xls{index} src{index} 0 coil l={ls:.6e}",
            f"xld{index} vdd out{index} coil l={ld:.6e}",
            f"x{index} vdd 0 in{index} src{index} out{index} nib{index} lna",
        ]
    lines += [".control", "set num_threads=1", "op"]
    for index, _ in enumerate(gate_coils):
        tag = f"lna_opt cell{index}"
        lines += [f"echo \"{tag} id $&@m.x{index}.xm1.msky130_fd_pr__nfet_01v8[id]\"",
                  f"let vds = v(x{index}.mid) - v(src{index})",
                  f"echo \"{tag} vds $&vds\""]
    lines.append(f"ac lin 1 {frequency} {frequency}")
    for index, _ in enumerate(gate_coils):
        tag = f"lna_opt cell{index}"
        lines += [f"let zin = 50 * v(rf{index}) / (1 - v(rf{index}))",
                  "let zin_re = real(zin)",
                  "let zin_im = imag(zin)",
                  f"let gain = abs(v(out{index}) / v(rf{index}))",
                  f"echo \"{tag} zin_re $&zin_re\"",
                  f"echo \"{tag} zin_im $&zin_im\"",
                  f"echo \"{tag} gain $&gain\""]
    if noise:
        lines += [f"noise v(out0) vrf0 lin 1 {frequency} {frequency}",
                  "echo \"lna_opt cell0 inoise $&inoise_spectrum\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_cells(text, count, keys):
    found = parse_tagged(text, keys, r"cell\d+")
    cells = []
    for index in range(count):
        if f"cell{index}" not in found:
            raise OptError(f"no results of cell {index} in the ngspice output")
        cells.append(found[f"cell{index}"])
    return cells


def trimmed_gate_coil(gate_coils, cells):
    """Gate coil that nulls the input reactance, by the secant through two trial coils"""
    (first, second), (low, high) = gate_coils, (cells[0]["zin_im"], cells[1]["zin_im"])
    if high == low:
        raise OptError("the input reactance does not move with the gate coil")
    return first + (second - first) * (0 - low) / (high - low)


def cell_sizes(netlist):
    """W and fingers of XM1 and the Ce capacitance in the netlisted cell"""
    with open(netlist) as handle:
        text = handle.read().replace("\n+", " ")
    transistor = re.search(r"^XM1\s.*?\bW=([\d.eE+-]+).*?\bnf=(\d+)", text, re.M | re.I)
    capacitor = re.search(r"^XC2\s.*?\bW=([\d.eE+-]+)\s+L=([\d.eE+-]+)", text, re.M | re.I)
    if not transistor or not capacitor:
        raise OptError(f"{netlist} has no XM1 or XC2")
    side_w, side_l = float(capacitor.group(1)), float(capacitor.group(2))
    ce = MIM_DENSITY * (side_w + MIM_GROWTH) * (side_l + MIM_GROWTH)
    return float(transistor.group(1)) * 1e-6, int(transistor.group(2)), ce


def print_device_table(devices, kappa, args, quality, load_r):
    print("\ncandidate biases at I_D = %.2f mA, kappa = %.2f" % (args.drain_current * 1e3, kappa))
    print("  finger  W      Vgs    gm/ID  fT     gamma  alpha  delta  c_i     A_max  NF")
    print("  um      um     V      1/V    GHz                                        dB")
    for device in devices:
        width = args.drain_current / device.density
        try:
            design = solve(device, kappa, args.drain_current, args.frequency, quality, load_r=load_r)
            figure = f"{design.nf_db:5.2f}"
            a_max = f"{design.a_max:5.3f}"
        except OptError:
            figure, a_max = "  -  ", "  -  "
        print(f"  {device.finger_width:5.2f}  {width * 1e6:6.1f} {device.vgs:5.3f}  "
              f"{device.gm / device.density:5.1f}  {device.omega_t / (2 * math.pi) / 1e9:5.1f}  "
              f"{device.gamma:5.2f}  {device.alpha:5.2f}  {device.delta:5.3f}  {device.ci:6.3f}  "
              f"{a_max}  {figure}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise optimisation of the LNA at a fixed drain current")
    parser.add_argument("run_dir", nargs="?", default=os.path.join(ROOT, "build", "lna_opt"))
    parser.add_argument("--kappa", type=float, default=2.0, help="capacitance ratio 1 + Ce/Cgs")
    parser.add_argument("--finger", type=float, default=2.0, help="finger width of the chosen bias, um")
    parser.add_argument("--fingers", default="1.2,1.6,2.0,2.4,3.0",
                        help="finger widths characterised, um")
    parser.add_argument("--drain-current", type=float, default=2.5e-3)
    parser.add_argument("--frequency", type=float, default=2.44e9)
    parser.add_argument("--q", type=float, default=10.0, help="Q of Lg, Ls and the gate path")
    parser.add_argument("--vds", type=float, default=0.57, help="drain-source voltage of the input device")
    parser.add_argument("--ld", type=float, default=2.2e-9, help="drain coil")
    parser.add_argument("--load", type=float, default=100.0, help="tank resistance at resonance, ohm")
    parser.add_argument("--dc-block", type=float, default=6.0e-12, help="input DC block")
    parser.add_argument("--pad", type=float, default=100e-15, help="RF pad and ESD estimate")
    parser.add_argument("--celsius", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "xschem", "lna.spice"))
    parser.add_argument("--no-cell", action="store_true", help="stop after the sizing")
    parser.add_argument("--ngspice", default="ngspice", help="simulator command")
    args = parser.parse_args(argv)

    try:
        fingers = [float(value) for value in args.fingers.split(",")]
        if args.finger not in fingers:
            fingers.append(args.finger)
        kelvin = args.celsius + 273.15
        quality = Quality(args.q, args.q, args.q)
        command = args.ngspice.split()

        # Measure the device
        print(f"characterising nfet_01v8 ({len(fingers)} widths) in {args.run_dir}", flush=True)
        deck = characterisation_deck(fingers, args.drain_current, args.vds, args.frequency, "tt", args.celsius)
        log = run_ngspice(command, deck, args.run_dir, "characterise")
        devices = parse_characterisation(log, fingers, args.frequency, kelvin)
        print_device_table(devices, args.kappa, args, quality, args.load)

        # Solve at the chosen bias, with a short sweep of kappa
        device = devices[fingers.index(args.finger)]
        print(f"\nkappa at the {args.finger} um finger")
        for kappa in (1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0):
            try:
                trial = solve(device, kappa, args.drain_current, args.frequency, quality, load_r=args.load)
                print(f"  kappa {kappa:4.2f}  A {trial.a:5.3f}  T {trial.t:5.3f}  NF {trial.nf_db:5.2f} dB"
                      f"  {trial.constraint}")
            except OptError as error:
                print(f"  kappa {kappa:4.2f}  {error}")
        design = solve(device, args.kappa, args.drain_current, args.frequency, quality, load_r=args.load)
        omega = 2 * math.pi * args.frequency
        lg_coil = design.lg + 1 / (omega ** 2 * args.dc_block)
        print("\noptimum (chapter case II, Q = %g for Lg, Ls and the gate path)" % args.q)
        print(f"  A      = {design.a:.4f}  (A_max {design.a_max:.4f}, {design.constraint})")
        print(f"  T      = {design.t:.4f}")
        print(f"  kappa  = {design.kappa:.3f}")
        print(f"  W      = {design.width * 1e6:.1f} um  ({FINGERS} x {design.width * 1e6 / FINGERS:.3f} um,"
              f" L = {LENGTH} um, I_D = {design.drain_current * 1e3:.3f} mA, Vgs = {device.vgs:.3f} V)")
        print(f"  Cgs    = {design.cgs * 1e15:.1f} fF,  gm = {design.gm * 1e3:.2f} mS,"
              f"  fT = {device.omega_t / (2 * math.pi) / 1e9:.2f} GHz")
        print(f"  Ce     = {design.ce * 1e15:.1f} fF  (cap_mim_m3_1 {mim_side(design.ce):.2f} um square)")
        print(f"  Lg     = {design.lg * 1e9:.3f} nH  (coil {lg_coil * 1e9:.3f} nH with the "
              f"{args.dc_block * 1e12:.1f} pF DC block)")
        print(f"  Ls     = {design.ls * 1e9:.3f} nH")
        print(f"  NF     = {design.nf_db:.2f} dB  (F = {design.factor:.4f} by eq. 1.85 at {kelvin:.1f} K,"
              f" 290 K source), {design.complete_nf_db:.2f} dB with the noise of the Ls loss")
        if args.no_cell:
            return 0

        # Simulate the drawn cell with these coils
        if not os.path.isfile(args.netlist):
            raise OptError(f"no cell netlist {args.netlist}; run make netlists first")
        width, fingers_drawn, ce = cell_sizes(args.netlist)
        print(f"\ncell {args.netlist}: W = {width * 1e6:.1f} um in {fingers_drawn} fingers,"
              f" Ce = {ce * 1e15:.1f} fF")
        coils = os.path.join(ROOT, "spice", "coils.spice")
        trials = [lg_coil, 1.1 * lg_coil]
        deck = cell_deck(args.netlist, coils, trials, design.ls, args.ld, args.pad, args.frequency,
                         args.celsius, args.vdd, noise=False)
        trial_cells = parse_cells(run_ngspice(command, deck, args.run_dir, "cell_trim"), 2, CELL_KEYS)
        lg_trim = trimmed_gate_coil(trials, trial_cells)
        print(f"  gate coil for zero input reactance with the {args.pad * 1e15:.0f} fF pad:"
              f" {lg_trim * 1e9:.3f} nH (from {lg_coil * 1e9:.3f} nH)")

        deck = cell_deck(args.netlist, coils, [lg_trim], design.ls, args.ld, args.pad, args.frequency,
                         args.celsius, args.vdd)
        cell = parse_cells(run_ngspice(command, deck, args.run_dir, "cell"), 1, CELL_KEYS + ("inoise",))[0]
        simulated = 10 * math.log10(1 + cell["inoise"] ** 2 / (4 * BOLTZMANN * REFERENCE_KELVIN * 50))
        built_kappa = 1 + ce / (device.cgs * width)
        lg_net = lg_trim - 1 / (omega ** 2 * args.dc_block)
        built = circuit_factor(device, width, built_kappa, args.frequency, lg_net,
                               omega * lg_trim / args.q, design.ls, args.q, load_r=args.load)
        s11 = abs((complex(cell["zin_re"], cell["zin_im"]) - 50) / (complex(cell["zin_re"], cell["zin_im"]) + 50))
        print(f"  I_D = {cell['id'] * 1e3:.3f} mA, Vds = {cell['vds']:.3f} V,"
              f" Zin = {cell['zin_re']:.1f} {cell['zin_im']:+.1f}j ohm (S11 {20 * math.log10(s11):.1f} dB),"
              f" gain pin to out = {20 * math.log10(cell['gain']):.1f} dB")
        rows = [(f"predicted, optimum with gate path Q {args.q:g}", design.complete_nf_db),
                ("predicted, the cell's components, lossless gate path", noise_figure_db(built, kelvin)),
                ("simulated, ngspice .noise of the cell", simulated)]
        print(f"\n{'noise figure at %.3f GHz' % (args.frequency / 1e9):<56s}dB")
        for label, value in rows:
            print(f"  {label:<54s}{value:5.2f}")
        return 0
    except OptError as error:
        print(f"lna_opt: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
