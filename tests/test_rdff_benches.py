import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from mosizeloop import build, liberty, retention, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
PROCESS, VDD, TEMP = "tt", 0.35, 25
BALLOON = ("MN16", "MP16", "MN17", "MN18", "MP17", "MP18", "MN19", "MP19", "MN20", "MN21", "MP20", "MP21")


def spec_row(name):
    config = tomllib.loads((ROOT / "signoff" / "mosize.toml").read_text())
    return next(row for row in config["spec"] if row["name"] == name)


def rendered(cell):
    folder = ROOT / "cells" / cell
    return sizing.render_cdl(folder / f"{cell}.cdl", sizing.load(folder / "sizing.toml"))


def schematic_cells():
    return "".join(spice.subcircuits(rendered(cell)) for cell in ("rdff_1", "inv_1"))


def bench_deck_text(deck, netlists):
    return spice.with_header(deck, spice.header(PROCESS, VDD, TEMP, params={"vddao": VDD}), netlists)


def bench_deck(name, netlists, extra=""):
    bench = (BENCHES / f"{name}.sp").read_text()
    if extra:
        bench = bench.replace(".endc", extra + "\n.endc")
    return bench_deck_text(bench, netlists)


# SIZES

def test_flip_flop_sizes_are_those_of_dff_1():
    ours = sizing.load(ROOT / "cells" / "rdff_1" / "sizing.toml")
    plain = sizing.load(ROOT / "cells" / "dff_1" / "sizing.toml")
    assert {name: ours[name] for name in plain} == plain
    assert set(ours) - set(plain) == {"wn_balloon", "wp_balloon", "l_balloon"}


# SLEEP BENCHES

def test_sleep_bench_holds_d_current_on_rdff_1(tmp_path):
    figures = ["d_current_na", "vdd_sleep_pct"]
    found = spice.printed(spice.run(bench_deck("sleep_rdff_1", schematic_cells()), tmp_path / "sleep"), figures)
    print(f"sleep_rdff_1 at {PROCESS}, {VDD} V, {TEMP} C: d_current_na {found['d_current_na']:.4g}, "
          f"vdd_sleep_pct {found['vdd_sleep_pct']:.3g}")
    assert found["d_current_na"] < spec_row("rdff_1_sleep_d_current")["max"]
    assert found["vdd_sleep_pct"] <= spec_row("rdff_1_sleep_d_collapse")["max"]


def balloon_alone():
    """The balloon's devices cut out of the schematic, with the nets they see in sleep as ports."""
    lines = [line for line in rendered("rdff_1").splitlines() if line.split()[:1] and line.split()[0] in BALLOON]
    assert len(lines) == len(BALLOON)
    return spice.subcircuits(".SUBCKT balloon_alone SAVE slave_b VDDAO VSS\n" + "\n".join(lines) + "\n.ENDS\n")


def test_sleep_leakage_agrees_with_balloon_devices_alone(tmp_path):
    """The whole cell's VDDAO current in sleep against the off currents of the balloon's devices alone."""
    cell = {}
    for stored in (1, 0):
        bench = (BENCHES / "leakage_rdff_1.sp").read_text().replace(".param stored=1", f".param stored={stored}")
        log = spice.run(bench_deck_text(bench, schematic_cells()), tmp_path / f"cell{stored}")
        found = spice.printed(log, ["sleep_leakage_pa", "balloon_pct"])
        assert abs(found["balloon_pct"] - 100 * stored) < 10
        cell[stored] = found["sleep_leakage_pa"]
    deck = "\n".join([
        "balloon devices alone",
        "Vddao_one vddao_one 0 {vddao}",
        "Vddao_zero vddao_zero 0 {vddao}",
        "Vlow low 0 0",
        "Xone low low vddao_one 0 balloon_alone",
        "Xzero low low vddao_zero 0 balloon_alone",
        ".nodeset v(xone.balloon)={vddao} v(xone.balloon_b)=0 v(xzero.balloon)=0 v(xzero.balloon_b)={vddao}",
        ".control", "op",
        "let one = -i(vddao_one)*1e12", "let zero = -i(vddao_zero)*1e12",
        'echo "alone_one_pa = $&one"', 'echo "alone_zero_pa = $&zero"',
        ".endc", ".end"])
    alone = spice.printed(spice.run(bench_deck_text(deck, balloon_alone()), tmp_path / "alone"),
                          ["alone_one_pa", "alone_zero_pa"])
    print(f"sleep leakage at {PROCESS}, {VDD} V, {TEMP} C: cell {cell[1]:.4g} and {cell[0]:.4g} pA, balloon alone "
          f"{alone['alone_one_pa']:.4g} and {alone['alone_zero_pa']:.4g} pA (holding 1 and 0)")
    assert cell[1] == pytest.approx(alone["alone_one_pa"], rel=0.1)
    assert cell[0] == pytest.approx(alone["alone_zero_pa"], rel=0.1)


