import argparse
import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import dcstart, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
CELL = "dff_1"
PROCESS, VDD, TEMP = "ss", 0.35, -40.0
CORNER = "ss_0p35V_m40C"
MAX_WORKERS = 3
GENERATOR = "# written by python -m mosizeloop.flopsize"

# Strengths are multiples of inv_1's devices; the feedback devices keep inv_1's widths.
CLOCK_STRENGTHS = (1, 2)
INPUT_STRENGTHS = (1, 2)
FEEDBACK_LENGTHS_UM = (0.25, 0.35, 0.5)

# 32 kHz clock, times in us
PERIOD_US = 31.25
HALF_US = PERIOD_US / 2
D_RISE_US = PERIOD_US + 1.75
D_FALL_US = 2 * PERIOD_US + 1.75
STOP_US = 3 * PERIOD_US
INPUT_RAMP_NS = 100
# the last half of each hold phase, where a drifting feedback node is furthest from its rail
HOLDS = (
    ("master_high", "master", HALF_US, PERIOD_US, "high"),
    ("slave_low", "slave", PERIOD_US, PERIOD_US + HALF_US, "low"),
    ("master_low", "master", PERIOD_US + HALF_US, 2 * PERIOD_US, "low"),
    ("slave_high", "slave", 2 * PERIOD_US, 2 * PERIOD_US + HALF_US, "high"),
)

# SELECTION
DRIFT_LIMIT_PCT = 5.0

COLUMNS = ("clock_strength", "input_strength", "l_feedback", "gate_area_um2",
           "tcq_rise_ns", "tcq_fall_ns", "master_rise_ns", "master_fall_ns",
           "clock_b_rise_ns", "clock_b_fall_ns", "clk_rise_ns", "clk_fall_ns",
           "drift_pct", "drift_where", "overhead_ns", "failure", "verdict")
NUMERIC = ("clock_strength", "input_strength", "l_feedback", "gate_area_um2",
           "tcq_rise_ns", "tcq_fall_ns", "master_rise_ns", "master_fall_ns",
           "clock_b_rise_ns", "clock_b_fall_ns", "clk_rise_ns", "clk_fall_ns", "drift_pct", "overhead_ns")


class FlopsizeError(RuntimeError):
    pass


# CANDIDATES

def base_sizes(root=ROOT):
    inverter = sizing.load(Path(root) / "cells" / "inv_1" / "sizing.toml")
    return {k: inverter[k] for k in ("wn", "ln", "wp", "lp")}


def candidate_sizes(base, clock_strength, input_strength, l_feedback):
    wn, wp = base["wn"], base["wp"]
    sizes = dict(base)
    sizes.update({
        "wn_clock": clock_strength * wn, "wp_clock": clock_strength * wp,
        "wn_input": input_strength * wn, "wp_input": input_strength * wp,
        "wn_pass": wn, "wp_pass": wp, "l_pass": base["ln"],
        "wn_feedback": wn, "wp_feedback": wp, "l_feedback": l_feedback,
    })
    return {k: sizing.check_size(k, v) for k, v in sizes.items()}


def gate_area(sizes):
    """Gate area of the 22 devices in um2, as the CDL template counts them."""
    pairs = [("wn_clock", "ln"), ("wp_clock", "lp"), ("wn_input", "ln"), ("wp_input", "lp")]
    pairs += [("wn_pass", "l_pass"), ("wp_pass", "l_pass")] * 2
    pairs += [("wn_feedback", "l_feedback"), ("wp_feedback", "l_feedback")] * 4
    pairs += [("wn", "ln"), ("wp", "lp")] * 3
    return sum(sizes[w] * sizes[l] for w, l in pairs)


def candidates(root=ROOT):
    base = base_sizes(root)
    for clock, data, length in itertools.product(CLOCK_STRENGTHS, INPUT_STRENGTHS, FEEDBACK_LENGTHS_UM):
        yield (clock, data, length), candidate_sizes(base, clock, data, length)


# BENCH

def netlists(root, sizes):
    text = spice.subcircuits(sizing.render_cdl(Path(root) / "cells" / CELL / f"{CELL}.cdl", sizes))
    for helper in ("inv_1", "buf_2"):
        folder = Path(root) / "cells" / helper
        text += spice.subcircuits(sizing.render_cdl(folder / f"{helper}.cdl", sizing.load(folder / "sizing.toml")))
    return text


def _pwl_us(points, low, high):
    pairs = [f"{t}u {high if level else low}" for t, level in points]
    return "pwl(" + " ".join(pairs) + ")"


def _square(edges_us, start_level):
    """Level steps at each edge time, each a straight ramp of INPUT_RAMP_NS."""
    points, level = [(0, start_level)], start_level
    for t in edges_us:
        points.append((t, level))
        level = 1 - level
        points.append((round(t + INPUT_RAMP_NS / 1000, 6), level))
    return points


