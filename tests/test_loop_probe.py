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
CASES = ROOT / "tests" / "cases"
REFERENCE = (ROOT / "cells" / "jolmir_ref.spice").read_text()
STARTUP = (ROOT / "cells" / "jolmir_startup.spice").read_text()
BIAS_LEVEL = (ROOT / "cells" / "jolmir_bias.spice").read_text()
BANK_CELLS = "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("jolmir_pmaster", "jolmir_source"))
BANK = BANK_CELLS + "\n" + (ROOT / "cells" / "jolmir_bank.spice").read_text()
FLAT_ARRAY = (CASES / "loop_flat_array.spice").read_text()
FLAT_BIAS = (CASES / "loop_flat_bias.spice").read_text()
FLAT_BANK = (CASES / "loop_flat_bank.spice").read_text()


def schematic():
    return "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS)


def flat():
    return "\n".join([FLAT_ARRAY, REFERENCE, STARTUP, BIAS_LEVEL, BANK])


def flat_bias():
    # The leaves stay defined beside the flat level, as in a netlist that still lists them
    return "\n".join([FLAT_ARRAY, REFERENCE, STARTUP, FLAT_BIAS, BANK])


def flat_bank():
    return "\n".join([FLAT_ARRAY, REFERENCE, STARTUP, BIAS_LEVEL, BANK_CELLS, FLAT_BANK])


def all_flat():
    return "\n".join([FLAT_ARRAY, FLAT_BIAS, FLAT_BANK])


def gates(netlist, cell, model):
    start, stop = loop.subckt_span(netlist, cell)
    text = re.sub(r"\n\+", " ", netlist[start:stop])
    return sorted(line.split()[2].lower() for line in text.splitlines()
                  if line[:1] in "Xx" and model in line.split())


def behind(netlist, cell, tag):
    """Drain and source of every device whose gate the probe of the tag drives."""
    start, stop = loop.subckt_span(netlist, cell)
    devices = [line.split() for line in re.sub(r"\n\+", " ", netlist[start:stop]).splitlines()]
    return sorted((tokens[1], tokens[3]) for tokens in devices
                  if tokens and tokens[0][:1] in "Xx" and tokens[2] == f"xprobe_{tag}")


def terminals(netlist, cell, net):
    start, stop = loop.subckt_span(netlist, cell)
    return sum(line.split()[1:5].count(net) for line in netlist[start:stop].splitlines() if line[:1] in "Xx")


def test_schematic_probes_one_cell_each():
    netlist, loops = loop.plan_probes(schematic())
    print("schematic loops:", loops)
    for level in ("jolmir_array", "jolmir_bias", "jolmir_bank"):
        assert not loop.is_flat(schematic(), level)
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
    assert loop.is_flat(flat(), "jolmir_array")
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


def test_flat_bias_probes_by_net():
    netlist, loops = loop.plan_probes(flat_bias())
    print("flat bias loops:", loops["ref"], loops["ip"])
    assert loop.is_flat(flat_bias(), "jolmir_bias")
    assert loops["ref"] == ("xdut.xbias", "xref_ng", "xref_ng")
    assert loops["ip"] == ("xdut.xbias", "xref_dp", "xref_dp")

    # NG drives MNC2 and MNBC, DP only MNAP
    assert behind(netlist, "jolmir_bias", "xref_ng") == [("PB", "xref_n2"), ("xref_pc", "xref_nbd")]
    assert behind(netlist, "jolmir_bias", "xref_dp") == [("xref_vc", "VSS")]
    assert "xref_ng" not in gates(netlist, "jolmir_bias", "sg13_lv_nmos")
    assert "xref_dp" not in gates(netlist, "jolmir_bias", "sg13_lv_nmos")

    # Drains and sources on both nets stay: MPA, MNA and MNCG on NG, MNP and MNPC on DP
    assert terminals(netlist, "jolmir_bias", "xref_ng") == 3
    assert terminals(netlist, "jolmir_bias", "xref_dp") == 2
    assert "vprobe_xref_ng xref_ng xprobe_xref_ng DC 0 AC 0" in netlist
    assert "iprobe_xref_dp 0 xref_dp DC 0 AC 0" in netlist

    # The schematic reference beside the flat level is left alone
    start, stop = loop.subckt_span(netlist, "jolmir_ref")
    assert "probe" not in netlist[start:stop]


