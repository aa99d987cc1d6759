# Source bench figures

import math

import numpy as np

import measure

HEADROOMS = ["h1", "h2", "h3", "h4"]


def main():
    ac = measure.load("source_ac.txt", measure.LANES, min_rows=1)
    down = measure.load("source_dc_down.txt", measure.LANES)
    up = measure.load("source_dc_up.txt", measure.LANES)
    knee = measure.load("source_knee.txt", ["ik"] + HEADROOMS)

    # Join the two flatness sweeps, both run from 0.6 V of headroom
    dc = measure.join_sweeps(down, up, measure.LANES, 0.6)

    # Take the output resistance at 1 Hz
    if not math.isclose(ac["scale"][0], 1.0, rel_tol=1e-3):
        raise ValueError(f"source_ac.txt starts at {ac['scale'][0]:g} Hz, not 1 Hz")
    routs = [measure.rout_mohm(ac[lane][0]) for lane in measure.LANES]

    # Judge the flat region of each source over its headroom
    flats = [measure.flatness_pct(dc["scale"], dc[lane]) for lane in measure.LANES]

    # Compare the sources at 0.6 V of headroom
    currents = [measure.value_at(dc["scale"], dc[lane], 0.6) for lane in measure.LANES]
    for lane, current in zip(measure.LANES, currents):
        if not current > 0:
            raise ValueError(f"source_dc: {lane} is {current:g} A at 0.6 V of headroom, not a positive current")
    contrast = measure.contrast_pct(*currents)

    # Read each source's XP headroom, written once for every row
    headrooms = []
    for name in HEADROOMS:
        column = knee[name]
        if np.any(column != column[0]):
            raise ValueError(f"source_knee.txt: {name} changes from row to row ({column.min():g} to {column.max():g} V)")
        headrooms.append(float(column[0]))

    # Find MOP's knee below each operating point
    knees = []
    for name, headroom in zip(HEADROOMS, headrooms):
        try:
            knees.append(measure.knee_v(knee["scale"], knee["ik"], headroom))
        except ValueError as error:
            raise ValueError(f"source_knee.txt: {name}: {error}") from None

    # Print nothing until every figure is known, so that a failed step leaves no partial result
    for rout in routs:
        measure.emit("rout_mohm", rout)
    for flat in flats:
        measure.emit("flat_pct", flat)
    measure.emit("contrast_pct", contrast)
    for current in currents:
        measure.emit("source_ua", current * 1e6)
    for headroom in headrooms:
        measure.emit("xp_headroom_mv", headroom * 1e3)
    for knee_voltage in knees:
        measure.emit("knee_mv", knee_voltage * 1e3)
    for headroom, knee_voltage in zip(headrooms, knees):
        measure.emit("xp_margin_mv", (headroom - knee_voltage) * 1e3)


if __name__ == "__main__":
    measure.run(main)
