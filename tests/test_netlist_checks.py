import os
import re

import pytest

from mosizeloop import characterise as ch
from mosizeloop import config as cf
from mosizeloop import library
from test_library import load, project

NMOS = "X0 Y A VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.25u pre_layout=0"
PMOS = "X1 Y A VDD VDDAO sg13_lv_pmos ad=0.459p pd=3.38u as=0.459p ps=3.38u w=1.35u l=0.25u pre_layout=0"


def inv(nmos=NMOS, pmos=PMOS):
    """inv_1 in the form signoff extract writes it, with the device lines given."""
    return (f"* inv_1, extracted by Magic\n.subckt inv_1 A Y VDD VDDAO VSS\n{nmos}\n{pmos}\n"
            "Cw0 A VDD 5.242e-17\nCw5 A Y 6.956e-17\n.ends inv_1\n")


def read(tmp_path, text):
    path = tmp_path / "inv_1.spice"
    path.write_text(text)
    return ch.read_netlist(path, "inv_1")


# DEVICE SIZES

def test_extracted_form_passes(tmp_path):
    _, ports = read(tmp_path, inv())
    assert ports == ["A", "Y", "VDD", "VDDAO", "VSS"]


def test_sizes_on_continuation_lines_pass(tmp_path):
    nmos = "X0 Y A VSS VSS sg13_lv_nmos ad=0.102p pd=1.28u\n* sizes\n+ as=0.102p ps=1.28u\n+ w=0.3u l=0.25u"
    read(tmp_path, inv(nmos=nmos))


@pytest.mark.parametrize("nmos, problem", [
    (NMOS.replace(" w=0.3u", ""), "no w="),
    (NMOS.replace(" l=0.25u", ""), "no l="),
    ("X0 Y A VSS VSS sg13_lv_nmos ad=0.1", "no w= and no l="),
    (NMOS.replace("w=0.3u", "w=abc"), "w=abc is not a number"),
    (NMOS.replace("l=0.25u", "l=0.25uu"), "l=0.25uu is not a number"),
    (NMOS.replace("w=0.3u", "w={wn}"), r"w=\{wn\} is not a number"),
    (NMOS.replace("w=0.3u", "w=0"), "w=0 is not a positive size"),
    (NMOS.replace("w=0.3u", "w=-0.3u"), "w=-0.3u is not a positive size"),
    (NMOS + " w=0.6u", "w given 2 times"),
    ("X0 Y A VSS VSS sg13_lv_nmos ad=0.102p\n+ w=0.3u", "no l="),
    ("MN0 Y A VSS VSS SG13_LV_NMOS l=0.25u m=1", "no w="),
    ("X0 Y A VSS VSS sg13_lv_nmos params: w = 0.3u", "no l="),
], ids=["no_w", "no_l", "neither", "w_garbled", "l_suffix_garbled", "w_expression", "w_zero", "w_negative",
        "w_twice", "continued_no_l", "m_line_upper_case", "params_keyword"])
def test_unsized_device_fails(tmp_path, nmos, problem):
    with pytest.raises(ch.CharacteriseError, match=rf"^inv_1: {re.escape(str(tmp_path / 'inv_1.spice'))} line 3, device \w+ "
                                                   rf"of \w+: {problem}.*remake the netlist with make extract$"):
        read(tmp_path, inv(nmos=nmos))


def test_unsized_device_of_each_kit_model_fails(tmp_path):
    for model in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"):
        with pytest.raises(ch.CharacteriseError, match=f"line 4, device X1 of {model}: no w= and no l="):
            read(tmp_path, inv(pmos=f"X1 Y A VDD VDDAO {model} ad=0.459p"))


@pytest.mark.parametrize("text, metres", [("0.3u", 3e-7), ("1.35U", 1.35e-6), ("250n", 2.5e-7), ("3e-7", 3e-7),
                                          (".5u", 5e-7), ("1meg", 1e6), ("abc", None), ("0.3um", None),
                                          ("", None)])
def test_size_value(text, metres):
    value = ch.size_value(text)
    assert value == (None if metres is None else pytest.approx(metres))


# NETLIST AGAINST ITS SOURCES

SOURCES = {"sizing": "cells/inv_1/sizing.toml", "template": "cells/inv_1/inv_1.cdl",
           "layout": "build/gds/inv_1.gds", "schematic": "build/cdl/inv_1.cdl"}
NETLIST = "build/extracted/inv_1.spice"
MADE = 1_700_000_000


def sourced(folder, layout="build/gds/{cell}.gds"):
    """A project of inv_1 with its cell folder, layout, schematic and netlist, all modified at MADE."""
    (folder / "signoff").mkdir(parents=True)
    (folder / "signoff" / "unit.toml").write_text(f"""
kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["inv_1"]
layout = "{layout}"
schematic = "build/cdl/{{cell}}.cdl"

[[corner]]
name = "tt_0p35V_25C"
process = "tt"
vdd = 0.35
temp = 25
""")
    for path in [*SOURCES.values(), NETLIST]:
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        (folder / path).write_text(inv() if path == NETLIST else "x\n")
        os.utime(folder / path, (MADE, MADE))
    return cf.load("signoff/unit.toml", folder)


