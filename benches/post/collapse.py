# Lane collapse figures

import argparse

import measure


def main():
    parser = argparse.ArgumentParser(description="Disturbance of the other lanes while one lane collapses")
    parser.add_argument("--settled", required=True, type=measure.window, help="settled window START:STOP in s")
    parser.add_argument("--collapse", required=True, type=float, help="start of the collapse in s")
    parser.add_argument("--release", required=True, type=float, help="start of the release in s")
    parser.add_argument("--lane", default=1, type=int, choices=range(1, len(measure.LANES) + 1),
                        help="the collapsing lane")
    parser.add_argument("--end", type=float, help="end of the judged record in s, by default its last sample")
    parser.add_argument("--table", default="collapse_tran.txt", help="file of the four currents")
    parser.add_argument("--prefix", default="", help="prefix of the printed figures, letters and an underscore")
    options = parser.parse_args()
    if options.prefix and not options.prefix.replace("_", "").isalpha():
        raise ValueError(f"prefix {options.prefix!r} must be letters and underscores")
    table = measure.load(options.table, measure.LANES)
    time = table["scale"]
    end = time[-1] if options.end is None else options.end
    if not options.settled[1] <= options.collapse < options.release < end <= time[-1]:
        raise ValueError("the settled window, the collapse, the release and the end of the data are out of order")

    # Hold every lane to its own settled current
    settled = {lane: measure.window_mean(time, table[lane], *options.settled) for lane in measure.LANES}
    collapsed = measure.LANES[options.lane - 1]
    for lane in measure.LANES:
        if lane != collapsed:
            measure.emit(f"{options.prefix}victim_pct", measure.peak_deviation_pct(
                time, table[lane], settled[lane], options.collapse, end))

    # Time the collapsed lane back into a 1 % band
    measure.emit(f"{options.prefix}recover_us", measure.settle_us(
        time, table[collapsed], settled[collapsed], 1.0, options.release, end))


if __name__ == "__main__":
    measure.run(main)
