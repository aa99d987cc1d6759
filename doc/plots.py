#!/usr/bin/env python3
# Datasheet plots

import argparse
import datetime
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post"))

import measure  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")

import matplotlib.image  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import PIL.Image  # noqa: E402

PLOTS = ["iv", "rout", "startup", "spread", "layout", "layout_bias", "layout_bank", "noise", "coupling", "cout"]

# Pictures of the drawn cells, each with its plot and the words of its footer
PICTURES = {
    "layout": ("array", "jolmir_array, master and four sinks"),
    "layout_bias": ("bias", "jolmir_bias, reference and start-up"),
    "layout_bank": ("bank", "jolmir_bank, PMOS master and four sources"),
}
CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
LANES = ["lane1", "lane2", "lane3", "lane4"]
ROUTS = ["r1", "r2", "r3", "r4"]
SPECIFIED = (0.35, 1.0)
V_REFERENCE = 0.6

# The start-up bench ramps VDD from 0 and drops EN at 8 us
RAMP_WINDOW = (0.0, 8e-6)

# Frequency bench sweeps
NOISE_SWEEP = (1e3, 1e9)
COUPLING_SWEEP = (1e3, 1e9)
COUT_SWEEP = (1e6, 1e10)

# Frequency, figure, unit and row limit
MARKS = {
    "noise": (1e6, "noise_1m", "pa", 30),
    "coupling": (1e6, "coupling_1m", "ua_v", 10),
    "cout": (1e9, "cout_1g", "ff", 150),
}

# Figure prefix, line style and legend name
OUTPUTS = {"lane": ("", "-", "lane 1"), "source": ("source_", "--", "source 1")}

SIZE = (6.4, 4.0)
DPI = 100
EXTRACTED = "extracted jolmir_array, jolmir_bias and jolmir_bank"


class PlotError(Exception):
    pass


def relative(path):
    path = os.path.normpath(path)
    inside = os.path.relpath(path)
    return path if inside.startswith("..") else inside


# Data files

def read(path, columns, min_rows=2):
    print(f"reading {relative(path)}")
    try:
        return measure.read_table(path, columns, min_rows)
    except ValueError as error:
        raise PlotError(str(error)) from None


def check_grid(path, scale, start, stop, step):
    expected = np.arange(round((stop - start) / step) + 1) * step + start
    if scale.size != expected.size or np.max(np.abs(scale - expected)) > step / 1000:
        raise PlotError(f"{path}: scale runs {scale[0]:g} to {scale[-1]:g} in {scale.size} rows, "
                        f"not {start:g} to {stop:g} in steps of {step:g}")


def check_positive_at(path, table, names, point):
    for name in names:
        value = measure.value_at(table["scale"], table[name], point)
        if not value > 0:
            raise PlotError(f"{path}: {name} is {value:g} A at {point:g} V, not a positive sink current")


def check_sweep(path, frequency, start, stop):
    if not frequency[0] > 0 or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: frequency is not positive and strictly increasing")
    if frequency[0] > start * (1 + 1e-6) or frequency[-1] < stop * (1 - 1e-6):
        raise PlotError(f"{path}: frequency runs {frequency[0]:g} to {frequency[-1]:g} Hz, "
                        f"not {start:g} to {stop:g} Hz")


def check_positive(path, name, values, what):
    if not np.all(values > 0):
        raise PlotError(f"{path}: {name} holds a {what} that is not positive")


def run_time(run):
    # Date the run by its report, which signoff writes when the run ends
    path = os.path.join(run, "report.json")
    if not os.path.isfile(path):
        return None
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def load_iv(model):
    curves = {}
    for corner in CORNERS:
        path = os.path.join(model, corner, "model_iv.txt")
        table = read(path, LANES + ["model"])
        check_grid(path, table["scale"], 0.0, 1.05, 0.01)
        check_positive_at(path, table, LANES + ["model"], V_REFERENCE)
        curves[corner] = table
    return curves


def load_rout(model):
    curves = {}
    for corner in CORNERS:
        path = os.path.join(model, corner, "sink_rout.txt")
        table = read(path, ROUTS)
        check_grid(path, table["scale"], 0.3, 1.05, 0.05)
        for name in ROUTS:
            if not np.all(table[name] > 0):
                raise PlotError(f"{path}: {name} holds a resistance that is not positive")
        curves[corner] = table
    return curves


