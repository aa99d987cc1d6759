# Quiescent current figures

import argparse

import measure


def main():
    parser = argparse.ArgumentParser(description="Supply current while enabled and disabled")
    parser.add_argument("--on", required=True, type=measure.window, help="enabled window START:STOP in s")
    parser.add_argument("--off", required=True, type=measure.window, help="disabled window START:STOP in s")
    parser.add_argument("--subtract", default="", help="comma-separated output currents drawn through the VDD pin")
    options = parser.parse_args()
    outputs = [name for name in options.subtract.split(",") if name]
    if len(set(outputs)) != len(outputs) or "ivdd" in outputs:
        raise ValueError(f"subtracted columns {options.subtract!r} repeat a column or name ivdd")
    table = measure.load("iq_tran.txt", ["ivdd"] + outputs)

    # Take the outputs that leave through the VDD pin out of its current
    supply = table["ivdd"] - sum((table[name] for name in outputs), start=0 * table["ivdd"])

    measure.emit("iq_ua", measure.window_mean(table["scale"], supply, *options.on) * 1e6)
    measure.emit("off_ua", measure.window_mean(table["scale"], supply, *options.off) * 1e6)


if __name__ == "__main__":
    measure.run(main)
