import argparse
import csv
import itertools
import math
import re
import shutil
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from . import sizing, spice, vtc

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "mosize.limits.toml"

# GRID AND LAYOUT LIMITS
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5)
NMOS_WIDTHS_UM = (0.15, 0.2, 0.3)
PMOS_WIDTHS_UM = tuple(round(0.15 + 0.05 * step, 3) for step in range(26))
MAX_WN_UM = 0.77
MAX_WP_UM = 1.40
MAX_L_UM = 0.50
CAP = 400
MAX_WORKERS = 3

# SELECTION
MARGIN_PCT = 5.0
SPEED_CONDITION = ("ss_0p35V_m40C", -40.0)
# The starting sizes were chosen at these corners' nine conditions, before ss_0p3325V_m40C joined the
# specification. Its DC rows are judged by signoff on the drawn cells, and the table stays reproducible.
CORNERS = ("tt_0p35V_25C", "ss_0p35V_m40C", "tt_1p20V_25C")

COLUMNS = (
    "wn", "ln", "wp", "lp", "gate_area_um2", "conditions",
    "vm_pct", "vm_where", "nmh_pct", "nmh_where", "nml_pct", "nml_where", "gain",
    "ipd_na", "ipu_na", "failure", "verdict",
)
NUMERIC = ("wn", "ln", "wp", "lp", "gate_area_um2", "conditions",
           "vm_pct", "nmh_pct", "nml_pct", "gain", "ipd_na", "ipu_na")


class DcstartError(RuntimeError):
    pass


@dataclass(frozen=True)
class Topology:
    inputs: tuple
    output: str
    inverting: bool
    sweeps: dict
    side: str
    pull_down: tuple
    pull_up: tuple


# sweeps name the inputs driven together by the sweep, the others sit at the side level;
# pull_down and pull_up give the input levels under which the output is held at VDD or 0
# to measure the worst conducting path of that network
TOPOLOGIES = {
    "inv_1": Topology(("A",), "Y", True, {"a": ("A",)}, "vdd",
                      ({"A": "vdd"},), ({"A": "0"},)),
    "buf_2": Topology(("A",), "X", False, {"a": ("A",)}, "vdd",
                      ({"A": "0"},), ({"A": "vdd"},)),
    "nand2_1": Topology(("A", "B"), "Y", True, {"a": ("A",), "b": ("B",), "ab": ("A", "B")}, "vdd",
                        ({"A": "vdd", "B": "vdd"},), ({"A": "0", "B": "vdd"}, {"A": "vdd", "B": "0"})),
}


def topology(cell):
    if cell not in TOPOLOGIES:
        raise DcstartError(f"no DC start for cell {cell!r}; known: {', '.join(sorted(TOPOLOGIES))}")
    return TOPOLOGIES[cell]


# CANDIDATES

def layout_problems(sizes):
    problems = []
    for name in ("wn", "ln", "wp", "lp"):
        if name not in sizes:
            problems.append(f"{name} missing")
            continue
        try:
            sizing.check_size(name, sizes[name])
        except sizing.SizingError as error:
            problems.append(str(error))
    if problems:
        return problems
    if sizes["wn"] > MAX_WN_UM + 1e-9:
        problems.append(f"wn {sizes['wn']} over {MAX_WN_UM} um")
    if sizes["wp"] > MAX_WP_UM + 1e-9:
        problems.append(f"wp {sizes['wp']} over {MAX_WP_UM} um")
    for name in ("ln", "lp"):
        if sizes[name] > MAX_L_UM + 1e-9:
            problems.append(f"{name} {sizes[name]} over {MAX_L_UM} um")
    if abs(sizes["ln"] - sizes["lp"]) > 1e-9:
        problems.append(f"ln {sizes['ln']} differs from lp {sizes['lp']}")
    return problems


