# Supply coupling bench figures: output current per volt of VDD

import measure

# Frequencies of the figures, with the suffix of each figure's name
POINTS = [(1e3, "1k"), (1e6, "1m"), (1e8, "100m"), (1e9, "1g")]


def main():
    table = measure.load("coupling_ac.txt", measure.LANES + ["s1"])
    figures = []
    for frequency, suffix in POINTS:
        for lane in measure.LANES:
            figures.append((f"coupling_{suffix}_ua_v", measure.value_at_log(table["scale"], table[lane], frequency)))
        figures.append((f"source_coupling_{suffix}_ua_v", measure.value_at_log(table["scale"], table["s1"], frequency)))

    # Print nothing until every figure is known
    for name, value in figures:
        measure.emit(name, value * 1e6)


if __name__ == "__main__":
    measure.run(main)