def load_startup(run):
    traces = {}
    for corner in CORNERS:
        folder = os.path.join(run, "spec", "startup", corner)
        lanes = read(os.path.join(folder, "startup_tran.txt"), measure.LANES)
        supply = read(os.path.join(folder, "startup_vdd.txt"), ["vdd"])

        # Check that both files hold the same time points over the ramp
        if lanes["scale"].size != supply["scale"].size or np.any(lanes["scale"] != supply["scale"]):
            raise PlotError(f"{folder}: startup_tran.txt and startup_vdd.txt differ in their time points")
        time = lanes["scale"]
        if np.any(np.diff(time) < 0):
            raise PlotError(f"{folder}: time runs backwards")
        if time[0] > RAMP_WINDOW[0] or time[-1] < RAMP_WINDOW[1]:
            raise PlotError(f"{folder}: data cover {time[0]:g} to {time[-1]:g} s, "
                            f"not the ramp from {RAMP_WINDOW[0]:g} to {RAMP_WINDOW[1]:g} s")

        # Check the sign of every lane where the ramp ends
        for lane in measure.LANES:
            if not np.interp(RAMP_WINDOW[1], time, lanes[lane]) > 0:
                raise PlotError(f"{folder}: lane {lane} draws no positive current at the end of the ramp")
        traces[corner] = {"time": time, "vdd": supply["vdd"], **{lane: lanes[lane] for lane in measure.LANES}}
    return traces


def sample_folders(run, corner, samples):
    folder = os.path.join(run, "spec", "sink")
    if not os.path.isdir(folder):
        raise PlotError(f"{folder}: sink bench folder is missing")
    prefix = f"{corner}_sample_"
    found = sorted(name for name in os.listdir(folder) if name.startswith(prefix))
    expected = sorted(f"{prefix}{number}" for number in range(1, samples + 1))
    if found != expected:
        raise PlotError(f"{folder}: holds {len(found)} {corner} sample folders, samples 1 to {samples} expected")
    return [os.path.join(folder, name) for name in expected]


def lane_deviations_pct(currents):
    currents = np.asarray(currents, dtype=float)
    means = currents.mean(axis=1, keepdims=True)
    return 100 * (currents / means - 1)


def load_spread(run, samples):
    currents = []
    for folder in sample_folders(run, "slow_cold", samples):
        path = os.path.join(folder, "sink_dc.txt")
        table = read(path, measure.LANES)
        check_positive_at(path, table, measure.LANES, V_REFERENCE)
        currents.append([measure.value_at(table["scale"], table[lane], V_REFERENCE) for lane in measure.LANES])
    deviations = lane_deviations_pct(currents)
    return {
        "deviations": deviations,
        "lane_sigma": deviations.std(axis=0, ddof=1),
        "sigma": float(deviations.std(ddof=1)),
    }


def load_layout(path, cell):
    print(f"reading {relative(path)}")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: {cell} picture is missing, run make layout and layout/picture.py first")
    try:
        picture = matplotlib.image.imread(path)
    except (OSError, ValueError, SyntaxError) as error:
        raise PlotError(f"{path}: not a readable PNG ({error})") from None
    if picture.ndim != 3 or picture.shape[0] < 2 or picture.shape[1] < 2:
        raise PlotError(f"{path}: holds no colour picture")
    return picture


def frequency_curve(frequency, values, plot):
    point = MARKS[plot][0]
    if plot == "cout":
        figure = measure.capacitance_ff(frequency, values * 2 * np.pi * frequency * 1e-15, point)
    else:
        figure = measure.value_at_log(frequency, values, point)
    return {"frequency": frequency, "values": values, "figure": figure}


def load_noise(run):
    curves = {}
    for corner in CORNERS:
        curves[corner] = {}
        for output in OUTPUTS:
            path = os.path.join(run, "spec", "noise", corner, f"noise_{output}.txt")
            table = read(path, ["onoise_spectrum"])
            check_sweep(path, table["scale"], *NOISE_SWEEP)
            check_positive(path, "onoise_spectrum", table["onoise_spectrum"], "noise density")
            curves[corner][output] = frequency_curve(table["scale"], table["onoise_spectrum"] * 1e12, "noise")
    return curves