def candidates(cap=CAP):
    grid = []
    for length, wn, wp in itertools.product(LENGTHS_UM, NMOS_WIDTHS_UM, PMOS_WIDTHS_UM):
        sizes = {"wn": wn, "ln": length, "wp": wp, "lp": length}
        problems = layout_problems(sizes)
        if problems:
            raise DcstartError(f"grid point {sizes} breaks the layout limits: {'; '.join(problems)}")
        grid.append(sizes)
    if len(grid) > cap:
        raise DcstartError(f"grid holds {len(grid)} candidates, over the cap of {cap}")
    return grid


def cell_netlist(cell, sizes, name):
    """The cell's CDL with these sizes, as an ngspice subcircuit renamed to name, its ports and gate area."""
    cdl = sizing.render_cdl(ROOT / "cells" / cell / f"{cell}.cdl", sizes)
    header = re.search(r"^\.SUBCKT\s+(\S+)\s+(.*)$", cdl, re.IGNORECASE | re.MULTILINE)
    if header is None or header.group(1) != cell:
        raise DcstartError(f"template of {cell} has no .SUBCKT {cell} line")
    ports = header.group(2).split()
    netlist = spice.subcircuits(cdl)
    netlist = re.sub(r"^(\.SUBCKT\s+)\S+", rf"\g<1>{name}", netlist, flags=re.IGNORECASE | re.MULTILINE)
    netlist = re.sub(r"^\.ENDS\b.*$", ".ENDS", netlist, flags=re.IGNORECASE | re.MULTILINE)
    return netlist, ports, gate_area(cdl)


def gate_area(cdl):
    area, devices = 0.0, 0
    for line in cdl.splitlines():
        if line[:1] not in ("M", "m"):
            continue
        fields = dict(re.findall(r"(\w+)=([\d.eE+-]+)u?", line))
        try:
            area += float(fields["w"]) * float(fields["l"]) * float(fields.get("m", 1))
        except (KeyError, ValueError):
            raise DcstartError(f"device line without w, l: {line.strip()}") from None
        devices += 1
    if devices == 0:
        raise DcstartError("netlist holds no devices")
    return area


# SIMULATION

def _instance(name, ports, nets, subckt):
    power = {"VDD": "vdd", "VDDAO": "vddao", "VSS": "0"}
    try:
        return f"X{name} " + " ".join(nets[p] if p in nets else power[p] for p in ports) + f" {subckt}"
    except KeyError as error:
        raise DcstartError(f"port {error} of {subckt} has no net") from None


def sweep_deck(cell, sizes, condition):
    """The DC sweep of one candidate at one condition, and the vectors it writes to vtc.txt."""
    shape = topology(cell)
    subckt = f"{cell}_sized"
    netlist, ports, _ = cell_netlist(cell, sizes, subckt)
    lines, outputs, down, up = [], {}, [], []
    for config, swept in shape.sweeps.items():
        out = f"y_{config}"
        dut = {p: ("in" if p in swept else shape.side) for p in shape.inputs}
        load = {p: (out if p in swept else shape.side) for p in shape.inputs}
        lines.append(_instance(f"dut_{config}", ports, {**dut, shape.output: out}, subckt))
        lines.append(_instance(f"load_{config}", ports, {**load, shape.output: f"z_{config}"}, subckt))
        outputs[config] = f"v({out})"
    for kind, states, level, found in (("pd", shape.pull_down, "{vdd}", down), ("pu", shape.pull_up, "0", up)):
        for j, state in enumerate(states):
            held = f"{kind}{j}"
            lines.append(_instance(held, ports, {**state, shape.output: held}, subckt))
            lines.append(f"V{held} {held} 0 {level}")
            found.append(f"i(v{held})")
    expect = {"outputs": outputs, "pull_down": down, "pull_up": up}
    deck = (
        spice.header(condition.process, condition.vdd, condition.temp, title=f"dcstart {cell} at {condition.name}",
                     params={"vddao": condition.vddao})
        + netlist
        + "Vdd vdd 0 {vdd}\nVddao vddao 0 {vddao}\nVin in 0 0\n"
        + "\n".join(lines) + "\n"
        + ".dc Vin 0 {vdd} {vdd/1000}\n"
        + ".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
        + "wrdata vtc.txt " + " ".join([*outputs.values(), *down, *up]) + "\n"
        + ".endc\n.end\n"
    )
    return deck, expect


