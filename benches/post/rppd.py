# Resistor noise figure: measured thermal noise power against 4kT/R

import measure

BOLTZMANN = 1.380649e-23
FREQUENCY = 1e8


def main():
    op = measure.load("rppd_op.txt", ["bias", "current", "celsius"], min_rows=1)
    noise = measure.load("rppd_noise.txt", ["onoise_spectrum"])
    bias, current, celsius = (float(op[name][0]) for name in ("bias", "current", "celsius"))
    if not bias > 0 or not current > 0:
        raise ValueError(f"rppd_op.txt: bias {bias:g} V and current {current:g} A must both be positive")
    if not -60 <= celsius <= 200:
        raise ValueError(f"rppd_op.txt: temperature {celsius:g} C is not a circuit temperature")

    # Compare the density at 100 MHz with that of a resistor of V/I at the circuit's temperature
    resistance = bias / current
    thermal = 4 * BOLTZMANN * (celsius + 273.15) / resistance
    density = measure.value_at_log(noise["scale"], noise["onoise_spectrum"], FREQUENCY)
    measure.emit("resistance_kohm", resistance / 1e3)
    measure.emit("noise_ratio", density ** 2 / thermal)


if __name__ == "__main__":
    measure.run(main)