def test_flat_bank_probes_by_net():
    netlist, loops = loop.plan_probes(flat_bank())
    print("flat bank loops:", [loops[name] for name in loop.SOURCES + ["pmaster"]])
    assert loop.is_flat(flat_bank(), "jolmir_bank")
    for number in (1, 2, 3, 4):
        net = f"xsource{number}_xp"
        assert loops[f"source{number}"] == ("xdut.xbank", net, net)

        # XP drives only MLSN, while MOP's drain and MCP's source and body stay on it
        assert behind(netlist, "jolmir_bank", net) == [("VDD", f"xsource{number}_yp")]
        assert terminals(netlist, "jolmir_bank", net) == 3
    assert loops["pmaster"] == ("xdut.xbank", "xpmaster_xpm", "xpmaster_xpm")
    assert behind(netlist, "jolmir_bank", "xpmaster_xpm") == [("VDD", "xpmaster_ypm")]
    assert not {"xsource1_xp", "xpmaster_xpm"} & set(gates(netlist, "jolmir_bank", "sg13_lv_nmos"))
    assert "xprobe" not in " ".join(gates(netlist, "jolmir_bank", "sg13_lv_pmos"))

    start, stop = loop.subckt_span(netlist, "jolmir_bank")
    assert netlist[start:stop].count("vprobe_") == 5
    for cell in ("jolmir_source", "jolmir_pmaster"):
        start, stop = loop.subckt_span(netlist, cell)
        assert "probe" not in netlist[start:stop]


def test_all_flat_needs_no_leaf():
    netlist, loops = loop.plan_probes(all_flat())
    print("flat loops:", loops)
    assert sorted(loops) == sorted(loop.ARRAY_LOOPS + loop.SOURCES + loop.APART)
    assert {path for path, _, _ in loops.values()} == {"xdut.xarray", "xdut.xbias", "xdut.xbank"}
    assert netlist.count("vprobe_") == 12


@pytest.mark.parametrize("case, net", [(flat_bias, "xref_dp"), (flat_bias, "xref_ng"), (flat_bank, "xsource3_xp"),
                                       (flat_bank, "xpmaster_xpm")])
def test_missing_flat_net_fails(case, net):
    with pytest.raises(loop.ProbeError, match=f"no nmos gate on net {net} in jolmir_b"):
        loop.plan_probes(case().replace(f" {net} ", f" {net}q "))


def test_missing_or_repeated_level_fails():
    with pytest.raises(loop.ProbeError, match="jolmir_bias"):
        loop.plan_probes(flat().replace(BIAS_LEVEL, ""))
    with pytest.raises(loop.ProbeError, match="jolmir_bias in the netlist, found 2"):
        loop.plan_probes(flat_bias() + "\n" + BIAS_LEVEL)
    with pytest.raises(loop.ProbeError, match="jolmir_bank in the netlist, found 2"):
        loop.plan_probes(flat_bank() + "\n" + BANK)


def test_levels_added_only_where_missing(monkeypatch):
    monkeypatch.setattr(loop, "ROOT", str(ROOT))
    leaves = "\n".join([FLAT_ARRAY, REFERENCE, STARTUP, BANK_CELLS])
    netlist = loop.add_levels(leaves)
    print("levels added to the leaves:", re.findall(r"^\.subckt (jolmir_b\w+)", netlist, re.M))
    for level in ("jolmir_bias", "jolmir_bank"):
        assert len(re.findall(rf"^\.subckt {level}\s", netlist, re.M)) == 1
        assert not loop.is_flat(netlist, level)
    assert loop.is_flat(netlist, "jolmir_array")

    # A flat level from the netlist is kept, and no schematic copy joins it
    netlist = loop.add_levels(all_flat())
    for level in ("jolmir_array", "jolmir_bias", "jolmir_bank"):
        assert len(re.findall(rf"^\.subckt {level}\s", netlist, re.M)) == 1
        assert loop.is_flat(netlist, level)
