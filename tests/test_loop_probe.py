# Probe placement of the loop bench on schematic and extracted netlists

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

CELLS = ["jolmir_ref", "jolmir_startup", "jolmir_bias", "jolmir_master", "jolmir_sink", "jolmir_array",
         "jolmir_pmaster", "jolmir_source", "jolmir_bank"]
REFERENCE = (ROOT / "cells" / "jolmir_ref.spice").read_text()
BIAS = "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("jolmir_startup", "jolmir_bias"))
BANK = "\n".join((ROOT / "cells" / f"{cell}.spice").read_text()
                 for cell in ("jolmir_pmaster", "jolmir_source", "jolmir_bank"))


def schematic():
    return "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS)


def flat():
    return (ROOT / "tests" / "cases" / "loop_flat_array.spice").read_text() + "\n" + REFERENCE + "\n" + BIAS + "\n" + BANK


def gates(netlist, cell, model):
    start, stop = loop.subckt_span(netlist, cell)
    text = re.sub(r"\n\+", " ", netlist[start:stop])
    return sorted(line.split()[2].lower() for line in text.splitlines()
                  if line[:1] in "Xx" and model in line.split())


def test_schematic_probes_one_cell_each():
    netlist, loops = loop.plan_probes(schematic())
    print("schematic loops:", loops)
    assert not loop.is_flat_array(schematic())
    assert loops["sink3"] == ("xdut.xarray.xsink3", "x", "x")
    assert loops["master"] == ("xdut.xarray.xmaster", "xm", "xm")
    assert loops["ref"] == ("xdut.xbias.xref", "ng", "ng")
    assert "xprobe_x" in gates(netlist, "jolmir_sink", "sg13_lv_pmos")
    assert "xprobe_xm" in gates(netlist, "jolmir_master", "sg13_lv_pmos")

    # DP drives only MNAP, the IP cascode's amplifier
    assert loops["ip"] == ("xdut.xbias.xref", "dp", "dp")
    assert gates(netlist, "jolmir_ref", "sg13_lv_nmos").count("xprobe_dp") == 1

    # XP drives only MLSN in each source, XPM only the master's replica MLSN
    assert loops["source2"] == ("xdut.xbank.xsource2", "xp", "xp")
    assert loops["pmaster"] == ("xdut.xbank.xpmaster", "xpm", "xpm")
    assert gates(netlist, "jolmir_source", "sg13_lv_nmos").count("xprobe_xp") == 1
    assert gates(netlist, "jolmir_pmaster", "sg13_lv_nmos").count("xprobe_xpm") == 1
    assert "xp" not in gates(netlist, "jolmir_source", "sg13_lv_nmos")

    # NG drives both MNC2 and MNBC, and both move behind the probe
    assert gates(netlist, "jolmir_ref", "sg13_lv_nmos").count("xprobe_ng") == 2
    assert "ng" not in gates(netlist, "jolmir_ref", "sg13_lv_nmos")


def test_flat_array_probes_by_net():
    netlist, loops = loop.plan_probes(flat())
    print("flat loops:", loops)
    assert loop.is_flat_array(flat())
    for sink in ("sink1", "sink2", "sink3", "sink4"):
        assert loops[sink] == ("xdut.xarray", f"x{sink}_x", f"x{sink}_x")
    assert loops["master"] == ("xdut.xarray", "xmaster_xm", "xmaster_xm")

    # Every PMOS gate on an X net moves, the split MLS of sink 1 included
    pmos = gates(netlist, "jolmir_array", "sg13_lv_pmos")
    assert pmos.count("xprobe_xsink1_x") == 2
    for tag in ("xsink2_x", "xsink3_x", "xsink4_x", "xmaster_xm"):
        assert pmos.count(f"xprobe_{tag}") == 1
    assert "pb" in pmos

    # NMOS gates and capacitors on the same nets stay where they are
    assert gates(netlist, "jolmir_array", "sg13_lv_nmos").count("xsink2_x") == 1
    assert "C1 xsink1_x VSS 12.5f" in netlist and "C2 xsink3_x xsink4_x 0.3f" in netlist
    assert "vprobe_xsink2_x xsink2_x xprobe_xsink2_x DC 0 AC 0" in netlist
    assert "iprobe_xsink2_x 0 xsink2_x DC 0 AC 0" in netlist


def test_probe_lines_stay_inside_their_cell():
    netlist, _ = loop.plan_probes(flat())
    start, stop = loop.subckt_span(netlist, "jolmir_array")
    assert netlist[start:stop].count("vprobe_") == 5
    assert netlist[start:stop].rstrip().lower().endswith(".ends")


def test_missing_source_net_fails():
    with pytest.raises(loop.ProbeError, match="no nmos gate on net XP in jolmir_source"):
        loop.plan_probes(flat().replace("XMLSN VDD XP YP", "XMLSN VDD XQ YP"))


def test_missing_net_fails():
    with pytest.raises(loop.ProbeError, match="xsink4_x"):
        loop.plan_probes(flat().replace("xsink4_x", "xsink4_q"))


def test_missing_or_repeated_cell_fails():
    with pytest.raises(loop.ProbeError, match="jolmir_ref"):
        loop.plan_probes(flat().replace(REFERENCE, ""))
    with pytest.raises(loop.ProbeError, match="found 2"):
        loop.plan_probes(flat() + "\n" + REFERENCE)


def test_wrong_device_kind_fails():
    # The reference's loop needs NMOS gates on NG
    with pytest.raises(loop.ProbeError, match="no nmos gate on net NG"):
        loop.insert_probe(flat().replace("XMNC2 PB NG", "XMNC2 PB NQ").replace("XMNBC PC NG", "XMNBC PC NQ"),
                          "jolmir_ref", "NG", "nmos", "ng")
