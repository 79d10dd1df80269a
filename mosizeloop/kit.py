import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set; it must hold the ihp-sg13g2 kit")
    return Path(root)


def kit_dir(name=KIT):
    if name != KIT:
        raise KitError(f"kit '{name}' is not supported; mosizeloop draws for {KIT} only")
    path = pdk_root() / KIT
    if not path.is_dir():
        raise KitError(f"kit {KIT} not found under {path.parent}")
    return path


def environment(name=KIT):
    """Environment for ngspice, Magic and KLayout runs on the kit."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit_dir(name).parent)
    env["PDK"] = KIT
    return env


def spiceinit(name=KIT):
    return kit_dir(name) / "libs.tech" / "ngspice" / ".spiceinit"


def layer_file(name=KIT):
    return kit_dir(name) / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


_LAYER_ENTRY = re.compile(r"<name>\s*([^<\s]+)\s*</name>\s*<source>\s*(\d+)/(\d+)[^<]*</source>")


def layers(name=KIT):
    """Layer name such as 'Metal1.pin' to (layer, datatype), read from the kit's layer file."""
    path = layer_file(name)
    if not path.is_file():
        raise KitError(f"kit layer file missing: {path}")
    table = {m.group(1): (int(m.group(2)), int(m.group(3)))
             for m in _LAYER_ENTRY.finditer(path.read_text())}
    if "Activ.drawing" not in table:
        raise KitError(f"no layers read from {path}")
    return table