# RETENTION BENCH ON THE EXTRACTED CELL

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return build.extract_alone(ROOT, "rdff_1", tmp_path_factory.mktemp("extract"))


WAVES = ("v(q_save)", "v(q_control)", "v(vdd_save)", "v(vdd_control)", "v(xsave.balloon)", "v(xcontrol.balloon)")


@pytest.fixture(scope="module")
def retention_run(extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("retention")
    dump = "set wr_singlescale\nset wr_vecnames\nwrdata waves.txt " + " ".join(WAVES)
    cells = extracted + spice.subcircuits(rendered("inv_1"))
    log = spice.run(bench_deck("retention", cells, dump), folder, timeout=1200)
    return retention.read(log), spice.read_table(folder / "waves.txt")


def sleep_ends():
    """End of each sleep phase, from the bench's own measurements of VDD there."""
    text = (BENCHES / "retention.sp").read_text()
    found = re.findall(r"meas tran \{\$domain\}_(\d)_vdd_end find \S+ at=(\S+)u", text)
    assert len(found) == len(retention.VALUES)
    return {int(value): float(at) * 1e-6 for value, at in found}


def at_time(waves, name, time):
    index = int(abs(waves["time"] - time).argmin())
    return waves[name][index]


def test_retention_figures_agree_with_balloon_at_end_of_sleep(retention_run):
    """held and control_lost from the waveform: the balloon at the end of each sleep carries the value
    stored before it, and a balloon that carries the same level through both sleeps loses one value."""
    values, waves = retention_run
    figures = retention.figures(values)
    ends = sleep_ends()
    kept = {}
    for domain in retention.DOMAINS:
        for value, end in ends.items():
            kept[(domain, value)] = retention.level(at_time(waves, f"v(x{domain}.balloon)", end), VDD)
    held = int(all(kept[("save", value)] == value for value in retention.VALUES))
    lost = int(any(kept[("control", value)] != value for value in retention.VALUES))
    collapse = max(100 * at_time(waves, f"v(vdd_{domain})", end) / VDD
                   for domain in retention.DOMAINS for end in ends.values())
    print(f"retention at {PROCESS}, {VDD} V, {TEMP} C on the extracted cell: {figures}, balloon at the end of "
          f"sleep {kept}")
    assert figures["held"] == held == 1
    assert figures["control_lost"] == lost == 1
    assert figures["vdd_sleep_pct"] == pytest.approx(collapse, rel=0.05, abs=1e-6)


def pwl_sources(text):
    """The bench's PWL sources as {node: [(time, level)]}, levels as shares of their supply."""
    joined = re.sub(r"\n\+", " ", text)
    sources = {}
    for match in re.finditer(r"^V(\w+) (\w+) 0 pwl\(([^)]*)\)", joined, re.MULTILINE):
        fields = match.group(3).replace("{vddao}", "1").replace("{vdd}", "1").split()
        points = [(spice_time(fields[i]), float(fields[i + 1])) for i in range(0, len(fields), 2)]
        sources[match.group(2)] = points
    return sources


def spice_time(text):
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def crossings(points):
    """(time in ns, level) wherever the source passes half its swing, and its start level."""
    start = int(points[0][1] > 0.5)
    events = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 > 0.5) != (v1 > 0.5):
            events.append((round((t0 + (0.5 - v0) / (v1 - v0) * (t1 - t0)) * 1e9, 3), int(v1 > 0.5)))
    return start, events


