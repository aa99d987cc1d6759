# Real-number model bench

import os
import re
import shutil
import subprocess
import sys

ROOT = os.getcwd()
POST = os.path.join(ROOT, "benches", "post", "model.py")
SOURCES = [os.path.join(ROOT, "model", name) for name in ("jolmir_model.sv", "jolmir_model_sweep.sv")]
LANES = [1, 2, 3, 4]

# Supply ends of the specification
VDD_LOW = 1.08
VDD_HIGH = 1.32


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def level_files(netlist):
    """Name the level files of the bias and the bank where the netlist does not hold them itself."""
    with open(netlist) as handle:
        text = handle.read()
    return [f".include {os.path.join(ROOT, 'cells', f'{level}.spice')}" for level in ("jolmir_bias", "jolmir_bank")
            if not re.search(rf"^\.subckt\s+{level}\s", text, re.I | re.M)]


def deck(title, header, netlist, enable_high=True, own_sources=False, ac=False):
    lines = [f"Jolmir model block run: {title}", f".include {header}", f".include {netlist}",
             *level_files(netlist), f".include {os.path.join(ROOT, 'benches', 'macro.inc')}", "",
             "VDD VDD 0 {vdd}", "REN VDD EN 1k" if enable_high else "REN EN 0 1k", "",
             "* sources at 0.6 V of headroom", "VHEAD VDD HEAD 0.6",
             *[f"VH{lane} SRC{lane} HEAD 0" for lane in LANES], ""]

    # Outputs at 0.6 V, on one source or on a source each
    if own_sources:
        for lane in LANES:
            lines += [f"VS{lane} S{lane} 0 0.6", f"VO{lane} S{lane} OUT{lane} 0"]
    else:
        lines.append("VSWEEP SWEEP 0 0.6")
        for lane in LANES:
            lines.append(f"VO{lane} SWEEP OUT{lane} 0" + (" ac 1" if ac else ""))
    return lines + ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9"]


def lane_vectors():
    return [f"let i{lane} = i(VO{lane})" for lane in LANES]


def block_decks(header, netlist):
    """Write the short block runs whose results set the model's parameters."""
    currents = "i1 i2 i3 i4"
    decks = {}

    # Operating point at 0.6 V
    decks["op"] = deck("operating point at 0.6 V", header, netlist) + [
        "dc VSWEEP 0.6 0.6 0.1", *lane_vectors(), f"wrdata model_op.txt {currents}", ".endc", ".end"]

    # Output resistance at 1 Hz
    decks["ac"] = deck("output resistance", header, netlist, ac=True) + [
        "ac lin 1 1 1", *[f"let i{lane} = mag(i(VO{lane}))" for lane in LANES],
        f"wrdata model_ac.txt {currents}", ".endc", ".end"]

    # Knee, from VSS up to 0.6 V
    decks["knee"] = deck("knee", header, netlist) + [
        "dc VSWEEP 0 0.6 0.005", *lane_vectors(), f"wrdata model_knee.txt {currents}", ".endc", ".end"]

    # Both supply ends at 0.6 V
    step = VDD_HIGH - VDD_LOW
    decks["supply"] = deck("supply ends", header, netlist) + [
        f"dc VDD {VDD_LOW} {VDD_HIGH} {step:.4f}", *lane_vectors(), f"wrdata model_supply.txt {currents}",
        ".endc", ".end"]

    # EN low
    decks["off"] = deck("EN low", header, netlist, enable_high=False) + [
        "dc VSWEEP 0.6 0.6 0.1", *lane_vectors(), f"wrdata model_off.txt {currents}", ".endc", ".end"]
    return decks


def sweep_deck(header, netlist):
    """Sweep each lane from VSS to 1.05 V with the other lanes at 0.6 V."""
    lines = deck("transistor sweep of every lane", header, netlist, own_sources=True)
    for lane in LANES:
        lines += [f"dc VS{lane} 0 1.05 0.01", f"let i{lane} = i(VO{lane})", f"wrdata model_iv{lane}.txt i{lane}"]
    return lines + [".endc", ".end"]


