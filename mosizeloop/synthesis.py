import argparse
import os
import shlex
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import kit, liberty, netlist

COMMAND = "python3 -m mosizeloop.synthesis"
NAMES = ("mosize", "stdcell2", "stdcell3")
TOP = "alu"
YOSYS = "block/flow/synth.tcl"
OPENROAD = "block/flow/fanout.tcl"
# the reference thesis's fan-out limit, from its synthesis constraints
LIMIT = 3
# the clock and the retention controls are buffered by the place and route flow, SLEEP by the header's
# always-on tree, so none of them is held to the limit
FIXED = ("CLK", "SAVE", "NRESTORE", "SLEEP")
OUR_LIBERTY = "lib/mosize_ss_0p3325V_m40C.lib"
# every logic cell of the specification; those not drawn yet are simply absent from the Liberty
OUR_LOGIC = ("inv_1", "nand2_1", "nor2_1", "xor2_1", "aoi22_1")
KIT_CORNER = "typ_1p20V_25C"
NO2 = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1")
# the kit has no OAI22
NO3 = NO2 + ("sg13g2_xnor2_1", "sg13g2_xor2_1", "sg13g2_a22oi_1")


class SynthesisError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    name: str
    out: str
    liberty: str
    lef: tuple
    logic: tuple
    flop: str
    buffer: str
    ties: tuple
    models: tuple
    direct: tuple
    retained: tuple = ()

    def cells(self):
        """Every cell that the run may place."""
        return set(self.logic) | {self.flop, self.buffer, self.ties[0], self.ties[2]} | set(self.retained)


def runs():
    stdcell = kit.kit_dir() / "libs.ref" / "sg13g2_stdcell"
    technology = str(stdcell / "lef" / "sg13g2_tech.lef")
    kit_liberty = str(stdcell / "lib" / f"sg13g2_stdcell_{KIT_CORNER}.lib")
    kit_lef = (technology, str(stdcell / "lef" / "sg13g2_stdcell.lef"))
    # The kit's flip-flops all have an active-low reset, and sg13g2_dfrbpq_1 is the plainest of them: one
    # output, no scan. Its RESET_B is tied high.
    kit_run = dict(liberty=kit_liberty, lef=kit_lef, flop="sg13g2_dfrbpq_1", buffer="sg13g2_buf_1",
                   ties=("sg13g2_tiehi", "L_HI", "sg13g2_tielo", "L_LO"),
                   models=("block/flow/rdff_1_register.v",), direct=("CLK",))
    return {
        "mosize": Run("mosize", "build/alu", OUR_LIBERTY, (technology, "lef/mosize_tech.lef", "lef/mosize.lef"),
                      OUR_LOGIC, "dff_1", "buf_2", ("tiehl", "L_HI", "tiehl", "L_LO"), (),
                      ("CLK", "SAVE", "NRESTORE"), ("rdff_1",)),
        "stdcell2": Run("stdcell2", "build/alu_stdcell2", logic=NO2, **kit_run),
        "stdcell3": Run("stdcell3", "build/alu_stdcell3", logic=NO3, **kit_run),
    }


# RUNNING THE TOOLS

def tool(command, log, root, env):
    try:
        with open(log, "w") as output:
            done = subprocess.run(command, cwd=root, stdout=output, stderr=subprocess.STDOUT, env=env)
    except OSError as error:
        raise SynthesisError(f"{command[0]} did not start: {error.strerror or error}") from None
    if done.returncode != 0:
        raise SynthesisError(f"{command[0]} stopped with exit status {done.returncode}; see {log}")


def environment(spec, out):
    env = kit.environment()
    env.update({
        "BLOCK_OUT": str(out),
        "BLOCK_LIBERTY": spec.liberty,
        "BLOCK_LEF": " ".join(spec.lef),
        "BLOCK_LOGIC": " ".join(spec.logic),
        "BLOCK_FLOP": spec.flop,
        "BLOCK_BUFFER": spec.buffer,
        "BLOCK_TIES": " ".join(spec.ties),
        "BLOCK_MODELS": " ".join(spec.models),
        "BLOCK_FIXED": " ".join(FIXED),
    })
    return env


