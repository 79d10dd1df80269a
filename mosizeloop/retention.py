import argparse
import os
import sys
from pathlib import Path

from . import spice

DOMAINS = ("save", "control")
VALUES = (1, 0)
STEPS = ("loaded", "flipped", "restored")
# a node is at a logic level within this share of the supply from its rail
LEVEL_SHARE = 0.1


class RetentionError(ValueError):
    pass


def names():
    found = ["supply"]
    for domain in DOMAINS:
        for value in VALUES:
            found += [f"{domain}_{value}_{step}" for step in STEPS] + [f"{domain}_{value}_vdd_end"]
    return found


def read(log):
    """The bench's measured values, each printed once as 'name = number'."""
    try:
        found = spice.printed(log, names())
    except spice.SpiceError as error:
        raise RetentionError(str(error)) from None
    if found["supply"] <= 0:
        raise RetentionError(f"supply is {found['supply']} V")
    return found


def level(volts, supply):
    """1 or 0 where the node sits near a rail, else None."""
    if volts >= (1 - LEVEL_SHARE) * supply:
        return 1
    if volts <= LEVEL_SHARE * supply:
        return 0
    return None


def outcome(values, domain, value):
    """'held', 'lost', or 'void' where the flop did not take the value or its complement, so that the
    restore proves nothing."""
    supply = values["supply"]
    loaded, flipped, restored = (level(values[f"{domain}_{value}_{step}"], supply) for step in STEPS)
    if loaded != value or flipped != 1 - value:
        return "void"
    return "held" if restored == value else "lost"


def figures(values):
    supply = values["supply"]
    held = {value: outcome(values, "save", value) for value in VALUES}
    control = {value: outcome(values, "control", value) for value in VALUES}
    ends = [values[f"{domain}_{value}_vdd_end"] for domain in DOMAINS for value in VALUES]
    result = {f"held_{value}": int(held[value] == "held") for value in VALUES}
    result["held"] = int(all(state == "held" for state in held.values()))
    # the control proves the collapse only where both values went in and out of the slave
    result["control_lost"] = int("void" not in control.values() and "lost" in control.values())
    result["vdd_sleep_pct"] = 100 * max(ends) / supply
    return result


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"retention: {message}; {self.format_usage().strip()}\n")


def main(argv=None):
    parser = _Parser(prog="python3 -m mosizeloop.retention",
                     description="Print the figures of the retention bench from its ngspice log.")
    parser.add_argument("log", nargs="?", type=Path,
                        help="the bench's log; without it, run.log in $SIGNOFF_DIR as signoff sets it")
    args = parser.parse_args(argv)
    if args.log is not None:
        path = args.log
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("retention: give the bench's log, or run under signoff with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        if not path.is_file():
            raise RetentionError(f"log missing: {path}")
        result = figures(read(path.read_text(errors="replace")))
    except RetentionError as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
