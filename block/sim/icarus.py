import argparse
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build/alu/synth.v"
WORK = ROOT / "build/sim"
PERIOD_NS = 31250
SOURCES = [ROOT / "verilog/mosize.v", ROOT / "block/tb/alu_reference.sv", ROOT / "block/sim/alu_sim_tb.sv"]


class SimError(Exception):
    pass


def run(netlist, work=WORK, period_ns=PERIOD_NS):
    """Simulates netlist with the cells' Verilog models and their specify delays; returns vvp's output."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SimError(f"no netlist at {netlist} (make block writes {NETLIST.relative_to(ROOT)})")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimError(f"{tool} is not on PATH")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    image = work / "alu_sim.vvp"
    image.unlink(missing_ok=True)

    # COMPILE
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-gspecify", "-s", "alu_sim_tb", "-o", str(image),
         *map(str, SOURCES), str(netlist)],
        capture_output=True, text=True)
    (work / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise SimError(f"iverilog failed on {netlist}:\n{compiled.stderr.strip()}")

    # SIMULATE
    simulated = subprocess.run(["vvp", "-n", str(image), f"+period_ns={period_ns}"],
                               capture_output=True, text=True)
    output = simulated.stdout + simulated.stderr
    (work / "vvp.log").write_text(output)
    lines = [line for line in simulated.stdout.splitlines() if line.strip()]
    if simulated.returncode != 0 or "SIM FAIL" in output or not lines or lines[-1] != "SIM PASS":
        raise SimError(f"vvp exit {simulated.returncode} on {netlist}:\n{output.strip()}")
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="block/sim/icarus.py",
        description="The ALU's netlist in Icarus at 32 kHz on the thesis's stimulus.")
    parser.add_argument("netlist", nargs="?", default=str(NETLIST))
    parser.add_argument("--work", default=str(WORK))
    args = parser.parse_args(argv)
    try:
        output = run(args.netlist, args.work)
    except SimError as error:
        print(error)
        print(f"SIM FAIL {args.netlist}")
        return 1
    print(output.strip())
    print(f"SIM PASS {args.netlist}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