def load_coupling(run):
    curves = {}
    for corner in CORNERS:
        path = os.path.join(run, "spec", "coupling", corner, "coupling_ac.txt")
        table = read(path, ["i1", "s1"])
        check_sweep(path, table["scale"], *COUPLING_SWEEP)
        curves[corner] = {}
        for output, column in (("lane", "i1"), ("source", "s1")):
            check_positive(path, column, table[column], "magnitude")
            curves[corner][output] = frequency_curve(table["scale"], table[column] * 1e6, "coupling")
    return curves


def load_cout(run):
    curves = {}
    for corner in CORNERS:
        curves[corner] = {}
        for output in OUTPUTS:
            path = os.path.join(run, "spec", "cout", corner, f"cout_{output}.txt")
            table = read(path, ["yim"])
            check_sweep(path, table["scale"], *COUT_SWEEP)
            capacitance = table["yim"] / (2 * np.pi * table["scale"]) * 1e15
            curve = frequency_curve(table["scale"], capacitance, "cout")

            # Check the sign only where the figure is taken, since a lane's loop may make
            # the pin look inductive at lower frequencies
            if not curve["figure"] > 0:
                raise PlotError(f"{path}: capacitance is {curve['figure']:g} fF at {MARKS['cout'][0]:g} Hz, "
                                "not a positive capacitance")
            curves[corner][output] = curve
    return curves


# Figures

def figure(rows=1, sharex=False, size=SIZE):
    fig, axes = plt.subplots(rows, 1, figsize=size, dpi=DPI, sharex=sharex, squeeze=False)
    return fig, [row[0] for row in axes]


def save(fig, footer, output, name, colours=None, margin=0.09):
    fig.text(0.01, 0.015, footer, fontsize=6, color="0.35", va="bottom")
    fig.tight_layout(rect=(0, margin, 1, 1))
    path = os.path.join(output, f"{name}.png")
    fig.savefig(path, dpi=DPI)
    plt.close(fig)

    # Reduce a detailed picture to a palette, which keeps the file small
    if colours:
        with PIL.Image.open(path) as picture:
            reduced = picture.convert("RGB").quantize(colors=colours)
        reduced.save(path, optimize=True)
    print(f"wrote {relative(path)} ({os.path.getsize(path) / 1024:.0f} kB)")


def mark_specified(axis):
    axis.axvspan(*SPECIFIED, color="0.92", zorder=0, label="specified 0.35 to 1.0 V")


