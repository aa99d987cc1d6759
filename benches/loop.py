# Regulating-loop bench by Tian's method
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
SINKS = ["sink1", "sink2", "sink3", "sink4"]

SOURCES = ["source1", "source2", "source3", "source4"]

# Loops printed under pm_deg, the sources' loops under pm_source_deg, and the rest apart
ARRAY_LOOPS = SINKS + ["master"]
APART = ["ref", "ip", "pmaster"]

# Cells that each level instantiates until it is drawn
CELLS = {
    "jolmir_array": ["jolmir_master", "jolmir_sink"],
    "jolmir_bias": ["jolmir_ref", "jolmir_startup"],
    "jolmir_bank": ["jolmir_pmaster", "jolmir_source"],
}


class ProbeError(Exception):
    pass


def subckt_span(netlist, cell):
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", re.I | re.M | re.S)
    matches = list(pattern.finditer(netlist))
    if len(matches) != 1:
        raise ProbeError(f"expected one subcircuit {cell} in the netlist, found {len(matches)}")
    return matches[0].span()


def is_flat(netlist, level):
    """Tell a drawn, extracted level from its schematic, which instantiates its cells."""
    start, stop = subckt_span(netlist, level)
    body = netlist[start:stop]
    cells = "|".join(CELLS[level])
    return not re.search(rf"^x\S*\s.*\b({cells})\b", body, re.I | re.M)


def device_model(tokens):
    for token in tokens[1:]:
        if "=" not in token and token.lower().startswith("sg13_lv_"):
            return token.lower()
    return None


def insert_probe(netlist, cell, net, kind, tag):
    """Break a loop at the gates of the kind's devices on the net, inside the cell, with Tian's probe pair."""
    start, stop = subckt_span(netlist, cell)
    lines = netlist[start:stop].split("\n")
    probe = f"xprobe_{tag}"
    model = f"sg13_lv_{kind}"

    # Join continuation lines before reading terminals
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    # Move the gates on the net to the probe node
    moved = 0
    for index, line in enumerate(joined):
        tokens = line.split()
        if len(tokens) < 5 or tokens[0][0].lower() not in "xm" or device_model(tokens) != model:
            continue
        if tokens[2].lower() == net.lower():
            tokens[2] = probe
            joined[index] = " ".join(tokens)
            moved += 1
    if moved == 0:
        raise ProbeError(f"no {kind} gate on net {net} in {cell}")

    # Add the probe pair before .ends
    joined.insert(len(joined) - 1, f"vprobe_{tag} {net} {probe} DC 0 AC 0")
    joined.insert(len(joined) - 1, f"iprobe_{tag} 0 {net} DC 0 AC 0")
    return netlist[:start] + "\n".join(joined) + netlist[stop:], moved


def probe_group(netlist, loops, level, instance, kind, stages):
    """Break the loop of every stage of a level, in its flat extraction or once in each cell."""
    if is_flat(netlist, level):
        # Extracted level, whose nets keep the schematic's names with x1/n as x1_n
        for name, _, net in stages:
            flat = f"x{name}_{net.lower()}"
            netlist, _ = insert_probe(netlist, level, flat, kind, flat)
            loops[name] = (f"xdut.{instance}", flat, flat)
    else:
        # Schematic level, one probe in each cell, driven in one instance at a time
        for cell, net in dict.fromkeys((cell, net) for _, cell, net in stages):
            netlist, _ = insert_probe(netlist, cell, net, kind, net.lower())
        for name, _, net in stages:
            loops[name] = (f"xdut.{instance}.x{name}", net.lower(), net.lower())
    return netlist


def plan_probes(netlist):
    """Place every probe and return the patched netlist and, for each loop, its node, probe node and source."""
    loops = {}

    # Array, broken where X drives MLS
    stages = [(name, "jolmir_sink", "X") for name in SINKS] + [("master", "jolmir_master", "XM")]
    netlist = probe_group(netlist, loops, "jolmir_array", "xarray", "pmos", stages)

    # Reference cascode amplifier, broken where NG drives MNC2 and MNBC, and IP cascode, where DP drives MNAP
    # A break at the gate of MNA instead leaves the core's own positive loop open and its T unstable.
    if is_flat(netlist, "jolmir_bias"):
        for name, net in (("ref", "xref_ng"), ("ip", "xref_dp")):
            netlist, _ = insert_probe(netlist, "jolmir_bias", net, "nmos", net)
            loops[name] = ("xdut.xbias", net, net)
    else:
        for name, net in (("ref", "ng"), ("ip", "dp")):
            netlist, _ = insert_probe(netlist, "jolmir_ref", net.upper(), "nmos", net)
            loops[name] = ("xdut.xbias.xref", net, net)

    # Bank, broken where XP drives MLSN
    stages = [(name, "jolmir_source", "XP") for name in SOURCES] + [("pmaster", "jolmir_pmaster", "XPM")]
    netlist = probe_group(netlist, loops, "jolmir_bank", "xbank", "nmos", stages)
    return netlist, loops


