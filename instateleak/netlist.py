# ------------------------------------------------------------------
# netlist.py: cell subcircuits, ports and internal nodes
# ------------------------------------------------------------------
import functools
from dataclasses import dataclass, field
from pathlib import Path

from .kit import InputError


@dataclass
class Device:
    name: str
    nodes: list
    model: str


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    supplies: list
    inputs: list
    outputs: list
    internal: list
    unsupported: str = ""         # why the cell cannot be characterised, if it cannot
    three_state: dict = field(default_factory=dict)   # output: condition, from the cell descriptions
    flop: object = None           # states.Flop, from the cell descriptions

    @property
    def signals(self):
        return self.inputs + self.outputs

    @property
    def feedback(self):
        """Some node steers, through gates and channels, a device that drives it back."""
        return has_cycle(self.devices, set(self.supplies))


# ------------------------------------------------------------------
# reading
# ------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


@functools.lru_cache(maxsize=None)
def subcircuits(path):
    """{name: (ports, device lines)} of every .subckt in the file."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError:
        raise InputError(f"netlist {path} cannot be read")
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif keyword == ".ends" and current:
            found[current[0]] = (current[1], current[2])
            current = None
        elif current:
            current[2].append(words)
    return found


def device(words):
    """A MOS device as instanced by the kits: X name, drain, gate, source, bulk, model, parameters."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) != 5:
        return Device(words[0], plain[:-1], plain[-1] if plain else "")
    return Device(words[0], plain[:4], plain[4])


def has_cycle(devices, supplies):
    """A gate steers a channel node that leads back to that gate through channels and other gates."""
    leads = {}
    for part in [part for part in devices if len(part.nodes) == 4]:
        drain, gate, source = (node if node not in supplies else None for node in part.nodes[:3])
        for node in (drain, source):
            if node and gate:
                leads.setdefault(gate, set()).add(node)
        if drain and source:
            leads.setdefault(drain, set()).add(source)
            leads.setdefault(source, set()).add(drain)
    gates = [(part.nodes[1], node) for part in devices if len(part.nodes) == 4 and part.nodes[1] not in supplies
             for node in (part.nodes[0], part.nodes[2]) if node not in supplies]
    for gate, start in gates:
        seen, queue = {start}, [start]
        while queue:
            node = queue.pop()
            if node == gate:
                return True
            for following in leads.get(node, ()):
                if following not in seen:
                    seen.add(following)
                    queue.append(following)
    return False


# ------------------------------------------------------------------
# pin roles
# ------------------------------------------------------------------

def read(kit, name):
    table = subcircuits(str(kit.netlist))
    if name not in table:
        raise InputError(f"cell {name} is not in kit {kit.name}")
    ports, lines = table[name]
    devices = [device(words) for words in lines if words[0][0].lower() in "xm"]
    supplies = [port for port in ports if port in kit.supply_pins]
    missing = [pin for pin in kit.supply_pins if pin not in ports]
    if missing:
        raise InputError(f"cell {name} lacks the supply pins {', '.join(missing)}")
    others = sorted({part.model for part in devices if len(part.nodes) != 4}
                    | {words[0] for words in lines if words[0][0].lower() not in "xm" and not words[0].startswith(".")})
    if others:
        return Cell(name, ports, devices, supplies, [], [], [],
                    f"devices other than four-terminal MOS ({', '.join(others)}) are not built yet")

    channel = {node for part in devices for node in (part.nodes[0], part.nodes[2])}
    gates = {part.nodes[1] for part in devices}
    inputs, outputs = [], []
    for port in ports:
        if port in supplies:
            continue
        if port in channel:
            outputs.append(port)
        elif port in gates:
            inputs.append(port)
        else:
            return Cell(name, ports, devices, supplies, [], [], [], f"port {port} reaches no device")

    nodes = {node for part in devices for node in part.nodes}
    internal = sorted(nodes - set(ports) - {"0"})
    reason = "" if inputs else "cells with no input (ties and decaps) are not built yet"
    return Cell(name, ports, devices, supplies, inputs, outputs, internal, reason)
