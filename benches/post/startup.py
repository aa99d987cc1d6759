# Start-up time figures

import argparse

import measure

def main():
    parser = argparse.ArgumentParser(description="Settling of the reference after ramp and enable")
    parser.add_argument("--ramp", required=True, type=measure.window, help="supply ramp segment START:STOP in s")
    parser.add_argument("--enable", required=True, type=measure.window, help="enable segment START:STOP in s")
    parser.add_argument("--floor", required=True, type=float, help="smallest final current in A")
    parser.add_argument("--sources", action="store_true", help="also time the sources")
    options = parser.parse_args()
    table = measure.load("startup_tran.txt", ["iref"] + measure.LANES + (measure.SOURCES if options.sources else []))
    time = table["scale"]

    # Time the reference in both segments
    measure.emit("ramp_t90_us", measure.t90_us(time, table["iref"], *options.ramp, options.floor))
    measure.emit("enable_t90_us", measure.t90_us(time, table["iref"], *options.enable, options.floor))

    # Time every lane in both segments
    for segment in (options.ramp, options.enable):
        for lane in measure.LANES:
            measure.emit("lane_t90_us", measure.t90_us(time, table[lane], *segment, options.floor))

    # Time every source in both segments
    sources = measure.SOURCES if options.sources else []
    for segment in (options.ramp, options.enable):
        for source in sources:
            measure.emit("source_t90_us", measure.t90_us(time, table[source], *segment, options.floor))

    # Take every output's peak over its final value in both segments
    for segment in (options.ramp, options.enable):
        for output in measure.LANES + sources:
            measure.emit("overshoot_pct", measure.overshoot_pct(time, table[output], *segment, options.floor))


if __name__ == "__main__":
    measure.run(main)
