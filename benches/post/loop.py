# Loop stability figures

import argparse
import re

import measure

SIGNALS = ["vx_v", "vy_v", "ip_v", "vx_i", "vy_i", "ip_i"]


def main():
    parser = argparse.ArgumentParser(description="Phase margin from Tian probe runs")
    parser.add_argument("names", nargs="*", metavar="NAME", help="loop name, read from loop_NAME.txt")
    parser.add_argument("--apart", action="append", default=[], metavar="NAME",
                        help="loop printed only under its own name, not under pm_deg")
    options = parser.parse_args()
    if not options.names + options.apart:
        raise ValueError("no loop named")
    if set(options.names) & set(options.apart):
        raise ValueError("a loop is named both in the list and apart")

    for name in options.names + options.apart:
        if not re.fullmatch(r"\w+", name):
            raise ValueError(f"loop name {name!r} must be letters, digits and underscores")
        columns = [f"{signal}_{part}" for signal in SIGNALS for part in ("re", "im")]
        table = measure.load(f"loop_{name}.txt", columns)

        # Rebuild the complex responses
        responses = [table[f"{signal}_re"] + 1j * table[f"{signal}_im"] for signal in SIGNALS]
        loop_gain = measure.tian_loop_gain(*responses)
        unity, margin = measure.crossover(table["scale"], loop_gain)

        if name in options.apart:
            measure.emit(f"pm_{name}_deg", margin)
            measure.emit(f"ugf_{name}_mhz", unity / 1e6)
        else:
            measure.emit("pm_deg", margin)
            measure.emit(f"pm_{name}_deg", margin)
            measure.emit("ugf_mhz", unity / 1e6)


if __name__ == "__main__":
    measure.run(main)
