#!/usr/bin/env python3
"""Fold an extracted cell's parallel fingers back into one instance each"""

import argparse
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
JUNCTION_KEYS = ("ad", "pd", "as", "ps")


class FoldError(Exception):
    pass


def joined_lines(text):
    """SPICE lines with their + continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FoldError(f"continuation with nothing before it: '{line}'")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    """Name, nodes, model and parameters of an X line whose model is a kit device."""
    tokens = line.split()
    positions = [index for index, token in enumerate(tokens) if token.lower().startswith("sky130_fd_pr__")]
    if len(positions) != 1:
        raise FoldError(f"no single kit model in '{line}'")
    position = positions[0]
    parameters = OrderedDict()
    for token in tokens[position + 1:]:
        key, equals, value = token.partition("=")
        if not equals:
            raise FoldError(f"parameter without a value in '{line}'")
        parameters[key.lower()] = value
    return tokens[0], [node.lower() for node in tokens[1:position]], tokens[position].lower(), parameters


def number(text, line):
    try:
        return float(text)
    except ValueError:
        raise FoldError(f"'{text}' is not a number in '{line}'")


def subcircuit(text, cell):
    """The lines of one subcircuit and its .subckt line."""
    lines = joined_lines(text)
    start = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(start) != 1:
        raise FoldError(f"expected one .subckt {cell}, found {len(start)}")
    body = []
    for line in lines[start[0] + 1:]:
        if line.lower().startswith(".ends"):
            return lines[start[0]], body
        body.append(line)
    raise FoldError(f".subckt {cell} has no .ends")


def schematic_devices(text, cell):
    """Transistors of the schematic in order: name, drain, gate, source, body, model, L."""
    _, body = subcircuit(text, cell)
    devices = []
    for line in body:
        tokens = line.split()
        models = [index for index, token in enumerate(tokens) if token.lower() in MOS_MODELS]
        if not line.upper().startswith("X") or not models:
            continue

        # Read only L, because the junction areas are quoted expressions with spaces
        length = re.search(r"\sL=([0-9.eE+-]+)(\s|$)", line, re.IGNORECASE)
        nodes = [node.lower() for node in tokens[1:models[0]]]
        if len(nodes) != 4 or not length:
            raise FoldError(f"transistor without four nodes and an L: '{line}'")
        devices.append((tokens[0], *nodes, tokens[models[0]].lower(), number(length.group(1), line)))
    return devices


def fold(extracted, schematic, cell):
    """Return the extracted subcircuit with each group of parallel fingers as one named instance."""
    header, body = subcircuit(extracted, cell)
    references = schematic_devices(schematic, cell)

    # Group fingers that share model, length, gate, body and the pair of diffusion nets
    groups = OrderedDict()
    others = []
    dropped = 0
    for line in body:
        if not line.upper().startswith("X"):
            others.append(line)
            continue
        name, nodes, model, parameters = parse_device(line)
        if model not in MOS_MODELS:
            others.append(line)
            continue
        if len(nodes) != 4:
            raise FoldError(f"transistor without four nodes: '{line}'")
        drain, gate, source, bulk = nodes

        # Drop dummies, whose gate, drain and source are one net
        if drain == gate == source:
            dropped += 1
            continue
        for key in ("w", "l", *JUNCTION_KEYS):
            if key not in parameters:
                raise FoldError(f"no {key} in '{line}'")
        length = number(parameters["l"], line)
        key = (model, round(length, 6), gate, bulk, frozenset((drain, source)))
        group = groups.setdefault(key, {"width": 0.0, "fingers": 0, "area": {}, "perimeter": {},
                                        "finger_widths": set()})
        width = number(parameters["w"], line)
        group["width"] += width
        group["fingers"] += 1
        group["finger_widths"].add(round(width, 6))
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][node] = group["area"].get(node, 0.0) + number(parameters[area], line)
            group["perimeter"][node] = group["perimeter"].get(node, 0.0) + number(parameters[perimeter], line)

    # Name each group after the first schematic transistor on the same nets
    folded = []
    used = set()
    for (model, length, gate, bulk, diffusion), group in groups.items():
        matches = [device for device in references
                   if device[5] == model and abs(device[6] - length) < 1e-6 and device[2] == gate
                   and device[4] == bulk and frozenset((device[1], device[3])) == diffusion]
        if not matches:
            nets = "/".join(sorted(diffusion))
            raise FoldError(f"no schematic transistor for the {model} fingers on {nets}, gate {gate}")
        if len(group["finger_widths"]) != 1:
            raise FoldError(f"fingers of {matches[0][0]} differ in width: {sorted(group['finger_widths'])}")
        name, drain, _, source, _, _, _ = matches[0]
        used.update(device[0] for device in matches)
        parameters = [f"l={length:g}", f"w={group['width']:g}", f"nf={group['fingers']}"]
        parameters += [f"ad={group['area'].get(drain, 0.0):g}", f"pd={group['perimeter'].get(drain, 0.0):g}",
                       f"as={group['area'].get(source, 0.0):g}", f"ps={group['perimeter'].get(source, 0.0):g}"]
        folded.append(f"{name} {drain} {gate} {source} {bulk} {model} " + " ".join(parameters))

    missing = [device[0] for device in references if device[0] not in used]
    if missing:
        raise FoldError(f"no extracted fingers for {', '.join(missing)}")
    summary = {"fingers": sum(group["fingers"] for group in groups.values()), "instances": len(folded),
               "dummies": dropped}
    text = "\n".join([f"* {cell}, extracted by Magic, parallel fingers folded by scripts/fold_fingers.py",
                      header, *folded, *others, ".ends", ""])
    return text, summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("extracted", help="Magic's netlist of the cell, as signoff extract writes it")
    parser.add_argument("schematic", help="the cell's schematic netlist, for the device names")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.extracted) as handle:
            extracted = handle.read()
        with open(args.schematic) as handle:
            schematic = handle.read()
        text, summary = fold(extracted, schematic, args.cell.lower())
    except (OSError, FoldError) as error:
        print(f"fold_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"fold_fingers: {args.cell}: {summary['fingers']} fingers into {summary['instances']} instances, "
          f"{summary['dummies']} dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