def add_levels(netlist):
    """Append the level file of the array, the bias or the bank wherever the netlist does not define it."""
    for level in CELLS:
        if not re.search(rf"^\.subckt\s+{level}\s", netlist, re.I | re.M):
            with open(os.path.join(ROOT, "cells", f"{level}.spice")) as handle:
                netlist += "\n" + handle.read()
    return netlist


def control_lines(loops):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", "op"]
    plot = 0
    for name in ARRAY_LOOPS + SOURCES + APART:
        path, node, tag = loops[name]
        x = f"v({path}.{node})"
        y = f"v({path}.xprobe_{tag})"
        source = f"v.{path}.vprobe_{tag}"
        current = f"i.{path}.iprobe_{tag}"
        lines += [
            f"alter @{source}[acmag]=1",
            f"alter @{current}[acmag]=0",
            "ac dec 20 1k 10g",
            f"let vx = {x}", f"let vy = {y}", f"let ip = i({source})",
            f"alter @{source}[acmag]=0",
            f"alter @{current}[acmag]=1",
            "ac dec 20 1k 10g",
            f"let vx = {x}", f"let vy = {y}", f"let ip = i({source})",
            f"alter @{current}[acmag]=0",
        ]
        voltage, current_plot = f"ac{plot + 1}", f"ac{plot + 2}"
        plot += 2
        columns = []
        for run, plot_name in (("v", voltage), ("i", current_plot)):
            for vector in ("vx", "vy", "ip"):
                lines.append(f"let {vector}_{run}_re = real({plot_name}.{vector})")
                lines.append(f"let {vector}_{run}_im = imag({plot_name}.{vector})")
                columns += [f"{vector}_{run}_re", f"{vector}_{run}_im"]
        lines.append(f"wrdata loop_{name}.txt {' '.join(columns)}")
    lines += [".endc", ".end"]
    return lines


def fail(message):
    print(f"loop: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    if not (run_dir and header and netlist_path):
        fail("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    # Patch a copy of the cells with the probes
    print("loop: inserting probes", file=sys.stderr)
    with open(netlist_path) as handle:
        netlist = handle.read()

    netlist = add_levels(netlist)
    try:
        netlist, loops = plan_probes(netlist)
    except ProbeError as error:
        fail(str(error))
    with open(os.path.join(run_dir, "loop_cells.spice"), "w") as handle:
        handle.write(netlist)

    # Write the deck around the macro and its lanes
    with open(os.path.join(ROOT, "benches", "loop_circuit.inc")) as handle:
        circuit = handle.read()
    deck = ["Jolmir regulating loops", f".include {header}", ".include loop_cells.spice"]
    deck += [f".include {os.path.join(ROOT, 'cells', 'jolmir.spice')}"]
    deck += [f".include {os.path.join(ROOT, 'benches', name)}" for name in ("lane.inc", "cmload.inc")] + [circuit]
    deck += control_lines(loops)
    with open(os.path.join(run_dir, "loop.sp"), "w") as handle:
        handle.write("\n".join(deck) + "\n")

    # Simulate
    print("loop: running ngspice", file=sys.stderr)
    with open(os.path.join(run_dir, "loop.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(run_dir, "loop.log")) as log:
        text = log.read()
    if result.returncode != 0 or re.search(r"^\s*Error|simulation interrupted|no simulations run", text, re.I | re.M):
        fail("ngspice failed, see loop.log")

    # Compute the margins
    arguments = ARRAY_LOOPS + [option for name in APART for option in ("--apart", name)]
    arguments += ["--group", "source=" + ",".join(SOURCES)]
    post = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", "loop.py")] + arguments,
                          env=dict(os.environ, SIGNOFF_DIR=run_dir), capture_output=True, text=True)
    sys.stderr.write(post.stderr)
    sys.stdout.write(post.stdout)
    sys.exit(post.returncode)


if __name__ == "__main__":
    main()