def test_equal_times_pass(tmp_path):
    config = sourced(tmp_path)
    assert ch.stale_sources(config, "inv_1", tmp_path) == []
    assert ch.load_cell(config, "inv_1", tmp_path).name == "inv_1"


@pytest.mark.parametrize("source", SOURCES)
def test_netlist_a_second_older_than_a_source_fails(tmp_path, source):
    config = sourced(tmp_path)
    os.utime(tmp_path / SOURCES[source], (MADE + 1, MADE + 1))
    problems = ch.stale_sources(config, "inv_1", tmp_path)
    assert len(problems) == 1
    assert f"netlist {tmp_path / NETLIST} is older than its source {tmp_path / SOURCES[source]} by 1.0 s" in problems[0]
    assert problems[0].endswith("remake it with make extract")
    with pytest.raises(ch.CharacteriseError, match="is older than its source"):
        ch.load_cell(config, "inv_1", tmp_path)


@pytest.mark.parametrize("source", SOURCES)
def test_netlist_a_second_newer_than_a_source_passes(tmp_path, source):
    config = sourced(tmp_path)
    os.utime(tmp_path / SOURCES[source], (MADE - 1, MADE - 1))
    assert ch.stale_sources(config, "inv_1", tmp_path) == []


@pytest.mark.parametrize("source", ["layout", "schematic"])
def test_configured_source_missing_fails(tmp_path, source):
    config = sourced(tmp_path)
    (tmp_path / SOURCES[source]).unlink()
    problems = ch.stale_sources(config, "inv_1", tmp_path)
    assert problems == [f"inv_1: {source} {tmp_path / SOURCES[source]} is missing; draw it with make cells"]


def test_template_missing_fails(tmp_path):
    config = sourced(tmp_path)
    (tmp_path / SOURCES["template"]).unlink()
    assert ch.stale_sources(config, "inv_1", tmp_path) == [
        f"inv_1: CDL template {tmp_path / SOURCES['template']} is missing"]


def test_layout_under_pdk_root_is_expanded(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    config = sourced(tmp_path / "project", layout="$PDK_ROOT/gds/{cell}.gds")
    layout = tmp_path / "kit" / "gds" / "inv_1.gds"
    assert ch.stale_sources(config, "inv_1", tmp_path / "project") == [
        f"inv_1: layout {layout} is missing; draw it with make cells"]
    layout.parent.mkdir(parents=True)
    layout.write_text("x\n")
    os.utime(layout, (MADE + 1, MADE + 1))
    assert f"older than its source {layout}" in ch.stale_sources(config, "inv_1", tmp_path / "project")[0]


def test_cell_without_folder_or_views_has_only_its_netlist(tmp_path):
    folder = project(tmp_path)
    config = load(folder)
    assert ch.netlist_sources(config, "inv_1", folder) == ([], [])
    assert ch.stale_sources(config, "inv_1", folder) == []


# THROUGH MOSIZE LIB

def no_runs(folder):
    runs = folder / "build" / "lib" / "run"
    return not runs.exists() or not any(runs.iterdir())


def test_cut_device_is_refused_before_any_run(tmp_path):
    folder = project(tmp_path, netlists={"inv_1": inv(nmos="X0 Y A VSS VSS sg13_lv_nmos ad=0.1")})
    with pytest.raises(ch.CharacteriseError, match=r"inv_1: .*inv_1.spice line 3, device X0 of sg13_lv_nmos: "
                                                   r"no w= and no l=; remake the netlist with make extract"):
        library.characterise(load(folder), None, None, 1, folder, folder / "build", print, "test")
    assert no_runs(folder)


def test_stale_netlist_is_refused_before_any_run(tmp_path):
    folder = project(tmp_path)
    sizing = folder / "cells" / "nand2_1" / "sizing.toml"
    sizing.parent.mkdir(parents=True)
    sizing.write_text("x\n")
    template = folder / "cells" / "nand2_1" / "nand2_1.cdl"
    template.write_text("x\n")
    made = (folder / "netlists" / "nand2_1.spice").stat().st_mtime
    os.utime(template, (made, made))
    os.utime(sizing, (made + 1, made + 1))
    with pytest.raises(ch.CharacteriseError, match=rf"nand2_1: netlist .*nand2_1.spice is older than its source "
                                                   rf"{re.escape(str(sizing))} by 1.0 s; remake it with make extract"):
        library.characterise(load(folder), None, None, 1, folder, folder / "build", print, "test")
    assert no_runs(folder)