def bench(root, sizes, process=PROCESS, vdd=VDD, temp=TEMP):
    """Flop driven by buf_2 on CLK and D, loading three inv_1, beside a copy with its master held open."""
    clock_edges = [HALF_US * k for k in range(1, 6)]
    data_edges = [D_RISE_US, D_FALL_US]
    clock = _pwl_us(_square(clock_edges, 0), 0, vdd)
    data = _pwl_us(_square(data_edges, 0), 0, vdd)
    mid, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    rise_edge, fall_edge = 2, 3
    lines = [spice.header(process, vdd, temp, f"{CELL} sizing bench").rstrip("\n"), netlists(root, sizes).rstrip("\n")]
    lines += [
        f"Vdd vdd 0 {vdd}",
        f"Vclock_in clock_in 0 {clock}",
        f"Vdata_in data_in 0 {data}",
        "Xclock clock_in clk vdd vdd 0 buf_2",
        "Xdata data_in d vdd vdd 0 buf_2",
        "Xdut d clk q vdd vdd 0 dff_1",
        "Xload1 q load1 vdd vdd 0 inv_1",
        "Xload2 q load2 vdd vdd 0 inv_1",
        "Xload3 q load3 vdd vdd 0 inv_1",
        "* master held open",
        "Xdata_open data_in d_open vdd vdd 0 buf_2",
        "Xopen d_open 0 q_open vdd vdd 0 dff_1",
        "Xopen_load1 q_open open_load1 vdd vdd 0 inv_1",
        "Xopen_load2 q_open open_load2 vdd vdd 0 inv_1",
        "Xopen_load3 q_open open_load3 vdd vdd 0 inv_1",
        ".control",
        f"tran 1n {STOP_US}u 0 5n",
        f"meas tran m_tcq_rise trig v(clk) val={mid} rise={rise_edge} targ v(q) val={mid} td={(rise_edge * 2 - 1) * HALF_US}u rise=1",
        f"meas tran m_tcq_fall trig v(clk) val={mid} rise={fall_edge} targ v(q) val={mid} td={(fall_edge * 2 - 1) * HALF_US}u fall=1",
        f"meas tran m_master_rise trig v(d_open) val={mid} rise=1 targ v(xopen.master_b) val={mid} td={D_RISE_US}u rise=1",
        f"meas tran m_master_fall trig v(d_open) val={mid} fall=1 targ v(xopen.master_b) val={mid} td={D_FALL_US}u fall=1",
        f"meas tran m_clock_b_fall trig v(xdut.clock_b) val={high} fall={rise_edge} "
        f"targ v(xdut.clock_b) val={low} fall={rise_edge}",
        f"meas tran m_clock_b_rise trig v(xdut.clock_b) val={low} rise={rise_edge} "
        f"targ v(xdut.clock_b) val={high} rise={rise_edge}",
        f"meas tran m_clk_rise trig v(clk) val={low} rise={rise_edge} targ v(clk) val={high} rise={rise_edge}",
        f"meas tran m_clk_fall trig v(clk) val={high} fall={rise_edge} targ v(clk) val={low} fall={rise_edge}",
    ]
    figures = ["tcq_rise", "tcq_fall", "master_rise", "master_fall", "clock_b_fall", "clock_b_rise",
               "clk_rise", "clk_fall"]
    for name, node, start, stop, level in HOLDS:
        window = f"from={start + HALF_US / 2}u to={stop}u"
        if level == "low":
            lines.append(f"meas tran m_{name} max v(xdut.{node}) {window}")
        else:
            lines.append(f"meas tran {name}_level min v(xdut.{node}) {window}")
            lines.append(f"let m_{name} = {vdd} - {name}_level")
        figures.append(name)
    lines += [f"echo \"{name} = $&m_{name}\"" for name in figures]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", figures


def measure(root, sizes, folder, process=PROCESS, vdd=VDD, temp=TEMP):
    deck, figures = bench(root, sizes, process, vdd, temp)
    values = spice.printed(spice.run(deck, folder), figures)
    holds = [name for name, *_ in HOLDS]
    ns = {k: values[k] * 1e9 for k in figures if k not in holds}
    drifts = {k: 100 * values[k] / vdd for k in holds}
    return ns, drifts


# SELECTION

def worst_drift(drifts):
    """Largest drift in % of VDD and the hold phase where it lies; ties go to the first listed."""
    if not drifts:
        raise FlopsizeError("no hold phase measured")
    where = max(drifts, key=lambda k: drifts[k])
    return drifts[where], where


