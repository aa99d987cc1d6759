#!/usr/bin/env python3
# Types out a small sign-off out folder of known figures for doc/plots.py
#
# Usage: make_run.py FOLDER
#
# Known answers:
#   rout at 0.6 V, lanes 1 to 4: 10, 20, 40 and 5 MOhm at tt, twice that at slow_cold, half at
#     fast_hot. Each lane's rout grows in proportion to the output voltage, so a plot script that
#     read it at 0.3 V would print half the figure and one that read it at 1.2 V twice.
#   three mismatch samples at slow_cold whose lane currents lie 1, -3, 2, 0 %, then -1, 3, -2, 0 %,
#     then 0, 0, 0, 0 % from their sample's mean: lane sigmas 1, 3, 2 and 0 %, and sqrt(28/11) %
#     over all twelve deviations.
#   noise density at 1 MHz, lane 1 and source 1: 20 and 25 pA/rtHz at tt, 10 and 15 at slow_cold,
#     40 and 35 at fast_hot. Densities fall as 1/sqrt(f), so a script that read them at 10 MHz
#     would print a factor sqrt(10) less.
#   supply coupling at 1 MHz, lane 1 and source 1: 3 and 7 uA/V at tt, 2 and 4.5 at slow_cold,
#     5 and 9 at fast_hot. Lanes 2 to 4 carry 2, 3 and 4 times lane 1, and all rise in proportion
#     to the frequency.
#   output capacitance at 1 GHz, lane 1 and source 1: 80 and 100 fF at tt, 70 and 85 at
#     slow_cold, 90 and 120 at fast_hot, falling as f^-0.1 so that 100 MHz would read 26 % more.

import os
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402

CORNERS = {"tt": 1.0, "slow_cold": 2.0, "fast_hot": 0.5}
ROUT_MOHM = [10.0, 20.0, 40.0, 5.0]
LANE_UA = [99.0, 100.0, 101.0, 102.0]
DEVIATIONS_PCT = [[1, -3, 2, 0], [-1, 3, -2, 0], [0, 0, 0, 0]]
SAMPLE_MEAN_UA = 67.5

# Lane 1 and source 1 at each corner
NOISE_PA = {"tt": (20.0, 25.0), "slow_cold": (10.0, 15.0), "fast_hot": (40.0, 35.0)}
COUPLING_UA_V = {"tt": (3.0, 7.0), "slow_cold": (2.0, 4.5), "fast_hot": (5.0, 9.0)}
COUT_FF = {"tt": (80.0, 100.0), "slow_cold": (70.0, 85.0), "fast_hot": (90.0, 120.0)}


def write(path, header, columns):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def main(folder):
    for corner, factor in CORNERS.items():
        # Lane currents with a knee below 0.2 V, and the model a hair above them
        v = np.round(np.arange(106) * 0.01, 6)
        knee = np.tanh(v / 0.08)
        lanes = [factor * current * 1e-6 * knee for current in LANE_UA]
        model = factor * 100.5e-6 * knee
        write(os.path.join(folder, "spec", "model", corner, "model_iv.txt"),
              ["v", "lane1", "lane2", "lane3", "lane4", "model"], [v, *lanes, model])

        # Output resistance across the swing
        vout = np.round(0.3 + 0.05 * np.arange(16), 6)
        routs = [factor * rout * 1e6 * vout / 0.6 for rout in ROUT_MOHM]
        write(os.path.join(folder, "spec", "model", corner, "sink_rout.txt"),
              ["vout", "r1", "r2", "r3", "r4"], [vout, *routs])

        # Start-up: a supply ramp over 2 us and lanes that follow 1 us later
        time = np.round(np.arange(161) * 0.1e-6, 12)
        vdd = 1.2 * np.clip(time / 2e-6, 0, 1)
        lanes = [factor * current * 1e-6 * np.clip((time - 1e-6) / 2e-6, 0, 1) for current in LANE_UA]
        startup = os.path.join(folder, "spec", "startup", corner)
        write(os.path.join(startup, "startup_tran.txt"), ["time", "iref", "i1", "i2", "i3", "i4"],
              [time, lanes[0] / 16, *lanes])
        write(os.path.join(startup, "startup_vdd.txt"), ["time", "vdd"], [time, vdd])

    # Frequency sweeps, 10 points a decade
    audio = 10 ** (3 + np.arange(61) / 10)
    radio = 10 ** (6 + np.arange(41) / 10)
    for corner in CORNERS:
        # Write flicker noise densities
        for output, density in zip(("lane", "source"), NOISE_PA[corner]):
            write(os.path.join(folder, "spec", "noise", corner, f"noise_{output}.txt"),
                  ["frequency", "onoise_spectrum"], [audio, density * 1e-12 * np.sqrt(1e6 / audio)])

        # Write coupling that rises with frequency
        lane, source = (value * 1e-6 * audio / 1e6 for value in COUPLING_UA_V[corner])
        write(os.path.join(folder, "spec", "coupling", corner, "coupling_ac.txt"),
              ["frequency", "i1", "i2", "i3", "i4", "s1"], [audio, lane, 2 * lane, 3 * lane, 4 * lane, source])

        # Write admittances of a slowly falling capacitance
        for output, capacitance in zip(("lane", "source"), COUT_FF[corner]):
            farads = capacitance * 1e-15 * (radio / 1e9) ** -0.1
            write(os.path.join(folder, "spec", "cout", corner, f"cout_{output}.txt"),
                  ["frequency", "yre", "yim"], [radio, 1e-6 * radio / 1e9, 2 * np.pi * radio * farads])

    # Mismatch samples of the sink bench
    sweep = np.round(0.3 + 0.01 * np.arange(76), 6)
    for number, deviations in enumerate(DEVIATIONS_PCT, start=1):
        lanes = [np.full(sweep.size, SAMPLE_MEAN_UA * 1e-6 * (1 + d / 100)) for d in deviations]
        write(os.path.join(folder, "spec", "sink", f"slow_cold_sample_{number}", "sink_dc.txt"),
              ["v-sweep", "i1", "i2", "i3", "i4"], [sweep, *lanes])

    # Small pictures in place of the drawn cells
    for number, cell in enumerate(("array", "bias", "bank")):
        picture = np.zeros((20, 30 + 10 * number, 3))
        picture[5:15, 5:25] = [0.2, 0.4, 0.8]
        plt.imsave(os.path.join(folder, f"{cell}.png"), picture)
    print(f"wrote a run of known figures in {folder}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_run.py FOLDER")
    main(sys.argv[1])
