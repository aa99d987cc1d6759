# Model bench fit and comparison

import argparse
import math
import os
import sys

import numpy as np

import measure

# The model's knee, tanh(v / VK), is 1 % short of its top at this many VK
KNEE_SHARE = 0.99
KNEE_SCALE = math.atanh(KNEE_SHARE)

V_REF = 0.6
V_LOW = 0.35
V_HIGH = 1.0

PARAMETERS = ["I0", "VDD0", "ROUT", "VK", "KV"]


def lane_current(values, what, number):
    """Read a lane's current from its output source, which is positive while the lane sinks current."""
    current = np.asarray(values, dtype=float)
    if current[-1] <= 0:
        raise ValueError(f"{what}: lane {number} draws {current[-1]:g} A at the sweep's end, not a sink current")
    return current


def sink_currents(table, what):
    return {lane: lane_current(table[lane], what, number) for number, lane in enumerate(measure.LANES, start=1)}


def single_row(table, what):
    if table["scale"].size != 1 or abs(table["scale"][0] - V_REF) > 1e-6:
        raise ValueError(f"{what}: expected one row at {V_REF:g} V")
    return {lane: float(values[0]) for lane, values in sink_currents(table, what).items()}


def knee_voltage(v, i, i_ref):
    """Highest output voltage at which the lane is 1 % short of its current at 0.6 V."""
    v, i = measure._pair(v, i, "knee sweep", "knee current", strict=True)
    if abs(v[0]) > 1e-9 or abs(v[-1] - V_REF) > 1e-6:
        raise ValueError(f"knee sweep runs from {v[0]:g} to {v[-1]:g} V, not from 0 to {V_REF:g} V")
    level = KNEE_SHARE * i_ref
    below = np.nonzero(i < level)[0]
    if below.size == 0:
        raise ValueError(f"knee sweep never falls below {level:g} A")
    last = below[-1]
    if last == v.size - 1:
        raise ValueError(f"lane ends the knee sweep below {level:g} A")
    fraction = (level - i[last]) / (i[last + 1] - i[last])
    return float(v[last] + fraction * (v[last + 1] - v[last]))


def fit(vdd):
    """Take the model's parameters from the block runs and print them as figures."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply {vdd!r} V is not a positive voltage")

    # Read the block runs
    op = single_row(measure.load("model_op.txt", measure.LANES, min_rows=1), "model_op.txt")
    ac = measure.load("model_ac.txt", measure.LANES, min_rows=1)
    knee = measure.load("model_knee.txt", measure.LANES)
    supply = measure.load("model_supply.txt", measure.LANES)
    off = measure.load("model_off.txt", measure.LANES, min_rows=1)

    # Current at 0.6 V
    i0 = float(np.mean([op[lane] for lane in measure.LANES]))

    # Output resistance from the 1 Hz AC current, averaged as a conductance
    if ac["scale"].size != 1 or not math.isclose(ac["scale"][0], 1.0, rel_tol=1e-3):
        raise ValueError("model_ac.txt must hold one row at 1 Hz")
    conductance = []
    for lane in measure.LANES:
        rout = measure.rout_mohm(ac[lane][0]) * 1e6
        conductance.append(1 / rout)
    rout = 1 / float(np.mean(conductance))

    # Knee from the sweep up to 0.6 V
    knee_currents = sink_currents(knee, "model_knee.txt")
    knees = [knee_voltage(knee["scale"], knee_currents[lane], op[lane]) for lane in measure.LANES]
    vk = float(np.mean(knees)) / KNEE_SCALE

    # Supply coefficient from the two supply ends
    supply_v = supply["scale"]
    if supply_v.size != 2 or not supply_v[1] > supply_v[0]:
        raise ValueError("model_supply.txt must hold two rows, low supply first")
    supply_currents = sink_currents(supply, "model_supply.txt")
    slopes = []
    for lane in measure.LANES:
        low, high = supply_currents[lane]
        slopes.append((high - low) / (supply_v[1] - supply_v[0]) / op[lane])
    kv = float(np.mean(slopes))

    # Current left with EN low, which the model takes as zero
    if off["scale"].size != 1:
        raise ValueError("model_off.txt must hold one row")
    off_currents = [float(off[lane][0]) for lane in measure.LANES]

    # Print the figures and write the parameters
    measure.emit("i0_ua", i0 * 1e6)
    measure.emit("rout_mohm", rout / 1e6)
    measure.emit("knee_mv", float(np.mean(knees)) * 1e3)
    measure.emit("supply_pct_per_v", kv * 100)
    for current in off_currents:
        measure.emit("off_ua", current * 1e6)
    values = {"I0": i0, "VDD0": vdd, "ROUT": rout, "VK": vk, "KV": kv}
    with open(os.path.join(measure.signoff_dir(), "model_params.txt"), "w") as handle:
        for name in PARAMETERS:
            handle.write(f"{name} {values[name]:.9e}\n")


def compare():
    """Print each lane's largest difference from the model, 0.35 to 1.0 V, in % of its 0.6 V current."""
    model = measure.load("model_sweep.txt", ["lane1", "lane2", "lane3", "lane4"])
    rows = ["v"]
    columns = []
    for number, lane in enumerate(measure.LANES, start=1):
        sweep = measure.load(f"model_iv{number}.txt", [lane])
        v = sweep["scale"]
        if v.size != model["scale"].size or np.any(np.abs(v - model["scale"]) > 1e-6):
            raise ValueError(f"model_iv{number}.txt and model_sweep.txt step different voltages")
        transistors = lane_current(sweep[lane], f"model_iv{number}.txt", number)
        predicted = model[f"lane{number}"]
        inside = (v >= V_LOW - 1e-6) & (v <= V_HIGH + 1e-6)
        if v[0] > V_LOW + 1e-6 or v[-1] < V_HIGH - 1e-6:
            raise ValueError(f"model_iv{number}.txt runs from {v[0]:g} to {v[-1]:g} V, short of {V_LOW:g} to {V_HIGH:g} V")
        reference = measure.value_at(v, transistors, V_REF)
        error = 100 * float(np.max(np.abs(predicted[inside] - transistors[inside]))) / reference
        measure.emit("error_pct", error)
        columns.append(transistors)
        rows.append(f"lane{number}")

    # Keep the curves for the datasheet's plot
    rows.append("model")
    data = np.column_stack([model["scale"]] + columns + [model["lane1"]])
    with open(os.path.join(measure.signoff_dir(), "model_iv.txt"), "w") as handle:
        handle.write(" ".join(rows) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    fit_parser = commands.add_parser("fit")
    fit_parser.add_argument("--vdd", type=float, required=True)
    commands.add_parser("compare")
    arguments = parser.parse_args()
    if arguments.command == "fit":
        fit(arguments.vdd)
    else:
        compare()


if __name__ == "__main__":
    measure.run(main)