@dataclass
class Result:
    out: Path
    fanout: netlist.Fanout
    rows: list
    count: int
    area: float
    least: int


def synthesise(spec, root=".", out=None, command=COMMAND):
    """Yosys, then OpenROAD's fan-out repair, then our checks of the netlist out/synth.v. A tool that fails,
    a net over the limit, a cell outside the run's set or a fixed port that reaches anything but flip-flops
    raises SynthesisError."""
    root = Path(root).resolve()
    out = (root / (out or spec.out)).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for name in ("yosys.v", "synth.v", "synth_cells.txt"):
        (out / name).unlink(missing_ok=True)
    env = environment(spec, out)
    tool(["yosys", "-q", "-l", str(out / "yosys.log"), "-c", YOSYS], out / "yosys.out", root, env)
    tool(["openroad", "-no_init", "-exit", OPENROAD], out / "openroad.log", root, env)
    return judge(spec, root, out, command)


def read(spec, root, path):
    module = netlist.read_netlist(path, TOP)
    names = {instance.cell for instance in module.instances}
    strays = sorted(names - spec.cells())
    if strays:
        raise SynthesisError(f"{spec.name}: cells outside the run's set in {path}: {', '.join(strays)}")
    cells = netlist.read_cells([root / spec.liberty], names)
    return module, cells, netlist.nets(module, cells)


def judge(spec, root, out, command=COMMAND):
    module, cells, found = read(spec, root, out / "yosys.v")
    least = netlist.least_buffers(netlist.check_fanout(found, LIMIT, FIXED, cells), LIMIT)
    module, cells, found = read(spec, root, out / "synth.v")
    fanout = netlist.check_fanout(found, LIMIT, FIXED, cells)
    problems = [f"{net.name} has {len(net.loads)} loads, over {LIMIT}" for net in fanout.over]
    problems += netlist.check_direct(found, spec.direct, cells)
    if problems:
        raise SynthesisError(f"{spec.name}: " + "; ".join(problems))
    rows, count, area = netlist.cell_table(module, cells)
    shown = out.relative_to(root) if out.is_relative_to(root) else out
    first = f"# written by {command} from {shown / 'synth.v'} with {spec.liberty}"
    buffers = sum(row[2] for row in rows if row[0] == spec.buffer)
    last = (f"# {buffers} {spec.buffer} from the fan-out repair, where a fan-out of {LIMIT} needs {least} at "
            "least on the netlist before it")
    (out / "synth_cells.txt").write_text(netlist.table_text(rows, count, area, first) + last + "\n")
    return Result(out, fanout, rows, count, area, least)


# THE COMMAND

def parser():
    parser = argparse.ArgumentParser(prog=COMMAND, description="synthesise the ALU on our cells and on the kit's "
                                     "No.2 and No.3 sets, with the fan-out limit, into build/")
    parser.add_argument("runs", nargs="*", metavar="RUN", help=f"{', '.join(NAMES)} (default: all three)")
    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = parser().parse_args(argv)
    unknown = [name for name in args.runs if name not in NAMES]
    if unknown:
        print(f"synthesis: no run {', '.join(unknown)}; the runs are {', '.join(NAMES)}", file=sys.stderr)
        return 2
    sys.stdout.reconfigure(line_buffering=True)
    command = " ".join([COMMAND, shlex.join(argv)]) if argv else COMMAND
    failed = False
    try:
        specs = runs()
    except kit.KitError as error:
        print(f"synthesis: {error}", file=sys.stderr)
        return 1
    for name in args.runs or NAMES:
        start = time.monotonic()
        try:
            result = synthesise(specs[name], os.getcwd(), command=command)
        except (SynthesisError, netlist.NetlistError, liberty.LibertyError, kit.KitError) as error:
            print(f"synthesis: {error}", file=sys.stderr)
            failed = True
            continue
        worst = result.fanout.worst
        print(f"{name}: {result.count} cells, {result.area:.1f} um2 in {specs[name].out}/synth.v; the worst of "
              f"{result.fanout.checked} logic nets, {worst.name}, has {len(worst.loads)} loads; "
              f"{time.monotonic() - start:.1f} s")
    print("SYNTHESIS FAIL" if failed else "SYNTHESIS PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
