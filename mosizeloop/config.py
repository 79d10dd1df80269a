import ast
import operator
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class ConfigError(ValueError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)
    lib: list = field(default_factory=list)


@dataclass
class Config:
    path: Path
    name: str
    kind: str
    kit: str
    corners: list
    cells: list
    library: dict
    cell_keys: dict

    def setting(self, cell, key, default=None):
        """A [[cell]] key, else the [library] one."""
        if key in self.cell_keys.get(cell, {}):
            return self.cell_keys[cell][key]
        return self.library.get(key, default)

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise ConfigError(f"{self.path}: no corner {name}; known: {', '.join(c.name for c in self.corners)}")

    def select(self, names):
        """Corners by name or by process ('tt' is every tt corner), in the configuration's order."""
        if not names:
            return list(self.corners)
        chosen = []
        for name in names:
            matches = [c for c in self.corners if name in (c.name, c.process)]
            if not matches:
                known = ", ".join(c.name for c in self.corners)
                raise ConfigError(f"corner {name!r} is not in {self.path}; known: {known}")
            chosen += [c for c in matches if c not in chosen]
        return [c for c in self.corners if c in chosen]

    def bias(self, cell, corner):
        """Supply and bias port voltages at a corner: VDD at vdd, VSS at 0, the rest from the bias key."""
        values = {"VDD": corner.vdd, "VSS": 0.0}
        for port, text in (self.setting(cell, "bias") or {}).items():
            if text == "open":
                raise ConfigError(f"{self.path}: bias {port} = 'open' is not supported by mosize lib")
            values[port] = evaluate(text, {"vdd": corner.vdd, **corner.params})
        return values


_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(text, names):
    """A bias expression such as 'vdd - 0.0175' or 'vddao', over vdd and the corner's params."""
    try:
        tree = ast.parse(str(text), mode="eval").body
    except SyntaxError:
        raise ConfigError(f"bias expression {text!r} is not readable") from None

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise ConfigError(f"bias expression {text!r} names {node.id}, which the corner lacks")
            return float(names[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        raise ConfigError(f"bias expression {text!r} holds more than numbers, names and + - * /")

    return value(tree)


def _read(path):
    if not path.is_file():
        raise ConfigError(f"configuration missing: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: not readable as TOML: {error}") from None


def load(path, root="."):
    path, root = Path(path), Path(root)
    parts = [_read(root / path if not path.is_absolute() else path)]
    includes = parts[0].get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        parts.append(_read(root / include))

    merged_corners, library, cell_keys, top = {}, {}, {}, {}
    for part in parts:
        for key in ("name", "kind", "kit"):
            if key in part:
                if key in top and top[key] != part[key]:
                    raise ConfigError(f"{path}: {key} given twice, as {top[key]!r} and {part[key]!r}")
                top[key] = part[key]
        for entry in part.get("corner", []):
            if "name" not in entry:
                raise ConfigError(f"{path}: a [[corner]] has no name")
            into = merged_corners.setdefault(entry["name"], {})
            for key, value in entry.items():
                if key in into and into[key] != value:
                    raise ConfigError(f"{path}: corner {entry['name']} gives {key} twice")
                into[key] = value
        for key, value in part.get("library", {}).items():
            if key in library and library[key] != value:
                raise ConfigError(f"{path}: [library] {key} given twice")
            library[key] = value
        for entry in part.get("cell", []):
            if "name" not in entry:
                raise ConfigError(f"{path}: a [[cell]] has no name")
            cell_keys.setdefault(entry["name"], {}).update(entry)

    corners = []
    for name, entry in merged_corners.items():
        missing = [key for key in ("process", "vdd", "temp") if key not in entry]
        if missing:
            raise ConfigError(f"{path}: corner {name} lacks {', '.join(missing)}")
        corners.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                              dict(entry.get("params", {})), list(entry.get("lib", []))))
    if not corners:
        raise ConfigError(f"{path}: no corner")
    cells = list(library.get("cells", [])) + [c for c in cell_keys if c not in library.get("cells", [])]
    if not cells:
        raise ConfigError(f"{path}: no cells")
    for key in ("kind", "kit"):
        if key not in top:
            raise ConfigError(f"{path}: no {key}")
    return Config(path, top.get("name", path.stem), top["kind"], top["kit"], corners, cells, library, cell_keys)
