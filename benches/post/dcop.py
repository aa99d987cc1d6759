# Operating point figures

import argparse
import os
import sys

import measure

MARKERS = ["dcop: enable high", "dcop: enable low", "dcop: supply ramp", "dcop: done"]
OUTPUTS = measure.LANES + measure.SOURCES
CONVERGENCE = ["gmin stepping", "source stepping", "transient op"]
PWL_NOTE = "vdd: dc value used for op instead of transient time=0 value"

# Last note of each method that converged, in the order ngspice tries them
METHODS = [("Dynamic gmin stepping completed", "dynamic gmin stepping"),
           ("True gmin stepping completed", "true gmin stepping"),
           ("Source stepping completed", "source stepping")]


def sections(path):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: file is missing")
    with open(path, errors="replace") as handle:
        lines = [line.strip() for line in handle]

    # Find every marker once, in order
    places = []
    for marker in MARKERS:
        found = [number for number, line in enumerate(lines) if line == marker]
        if len(found) != 1:
            raise ValueError(f"{path}: marker '{marker}' appears {len(found)} times, not once")
        places.append(found[0])
    if places != sorted(places):
        raise ValueError(f"{path}: markers are out of order")

    # Refuse a log whose notes are lost or out of place
    # The markers come on stdout and the notes on stderr, which keep their order only while stdout is
    # line-buffered (signoff runs ngspice under stdbuf -oL). No analysis runs before the first marker,
    # and the supply ramp always gets the note on the PWL that the deck adds to VDD.
    early = [line for line in lines[:places[0]] if any(word in line.lower() for word in CONVERGENCE)]
    if early:
        raise ValueError(f"{path}: '{early[0]}' comes before the first marker, so the notes are out of order")
    parts = {marker: lines[start + 1:stop] for marker, start, stop in zip(MARKERS, places, places[1:])}
    if not any(PWL_NOTE in line for line in parts["dcop: supply ramp"]):
        raise ValueError(f"{path}: the supply ramp lacks the note '{PWL_NOTE}', so the notes are lost or out of order")
    return parts


def method(name, lines):
    # Refuse the transient fallback with None
    notes = [line for line in lines if "transient op" in line.lower()]
    if notes:
        print(f"{name}: refused, the operating point came from ngspice's transient fallback ({'; '.join(notes)})",
              file=sys.stderr)
        return None

    # Check that the analysis finished
    errors = [line for line in lines if line.startswith("Error")]
    if errors:
        raise ValueError(f"{name}: analysis failed: {errors[0]}")
    if not any(line.startswith("No. of Data Rows") for line in lines):
        raise ValueError(f"{name}: the log shows no finished analysis")

    # Name the last method that completed
    used = [label for note, label in METHODS if any(note in line for line in lines)]
    solved = used[-1] if used else "direct Newton iteration"
    print(f"{name}: converged by {solved}", file=sys.stderr)
    return solved


def load(name, columns, rows=None, scale=None):
    table = measure.load(name, columns, min_rows=rows or 2)
    with open(os.path.join(measure.signoff_dir(), name)) as handle:
        header = handle.readline().split()

    # Check the exact columns and row count
    if header[1:] != columns or (scale and header[0] != scale):
        raise ValueError(f"{name}: columns are {' '.join(header)}, not {scale or 'a scale'} {' '.join(columns)}")
    if rows and len(table["scale"]) != rows:
        raise ValueError(f"{name}: {len(table['scale'])} data rows, not {rows}")
    return table


def positive(name, value, where):
    if not value > 0:
        raise ValueError(f"{name} carries {value:g} A {where}, which is not a positive current")
    return value


def main():
    parser = argparse.ArgumentParser(description="Operating points with EN high and low, against a supply ramp")
    parser.add_argument("--at", required=True, type=float, help="time of the ramp's settled currents in s")
    options = parser.parse_args()
    log = sections(os.path.join(measure.signoff_dir(), "run.log"))
    high = method("enable high", log["dcop: enable high"])
    low = method("enable low", log["dcop: enable low"])

    # Report a fallback in the ramp, whose operating point at time zero has every source at 0 V
    ramp_notes = [line for line in log["dcop: supply ramp"] if "transient op" in line.lower()]
    if ramp_notes:
        print(f"supply ramp: operating point at 0 V by the transient fallback ({'; '.join(ramp_notes)})",
              file=sys.stderr)
    errors = [line for line in log["dcop: supply ramp"] if line.startswith("Error")]
    if errors:
        raise ValueError(f"supply ramp: analysis failed: {errors[0]}")

    # Compare the enabled currents with the ramp's settled ones
    results = []
    if high:
        table = load("dcop_high.txt", OUTPUTS, rows=1)
        ramp = load("dcop_ramp.txt", OUTPUTS, scale="time")
        currents = [positive(name, table[name][0], "with EN high") for name in OUTPUTS]
        shifts = []
        for name, current in zip(OUTPUTS, currents):
            settled = positive(name, measure.value_at(ramp["scale"], ramp[name], options.at),
                               f"at {options.at * 1e6:g} us of the ramp")
            shifts.append(measure.shift_pct(current, settled))
            print(f"{name}: {(settled - current) * 1e6:+.6g} uA at {options.at * 1e6:g} us from the operating point, "
                  f"{shifts[-1]:.4g} %", file=sys.stderr)
            results.append(("lane_ua" if name in measure.LANES else "source_ua", current * 1e6))
        results.append(("agreement_pct", max(shifts)))

    # Take the disabled supply current
    if low:
        off = load("dcop_low.txt", ["ipin"], rows=1)["ipin"][0]
        results.append(("off_ua", positive("VDD pin", off, "with EN low") * 1e6))

    # Print only once every input has been read
    for name, value in results:
        measure.emit(name, value)
    if not (high and low):
        raise ValueError("an operating point came from the transient fallback, so its figures are not given")


if __name__ == "__main__":
    measure.run(main)
