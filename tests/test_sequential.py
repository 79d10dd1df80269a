from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from mosizeloop import characterise as ch
from mosizeloop import config as cf
from mosizeloop import kit, liberty, library, logic, spice, verilog
from mosizeloop import sequential as sq
from test_library import CONFIG, CORNER, ROOT, VDD, load, project, schematic_netlist

FLOP = "dff_1"
PORTS = "d clk q vdd vddao 0"


def committed_grid():
    """The slews and loads of the committed tt_0p35V_25C grid, read from inv_1's tables."""
    cell = liberty.read(ROOT / "lib" / f"mosize_{CORNER}.lib").one("cell", "inv_1")
    slews, loads, _ = liberty.table(cell.one("pin", "Y").one("timing"), "cell_rise")
    return slews, loads


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = project(tmp_path_factory.mktemp("flop"))
    (folder / "netlists" / f"{FLOP}.spice").write_text(schematic_netlist(FLOP))
    config = load(folder)
    cell = ch.load_cell(config, FLOP, folder)
    runner = ch.Runner(folder / "build", 2)
    yield folder, cell, library.CornerRun(config, config.corners[0], [], runner, folder, print)
    runner.close()


# SECOND COMPUTATIONS

def far_delays(run, cell, slew, load):
    """CLK-to-Q delays (s) with D far from the edge, and the settling time, from one table point."""
    rise, fall = run.flop_measure(cell, "far", [sq.ClockPoint("far", slew, load, 3e-7)])["far"]
    return {1: rise.delay * 1e-9, 0: fall.delay * 1e-9}, max(rise.settle, fall.settle) * 1e-9


def edges_pwl(start, edges):
    """PWL text of straight ramps that do not overlap, each a (50 % time, ramp), from level start."""
    points, level = [(0.0, start)], start
    for middle, length in edges:
        points += [(middle - length / 2, level), (middle + length / 2, 1 - level)]
        level = 1 - level
    return " ".join(f"{t:.9e} {v * VDD:.6g}" for t, v in points)


def sweep(folder, limit, settle, gaps):
    """Q against time for each gap of a setup or hold, by a timeline of our own and wrdata."""
    clock_ramp, data_ramp = limit.clock_slew / 0.6, limit.data_slew / 0.6
    wide = limit.search.wide
    opened = clock_ramp + 2 * settle
    edge = opened + clock_ramp / 2 + 2 * data_ramp + 2 * settle + wide
    stop = edge + wide + data_ramp + 2 * settle
    clock = edges_pwl(0, [(clock_ramp, clock_ramp), (opened, clock_ramp), (edge, clock_ramp)])
    body = []
    for k, gap in enumerate(gaps):
        if limit.kind == "setup":
            data = [(edge - gap, data_ramp)]
        else:
            data = [(opened + clock_ramp / 2 + data_ramp, data_ramp), (edge + gap, data_ramp)]
        body += [f"alter @vd[pwl] = [ {edges_pwl(1 - limit.level, data)} ]",
                 f"tran {settle / 50:.4e} {stop:.6e} 0 {settle / 50:.4e}",
                 f"wrdata q{k}.txt v(q)", "destroy all"]
    deck = (spice.header("tt", VDD, 25) + schematic_netlist(FLOP) + f"""
Xdut {PORTS} {FLOP}
Vvdd vdd 0 {VDD}
Vvddao vddao 0 {VDD}
Vd d 0 pwl(0 0 1 0)
Vclk clk 0 pwl({clock})
Cq q 0 {limit.load:.6e}
.control
set wr_singlescale
set wr_vecnames
""" + "\n".join(body) + "\n.endc\n.end\n")
    spice.run(deck, folder)
    found = []
    for k in range(len(gaps)):
        table = spice.read_table(folder / f"q{k}.txt")
        time, q = table["time"], table["v(q)"] / VDD
        start = np.searchsorted(time, edge - clock_ramp / 2)
        side = q[start:] > 0.5 if limit.level else q[start:] < 0.5
        crossed = np.inf
        if side.any():
            k = start + int(np.argmax(side))
            crossed = np.interp(0.5, sorted(q[k - 1:k + 1]), time[k - 1:k + 1][::1 if limit.level else -1]) - edge
        found.append((crossed, q[-1]))
    return found


