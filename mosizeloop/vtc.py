import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

FIGURES = ("vm_pct", "nmh_pct", "nml_pct")
TURN_BACK = 1e-3


class VtcError(ValueError):
    pass


@dataclass(frozen=True)
class Figures:
    vm_pct: float
    nmh_pct: float
    nml_pct: float
    gain: float


def _crossing(x, y, level, rising):
    """Input where y first passes level in the given direction, interpolated linearly."""
    above = y - level
    if rising:
        hits = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        hits = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    if hits.size == 0:
        return None
    i = hits[0]
    return x[i] + (x[i + 1] - x[i]) * (level - y[i]) / (y[i + 1] - y[i])


def _first_crossing(x, y, level):
    candidates = [c for c in (_crossing(x, y, level, True), _crossing(x, y, level, False)) if c is not None]
    return min(candidates) if candidates else None


def _checked(vin, vout, vdd):
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or vdd <= 0:
        raise VtcError(f"supply {vdd!r} is not a positive number")
    try:
        vin = np.asarray(vin, dtype=float)
        vout = np.asarray(vout, dtype=float)
    except (TypeError, ValueError) as error:
        raise VtcError(f"curve is not numeric: {error}") from None
    if vin.ndim != 1 or vout.ndim != 1:
        raise VtcError("input and output must be one-dimensional")
    if vin.size != vout.size:
        raise VtcError(f"input has {vin.size} samples, output {vout.size}")
    if vin.size < 5:
        raise VtcError(f"curve has {vin.size} samples, too few for a slope")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(vout))):
        raise VtcError("curve holds NaN or infinite samples")
    if np.any(np.diff(vin) <= 0):
        raise VtcError("input sweep is not strictly rising")
    slack = 1e-3 * vdd
    if vin[0] > slack or vin[-1] < vdd - slack:
        raise VtcError(f"input sweep {vin[0]:g} to {vin[-1]:g} V does not span 0 to VDD = {vdd:g} V")
    return vin, vout


def figures(vin, vout, vdd, inverting=True):
    """Midpoint and noise margins of one transfer curve, as defined in the thesis's table 5.1."""
    vin, vout = _checked(vin, vout, vdd)
    # a static gate's curve never turns back; where it does, the sweep stopped on a false solution
    steps = np.diff(vout) if inverting else -np.diff(vout)
    if np.max(steps) > TURN_BACK * vdd:
        at = int(np.argmax(steps))
        raise VtcError(f"curve turns back by {np.max(steps):.3g} V at {vin[at]:.4g} V input; the sweep did not settle")
    slope = np.gradient(vout, vin)
    unity = -1.0 if inverting else 1.0
    # an inverting curve falls through slope -1 at VIL and comes back at VIH; a buffer rises through +1 at VIL
    vil = _crossing(vin, slope, unity, rising=not inverting)
    vih = _crossing(vin, slope, unity, rising=inverting)
    if vil is None or vih is None:
        raise VtcError(f"no slope {unity:+g} point on the curve (largest slope magnitude {np.max(np.abs(slope)):.3g})")
    if vih <= vil:
        raise VtcError(f"VIH {vih:.4g} V is not above VIL {vil:.4g} V")
    vm = _first_crossing(vin, vout, vdd / 2)
    if vm is None:
        raise VtcError("output never crosses VDD/2")
    at_zero = float(np.interp(0.0, vin, vout))
    at_vdd = float(np.interp(vdd, vin, vout))
    voh, vol = (at_zero, at_vdd) if inverting else (at_vdd, at_zero)
    steepest = int(np.argmax(np.abs(slope)))
    return Figures(
        vm_pct=100 * (vm / (vdd / 2) - 1),
        nmh_pct=100 * (voh - vih) / vdd,
        nml_pct=100 * (vil - vol) / vdd,
        gain=float(slope[steepest]),
    )


def worst(cases):
    """Worst over input configurations: midpoint farthest from VDD/2, least margins, least gain magnitude."""
    cases = list(cases)
    if not cases:
        raise VtcError("no configuration to take the worst of")
    for case in cases:
        if not isinstance(case, Figures):
            raise VtcError(f"not a set of figures: {case!r}")
    return Figures(
        vm_pct=max((c.vm_pct for c in cases), key=abs),
        nmh_pct=min(c.nmh_pct for c in cases),
        nml_pct=min(c.nml_pct for c in cases),
        gain=min((c.gain for c in cases), key=abs),
    )


# SPECIFICATION ROWS

@dataclass(frozen=True)
class Condition:
    corner: str
    process: str
    vdd: float
    temp: float
    vddao: float

    @property
    def name(self):
        return f"{self.corner} temp={self.temp:g}"


def dc_rows(limits_path, cell):
    """Midpoint and noise-margin rows of a cell's DC bench, as {figure: (min, max)}, and their conditions."""
    limits_path = Path(limits_path)
    if not limits_path.is_file():
        raise VtcError(f"limits file missing: {limits_path}")
    try:
        data = tomllib.loads(limits_path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise VtcError(f"{limits_path}: not readable as TOML: {error}") from None
    corners = data.get("corner") or []
    if not corners:
        raise VtcError(f"{limits_path}: no corners")
    rows, temps = {}, None
    for spec in data.get("spec", []):
        bench, _, figure = str(spec.get("figure", "")).partition(".")
        if bench != f"dc_{cell}":
            continue
        if figure not in FIGURES:
            raise VtcError(f"{limits_path}: row {spec.get('name')} names figure {figure!r}, not one of {FIGURES}")
        rows[figure] = (spec.get("min"), spec.get("max"))
        at = spec.get("at") or {}
        others = sorted(set(at) - {"temp"})
        if others:
            raise VtcError(f"{limits_path}: row {spec.get('name')} sweeps {others}, which the DC sweep does not")
        row_temps = tuple(at.get("temp", ()))
        if temps is not None and row_temps != temps:
            raise VtcError(f"{limits_path}: the DC rows of {cell} disagree on their temperatures")
        temps = row_temps
    missing = [f for f in FIGURES if f not in rows]
    if missing:
        raise VtcError(f"{limits_path}: no row for dc_{cell}.{', dc_{cell}.'.join(missing)}")
    conditions = []
    for corner in corners:
        vddao = (corner.get("params") or {}).get("vddao")
        if vddao is None:
            raise VtcError(f"{limits_path}: corner {corner.get('name')} gives no vddao")
        for temp in temps or (corner["temp"],):
            conditions.append(Condition(corner["name"], corner["process"], float(corner["vdd"]), float(temp),
                                        float(vddao)))
    return rows, conditions


def misses(values, rows, margin=0.0):
    """Rows a set of figures misses, each as a short reason; margin narrows every limit."""
    reasons = []
    for figure, (low, high) in rows.items():
        value = getattr(values, figure) if isinstance(values, Figures) else values.get(figure)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            reasons.append(f"{figure} not measured")
            continue
        if low is not None and value < low + margin:
            reasons.append(f"{figure} {value:.2f} under {low + margin:g}")
        if high is not None and value > high - margin:
            reasons.append(f"{figure} {value:.2f} over {high - margin:g}")
    return reasons
