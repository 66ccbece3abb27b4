# ------------------------------------------------------------------
# header.py: units, thresholds and conditions from the shipped header
# ------------------------------------------------------------------
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from ..kit import InputError

UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit")
THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
CONDITION_KEYS = ("process", "voltage", "temperature")


@dataclass
class Header:
    source: Path
    library: str
    units: dict                   # name: Liberty text, as "1ns"
    capacitive_load_unit: tuple   # (1.0, "pf")
    thresholds: dict
    slew_derate: float
    voltage_map: list             # (name, volts) as shipped, or from the kit's supplies
    condition_extras: dict        # operating_conditions attributes beyond process, voltage and temperature

    def scale(self, name):
        """Size of one Liberty unit in SI (seconds, volts, amperes, watts, ohms)."""
        return unit_scale(self.units[name])

    @property
    def capacitance_scale(self):
        value, text = self.capacitive_load_unit
        return float(value) * unit_scale("1" + text)


def unit_scale(text):
    match = re.fullmatch(r"\s*([\d.]+)\s*([fpnumk]?)(s|v|a|w|ohm|f)\s*", text.strip().lower())
    if not match:
        raise InputError(f"unit {text!r} cannot be read")
    return float(match[1]) * PREFIXES[match[2]]


def text_of(value):
    if isinstance(value, list):
        return value
    return str(value).strip('"')


def read(kit, corner):
    entry = kit.nearest_shipped(corner)
    path = Path(entry["lib"])
    try:
        text = path.read_text(errors="replace")
    except OSError:
        raise InputError(f"shipped Liberty {path} cannot be read")
    first = re.search(r"(?m)^\s*cell\s*\(", text)
    if not first:
        raise InputError(f"shipped Liberty {path} has no cell")
    library = parse_liberty(text[:first.start()] + "}\n")

    attributes = {}
    maps = []
    for attribute in library.attributes:
        if attribute.name == "voltage_map":
            name, volts = attribute.value
            maps.append((str(name).strip('"'), float(volts)))
        else:
            attributes[attribute.name] = attribute.value

    missing = [name for name in UNITS + THRESHOLDS + ("capacitive_load_unit", "slew_derate_from_library")
               if name not in attributes]
    if missing:
        raise InputError(f"shipped Liberty {path} lacks {', '.join(missing)}")

    if not maps:
        maps = [(supply["pin"], kit.level(supply, entry["vdd"])) for supply in kit.supplies]
    extras = {}
    conditions = library.get_groups("operating_conditions")
    if conditions:
        for attribute in conditions[0].attributes:
            if attribute.name not in CONDITION_KEYS:
                extras[attribute.name] = text_of(attribute.value)
    load_value, load_text = attributes["capacitive_load_unit"]
    return Header(
        source=path,
        library=str(library.args[0]).strip('"'),
        units={name: text_of(attributes[name]) for name in UNITS},
        capacitive_load_unit=(float(load_value), str(load_text).strip('"')),
        thresholds={name: float(attributes[name]) for name in THRESHOLDS},
        slew_derate=float(attributes["slew_derate_from_library"]),
        voltage_map=maps,
        condition_extras=extras,
    )