def brute_force(folder, limit, settle):
    """The shortest passing gap, from nine gaps across the bracket and seven more inside the step where
    the flop starts to fail. The delay with D far is the one at the widest gap."""
    wide = limit.search.wide

    def passes(results, far):
        right = [(end > 1 - sq.STORED) if limit.level else (end < sq.STORED) for _, end in results]
        return [ok and delay <= sq.PUSH_OUT * far for ok, (delay, _) in zip(right, results)]

    coarse = list(np.linspace(-wide, wide, 9))
    results = sweep(folder / "coarse", limit, settle, coarse)
    far = results[-1][0]
    passed = passes(results, far)
    assert passed[-1] and not passed[0], (limit.search.arc, passed)
    last_fail = max(k for k, ok in enumerate(passed) if not ok)
    fine = list(np.linspace(coarse[last_fail], coarse[last_fail + 1], 9)[1:-1])
    fine_passed = passes(sweep(folder / "fine", limit, settle, fine), far)
    shortest = coarse[last_fail + 1]
    for gap, ok in reversed(list(zip(fine, fine_passed))):
        if not ok:
            break
        shortest = gap
    return shortest


@pytest.fixture(scope="module")
def searched(bench):
    """Setup and hold of both D edges at the committed grid's fastest D slew, its slowest CLK slew and its
    middle load, by the characteriser's bisection and by brute force."""
    folder, cell, run = bench
    slews, loads = committed_grid()
    fast, slow, middle = slews[0] * 1e-9, slews[-1] * 1e-9, loads[len(loads) // 2] * 1e-12
    delays, settle = far_delays(run, cell, slow, middle)
    chosen = [limit for limit in sq.limits(cell, "test", [fast, slow], middle, lambda s: settle,
                                           lambda s, level: delays[level])
              if limit.kind in ("setup", "hold") and (limit.data_slew, limit.clock_slew) == (fast, slow)]
    assert len(chosen) == 4
    run.flop_search(cell, chosen)
    with ThreadPoolExecutor(max_workers=2) as pool:
        brute = list(pool.map(lambda n: brute_force(folder / f"brute{n}", chosen[n], settle), range(len(chosen))))
    return {(limit.kind, moving_edge(limit)): (limit.search.value, value, limit.search.wide, limit.edge)
            for limit, value in zip(chosen, brute)}


def moving_edge(limit):
    """The edge that D makes at the gap in sweep(), to the stored level for setup and away from it for hold."""
    to = limit.level if limit.kind == "setup" else 1 - limit.level
    return "rise" if to else "fall"


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_bisection_against_brute_force(searched, kind):
    # Both stop at the shortest passing gap they tried, one step of 1/64 of the bracket above the limit at
    # most, and the sweep's fine step is the same, so they agree within that step and a margin for time steps.
    wide = searched[(kind, "rise")][2]
    tolerance = 1.5 * 2 * wide / 2 ** sq.SEARCH_STEPS
    rise, fall = searched[(kind, "rise")], searched[(kind, "fall")]
    assert abs(rise[1] - fall[1]) > 2 * tolerance, (kind, rise, fall)
    for edge, (bisected, brute, _, labelled) in (("rise", rise), ("fall", fall)):
        assert labelled == edge
        assert bisected == pytest.approx(brute, abs=tolerance), (kind, edge, bisected, brute)


# FAILING SEARCHES

# Q held at a rail by a resistor, which stores 1 at any gap when tied high and never when tied low
TIED = """.subckt dff_1 D CLK Q VDD VDDAO VSS
R1 Q {rail} 1k
R2 D VSS 1meg
R3 CLK VSS 1meg
.ends
"""


def tiny_table():
    slews, loads = [3.5, 58.0], [0.003, 0.013, 0.05]
    delays = [[40.0, 50.0, 80.0], [70.0, 80.0, 110.0]]
    return ch.Table(slews, loads, rise_delay=delays, fall_delay=delays)


@pytest.mark.parametrize("rail, message", [
    ("VSS", r"the flop never stores, not even at the widest gap of [\d.]+ ns \(bracket -[\d.]+ ns to [\d.]+ ns\)"),
    ("VDD", r"the flop stores even at the narrowest gap of -[\d.]+ ns, so the bracket is wrong "
            r"\(bracket -[\d.]+ ns to [\d.]+ ns\)"),
], ids=["never", "always"])
def test_search_fails_on_a_flop_that_never_or_always_stores(bench, tmp_path, rail, message):
    folder, _, run = bench
    path = folder / "netlists" / f"{FLOP}.spice"
    kept = path.read_text()
    try:
        path.write_text(TIED.format(rail=rail))
        cell = ch.load_cell(run.config, FLOP, folder)
    finally:
        path.write_text(kept)
    arc = r"setup_rising of D \(rise\) against CLK, D slew 3.5 ns, CLK slew 3.5 ns"
    with pytest.raises(ch.CharacteriseError, match=rf"^dff_1 at {CORNER}: {arc}: {message}$"):
        run.flop_limits(cell, tiny_table(), lambda slew: 1e-7)


def planted(threshold, steps=sq.SEARCH_STEPS):
    """A search over 2 ns whose flop stores at every gap from threshold up."""
    search = sq.Search("dff_1 at test", "setup", -1e-9, 1e-9, steps)
    search.bracket(search.narrow >= threshold, search.wide >= threshold)
    while not search.done:
        gap = search.next()
        search.take(gap, gap >= threshold)
    return search.value


@pytest.mark.parametrize("threshold", [-0.99e-9, -0.13e-9, 0.0, 0.4e-9, 0.95e-9])
def test_bisection_ends_on_the_least_passing_gap(threshold):
    value = planted(threshold)
    assert threshold <= value < threshold + 2e-9 / 2 ** sq.SEARCH_STEPS


@pytest.mark.parametrize("threshold, message", [(1.5e-9, "never stores"), (-1.5e-9, "bracket is wrong"),
                                                (0.99e-9, "stores only in the last step")])
def test_planted_bracket_fails(threshold, message):
    with pytest.raises(ch.CharacteriseError, match=rf"dff_1 at test: setup: .*{message}.* \(bracket -1 ns to 1 ns\)"):
        planted(threshold)


def test_unfinished_search_has_no_value():
    search = sq.Search("dff_1 at test", "setup", -1e-9, 1e-9)
    search.bracket(False, True)
    with pytest.raises(ch.CharacteriseError, match="after 0 of 6 steps"):
        search.value


# PICKS

def finished(value):
    search = sq.Search("dff_1 at test", "width", 0.0, 1.0, steps=0)
    search.bracket(False, True)
    search.passing = value
    return search


@pytest.mark.parametrize("order", [1, -1])
def test_pulse_width_is_the_longer_of_both_levels(bench, order):
    _, cell, _ = bench
    slews = [3.5e-9, 58e-9]
    found = sq.limits(cell, "test", slews, 1e-14, lambda slew: 1e-7, lambda slew, level: 5e-8)
    widths = {("high", 3.5e-9): (20e-9, 31e-9), ("high", 58e-9): (90e-9, 70e-9),
              ("low", 3.5e-9): (44e-9, 25e-9), ("low", 58e-9): (60e-9, 88e-9)}
    for limit in found:
        if limit.kind in ("high", "low"):
            pair = widths[(limit.kind, limit.clock_slew)][::order]
            limit.search = finished(pair[limit.level])
        else:
            limit.search = finished(1e-9)
    limits = sq.collect(found, slews)
    assert limits.pulse["rise"] == pytest.approx([31.0, 90.0])
    assert limits.pulse["fall"] == pytest.approx([44.0, 88.0])


@pytest.mark.parametrize("rise, fall", [(60.0, 45.0), (45.0, 60.0)])
def test_far_delay_takes_the_edge_that_stores_the_level(rise, fall):
    table = ch.Table([3.5, 58.0], [0.003, 0.013, 0.05],
                     rise_delay=[[1.0, rise, 2.0], [3.0, rise + 10, 4.0]],
                     fall_delay=[[5.0, fall, 6.0], [7.0, fall + 10, 8.0]])
    delay_of = sq.far_delay(table)
    assert delay_of(3.5e-9, 1) == pytest.approx(rise * 1e-9)
    assert delay_of(3.5e-9, 0) == pytest.approx(fall * 1e-9)
    assert delay_of(58e-9, 1) == pytest.approx((rise + 10) * 1e-9)
    assert delay_of(58e-9, 0) == pytest.approx((fall + 10) * 1e-9)


def test_quiet_edges_are_named_by_what_is_held(bench):
    _, cell, _ = bench
    assert [sq.quiet_when(cell, held) for held in ("low", "high", "open")] == ["!D&!Q", "D&Q", "!CLK"]


def test_limit_edges_follow_the_pin_that_moves(bench):
    _, cell, _ = bench
    found = sq.limits(cell, "test", [3.5e-9, 58e-9], 1e-14, lambda slew: 1e-7, lambda slew, level: 5e-8)
    edges = {(limit.kind, limit.level): limit.edge for limit in found}
    assert edges == {("setup", 1): "rise", ("setup", 0): "fall", ("hold", 1): "fall", ("hold", 0): "rise",
                     ("high", 1): "rise", ("high", 0): "rise", ("low", 1): "fall", ("low", 0): "fall"}


# NETLISTS

def flop_project(folder, text):
    """A project whose configuration lists dff_1 beside inv_1, with text as dff_1's netlist, or none."""
    folder = project(folder)
    config = CONFIG.replace('kind = "cells"', 'kind = "models"').replace('["inv_1", "nand2_1"]', '["inv_1", "dff_1"]')
    config = config.replace('kit = "KIT"', f'kit = "{kit.KIT}"')
    (folder / "signoff" / "flop.toml").write_text(config)
    if text is not None:
        (folder / "netlists" / f"{FLOP}.spice").write_text(text)
    return folder, cf.load("signoff/flop.toml", folder)


@pytest.mark.parametrize("text, message", [
    (None, r"dff_1: netlist missing"),
    (".subckt dff_1 D CLK Q VDD VDDAO VSS\nX0 Q D VSS VSS sg13_lv_nmos w=0.3u l=0.25u\n", "no complete"),
    (".subckt dff_1 D CLK Q VDD VDDAO VSS\nalways @(posedge CLK) Q <= D\n.ends\n", "not a netlist line"),
    (".subckt dff_1 D Q VDD VDDAO VSS\nR1 Q D 1k\n.ends\n",
     r"a flop with inputs \['CLK', 'D'\] has input ports \['D'\]"),
])
def test_garbled_or_missing_flop_netlist_fails(tmp_path, text, message):
    folder, config = flop_project(tmp_path, text)
    with pytest.raises(ch.CharacteriseError, match=message):
        library.characterise(config, None, None, 1, folder, folder / "build", print, "test")
    assert not list((folder / "build").rglob("*.lib"))


def test_nets_of_a_netlist_with_continuations():
    text = """* extracted
.subckt dff_1 D CLK Q VDD VDDAO VSS
X0 a_1# CLK VSS VSS sg13_lv_nmos
+ w=0.3u l=0.25u
X1 Q a_1# VDD VDDAO sg13_lv_pmos w=1u l=0.25u
C0 a_1# VSS 0.2f
R0 Q q_2 12.5
.ends
"""
    assert sq.nets(text, FLOP) == ["a_1#", "CLK", "VSS", "Q", "VDD", "VDDAO", "q_2"]
    assert sq.nets(text, FLOP, gates=True) == ["CLK", "a_1#"]


def test_operating_points_start_only_from_gate_nets():
    """A node between two series devices gets no nodeset, and the output always does."""
    netlist = """.subckt dff_1 D CLK Q VDD VDDAO VSS
X0 stack CLK VSS VSS sg13_lv_nmos w=0.3u l=0.25u
X1 inner D stack VSS sg13_lv_nmos w=0.3u l=0.25u
X2 Q inner VDD VDDAO sg13_lv_pmos w=1u l=0.25u
.ends
"""
    cell = ch.Cell("dff_1", netlist, ["D", "CLK", "Q", "VDD", "VDDAO", "VSS"], {"Q": None}, ["D", "CLK"], [],
                   logic.FLOPS["dff_1"])
    assert sq.held_nodes(cell) == ["xdut.inner", "q"]


def test_leakage_walk_reaches_every_state(bench):
    """The level of each pin at each read time, counted from the edges, and Q from the last rising CLK edge."""
    _, cell, _ = bench
    point = sq.HoldPoint("walk", 10e-9, 50e-9, sq.states(cell), [])
    clock, data, read, stop = point.walk(cell)

    def level(edges, t):
        return sum(1 for middle, length in edges if middle + length / 2 <= t) % 2

    assert len(read) == 8 and max(read.values()) < stop
    for index, t in read.items():
        rises = [middle for k, (middle, _) in enumerate(clock) if k % 2 == 0 and middle < t]
        stored = level(data, rises[-1])
        assert point.states[index] == {"CLK": level(clock, t), "D": level(data, t), "Q": stored}
        # every edge before the reading has ended a settling time earlier, and none after has begun
        for middle, length in clock + data:
            assert t - (middle + length / 2) >= 50e-9 or middle - length / 2 > t


# LIBERTY AND VERILOG

def written(cell, cell_name=FLOP):
    """A made-up result for the flop, every figure apart from the others, as Liberty and Verilog text."""
    slews, loads = [1.0, 2.0, 3.0], [0.01, 0.02, 0.03]
    table = ch.Table(slews, loads)
    for name, base in (("rise_delay", 10), ("fall_delay", 20), ("rise_slew", 30), ("fall_slew", 40),
                       ("rise_energy", 50), ("fall_energy", 60)):
        setattr(table, name, [[base + i + 0.1 * j for j in range(3)] for i in range(3)])
    result = library.CellResult(cell, {"VDD": VDD, "VDDAO": VDD, "VSS": 0.0}, 38.1)
    result.tables = {cell.arcs[0]: table}
    result.limits = sq.Limits([1.0, 3.0], {"rise": [[1.1, 1.2], [1.3, 1.4]], "fall": [[2.1, 2.2], [2.3, 2.4]]},
                              {"rise": [[-3.1, 3.2], [3.3, 3.4]], "fall": [[-4.1, 4.2], [4.3, 4.4]]},
                              {"rise": [5.1, 5.2], "fall": [6.1, 6.2]})
    result.passive = {("CLK", "!D&!Q"): (slews, [0.1, 0.2, 0.3], [0.4, 0.5, 0.6]),
                      ("CLK", "D&Q"): (slews, [0.7, 0.8, 0.9], [1.0, 1.1, 1.2]),
                      ("D", "!CLK"): (slews, [1.3, 1.4, 1.5], [1.6, 1.7, 1.8])}
    result.capacitance = {"D": (0.003, 0.0031), "CLK": (0.011, 0.012), "SAVE": (0.004, 0.0041),
                          "NRESTORE": (0.005, 0.0051)}
    result.leakage = [(cell.flop.with_tied(state), 0.03 + 0.001 * n) for n, state in enumerate(sq.states(cell))]
    corner = cf.Corner(CORNER, "tt", VDD, 25)
    text = liberty.library_text("test", "test", corner, result.voltages, [result], "test")
    return result, liberty.parse(text).one("cell", cell_name), "\n".join(verilog.module_lines(result))


def test_liberty_of_the_flop(bench):
    _, cell, _ = bench
    result, group, _ = written(cell)
    state = group.one("ff")
    assert state.args == ["IQ", "IQN"] and state.attrs == {"next_state": "D", "clocked_on": "CLK"}
    assert group.one("pin", "CLK").attrs["clock"] == "true"
    assert group.one("pin", "Q").attrs["function"] == "IQ"
    assert {g.attrs["when"] for g in group.find("leakage_power")} == {logic.when(s) for s in sq.states(cell)}
    timing = group.one("pin", "Q").one("timing")
    assert (timing.attrs["timing_type"], timing.attrs["timing_sense"]) == ("rising_edge", "non_unate")
    checks = {t.attrs["timing_type"]: t for t in group.one("pin", "D").find("timing")}
    for kind, tables in (("setup_rising", result.limits.setup), ("hold_rising", result.limits.hold)):
        for edge in ("rise", "fall"):
            slews, clocks, values = liberty.table(checks[kind], f"{edge}_constraint")
            assert slews == clocks == result.limits.slews
            # index_1 is D's slew and index_2 the clock's, so row 0 column 1 is a fast D against a slow CLK
            assert values == tables[edge]
    width = group.one("pin", "CLK").one("timing")
    assert width.attrs["timing_type"] == "min_pulse_width"
    assert liberty.table(width, "rise_constraint")[2] == [[5.1, 5.2]]
    assert liberty.table(width, "fall_constraint")[2] == [[6.1, 6.2]]
    powers = {g.attrs["when"]: g for g in group.one("pin", "CLK").find("internal_power")}
    assert liberty.table(powers["D&Q"], "fall_power")[2] == [[1.0, 1.1, 1.2]]


def test_specify_entries_of_the_flop(bench):
    _, cell, _ = bench
    _, _, text = written(cell)
    assert "(posedge CLK => (Q +: D)) = (11.1, 21.1);" in text
    assert "$setuphold(posedge CLK, posedge D, 1.1, -3.1);" in text
    assert "$setuphold(posedge CLK, negedge D, 2.1, -4.1);" in text
    assert "$width(posedge CLK, 5.1);" in text and "$width(negedge CLK, 6.1);" in text
    assert "always @(posedge CLK) IQ <= D;" in text and "assign Q = IQ;" in text


# FLOP WITH TIED PINS

RETENTION_PORTS = ["D", "CLK", "SAVE", "NRESTORE", "Q", "VDD", "VDDAO", "VSS"]


def retention_cell(ports=RETENTION_PORTS):
    netlist = f".subckt rdff_1 {' '.join(ports)}\nX0 Q D VSS VSS sg13_lv_nmos w=0.3u l=0.25u\n.ends\n"
    signals = [p for p in ports if p not in logic.SUPPLIES]
    functions = {"Q": logic.Function("IQ")}
    return ch._flop_cell("rdff_1", netlist, ports, functions, [p for p in signals if p != "Q"],
                         logic.FLOPS["rdff_1"])


def test_tied_pins_carry_their_when_on_every_timing_and_state():
    cell = retention_cell()
    _, group, _ = written(cell, "rdff_1")
    condition = "NRESTORE&!SAVE"
    groups = group.one("pin", "Q").find("timing") + group.one("pin", "Q").find("internal_power")
    groups += group.one("pin", "D").find("timing") + group.one("pin", "CLK").find("timing")
    assert len(groups) == 5
    assert all(g.attrs["when"] == condition for g in groups)
    assert all(g.attrs["sdf_cond"] == condition for g in groups if g.kind == "timing")
    leakage = [g.attrs["when"] for g in group.find("leakage_power")]
    assert len(leakage) == 8 and all(when.endswith("&" + condition) for when in leakage)
    assert [sq.quiet_when(cell, held) for held in ("open", "low", "high")] == [
        "!CLK&" + condition, "!D&!Q&" + condition, "D&Q&" + condition]
    for pin in ("SAVE", "NRESTORE"):
        assert group.one("pin", pin).attrs["direction"] == "input"
        assert float(group.one("pin", pin).attrs["capacitance"]) > 0
        assert not group.one("pin", pin).find("timing")


def test_plain_flop_has_no_when_on_its_arcs(bench):
    _, cell, _ = bench
    _, group, _ = written(cell)
    assert "when" not in group.one("pin", "Q").one("timing").attrs


def test_model_of_the_retention_flop_has_its_own_balloon():
    _, _, text = written(retention_cell(), "rdff_1")
    assert "module rdff_1 (D, CLK, SAVE, NRESTORE, Q);" in text
    assert "wire enabled = NRESTORE & ~SAVE;" in text
    assert "always @(posedge CLK) if (NRESTORE) IQ <= D;" in text
    assert "always @(SAVE or IQ) if (SAVE) balloon <= IQ;" in text
    assert "always @(NRESTORE or balloon) if (!NRESTORE) IQ <= balloon;" in text
    assert "if (enabled) (posedge CLK => (Q +: D)) = (11.1, 21.1);" in text
    assert "$setuphold(posedge CLK &&& enabled, posedge D, 1.1, -3.1);" in text
    assert "$width(negedge CLK &&& enabled, 6.1);" in text


def test_retention_flop_without_its_restore_port_fails():
    with pytest.raises(ch.CharacteriseError, match="NRESTORE"):
        retention_cell([p for p in RETENTION_PORTS if p != "NRESTORE"])


def test_leakage_states_leave_tied_pins_out():
    cell = retention_cell()
    assert [list(state) for state in sq.states(cell)] == [["CLK", "D", "Q"]] * 8
