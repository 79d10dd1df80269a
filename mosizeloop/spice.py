import re
import shutil
import subprocess
import threading
from pathlib import Path

import numpy as np

from . import kit

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TIMEOUT_S = 300

# ngspice reports most failures on stdout and still exits 0
_TROUBLE = re.compile(
    r"^.*(\berror\b|\bfailed\b|\baborted\b|\binterrupted\b|singular matrix|timestep too small|"
    r"no such vector|not available|unknown subckt|unable to find|could ?n[o']t be loaded).*$",
    re.IGNORECASE | re.MULTILINE,
)
# a singular matrix or a failed stepping mode that a later gmin or source stepping recovers is a result;
# the transient operating point is not, because it can leave a node between two off devices unsettled
_RECOVERABLE = re.compile(r"^\s*Warning: (singular matrix|(dynamic gmin|true gmin|gmin|source) stepping failed)",
                          re.IGNORECASE)
_RECOVERED = re.compile(r"^\s*Note: (dynamic gmin|true gmin|gmin|source) stepping completed",
                        re.IGNORECASE | re.MULTILINE)
_PRINTED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=(.*)$", re.MULTILINE)


class SpiceError(RuntimeError):
    pass


class SetupError(SpiceError):
    """The simulator or the kit is missing, so no run can succeed."""


class Stopped(SpiceError):
    """The run was stopped from outside, as by an interrupt."""


class StepTooSmall(SpiceError):
    """ngspice gave up a transient with its time step too small."""


class Processes:
    """ngspice processes under way, so that an interrupt can end them all and start no more."""

    def __init__(self):
        self._lock = threading.Lock()
        self._live = set()
        self.stopped = False

    def start(self, args, **options):
        with self._lock:
            if self.stopped:
                raise Stopped("stopped before ngspice started")
            process = subprocess.Popen(args, **options)
            self._live.add(process)
        return process

    def finish(self, process):
        with self._lock:
            self._live.discard(process)

    def stop(self):
        with self._lock:
            self.stopped = True
            for process in self._live:
                process.kill()


def subcircuits(cdl):
    """CDL to ngspice: the kit's MOS devices are subcircuits, so every M line becomes an X line."""
    lines = []
    for line in cdl.splitlines():
        stripped = line.lstrip()
        if stripped[:1] in ("M", "m"):
            line = "X" + stripped
        lines.append(line)
    if not any(line.lstrip().upper().startswith(".SUBCKT") for line in lines):
        raise SpiceError("netlist holds no .SUBCKT")
    return "\n".join(lines) + "\n"


def header(process, vdd, temp, title=None, params=None):
    if process not in PROCESSES:
        raise SpiceError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    try:
        library = kit.kit_dir() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    except kit.KitError as error:
        raise SetupError(str(error)) from None
    if not library.is_file():
        raise SetupError(f"model library missing: {library}")
    return (
        f"* {title or f'run at {process}, {vdd:g} V, {temp:g} C'}\n"
        f".lib {library} mos_{process}\n"
        f".temp {temp:g}\n"
        f".param vdd={vdd:g}\n"
        + "".join(f".param {name}={value:g}\n" for name, value in (params or {}).items())
    )


def with_header(deck, head, cells):
    """A bench deck with its title line replaced by the model header and the cells."""
    lines = deck.splitlines()
    if not lines:
        raise SpiceError("deck is empty")
    return head + cells + "\n".join(lines[1:]) + "\n"


def run(deck, folder, timeout=TIMEOUT_S, processes=None):
    """Run one deck in its own folder; returns the log, and raises on any ngspice trouble."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    try:
        spiceinit = kit.spiceinit()
        environment = kit.environment()
    except kit.KitError as error:
        raise SetupError(str(error)) from None
    if not spiceinit.is_file():
        raise SetupError(f"kit .spiceinit missing: {spiceinit}")
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    for tool in ("ngspice", "stdbuf"):
        if shutil.which(tool) is None:
            raise SetupError(f"{tool} is not on PATH")
    processes = processes or Processes()
    # line-buffered, so that a run stopped at its time-out leaves its log up to the point it was in
    process = processes.start(
        ["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, env=environment,
        stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    try:
        log, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        partial, _ = process.communicate()
        (folder / "run.log").write_text(partial or "")
        raise SpiceError(f"ngspice ran past {timeout} s in {folder}") from None
    finally:
        if process.poll() is None:
            process.kill()
            process.communicate()
        processes.finish(process)
    if processes.stopped:
        raise Stopped(f"ngspice stopped in {folder}")
    (folder / "run.log").write_text(log)
    trouble = [m.group(0).strip() for m in _TROUBLE.finditer(log)]
    if _RECOVERED.search(log) and "transient op" not in log.lower():
        trouble = [line for line in trouble if not _RECOVERABLE.match(line)]
    if process.returncode != 0 or trouble:
        detail = "; ".join(trouble[:5]) or (log.strip().splitlines() or ["no output"])[-1]
        failure = StepTooSmall if any("timestep too small" in line.lower() for line in trouble) else SpiceError
        raise failure(f"ngspice failed in {folder} (exit {process.returncode}): {detail}")
    return log


def printed(log, names):
    """Figures printed as 'name = number'; each name must appear once with a number."""
    found = {}
    for match in _PRINTED.finditer(log):
        name, text = match.group(1), match.group(2).strip()
        if name not in names:
            continue
        if name in found:
            raise SpiceError(f"figure {name} printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise SpiceError(f"figure {name} printed as {text!r}, not a number") from None
    missing = [n for n in names if n not in found]
    if missing:
        raise SpiceError(f"figures not printed: {', '.join(missing)}")
    return found


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames, as {vector: array}."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"simulation output missing: {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"{path}: no data rows")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise SpiceError(f"{path}: repeated column names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SpiceError(f"{path}: line {number} has {len(fields)} fields for {len(names)} columns")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as error:
            raise SpiceError(f"{path}: line {number}: {error}") from None
    data = np.array(rows)
    return {name: data[:, i] for i, name in enumerate(names)}
