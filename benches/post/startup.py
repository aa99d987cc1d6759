# Start-up time figures

import argparse

import measure

def main():
    parser = argparse.ArgumentParser(description="Settling of the reference after ramp and enable")
    parser.add_argument("--ramp", required=True, type=measure.window, help="supply ramp segment START:STOP in s")
    parser.add_argument("--enable", required=True, type=measure.window, help="enable segment START:STOP in s")
    parser.add_argument("--floor", required=True, type=float, help="smallest final current in A")
    options = parser.parse_args()
    table = measure.load("startup_tran.txt", ["iref"] + measure.LANES)
    time = table["scale"]

    # Time the reference in both segments
    measure.emit("ramp_t90_us", measure.t90_us(time, table["iref"], *options.ramp, options.floor))
    measure.emit("enable_t90_us", measure.t90_us(time, table["iref"], *options.enable, options.floor))

    # Time every lane in both segments
    for segment in (options.ramp, options.enable):
        for lane in measure.LANES:
            measure.emit("lane_t90_us", measure.t90_us(time, table[lane], *segment, options.floor))

    # Take every lane's peak over its final value in both segments
    for segment in (options.ramp, options.enable):
        for lane in measure.LANES:
            measure.emit("overshoot_pct", measure.overshoot_pct(time, table[lane], *segment, options.floor))


if __name__ == "__main__":
    measure.run(main)
