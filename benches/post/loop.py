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
    parser.add_argument("--group", action="append", default=[], metavar="FIGURE=NAME,NAME",
                        help="loops printed together under pm_FIGURE_deg")
    options = parser.parse_args()

    # Read the groups
    groups = {}
    for group in options.group:
        figure, equals, names = group.partition("=")
        members = [name for name in names.split(",") if name]
        if not equals or not re.fullmatch(r"\w+", figure) or not members:
            raise ValueError(f"group {group!r} must read FIGURE=NAME,NAME")
        for name in members:
            if name in groups:
                raise ValueError(f"loop {name} is in two groups")
            groups[name] = figure

    named = options.names + options.apart + list(groups)
    if not named:
        raise ValueError("no loop named")
    if len(set(named)) != len(named):
        raise ValueError("a loop is named twice")
    clashes = set(groups.values()) & set(options.names + options.apart)
    if clashes:
        raise ValueError(f"group figure {', '.join(sorted(clashes))} is also a loop's own figure")

    for name in named:
        if not re.fullmatch(r"\w+", name):
            raise ValueError(f"loop name {name!r} must be letters, digits and underscores")
        columns = [f"{signal}_{part}" for signal in SIGNALS for part in ("re", "im")]
        table = measure.load(f"loop_{name}.txt", columns)

        # Rebuild the complex responses
        responses = [table[f"{signal}_re"] + 1j * table[f"{signal}_im"] for signal in SIGNALS]
        loop_gain = measure.tian_loop_gain(*responses)
        unity, margin = measure.crossover(table["scale"], loop_gain)

        if name in groups:
            measure.emit(f"pm_{groups[name]}_deg", margin)
            measure.emit(f"ugf_{groups[name]}_mhz", unity / 1e6)
        elif name in options.apart:
            measure.emit(f"pm_{name}_deg", margin)
            measure.emit(f"ugf_{name}_mhz", unity / 1e6)
        else:
            measure.emit("pm_deg", margin)
            measure.emit(f"pm_{name}_deg", margin)
            measure.emit("ugf_mhz", unity / 1e6)


if __name__ == "__main__":
    measure.run(main)
