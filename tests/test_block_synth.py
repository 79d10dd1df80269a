import re
from pathlib import Path

import pytest

from mosizeloop import netlist, synthesis

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
LIBERTY = ROOT / synthesis.OUR_LIBERTY
DIRECT = ("CLK", "SAVE", "NRESTORE")


def read(path, top="alu"):
    module = netlist.read_netlist(path, top)
    cells = netlist.read_cells([LIBERTY], {instance.cell for instance in module.instances})
    return module, cells, netlist.nets(module, cells)


def fanout(path):
    _, cells, found = read(path)
    return netlist.check_fanout(found, synthesis.LIMIT, synthesis.FIXED, cells)


# FAN-OUT

def test_three_loads_pass():
    result = fanout(CASES / "block_fanout_3.v")
    assert result.over == []
    assert (result.worst.name, len(result.worst.loads)) == ("n", 3)


def test_four_loads_fail():
    result = fanout(CASES / "block_fanout_4.v")
    assert [(net.name, len(net.loads)) for net in result.over] == [("n", 4)]
    assert netlist.least_buffers(result, synthesis.LIMIT) == 1


@pytest.mark.parametrize("case, worst", [("block_worst_first.v", "alpha"), ("block_worst_last.v", "beta")])
def test_worst_net_found_in_either_order(case, worst):
    result = fanout(CASES / case)
    assert (result.worst.name, len(result.worst.loads)) == (worst, 5)
    assert [net.name for net in result.over] == [worst]


@pytest.mark.parametrize("loads, least", [(3, 0), (4, 1), (5, 1), (6, 2), (9, 3), (10, 4)])
def test_least_buffers(loads, least):
    net = netlist.Net("n", loads=[None] * loads)
    over = [net] if loads > synthesis.LIMIT else []
    assert netlist.least_buffers(netlist.Fanout(net, over, 1, []), synthesis.LIMIT) == least


def test_fixed_and_constant_nets_are_not_judged():
    result = fanout(CASES / "block_direct.v")
    assert [(net.name, len(net.loads)) for net in result.constants] == [("REV[0]", 1), ("REV[1]", 3)]
    assert result.over == []
    assert not {"CLK", "SAVE", "NRESTORE", "SLEEP"} & {net.name for net in result.constants + [result.worst]}


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="missing"):
        fanout(tmp_path / "synth.v")


def test_garbled_netlist_fails():
    with pytest.raises(netlist.NetlistError, match="ends"):
        fanout(CASES / "block_garbled.v")


@pytest.mark.parametrize("text, message", [
    ("module alu (A); input A; always @(A) ; endmodule", "expected"),
    ("module alu (A); input A; inv_1 u (.A(A) .Y()); endmodule", "expected"),
    ("module other (A); input A; endmodule", "no module alu"),
    ("module alu (A, Y); input A; output [1:0] Y; assign Y = A; endmodule", "assign of 1 bits to 2"),
])
def test_unreadable_netlist_fails(tmp_path, text, message):
    (tmp_path / "synth.v").write_text(text)
    with pytest.raises(netlist.NetlistError, match=message):
        fanout(tmp_path / "synth.v")


def test_cell_outside_liberty_fails(tmp_path):
    text = (CASES / "block_fanout_3.v").read_text().replace("nand2_1 load_2", "nor3_1 load_2")
    (tmp_path / "synth.v").write_text(text)
    with pytest.raises(netlist.NetlistError, match="nor3_1 is in no Liberty"):
        fanout(tmp_path / "synth.v")


def test_garbled_liberty_fails(tmp_path):
    text = LIBERTY.read_text().replace("cell (inv_1) {", "cell (inv_1) {\n    area 4.8;", 1)
    (tmp_path / "cells.lib").write_text(text)
    with pytest.raises(netlist.NetlistError, match="after 'area'"):
        netlist.read_cells([tmp_path / "cells.lib"], {"inv_1"})


def test_netlist_without_logic_nets_fails(tmp_path):
    (tmp_path / "synth.v").write_text("module alu (CLK); input CLK; endmodule")
    with pytest.raises(netlist.NetlistError, match="no logic net"):
        fanout(tmp_path / "synth.v")


