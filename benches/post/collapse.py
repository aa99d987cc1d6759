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
    options = parser.parse_args()
    table = measure.load("collapse_tran.txt", measure.LANES)
    time = table["scale"]
    if not options.settled[1] <= options.collapse < options.release < time[-1]:
        raise ValueError("the settled window, the collapse, the release and the end of the data are out of order")

    # Hold every lane to its own settled current
    settled = {lane: measure.window_mean(time, table[lane], *options.settled) for lane in measure.LANES}
    collapsed = measure.LANES[options.lane - 1]
    for lane in measure.LANES:
        if lane != collapsed:
            measure.emit("victim_pct", measure.peak_deviation_pct(
                time, table[lane], settled[lane], options.collapse, time[-1]))

    # Time the collapsed lane back into a 1 % band
    measure.emit("recover_us", measure.settle_us(
        time, table[collapsed], settled[collapsed], 1.0, options.release, time[-1]))


if __name__ == "__main__":
    measure.run(main)