def row_for(key, sizes, ns, drifts):
    clock, data, length = key
    drift, where = worst_drift(drifts)
    row = {
        "clock_strength": clock, "input_strength": data, "l_feedback": length,
        "gate_area_um2": round(gate_area(sizes), 4),
        "tcq_rise_ns": ns["tcq_rise"], "tcq_fall_ns": ns["tcq_fall"],
        "master_rise_ns": ns["master_rise"], "master_fall_ns": ns["master_fall"],
        "clock_b_rise_ns": ns["clock_b_rise"], "clock_b_fall_ns": ns["clock_b_fall"],
        "clk_rise_ns": ns["clk_rise"], "clk_fall_ns": ns["clk_fall"],
        "drift_pct": drift, "drift_where": where,
        "overhead_ns": max(ns["tcq_rise"], ns["tcq_fall"]) + max(ns["master_rise"], ns["master_fall"]),
        "failure": "",
    }
    row["verdict"] = verdict(row)
    return row


def verdict(row):
    """Why a row is out, or 'kept'."""
    reasons = []
    if row["drift_pct"] > DRIFT_LIMIT_PCT:
        reasons.append(f"feedback drift {row['drift_pct']:.2f} % over {DRIFT_LIMIT_PCT} %")
    if row["clock_b_rise_ns"] > row["clk_rise_ns"] or row["clock_b_fall_ns"] > row["clk_fall_ns"]:
        reasons.append("clock_b edge slower than the CLK edge from buf_2")
    return "; ".join(reasons) or "kept"


def choose(rows):
    """Least clock-to-Q plus setup among kept rows, then least gate area."""
    kept = [r for r in rows if r["verdict"] == "kept"]
    if not kept:
        raise FlopsizeError("no candidate meets the drift and clock-edge rules")
    return min(kept, key=lambda r: (round(r["overhead_ns"], 1), r["gate_area_um2"]))


# TABLE

def write_table(path, rows):
    dcstart.write_table(path, rows, GENERATOR, COLUMNS)


def read_table(path):
    try:
        return dcstart.load_table(path, COLUMNS, NUMERIC)
    except dcstart.DcstartError as error:
        raise FlopsizeError(str(error)) from None


def write_sizing(path, sizes):
    lines = [GENERATOR, "[sizes]"]
    lines += [f"{k} = {v:g}" for k, v in sizes.items()]
    path.write_text("\n".join(lines) + "\n")


def sizes_of(row, root=ROOT):
    return candidate_sizes(base_sizes(root), int(row["clock_strength"]), int(row["input_strength"]),
                           float(row["l_feedback"]))


# COMMAND

def sweep(root, out, jobs):
    def one(item):
        key, sizes = item
        folder = Path(out) / "run" / "_".join(f"{v:g}" for v in key)
        try:
            ns, drifts = measure(root, sizes, folder)
        except spice.SetupError:
            raise
        except spice.SpiceError as error:
            clock, data, length = key
            return {"clock_strength": clock, "input_strength": data, "l_feedback": length,
                    "gate_area_um2": round(gate_area(sizes), 4), "failure": str(error), "verdict": "failed"}
        return row_for(key, sizes, ns, drifts)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, candidates(root)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mosizeloop.flopsize")
    parser.add_argument("--from-table", action="store_true", help="choose again from data/flopsize/dff_1.csv")
    parser.add_argument("--jobs", type=int, default=MAX_WORKERS)
    args = parser.parse_args(argv)
    table = ROOT / "data" / "flopsize" / f"{CELL}.csv"
    try:
        if args.from_table:
            rows = read_table(table)
        else:
            rows = sweep(ROOT, ROOT / "build" / "flopsize", args.jobs)
            write_table(table, rows)
        best = choose([r for r in rows if not r["failure"]])
    except (FlopsizeError, spice.SpiceError, sizing.SizingError) as error:
        print(f"flopsize: {error}", file=sys.stderr)
        return 2
    for row in rows:
        if row["failure"]:
            print(f"{row['clock_strength']:g}x clock, {row['input_strength']:g}x input, "
                  f"l_feedback {row['l_feedback']:g}: failed: {row['failure']}")
            continue
        print(f"{row['clock_strength']:g}x clock, {row['input_strength']:g}x input, l_feedback {row['l_feedback']:g}: "
              f"tcq {row['tcq_rise_ns']:.0f}/{row['tcq_fall_ns']:.0f} ns, D to master_b "
              f"{row['master_rise_ns']:.0f}/{row['master_fall_ns']:.0f} ns, drift {row['drift_pct']:.2f} % "
              f"({row['drift_where']}), {row['verdict']}")
    path = ROOT / "cells" / CELL / "sizing.toml"
    write_sizing(path, sizes_of(best))
    print(f"chose {best['clock_strength']:g}x clock, {best['input_strength']:g}x input, "
          f"l_feedback {best['l_feedback']:g}; wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
