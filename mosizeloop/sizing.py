import math
import re
import tomllib
from pathlib import Path

GRID_UM = 0.005
MIN_W_UM = 0.15
MIN_L_UM = 0.13


class SizingError(ValueError):
    pass


def check_size(name, value):
    """Refuse a device size the kit or the grid cannot take."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"size {name} = {value!r} is not a number")
    kind = name[0].lower()
    if kind == "w" and value < MIN_W_UM - 1e-9:
        raise SizingError(f"width {name} = {value} um is under the least width {MIN_W_UM} um")
    if kind == "l" and value < MIN_L_UM - 1e-9:
        raise SizingError(f"length {name} = {value} um is under the least length {MIN_L_UM} um")
    steps = value / GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise SizingError(f"size {name} = {value} um is off the {GRID_UM * 1000:.0f} nm grid")
    return round(steps) * GRID_UM


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"sizing file missing: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not readable as TOML: {error}") from None
    sizes = data.get("sizes")
    if not isinstance(sizes, dict) or not sizes:
        raise SizingError(f"{path}: no [sizes] table")
    checked = {}
    for name, value in sizes.items():
        if not re.fullmatch(r"[wl][a-z0-9_]*", name):
            raise SizingError(f"{path}: size name {name!r} must start with w or l")
        try:
            checked[name] = check_size(name, value)
        except SizingError as error:
            raise SizingError(f"{path}: {error}") from None
    return checked


class _Sizes(dict):
    def __missing__(self, key):
        raise SizingError(f"the CDL template names size {{{key}}}, which the sizing lacks")


def render_cdl(template_path, sizes):
    template_path = Path(template_path)
    if not template_path.is_file():
        raise SizingError(f"CDL template missing: {template_path}")
    text = template_path.read_text()
    values = _Sizes({k: f"{v:.3f}".rstrip("0").rstrip(".") for k, v in sizes.items()})
    return text.format_map(values)