# CLOCK AND RETENTION CONTROLS

def test_controls_reach_flip_flops_directly():
    _, cells, found = read(CASES / "block_direct.v")
    assert netlist.check_direct(found, DIRECT, cells) == []
    assert len(found["SAVE"].loads) == len(found["NRESTORE"].loads) == 2
    assert len(found["CLK"].loads) == 3


@pytest.mark.parametrize("port", DIRECT)
def test_buffer_on_control_fails(tmp_path, port):
    text = (CASES / "block_direct.v").read_text()
    text = text.replace(f".{port}({port}), .Q(R[1])", f".{port}(buffered), .Q(R[1])")
    text = text.replace("  wire zero;", f"  wire zero;\n  wire buffered;\n  buf_2 inserted (.A({port}), .X(buffered));")
    (tmp_path / "synth.v").write_text(text)
    _, cells, found = read(tmp_path / "synth.v")
    assert netlist.check_direct(found, DIRECT, cells) == [
        f"{port} reaches inserted/A (buf_2), which is not a flip-flop pin"]


def test_control_with_no_load_fails(tmp_path):
    text = (CASES / "block_direct.v").read_text().replace(".SAVE(SAVE)", ".SAVE()")
    (tmp_path / "synth.v").write_text(text)
    _, cells, found = read(tmp_path / "synth.v")
    assert netlist.check_direct(found, DIRECT, cells) == ["SAVE reaches no pin"]


# THE ALU ON OUR CELLS

@pytest.fixture(scope="module")
def ours(tmp_path_factory):
    out = tmp_path_factory.mktemp("alu")
    result = synthesis.synthesise(synthesis.runs()["mosize"], ROOT, out)
    module, cells, found = read(out / "synth.v")
    return result, module, cells, found


def test_alu_holds_the_rtl_registers_and_one_tie(ours):
    result, module, _, _ = ours
    by_cell = {}
    for instance in module.instances:
        by_cell.setdefault(instance.cell, []).append(instance)
    retained = sorted(instance.name for instance in by_cell["rdff_1"])
    expected = sorted([f"bit_slice[{i}].{name}_reg" for i in range(8) for name in "abr"]
                      + [f"op_slice[{i}].op_reg" for i in range(3)])
    assert retained == expected
    assert len(by_cell["dff_1"]) == 1
    assert [pins for pins in (instance.pins for instance in by_cell["tiehl"])] == [
        {"L_HI": ["REV[0]"], "L_LO": ["REV[1]"]}]
    assert not {"aobuf_2", "headsw_8", "tap_1", "fill_1"} & set(by_cell)
    assert (result.out / "synth_cells.txt").is_file()


def test_alu_meets_the_fanout_limit(ours):
    result, _, cells, found = ours
    assert result.fanout.over == []
    assert len(result.fanout.worst.loads) <= synthesis.LIMIT
    assert netlist.check_direct(found, DIRECT, cells) == []
    assert found.get("SLEEP") is None or found["SLEEP"].loads == []


def test_alu_cell_table_adds_up(ours):
    result, module, cells, _ = ours
    text = (result.out / "synth_cells.txt").read_text()
    total = re.search(r"^total\s+(\d+)\s+([\d.]+)$", text, re.M)
    assert int(total.group(1)) == len(module.instances) == result.count
    assert float(total.group(2)) == pytest.approx(sum(cells[i.cell].area for i in module.instances), abs=0.01)


def test_tool_failure_fails(tmp_path):
    broken = synthesis.Run(**{**synthesis.runs()["mosize"].__dict__, "liberty": "lib/mosize_missing.lib"})
    with pytest.raises(synthesis.SynthesisError, match="yosys stopped"):
        synthesis.synthesise(broken, ROOT, tmp_path)



def test_kit_has_no_oai22():
    path = Path(synthesis.runs()["stdcell3"].liberty)
    names = re.findall(r"^\s*cell\s*\(\s*\"?(\w+)", path.read_text(), re.M)
    assert "sg13g2_a22oi_1" in names
    assert not [name for name in names if "o22" in name]