def draw_iv(curves, footer, output):
    fig, (axis,) = figure()
    mark_specified(axis)
    for corner, table in curves.items():
        for number, lane in enumerate(LANES):
            axis.plot(table["scale"], table[lane] * 1e6, color=COLOURS[corner], linewidth=1,
                      label=f"{corner}, lanes" if number == 0 else None)
        axis.plot(table["scale"], table["model"] * 1e6, color="black", linestyle="--", linewidth=0.8,
                  label="model" if corner == CORNERS[0] else None)
    axis.set_xlim(0, 1.05)
    axis.set_xlabel("Output voltage (V)")
    axis.set_ylabel("Sink current (uA)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    save(fig, footer, output, "iv")


def draw_rout(curves, footer, output):
    fig, (axis,) = figure()
    mark_specified(axis)
    for corner, table in curves.items():
        for number, name in enumerate(ROUTS):
            axis.plot(table["scale"], table[name] / 1e6, color=COLOURS[corner], marker=".", linewidth=1,
                      label=corner if number == 0 else None)
    axis.set_yscale("log")
    axis.set_xlim(0.3, 1.05)
    axis.set_xlabel("Output voltage (V)")
    axis.set_ylabel("Output resistance at 1 Hz (MOhm)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="lower right")
    save(fig, footer, output, "rout")


def draw_startup(traces, footer, output):
    fig, (supply, lanes) = figure(rows=2, sharex=True)
    for corner, trace in traces.items():
        inside = trace["time"] <= RAMP_WINDOW[1]
        time = trace["time"][inside] * 1e6
        supply.plot(time, trace["vdd"][inside], color=COLOURS[corner], linewidth=1, label=corner)
        for number, lane in enumerate(measure.LANES):
            lanes.plot(time, trace[lane][inside] * 1e6, color=COLOURS[corner], linewidth=1,
                       label=corner if number == 0 else None)
    supply.set_ylabel("VDD (V)")
    lanes.set_ylabel("Lane current (uA)")
    lanes.set_xlabel("Time after the start of the supply ramp (us)")
    lanes.set_xlim(RAMP_WINDOW[0] * 1e6, RAMP_WINDOW[1] * 1e6)
    for axis in (supply, lanes):
        axis.grid(alpha=0.3)
    lanes.legend(fontsize=7, loc="lower right")
    save(fig, footer, output, "startup")


def draw_spread(spread, footer, output):
    fig, (axis,) = figure()
    deviations = spread["deviations"]
    jitter = np.random.default_rng(1).uniform(-0.15, 0.15, deviations.shape[0])
    for lane in range(deviations.shape[1]):
        axis.plot(lane + 1 + jitter, deviations[:, lane], linestyle="none", marker="o", markersize=3,
                  color=COLOURS["slow_cold"], alpha=0.7)
        axis.annotate(f"sigma {spread['lane_sigma'][lane]:.3g} %", (lane + 1, 1.0), xycoords=("data", "axes fraction"),
                      xytext=(0, -10), textcoords="offset points", ha="center", fontsize=7)
    axis.axhline(0, color="0.5", linewidth=0.8)
    limit = max(1.25 * float(np.max(np.abs(deviations))), 1e-3)
    axis.set_ylim(-limit, 1.25 * limit)
    axis.set_xticks(range(1, deviations.shape[1] + 1), [f"Lane {lane}" for lane in range(1, deviations.shape[1] + 1)])
    axis.set_ylabel("Deviation from the sample's mean (%)")
    axis.set_title(f"{deviations.shape[0]} samples at slow_cold, 0.6 V, sigma of the deviations {spread['sigma']:.3g} % over all lanes",
                   fontsize=9)
    axis.grid(alpha=0.3, axis="y")
    save(fig, footer, output, "spread")


def draw_layout(picture, footer, output, name="layout"):
    # Size the figure to the picture, with room for the footer
    height = SIZE[0] * picture.shape[0] / picture.shape[1]
    fig, (axis,) = figure(size=(SIZE[0], height + 0.6))
    axis.imshow(picture, interpolation="antialiased")
    axis.set_axis_off()
    save(fig, footer, output, name, colours=64, margin=0.6 / (height + 0.6))


# Axis label, log scale and title of each frequency plot
FREQUENCY_AXES = {
    "noise": ("Noise density of the output current (pA/√Hz)", True, "Grey lines: limit of 30 pA/√Hz at 1 MHz"),
    "coupling": ("Output current per volt of VDD (uA/V)", True, "Grey lines: limit of 10 uA/V at 1 MHz"),
    "cout": ("Output capacitance (fF)", False, "Grey lines: limit of 150 fF at 1 GHz"),
}


def draw_frequency(curves, plot, footer, output):
    fig, (axis,) = figure()
    for corner, outputs in curves.items():
        for name, curve in outputs.items():
            _, style, label = OUTPUTS[name]
            axis.plot(curve["frequency"], curve["values"], color=COLOURS[corner], linestyle=style, linewidth=1,
                      label=f"{corner}, {label}")

    # Mark the row limit
    point, _, _, limit = MARKS[plot]
    axis.axvline(point, color="0.6", linewidth=0.6, zorder=0)
    axis.axhline(limit, color="0.6", linewidth=0.6, zorder=0)

    # Label the axes
    label, log, title = FREQUENCY_AXES[plot]
    axis.set_xscale("log")
    if log:
        axis.set_yscale("log")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel(label)
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=3)
    save(fig, footer, output, plot, colours=64)


# Footers

def footers(run, model, time, samples):
    made = f"Made by doc/plots.py from the signoff run in {relative(run)}" + (f", finished {time}" if time else "")
    model_source = "the model bench of the same run"
    if os.path.normpath(model) != os.path.normpath(os.path.join(run, "spec", "model")):
        model_source = f"the model bench in {relative(model)}"
    return {
        "iv": f"{made}\nLanes from the {EXTRACTED}.\nDashed curves from the real-number model, {model_source}.",
        "rout": f"{made}\nFrom the {EXTRACTED},\n1 Hz AC runs of {model_source}.",
        "startup": f"{made}\nFrom the {EXTRACTED}.",
        "spread": f"{made}\nFrom the {EXTRACTED}, {samples} fixed-seed mismatch samples.",
        **{plot: f"Made by doc/plots.py from the picture of layout/picture.py\nDrawn {words}."
           for plot, (_, words) in PICTURES.items()},
        "noise": f"{made}\nLane 1 and source 1 (dashed) of the {EXTRACTED}.\n"
                 "Curves from the noise bench of the same run.",
        "coupling": f"{made}\nLane 1 and source 1 (dashed) of the {EXTRACTED}.\n"
                    "Curves from the coupling bench of the same run, VDD driven.",
        "cout": f"{made}\nOUT1 and SRC1 (dashed) of the {EXTRACTED}.\n"
                "Curves from the cout bench of the same run, C = Im(Y) / (2 pi f).",
    }


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's plots from a sign-off out folder")
    parser.add_argument("run", nargs="?", default="build/signoff/jolmir", help="sign-off out folder")
    parser.add_argument("--model", help="folder of the model bench, one folder per corner (default RUN/spec/model)")
    for plot, (cell, _) in PICTURES.items():
        option = "--layout" if plot == "layout" else f"--layout-{cell}"
        parser.add_argument(option, dest=plot, default=f"build/layout/jolmir_{cell}.png", help=f"picture of the {cell}")
    parser.add_argument("--output", default="doc/plots", help="folder for the PNGs")
    parser.add_argument("--only", help="comma-separated plots to make, from " + ", ".join(PLOTS))
    parser.add_argument("--samples", type=int, default=40, help="mismatch samples of the sink bench at slow_cold")
    options = parser.parse_args()
    model = options.model or os.path.join(options.run, "spec", "model")
    wanted = options.only.split(",") if options.only else PLOTS
    unknown = [name for name in wanted if name not in PLOTS]
    if unknown or not wanted:
        raise PlotError(f"unknown plot {', '.join(unknown) or '(none)'}, choose from {', '.join(PLOTS)}")
    if options.samples < 2:
        raise PlotError(f"--samples {options.samples} gives no spread")
    if not os.path.isdir(options.run) and not set(wanted) <= set(PICTURES):
        raise PlotError(f"{options.run}: out folder is missing")

    # Read every data file before drawing, so a bad file leaves no plot half made
    loaders = {
        "iv": lambda: load_iv(model),
        "rout": lambda: load_rout(model),
        "startup": lambda: load_startup(options.run),
        "spread": lambda: load_spread(options.run, options.samples),
        **{plot: lambda plot=plot: load_layout(getattr(options, plot), PICTURES[plot][0]) for plot in PICTURES},
        "noise": lambda: load_noise(options.run),
        "coupling": lambda: load_coupling(options.run),
        "cout": lambda: load_cout(options.run),
    }
    data = {name: loaders[name]() for name in wanted}
    time = run_time(options.run) if os.path.isdir(options.run) else None
    notes = footers(options.run, model, time, options.samples)

    # Report the figures that the script works out itself
    if "rout" in data:
        for corner, table in data["rout"].items():
            for name in ROUTS:
                measure.emit(f"rout_{corner}_mohm", measure.value_at(table["scale"], table[name], V_REFERENCE) / 1e6)
    if "spread" in data:
        for sigma in data["spread"]["lane_sigma"]:
            measure.emit("lane_sigma_pct", float(sigma))
        measure.emit("sigma_pct", data["spread"]["sigma"])
    for plot, (_, name, unit, _) in MARKS.items():
        if plot in data:
            for corner, outputs in data[plot].items():
                for output, curve in outputs.items():
                    measure.emit(f"{OUTPUTS[output][0]}{name}_{corner}_{unit}", curve["figure"])

    # Draw
    os.makedirs(options.output, exist_ok=True)
    drawers = {"iv": draw_iv, "rout": draw_rout, "startup": draw_startup, "spread": draw_spread,
               **{plot: lambda data, note, folder, plot=plot: draw_layout(data, note, folder, plot) for plot in PICTURES},
               **{plot: lambda data, note, folder, plot=plot: draw_frequency(data, plot, note, folder)
                  for plot in FREQUENCY_AXES}}
    for name in wanted:
        drawers[name](data[name], notes[name], options.output)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, ValueError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        sys.exit(1)
