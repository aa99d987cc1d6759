#!/usr/bin/env python3
# Flat level with renumbered devices, as an extraction writes it
#
# Usage: flatten_level.py LEVEL OUTPUT
#
# Reads the level and its cells from cells/ and writes one flat subcircuit with the level's ports.
# A net n inside instance x1 becomes x1_n, every device is renumbered X1, X2 and so on in a fixed
# shuffled order, and comments are dropped. Sizes stay as drawn in the schematic, so the flat level
# simulates exactly as the schematic does.

import pathlib
import random
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
CELLS = {"jolmir_bias": ["jolmir_ref", "jolmir_startup"], "jolmir_bank": ["jolmir_pmaster", "jolmir_source"]}


def read_subckts(names):
    subckts = {}
    for name in names:
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.I | re.M | re.S)
        lines = [line.split(";")[0].split() for line in match.group(2).splitlines()]
        subckts[name] = (match.group(1).split(), [tokens for tokens in lines if tokens and tokens[0][0] != "*"])
    return subckts


def split_instance(tokens):
    last = max(index for index, token in enumerate(tokens) if "=" not in token)
    return tokens[1:last], tokens[last], tokens[last + 1:]


def flatten(subckts, name, nets, prefix, devices):
    ports, lines = subckts[name]
    mapping = dict(zip(ports, nets))
    for tokens in lines:
        nodes, model, parameters = split_instance(tokens)
        mapped = [mapping.get(node, f"{prefix}{node.lower()}" if prefix else node) for node in nodes]
        if model in subckts:
            flatten(subckts, model, mapped, f"{prefix}{tokens[0].lower()}_", devices)
        else:
            devices.append([*mapped, model, *parameters])


def main(level, output):
    subckts = read_subckts([level] + CELLS[level])
    ports = subckts[level][0]
    devices = []
    flatten(subckts, level, ports, "", devices)

    # Renumber in a fixed order that is not the schematic's
    random.Random(level).shuffle(devices)
    lines = [f"* Flat {level} with renumbered devices, written by tests/cases/flatten_level.py for the loop probe tests",
             f".subckt {level} {' '.join(ports)}"]
    lines += [f"X{number} {' '.join(device)}" for number, device in enumerate(devices, start=1)]
    lines.append(".ends")
    pathlib.Path(output).write_text("\n".join(lines) + "\n")
    print(f"flatten_level: wrote {output}, {len(devices)} devices")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in CELLS:
        sys.exit(f"usage: flatten_level.py {{{','.join(CELLS)}}} OUTPUT")
    main(*sys.argv[1:])