def _measure(cell, table_path, expect, condition):
    shape = topology(cell)
    table = spice.read_table(table_path)
    for column in ["v-sweep", *expect["outputs"].values(), *expect["pull_down"], *expect["pull_up"]]:
        if column not in table:
            raise spice.SpiceError(f"{table_path}: column {column} missing")
    cases, failures = [], []
    for config, column in expect["outputs"].items():
        try:
            cases.append(vtc.figures(table["v-sweep"], table[column], condition.vdd, shape.inverting))
        except vtc.VtcError as error:
            failures.append(f"input {config} at {condition.name}: {error}")
    currents = {
        "ipd_na": min(abs(table[c][0]) for c in expect["pull_down"]) * 1e9,
        "ipu_na": min(abs(table[c][0]) for c in expect["pull_up"]) * 1e9,
    }
    if failures:
        return "; ".join(failures), currents
    return vtc.worst(cases), currents


def _job(cell, sizes, condition, folder):
    deck, expect = sweep_deck(cell, sizes, condition)
    try:
        spice.run(deck, folder)
        outcome = _measure(cell, folder / "vtc.txt", expect, condition)
    except spice.SetupError:
        raise
    except spice.SpiceError as error:
        return f"at {condition.name}: {str(error).replace(str(ROOT) + '/', '')}", {}
    shutil.rmtree(folder, ignore_errors=True)
    return outcome


def simulate(cell, grid, conditions, folder, workers=MAX_WORKERS, progress=None):
    """Every candidate at every condition: {index: {condition: (Figures or failure text, currents)}}.

    Each candidate runs alone. With thirty nand2_1 in one deck ngspice fell back to a transient operating
    point that left the stacked nodes unsettled and moved the midpoint by 5 points. A run that fails keeps
    its folder and stands as that candidate's failure.
    """
    if not 1 <= workers <= MAX_WORKERS:
        raise DcstartError(f"workers must be 1 to {MAX_WORKERS}, not {workers}")
    folder = Path(folder)
    jobs = [(index, sizes, condition, folder / f"c{index}" / f"{condition.corner}_temp_{condition.temp:g}")
            for index, sizes in enumerate(grid) for condition in conditions]
    results = {index: {} for index in range(len(grid))}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_job, cell, sizes, condition, where): (index, sizes, condition, where)
                   for index, sizes, condition, where in jobs}
        pending, done_count = set(futures), 0
        while pending:
            done, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                if future.exception() is not None:
                    for other in pending:
                        other.cancel()
                    raise future.exception()
                index, _, condition, _ = futures[future]
                results[index][condition] = future.result()
                done_count += 1
                if progress:
                    progress(done_count, len(jobs))
    return results


def summarise(sizes, area, measured, speed):
    row = {**sizes, "gate_area_um2": area, "conditions": 0, "failure": "", "verdict": ""}
    failures, figures = [], {}
    for condition, (outcome, _) in measured.items():
        if isinstance(outcome, str):
            failures.append(outcome)
        else:
            figures[condition] = outcome
    row["conditions"] = len(figures)
    row["failure"] = "; ".join(failures[:3]) + (f"; and {len(failures) - 3} more" if len(failures) > 3 else "")
    if figures:
        vm_at = max(figures, key=lambda c: abs(figures[c].vm_pct))
        nmh_at = min(figures, key=lambda c: figures[c].nmh_pct)
        nml_at = min(figures, key=lambda c: figures[c].nml_pct)
        row.update(vm_pct=figures[vm_at].vm_pct, vm_where=vm_at.name,
                   nmh_pct=figures[nmh_at].nmh_pct, nmh_where=nmh_at.name,
                   nml_pct=figures[nml_at].nml_pct, nml_where=nml_at.name,
                   gain=min((f.gain for f in figures.values()), key=abs))
    if speed in measured:
        row.update(measured[speed][1])
    return row