def model_steps(tmp_path):
    """Q of the Verilog model at each of the bench's measuring times, for the saved and the control flop."""
    text = (BENCHES / "retention.sp").read_text()
    sources = pwl_sources(text)
    checks = re.findall(r"meas tran \{\$domain\}_(\w+?) find v\(q_\{\$domain\}\) at=(\S+)", text)
    assert len(checks) == len(retention.VALUES) * len(retention.STEPS)
    bench = ["module retention_bench;", "  reg D, CLK, SAVE, NRESTORE;", "  wire q_save, q_control;",
             "  rdff_1 xsave (.D(D), .CLK(CLK), .SAVE(SAVE), .NRESTORE(NRESTORE), .Q(q_save));",
             "  rdff_1 xcontrol (.D(D), .CLK(CLK), .SAVE(1'b0), .NRESTORE(NRESTORE), .Q(q_control));"]
    for node, pin in (("d", "D"), ("clk", "CLK"), ("save", "SAVE"), ("nrestore", "NRESTORE")):
        start, events = crossings(sources[node])
        bench.append(f"  initial begin {pin} = {start};")
        last = 0.0
        for time, level in events:
            bench.append(f"    #{time - last:.3f} {pin} = {level};")
            last = time
        bench.append("  end")
    bench.append("  initial begin")
    last = 0.0
    for step, at in checks:
        time = spice_time(at) * 1e9
        bench.append(f'    #{time - last:.3f} $display("save_{step} = %b", q_save); '
                     f'$display("control_{step} = %b", q_control);')
        last = time
    bench += ["    $finish;", "  end", "endmodule"]
    (tmp_path / "bench.v").write_text("\n".join(bench) + "\n")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    subprocess.run(["iverilog", "-o", str(tmp_path / "bench.vvp"), str(tmp_path / "bench.v"),
                    str(ROOT / "verilog" / "mosize.v")], check=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, check=True)
    found = dict(re.findall(r"^(\w+) = ([01xz])$", done.stdout, re.MULTILINE))
    assert len(found) == 2 * len(checks), done.stdout
    return found


def test_model_and_extracted_cell_agree_through_retention_sequence(retention_run, tmp_path):
    values, _ = retention_run
    model = model_steps(tmp_path)
    unknown = []
    for name, word in model.items():
        level = retention.level(values[name], values["supply"])
        if word in "01":
            assert level == int(word), f"{name}: model {word}, extracted cell at {values[name]:.4g} V"
        else:
            # a restore from a balloon that was never written: the model cannot know, the cell must be at a rail
            assert level is not None, f"{name}: extracted cell at {values[name]:.4g} V"
            unknown.append(name)
    assert unknown == ["control_1_restored", "control_0_restored"]


# INPUTS

def test_retention_bench_fails_without_the_cell(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(bench_deck("retention", spice.subcircuits(rendered("inv_1"))), tmp_path / "missing")


def test_retention_bench_fails_on_a_garbled_netlist(tmp_path):
    garbled = schematic_cells().replace("XMN17 balloon SAVE save_n VSS sg13_lv_nmos", "XMN17 balloon SAVE save_n")
    with pytest.raises(spice.SpiceError):
        spice.run(bench_deck("retention", garbled), tmp_path / "garbled")


# CAPACITANCE OF SAVE AND NRESTORE

def gate_area(pin):
    """Gate area in um2 of the devices whose gate is pin, from the rendered schematic."""
    total = 0.0
    for line in rendered("rdff_1").splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] == "M" and fields[2] == pin:
            sizes = dict(field.split("=") for field in fields[6:])
            total += float(sizes["w"].rstrip("u")) * float(sizes["l"].rstrip("u"))
    return total


@pytest.mark.parametrize("corner", ["tt_0p35V_25C", "ss_0p35V_m40C", "tt_1p20V_25C"])
@pytest.mark.parametrize("pin", ["SAVE", "NRESTORE"])
def test_tied_pin_capacitance_scales_with_gate_area(corner, pin):
    """signoff cannot simulate SAVE and NRESTORE under the cell's legal, so their capacitance is held to D's,
    which signoff does simulate, in the ratio of the gate areas that each pin drives."""
    group = liberty.parse((ROOT / "lib" / f"mosize_{corner}.lib").read_text()).one("cell", "rdff_1")
    capacitance = {name: float(group.one("pin", name).attrs["capacitance"]) for name in ("D", pin)}
    expected = capacitance["D"] * gate_area(pin) / gate_area("D")
    print(f"{pin} at {corner}: {capacitance[pin] * 1e3:.3g} fF, D scaled by gate area {expected * 1e3:.3g} fF")
    assert capacitance[pin] == pytest.approx(expected, rel=0.3)


def test_gate_areas_of_the_tied_pins():
    assert gate_area("D") == pytest.approx((0.6 + 2.7) * 0.25)
    assert gate_area("SAVE") == pytest.approx((0.3 + 1.35 + 0.3 + 1.35) * 0.25)
    assert gate_area("NRESTORE") == pytest.approx((0.3 + 1.35 + 0.3 + 0.3 + 1.35) * 0.25)
