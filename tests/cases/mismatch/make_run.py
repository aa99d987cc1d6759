#!/usr/bin/env python3
# Types out mismatch runs of known sigma for doc/mismatch.py
#
# Usage: make_run.py FOLDER
#
# Known answers, contrast_pct at slow_cold:
#   sink, 40 samples of mean 0.5 % and sigma 0.8 % about that mean (an RMS about zero would read about 0.94 %)
#   source, 40 samples of mean -0.2 % and sigma 0.4 %
#   short, 30 samples of mean 0 and sigma 0.6 %
#   few, 5 samples of sigma 1 %
# Every sample also prints four sink_ua lines of a far larger spread, a nominal folder and a tt sample
# that the report must leave out.

import os
import sys

import numpy as np

BENCHES = {"sink": (40, 0.5, 0.8), "source": (40, -0.2, 0.4), "short": (30, 0.0, 0.6), "few": (5, 0.0, 1.0)}


def post_log(folder, contrast, currents):
    os.makedirs(folder, exist_ok=True)
    lines = [f"reading {folder}/sink_dc.txt", "rout_mohm = 73.78", "flat_pct = 0.0066"]
    lines.append(f"contrast_pct = {contrast:.12g}")
    lines += [f"sink_ua = {current:.6g}" for current in currents]
    with open(os.path.join(folder, "post.log"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(folder):
    generator = np.random.default_rng(7)
    for bench, (samples, mean, sigma) in BENCHES.items():
        spec = os.path.join(folder, bench, "spec", bench)

        # Scale a normal draw to exactly the wanted mean and sigma
        draw = generator.normal(size=samples)
        values = mean + sigma * (draw - draw.mean()) / draw.std(ddof=1)
        for number, value in enumerate(values, start=1):
            currents = 67.5 + 5 * generator.normal(size=4)
            post_log(os.path.join(spec, f"slow_cold_sample_{number}"), value, currents)

        # Folders that are no slow_cold sample
        post_log(os.path.join(spec, "slow_cold"), 0.0, [67.5] * 4)
        post_log(os.path.join(spec, "tt_sample_1"), 9.0, [100.0] * 4)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_run.py FOLDER")
    main(sys.argv[1])