def rout_loop():
    """Control lines that write sink_rout.txt: each lane's 1 Hz output resistance from 0.3 to 1.05 V in 50 mV
    steps, for the datasheet's plot. The model's parameters do not use it."""
    return [
        "* output resistance across the swing",
        "* The vectors live in the const plot, because every ac run opens a new plot that hides the last one's.",
        "setplot const",
        "let points = 16",
        "let vout = 0.3 + 0.05*vector(points)",
        *[f"let r{lane} = vector(points)" for lane in LANES],
        "let point = 0",
        "while point < points",
        "  alter VSWEEP dc = vout[point]",
        "  ac lin 1 1 1",
        *[f"  let r{lane}[point] = 1/mag(i(VO{lane}))" for lane in LANES],
        "  let point = point + 1",
        "end",
        "setplot const",
        "setscale vout",
        "wrdata sink_rout.txt r1 r2 r3 r4",
    ]


def rout_deck(header, netlist):
    return deck("output resistance across the swing", header, netlist, ac=True) + rout_loop() + [".endc", ".end"]


def simulate(run_dir, name, lines):
    path = os.path.join(run_dir, f"model_{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"model: running ngspice on model_{name}.sp", file=sys.stderr)
    log_path = os.path.join(run_dir, f"model_{name}.log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", f"model_{name}.sp"], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0 or re.search(r"^\s*Error|simulation interrupted|no simulations run|"
                                           r"Timestep too small|doAnalyses", text, re.I | re.M):
        fail(f"ngspice failed, see model_{name}.log")


def post(run_dir, *arguments):
    result = subprocess.run([sys.executable, POST, *arguments], env=dict(os.environ, SIGNOFF_DIR=run_dir),
                            capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    sys.stdout.write(result.stdout)
    if result.returncode != 0:
        fail(f"post/model.py {' '.join(arguments)} failed")


def read_parameters(run_dir):
    parameters = {}
    with open(os.path.join(run_dir, "model_params.txt")) as handle:
        for line in handle:
            name, value = line.split()
            parameters[name] = value
    return parameters


def run_model(run_dir, parameters, vdd):
    """Build the model with Verilator at the fitted parameters and sweep its outputs."""
    verilator = shutil.which("verilator")
    if not verilator:
        fail("verilator is not on PATH")
    build = os.path.join(run_dir, "model_obj")
    overrides = [f"-G{name}={value}" for name, value in parameters.items()] + [f"-GVDD={vdd}"]
    command = [verilator, "--binary", "--timing", "-Wall", "-j", "1", "--build-jobs", "1", "--Mdir", build,
               "--top-module", "jolmir_model_sweep", "-o", "model_sweep", *overrides, *SOURCES]
    print("model: building the model with Verilator", file=sys.stderr)
    with open(os.path.join(run_dir, "model_build.log"), "w") as log:
        result = subprocess.run(command, cwd=run_dir, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, OBJCACHE=""))
    if result.returncode != 0:
        fail("Verilator build failed, see model_build.log")
    print("model: running the model", file=sys.stderr)
    with open(os.path.join(run_dir, "model_run.log"), "w") as log:
        result = subprocess.run([os.path.join(build, "model_sweep")], cwd=run_dir, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail("model run failed, see model_run.log")


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (run_dir and header and netlist and vdd):
        fail("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    try:
        vdd = float(vdd)
    except ValueError:
        fail(f"SIGNOFF_VDD {vdd!r} is not a number")

    # Take the parameters from the block runs
    for name, lines in block_decks(header, netlist).items():
        simulate(run_dir, name, lines)
    post(run_dir, "fit", "--vdd", f"{vdd}")

    # Run the model and the transistors over the same outputs, then compare
    run_model(run_dir, read_parameters(run_dir), vdd)
    simulate(run_dir, "iv", sweep_deck(header, netlist))
    post(run_dir, "compare")

    # Output resistance across the swing, for the datasheet
    simulate(run_dir, "rout", rout_deck(header, netlist))


if __name__ == "__main__":
    main()
