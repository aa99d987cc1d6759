# Reference bench figures

import argparse

import measure


def main():
    parser = argparse.ArgumentParser(description="Start-up and settled outputs of the reference alone")
    parser.add_argument("--ramp", required=True, type=measure.window, help="supply ramp segment START:STOP in s")
    parser.add_argument("--settled", required=True, type=measure.window, help="settled window START:STOP in s")
    parser.add_argument("--floor", required=True, type=float, help="smallest final reference current in A")
    options = parser.parse_args()
    table = measure.load("bias_tran.txt", ["iref", "ip", "r1"])
    time = table["scale"]

    # Time the reference current from the start of the ramp
    t90 = measure.t90_us(time, table["iref"], *options.ramp, options.floor)

    # Average the outputs and R1's drop once settled
    im, ip, r1 = (measure.window_mean(time, table[name], *options.settled) for name in ("iref", "ip", "r1"))
    for name, value in (("iref", im), ("ip", ip), ("r1", r1)):
        if not value > 0:
            raise ValueError(f"bias_tran.txt: {name} settles at {value:g}, not a positive value")

    measure.emit("ramp_t90_us", t90)
    measure.emit("im_ua", im * 1e6)
    measure.emit("ip_ua", ip * 1e6)
    measure.emit("r1_mv", r1 * 1e3)


if __name__ == "__main__":
    measure.run(main)
