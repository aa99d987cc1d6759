# Noise bench figures: output noise of lane 1 and source 1, and the largest contributors at 1 MHz

import math
import os
import sys

import numpy as np

import measure

# Frequencies of the density figures, with the suffix of each figure's name
POINTS = [(1e4, "10k"), (1e6, "1m"), (1e8, "100m")]
BAND = (1e3, 1e9)
LISTED = 5


def read_raw_point(name):
    """Names and values of an ASCII raw file of one point, as ngspice writes it."""
    path = os.path.join(measure.signoff_dir(), name)
    print(f"reading {path}", file=sys.stderr)
    if not os.path.isfile(path):
        raise ValueError(f"{path}: file is missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            start = number + 1
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise ValueError(f"{path}: no Variables section")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: header lacks the number of variables or points") from None
    if points != 1:
        raise ValueError(f"{path}: holds {points} points, one expected")

    # Variables, one a line: index, name (which may hold spaces), type
    names = []
    for offset in range(count):
        if start + offset >= len(lines):
            raise ValueError(f"{path}: ends within the variables")
        fields = lines[start + offset].strip().split("\t")
        if len(fields) != 3 or fields[0] != str(offset):
            raise ValueError(f"{path}: variable line {offset} is garbled: {lines[start + offset]!r}")
        names.append(fields[1])
    rest = lines[start + count:]
    if not rest or rest[0].strip() != "Values:":
        raise ValueError(f"{path}: no Values section after the variables")

    # Values: the point's index before the first
    words = " ".join(rest[1:]).split()
    if len(words) != count + 1 or words[0] != "0":
        raise ValueError(f"{path}: holds {len(words) - 1} values for {count} variables")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{path}: a value is not finite")
    return dict(zip(names, values))


def device_shares(point, name):
    """Each device's share of the output noise power, largest first."""
    if "onoise_spectrum" not in point or not point["onoise_spectrum"] > 0:
        raise ValueError(f"{name}: no positive onoise_spectrum")
    total = point["onoise_spectrum"] ** 2
    outputs = [key for key in point if key.startswith("onoise_") and key != "onoise_spectrum"]

    # A device's own total is the name that its generators' names extend
    stems = {key[:position] for key in outputs for position, letter in enumerate(key) if letter == "_"}
    devices = [key for key in outputs if key in stems]
    if not devices:
        raise ValueError(f"{name}: names no device")
    powers = {key[len("onoise_"):]: point[key] ** 2 for key in devices}
    summed = sum(powers.values())
    if not math.isclose(summed, total, rel_tol=0.01):
        raise ValueError(f"{name}: the devices add up to {math.sqrt(summed):g}, the output to {math.sqrt(total):g} per root hertz")
    return sorted(((power / total * 100, device) for device, power in powers.items()), reverse=True)


def output(prefix, spectrum_name, raw_name, current):
    table = measure.load(spectrum_name, ["onoise_spectrum"])
    f, density = table["scale"], table["onoise_spectrum"]
    figures = [(f"{prefix}noise_{suffix}_pa", measure.value_at_log(f, density, frequency) * 1e12)
               for frequency, suffix in POINTS]
    rms = measure.integrated_rms(f, density, *BAND)
    figures.append((f"{prefix}noise_pct", 100 * rms / current))

    # The largest contributors at 1 MHz
    point = read_raw_point(raw_name)
    if not math.isclose(point.get("frequency", 0), 1e6, rel_tol=1e-6):
        raise ValueError(f"{raw_name}: taken at {point.get('frequency', 0):g} Hz, not 1 MHz")
    shares = device_shares(point, raw_name)
    figures.append((f"{prefix}noise_top_pct", shares[0][0]))
    for share, device in shares[:LISTED]:
        print(f"{prefix}noise share at 1 MHz: {share:.1f} % {device}", file=sys.stderr)
    return figures


def main():
    op = measure.load("noise_op.txt", ["lane", "source"], min_rows=1)
    lane, source = float(op["lane"][0]), float(op["source"][0])
    for label, current in (("lane", lane), ("source", source)):
        if not current > 0:
            raise ValueError(f"noise_op.txt: {label} current is {current:g} A, not a positive current")

    # Print nothing until every figure is known
    figures = output("", "noise_lane.txt", "noise_lane_1m.raw", lane)
    figures += output("source_", "noise_source.txt", "noise_source_1m.raw", source)
    for name, value in figures:
        measure.emit(name, value)


if __name__ == "__main__":
    measure.run(main)
