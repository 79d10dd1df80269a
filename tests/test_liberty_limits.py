import re
from pathlib import Path

import pytest

from mosizeloop import config, liberty

ROOT = Path(__file__).resolve().parents[1]
CORNERS = [corner.name for corner in config.load("signoff/mosize.toml", ROOT).corners]
SAMPLE = ROOT / "lib" / "mosize_tt_0p35V_25C.lib"


def problems_of(text):
    return liberty.limit_problems(liberty.parse(text))


# COMMITTED LIBERTY

@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_has_what_the_block_needs(corner):
    path = ROOT / "lib" / f"mosize_{corner}.lib"
    library = liberty.read(path)
    assert liberty.limit_problems(library) == []
    cells = {cell.args[0] for cell in library.find("cell")}
    assert {"inv_1", "buf_2", "aobuf_2", "nand2_1", "dff_1", "rdff_1"} <= cells


@pytest.mark.parametrize("corner", CORNERS)
def test_tie_cell_outputs_are_named_for_hilomap(corner):
    library = liberty.read(ROOT / "lib" / f"mosize_{corner}.lib")
    found = library.find("cell", "tiehl")
    if not found:
        pytest.fail(f"tiehl is not in the Liberty at {corner}")
    pins = {pin.args[0]: pin.attrs for pin in found[0].find("pin")}
    assert pins["L_HI"]["function"] == "1" and pins["L_LO"]["function"] == "0"
    assert all(attrs["direction"] == "output" for attrs in pins.values())


# PLANTED GAPS

def without(text, pattern):
    changed = re.sub(pattern, "", text, count=1, flags=re.M)
    assert changed != text, pattern
    return changed


def replaced(text, pattern, new):
    changed = re.sub(pattern, new, text, count=1, flags=re.M)
    assert changed != text, pattern
    return changed


@pytest.fixture(scope="module")
def sample():
    return SAMPLE.read_text()


def test_sample_passes(sample):
    assert problems_of(sample) == []


def test_missing_fanout_load_fails(sample):
    assert problems_of(without(sample, r"^\s*default_fanout_load : .*\n")) == ["no default_fanout_load"]


def test_missing_max_transition_fails(sample):
    assert problems_of(without(sample, r"^\s*default_max_transition : .*\n")) == ["no default_max_transition"]


def test_max_transition_just_past_the_slew_axis_fails(sample):
    top = max(float(x) for row in re.findall(r'index_1 \("([^"]*)"\)', sample) for x in row.split(","))
    inside = re.sub(r"default_max_transition : .*;", f"default_max_transition : {top};", sample)
    assert problems_of(inside) == []
    past = replaced(sample, r"default_max_transition : .*;", f"default_max_transition : {top * 1.0001};")
    assert [p for p in problems_of(past) if "default_max_transition" in p]


def test_missing_max_capacitance_fails(sample):
    found = problems_of(without(sample, r"^\s*max_capacitance : .*\n"))
    assert len(found) == 1 and found[0].endswith("no max_capacitance")


def test_max_capacitance_just_under_the_block_load_fails(sample):
    found = problems_of(replaced(sample, r"max_capacitance : .*;", "max_capacitance : 0.0999;"))
    assert len(found) == 1 and "under 0.1 pF" in found[0]


def test_max_capacitance_beyond_the_load_axis_fails(sample):
    found = problems_of(replaced(sample, r"max_capacitance : .*;", "max_capacitance : 0.1001;"))
    assert len(found) == 1 and "beyond the load axis" in found[0]


def test_save_related_to_the_switched_supply_fails(sample):
    cell = sample.index("cell (rdff_1)")
    pin = sample.index("pin (SAVE)", cell)
    at = sample.index("related_power_pin : VDDAO;", pin)
    changed = sample[:at] + "related_power_pin : VDD;" + sample[at + len("related_power_pin : VDDAO;"):]
    assert problems_of(changed) == ["rdff_1 SAVE: related_power_pin is VDD, not VDDAO"]


def test_save_pin_lost_fails(sample):
    cell = sample.index("cell (rdff_1)")
    start = sample.index("    pin (SAVE) {", cell)
    end = sample.index("\n    }\n", start) + len("\n    }\n")
    assert "rdff_1 SAVE: related_power_pin is None, not VDDAO" in problems_of(sample[:start] + sample[end:])


@pytest.mark.parametrize("pin", ["A", "X"])
def test_always_on_pin_related_to_the_switched_supply_fails(sample, pin):
    cell = sample.index("cell (aobuf_2)")
    at = sample.index("related_power_pin : VDDAO;", sample.index(f"pin ({pin})", cell))
    changed = sample[:at] + "related_power_pin : VDD;" + sample[at + len("related_power_pin : VDDAO;"):]
    assert problems_of(changed) == [f"aobuf_2 {pin}: related_power_pin is VDD, not VDDAO"]


def test_always_on_cell_without_dont_use_fails(sample):
    cell = sample.index("cell (aobuf_2)")
    at = sample.index("    dont_use : true;\n", cell)
    assert at < sample.index("pg_pin", cell)
    changed = sample[:at] + sample[at + len("    dont_use : true;\n"):]
    assert problems_of(changed) == ["aobuf_2: an always-on cell without dont_use, which synthesis may place on logic"]


def test_short_load_axis_fails():
    text = small_library(("a_1", "1, 2", "0.01, 0.05", 0.05), ("b_1", "1, 3", "0.01, 0.06", 0.06), transition=3)
    found = problems_of(text)
    assert "the load axis stops at 0.06 pF, under 0.1 pF" in found


# LARGEST OVER CELLS, IN BOTH ORDERS

def small_library(*cells, transition):
    out = ["library (small) {", "  default_fanout_load : 1;", f"  default_max_transition : {transition};"]
    for name, slews, loads, most in cells:
        out += [f"  cell ({name}) {{", "    pin (A) { direction : input; }",
                "    pin (Y) {", "      direction : output;", f"      max_capacitance : {most};",
                '      timing () { related_pin : "A";']
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            out.append(f'        {kind} (t) {{ index_1 ("{slews}"); index_2 ("{loads}"); values ("1, 1", "1, 1"); }}')
        out += ["      }", "    }", "  }"]
    return "\n".join(out + ["}"]) + "\n"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slew_axis_top_is_the_largest_over_cells(order):
    cells = [("a_1", "1, 2", "0.01, 0.1", 0.1), ("b_1", "1, 3", "0.01, 0.1", 0.1)]
    picked = [cells[i] for i in order]
    assert problems_of(small_library(*picked, transition=3)) == []
    assert problems_of(small_library(*picked, transition=3.001))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_load_axis_top_is_the_largest_over_cells(order):
    cells = [("a_1", "1, 2", "0.01, 0.1", 0.1), ("b_1", "1, 2", "0.01, 0.2", 0.2)]
    picked = [cells[i] for i in order]
    assert problems_of(small_library(*picked, transition=2)) == []


# UNREADABLE INPUT

def test_garbled_liberty_fails(sample):
    with pytest.raises(liberty.LibertyError):
        liberty.parse(sample[: len(sample) // 2])


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="missing"):
        liberty.read(tmp_path / "absent.lib")


def test_library_without_tables_fails():
    found = problems_of("library (empty) {\n  default_fanout_load : 1;\n}\n")
    assert found == ["no delay table with both indices, so the library has no slew or load axis"]


def test_library_limits_need_a_table():
    with pytest.raises(liberty.LibertyError, match="no timing table"):
        liberty.grid_limits([])