# RESULTS TABLE

def _format(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def generator(cell, module="dcstart"):
    return f"# written by python -m mosizeloop.{module} {cell}"


def write_table(path, rows, comment, columns=COLUMNS):
    if not comment.startswith("#") or "\n" in comment:
        raise DcstartError(f"table comment {comment!r} is not one line starting with #")
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(comment + "\n")
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({k: _format(row.get(k, "")) for k in columns})


def load_table(path, columns=COLUMNS, numeric=NUMERIC):
    path = Path(path)
    if not path.is_file():
        raise DcstartError(f"results table missing: {path}")
    with path.open(newline="") as handle:
        # comment lines before the header name the command that wrote the table
        skipped = 0
        while True:
            start = handle.tell()
            line = handle.readline()
            if not line.startswith("#"):
                handle.seek(start)
                break
            skipped += 1
        reader = csv.reader(handle)
        try:
            head = next(reader)
        except StopIteration:
            raise DcstartError(f"{path}: empty") from None
        except csv.Error as error:
            raise DcstartError(f"{path}: unreadable: {error}") from None
        if tuple(head) != columns:
            raise DcstartError(f"{path}: columns {head} are not {list(columns)}")
        rows = []
        try:
            for number, fields in enumerate(reader, start=skipped + 2):
                if fields and fields[0].startswith("#"):
                    raise DcstartError(f"{path}: line {number}: comment among the rows")
                if len(fields) != len(columns):
                    raise DcstartError(f"{path}: line {number} has {len(fields)} fields for {len(columns)} columns")
                row = dict(zip(columns, fields))
                for name in numeric:
                    text = row[name].strip()
                    if text == "":
                        if not row["failure"]:
                            raise DcstartError(f"{path}: line {number}: {name} is blank in a row with no failure")
                        row[name] = None
                        continue
                    try:
                        row[name] = float(text)
                    except ValueError:
                        raise DcstartError(f"{path}: line {number}: {name} = {text!r} is not a number") from None
                    if not math.isfinite(row[name]):
                        raise DcstartError(f"{path}: line {number}: {name} = {text!r} is not finite")
                rows.append(row)
        except csv.Error as error:
            raise DcstartError(f"{path}: unreadable: {error}") from None
    if not rows:
        raise DcstartError(f"{path}: no candidates")
    return rows


# SELECTION

def rejection(row, rows_limits, expected, margin=MARGIN_PCT):
    """Why a candidate is not eligible, or an empty list when it is."""
    if row["failure"]:
        return [row["failure"]]
    for name in ("wn", "ln", "wp", "lp", "gate_area_um2", "ipd_na", "ipu_na"):
        if row.get(name) is None:
            return [f"{name} missing"]
    reasons = layout_problems({k: row[k] for k in ("wn", "ln", "wp", "lp")})
    if row["conditions"] != expected:
        reasons.append(f"measured at {row['conditions']:g} of {expected} conditions")
    reasons += vtc.misses({f: row[f] for f in vtc.FIGURES}, rows_limits, margin)
    if not (row["ipd_na"] > 0 and row["ipu_na"] > 0 and row["gate_area_um2"] > 0):
        reasons.append("pull current or gate area not positive")
    return reasons


def score(row):
    """Current of the weaker pull network at the slow condition per um2 of gate area, nA/um2."""
    return min(row["ipd_na"], row["ipu_na"]) / row["gate_area_um2"]


def select(rows, rows_limits, expected, margin=MARGIN_PCT):
    """Index of the chosen row and a verdict for every row."""
    verdicts, eligible = [], []
    for index, row in enumerate(rows):
        reasons = rejection(row, rows_limits, expected, margin)
        verdicts.append("rejected: " + "; ".join(reasons) if reasons else "eligible")
        if not reasons:
            eligible.append(index)
    if not eligible:
        raise DcstartError(f"no candidate meets every DC row with {margin:g} points of margin")
    chosen = min(eligible, key=lambda i: (-score(rows[i]), rows[i]["gate_area_um2"],
                                          rows[i]["ln"], rows[i]["wn"], rows[i]["wp"]))
    verdicts[chosen] = "chosen"
    return chosen, verdicts


def write_sizing(path, cell, row):
    sizes = {k: row[k] for k in ("wn", "ln", "wp", "lp")}
    problems = layout_problems(sizes)
    if problems:
        raise DcstartError(f"chosen sizes break the layout limits: {'; '.join(problems)}")
    text = f"{generator(cell)}\n[sizes]\n"
    text += "".join(f"{k} = {round(v, 3)!r}\n" for k, v in sizes.items())
    path.write_text(text)
    sizing.load(path)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mosizeloop.dcstart")
    parser.add_argument("cell", choices=sorted(TOPOLOGIES))
    parser.add_argument("--workers", type=int, default=MAX_WORKERS)
    parser.add_argument("--cap", type=int, default=CAP)
    parser.add_argument("--from-table", action="store_true",
                        help="choose again from the committed results table without simulating")
    args = parser.parse_args(argv)
    cell = args.cell
    table = ROOT / "data" / "dcstart" / f"{cell}.csv"
    rows_limits, conditions = vtc.dc_rows(LIMITS, cell)
    conditions = [c for c in conditions if c.corner in CORNERS]
    speed = next((c for c in conditions if (c.corner, c.temp) == SPEED_CONDITION), None)
    if speed is None:
        raise DcstartError(f"the DC rows of {cell} are not run at {SPEED_CONDITION[0]} temp={SPEED_CONDITION[1]:g}")
    if not args.from_table:
        grid = candidates(args.cap)
        folder = ROOT / "build" / "dcstart" / cell
        shutil.rmtree(folder, ignore_errors=True)

        def progress(done, total):
            if done == total or done % 200 == 0:
                print(f"dcstart {cell}: {done} of {total} runs", file=sys.stderr, flush=True)

        results = simulate(cell, grid, conditions, folder, args.workers, progress)
        rows = []
        for index, sizes in enumerate(grid):
            _, _, area = cell_netlist(cell, sizes, f"{cell}_c{index}")
            rows.append(summarise(sizes, area, results[index], speed))
        write_table(table, rows, generator(cell))
    rows = load_table(table)
    chosen, verdicts = select(rows, rows_limits, len(conditions))
    if not args.from_table:
        for row, verdict in zip(rows, verdicts):
            row["verdict"] = verdict
        write_table(table, rows, generator(cell))
    row = rows[chosen]
    write_sizing(ROOT / "cells" / cell / "sizing.toml", cell, row)
    print(f"dcstart {cell}: chose wn {row['wn']:g}, ln {row['ln']:g}, wp {row['wp']:g}, lp {row['lp']:g} um "
          f"of {sum(v in ('chosen', 'eligible') for v in verdicts)} eligible "
          f"and {len(rows)} candidates; {score(row):.4g} nA/um2; "
          f"vm_pct {row['vm_pct']:g} at {row['vm_where']}, nmh_pct {row['nmh_pct']:g} at {row['nmh_where']}, "
          f"nml_pct {row['nml_pct']:g} at {row['nml_where']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DcstartError, spice.SpiceError, vtc.VtcError, sizing.SizingError) as error:
        print(f"dcstart: {error}", file=sys.stderr)
        sys.exit(1)
