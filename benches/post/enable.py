# Enable level figures

import argparse

import measure


def main():
    parser = argparse.ArgumentParser(description="Lane currents with EN at VIH and supply current with EN at VIL")
    parser.add_argument("--full", required=True, type=measure.window, help="window with EN at VDD, START:STOP in s")
    parser.add_argument("--high", required=True, type=measure.window, help="window with EN at VIH, START:STOP in s")
    parser.add_argument("--low", required=True, type=measure.window, help="window with EN at VIL, START:STOP in s")
    parser.add_argument("--floor", required=True, type=float, help="smallest lane current of an enabled lane in A")
    parser.add_argument("--sources", action="store_true", help="also compare the sources at VIH")
    options = parser.parse_args()
    if not options.floor > 0:
        raise ValueError(f"floor {options.floor!r} must be positive")
    sources = measure.SOURCES if options.sources else []
    table = measure.load("enable_tran.txt", measure.LANES + ["ivdd"] + sources)
    time = table["scale"]

    # Average every lane in the three states
    full, high, low = ([measure.window_mean(time, table[lane], *window) for lane in measure.LANES]
                       for window in (options.full, options.high, options.low))

    # Check that each state was reached
    for lane, on, off in zip(measure.LANES, full, low):
        if on < options.floor:
            raise ValueError(f"lane {lane} carries {on * 1e6:.4g} uA with EN at VDD, below the floor, so it never started")
        if abs(off) > options.floor:
            raise ValueError(f"lane {lane} carries {off * 1e6:.4g} uA with EN at VIL, so the macro did not turn off")

    # Compare every lane at VIH with its own full-rail current
    for on, value in zip(full, high):
        measure.emit("vih_shift_pct", measure.shift_pct(on, value))

    # Compare every source at VIH with its own full-rail current
    for source in sources:
        on = measure.window_mean(time, table[source], *options.full)
        if on < options.floor:
            raise ValueError(f"source {source} carries {on * 1e6:.4g} uA with EN at VDD, below the floor, so it never started")
        off = measure.window_mean(time, table[source], *options.low)
        if abs(off) > options.floor:
            raise ValueError(f"source {source} carries {off * 1e6:.4g} uA with EN at VIL, so the bank did not turn off")
        measure.emit("source_vih_shift_pct", measure.shift_pct(on, measure.window_mean(time, table[source], *options.high)))

    measure.emit("vil_ua", measure.window_mean(time, table["ivdd"], *options.low) * 1e6)


if __name__ == "__main__":
    measure.run(main)
