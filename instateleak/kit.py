# ------------------------------------------------------------------
# kit.py: kit descriptions, corners and cell lookup
# ------------------------------------------------------------------
import functools
import glob
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

KITS = Path(__file__).parent / "kits"


class InputError(Exception):
    """A bad kit, corner, cell or cell list, found before any simulation."""


# ------------------------------------------------------------------
# paths
# ------------------------------------------------------------------

def expand(text):
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return text.replace("$PDK_ROOT", root)


def model_sections(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError:
        raise InputError(f"model library {path} cannot be read")
    return {name.lower() for name in re.findall(r"(?im)^\s*\.lib\s+(\S+)\s*$", text)}


# ------------------------------------------------------------------
# corners
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    section: str
    vdd: float
    temp: float


def corner_fields(process, vdd, temp):
    whole, fraction = f"{vdd:.2f}".split(".")
    return {
        "process": process,
        "vdd_v": f"{whole}v{fraction}",
        "vdd_p": f"{whole}p{fraction}",
        "temp3": f"{int(temp):03d}" if temp >= 0 else f"n{abs(int(temp))}",
        "temp_m": f"{int(temp)}" if temp >= 0 else f"m{abs(int(temp))}",
    }


# ------------------------------------------------------------------
# kit
# ------------------------------------------------------------------

@dataclass
class Kit:
    name: str
    prefix: str
    netlist: Path
    lef: Path
    models: Path
    corner_name: str
    vdd: float
    nominal: dict
    sections: dict
    supplies: list
    bench: dict
    shipped: list
    grid: dict = field(default_factory=dict)
    refine: list = field(default_factory=list)
    spiceinit: Path | None = None
    osdi: list = field(default_factory=list)
    environment: dict = field(default_factory=dict)
    cut_models: bool = False
    source: Path | None = None

    @property
    def supply_pins(self):
        return [supply["pin"] for supply in self.supplies]

    @property
    def primary_power(self):
        return next(s["pin"] for s in self.supplies if s["pg_type"] == "primary_power")

    @property
    def primary_ground(self):
        return next(s["pin"] for s in self.supplies if s["pg_type"] == "primary_ground")

    def level(self, supply, vdd):
        return vdd if supply["level"] == "vdd" else float(supply["level"])

    def corner(self, process, temp, vdd=None):
        vdd = self.vdd if vdd is None else vdd
        if process not in self.sections:
            raise InputError(f"corner {process}: kit {self.name} knows only {', '.join(self.sections)}")
        section = self.sections[process]
        if not self.models.is_file():
            raise InputError(f"model library {self.models} is missing")
        if section.lower() not in model_sections(self.models):
            raise InputError(f"corner {process}: the model library {self.models} has no section {section}")
        name = self.corner_name.format(**corner_fields(process, vdd, temp))
        return Corner(name, process, section, float(vdd), float(temp))

    def nominal_corner(self):
        return self.corner(self.nominal["process"], self.nominal["temp"])

    def check_files(self):
        for label, path in (("netlist", self.netlist), ("model library", self.models)):
            if not path.is_file():
                raise InputError(f"kit {self.name}: {label} {path} is missing")
        if self.spiceinit and not self.spiceinit.is_file():
            raise InputError(f"kit {self.name}: {self.spiceinit} is missing")

    def nearest_shipped(self, corner):
        """Shipped Liberty of the same process and voltage first, then nearest in temperature."""
        if not self.shipped:
            raise InputError(f"kit {self.name} names no shipped Liberty")

        def distance(entry):
            return (entry["process"] != corner.process, abs(entry["vdd"] - corner.vdd) > 1e-6,
                    abs(entry["temp"] - corner.temp))
        return min(self.shipped, key=distance)

    def shipped_at(self, corner, within=2.0):
        for entry in self.shipped:
            if (entry["process"] == corner.process and abs(entry["vdd"] - corner.vdd) < 1e-6
                    and abs(entry["temp"] - corner.temp) <= within):
                return entry
        return None


@functools.lru_cache(maxsize=None)
def load(name_or_path):
    path = Path(name_or_path)
    if path.suffix != ".toml":
        path = KITS / f"{name_or_path}.toml"
    if not path.is_file():
        raise InputError(f"unknown kit {name_or_path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"kit file {path}: {error}")
    shipped = [dict(entry, lib=Path(expand(entry["lib"]))) for entry in data.get("shipped", [])]
    osdi = sorted(Path(found) for pattern in data.get("osdi", []) for found in glob.glob(expand(pattern)))
    return Kit(
        name=data["name"],
        prefix=data["prefix"],
        netlist=Path(expand(data["netlist"])),
        lef=Path(expand(data["lef"])),
        models=Path(expand(data["models"])),
        corner_name=data["corner_name"],
        vdd=float(data["vdd"]),
        nominal=data["nominal"],
        sections=data["sections"],
        supplies=data["supply"],
        bench=data["bench"],
        shipped=shipped,
        grid=data.get("grid", {}),
        refine=data.get("refine", []),
        spiceinit=Path(expand(data["spiceinit"])) if data.get("spiceinit") else None,
        osdi=osdi,
        environment=data.get("environment", {}),
        cut_models=bool(data.get("cut_models", False)),
        source=path,
    )


def names():
    return sorted(path.stem for path in KITS.glob("*.toml"))


def for_cell(cell):
    for name in names():
        kit = load(name)
        if cell.startswith(kit.prefix):
            return kit
    raise InputError(f"cell {cell}: no kit has its prefix")


# ------------------------------------------------------------------
# cell lists
# ------------------------------------------------------------------

CELL_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")


def read_cell_list(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"cell list {path} is missing")
    cells = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        if not CELL_NAME.fullmatch(text):
            raise InputError(f"{path}:{number}: garbled line {line.strip()!r}")
        cells.append(text)
    if not cells:
        raise InputError(f"cell list {path} names no cell")
    return cells


# ------------------------------------------------------------------
# LEF area
# ------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def lef_sizes(path):
    text = Path(path).read_text(errors="replace")
    sizes = {}
    for name, width, height in re.findall(r"(?ms)^MACRO\s+(\S+)\s.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text):
        sizes.setdefault(name, (float(width), float(height)))
    return sizes


def area(kit, cell):
    sizes = lef_sizes(kit.lef)
    if cell not in sizes:
        raise InputError(f"cell {cell} is not in {kit.lef}")
    width, height = sizes[cell]
    return width * height
