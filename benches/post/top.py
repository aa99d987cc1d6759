# Top-level lane figures

import argparse

import measure

def main():
    parser = argparse.ArgumentParser(description="Lane currents with static and PRBS data")
    parser.add_argument("--static", required=True, type=measure.window, help="static window START:STOP in s")
    parser.add_argument("--data", required=True, type=measure.window, help="data window START:STOP in s")
    parser.add_argument("--sources", action="store_true", help="also average the sources and their headroom")
    options = parser.parse_args()
    columns = measure.LANES + (measure.SOURCES + measure.HEADROOMS if options.sources else [])
    table = measure.load("top_tran.txt", columns)

    # Average each lane over both windows
    static = [measure.window_mean(table["scale"], table[lane], *options.static) for lane in measure.LANES]
    data = [measure.window_mean(table["scale"], table[lane], *options.data) for lane in measure.LANES]

    for current in data:
        measure.emit("lane_ua", current * 1e6)
    for reference, current in zip(static, data):
        measure.emit("data_shift_pct", measure.shift_pct(reference, current))

    # Average each source and its headroom under data
    if options.sources:
        for source in measure.SOURCES:
            measure.emit("source_ua", measure.window_mean(table["scale"], table[source], *options.data) * 1e6)
        for headroom in measure.HEADROOMS:
            measure.emit("src_headroom_mv", measure.window_mean(table["scale"], table[headroom], *options.data) * 1e3)


if __name__ == "__main__":
    measure.run(main)
