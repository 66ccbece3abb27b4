# ------------------------------------------------------------------
# capacitance.py: input pin capacitance as charge over swing
# ------------------------------------------------------------------
import itertools
from dataclasses import dataclass

from .. import models, spice, states as logic
from .leakage import supply_sources

EDGE_START = 0.1e-9


@dataclass
class PinCapacitance:
    rise: float                   # farads during the edge, largest over side states
    fall: float
    rise_side: str
    fall_side: str

    @property
    def largest(self):
        return max(self.rise, self.fall)


def trials(cell):
    """(pin, edge, side levels) for every input, edge and side state, and for every three-state output, edge
    and input state in which it floats."""
    found = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            for edge in ("rise", "fall"):
                found.append((pin, edge, side))
    for pin, condition in cell.three_state.items():
        for state in logic.states_of(condition, cell.inputs):
            for edge in ("rise", "fall"):
                found.append((pin, edge, state.levels))
    return found


def ramp_time(slew, lower_pct, upper_pct):
    """Full-swing time of a linear ramp whose lower-to-upper threshold time is the slew."""
    return slew / ((upper_pct - lower_pct) / 100.0)


def deck(kit, cell, corner, thresholds):
    slew = kit.bench["capacitance_slew"] * 1e-9
    ramp = ramp_time(slew, thresholds["slew_lower_threshold_pct_rise"], thresholds["slew_upper_threshold_pct_rise"])
    stop = EDGE_START + ramp + kit.bench["capacitance_after"] * 1e-9
    rows = []
    for index, (pin, edge, side) in enumerate(trials(cell)):
        start, end = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
        output = pin in cell.three_state
        source = f"drive_{spice.node(pin)}" if output else spice.node(pin)
        levels = [(source, start, end)]
        levels += [(spice.node(other), bit * corner.vdd, bit * corner.vdd) for other, bit in side.items()]
        side_text = "&".join(other if bit else f"!{other}" for other, bit in side.items()) or "no side input"
        rows.append({"index": index, "pin": spice.node(pin), "edge": edge, "side": side_text, "levels": levels,
                     "source": source, "output": output})
    text = spice.render(
        "capacitance.sp", cell=cell, corner=corner, kit=kit, netlist=kit.netlist, models=models.source(kit, corner),
        supplies=supply_sources(kit, cell, corner), inputs=[spice.node(pin) for pin in cell.inputs],
        outputs=[spice.node(pin) for pin in cell.outputs], load=f"{kit.bench['capacitance_load'] * 1e-12:.4g}",
        ports=[spice.node(port) for port in cell.ports], trials=rows, edge_start=f"{EDGE_START:.4g}",
        driven=[spice.node(pin) for pin in cell.three_state],
        edge_end=f"{EDGE_START + ramp:.6g}", step=f"{ramp / 20:.4g}", stop=f"{stop:.6g}", max_step=f"{ramp / 20:.4g}")
    return spice.Deck(f"{cell.name}.capacitance.{corner.name}", text, kit)


def reduce(kit, cell, corner, results):
    limit = kit.bench["max_points"]
    found = {}
    for index, (pin, edge, side) in enumerate(trials(cell)):
        points = results.need(f"c{index}_points")
        if points > limit:
            raise spice.DeckError(f"deck {results.deck}: {pin} {edge} took {points:.0f} time points, over {limit}")
        farads = abs(results.need(f"c{index}_charge")) / corner.vdd
        side_text = "&".join(other if bit else f"!{other}" for other, bit in side.items())
        best = found.get((pin, edge))
        if best is None or farads > best[0]:
            found[pin, edge] = (farads, side_text)
    return {pin: PinCapacitance(found[pin, "rise"][0], found[pin, "fall"][0], found[pin, "rise"][1], found[pin, "fall"][1])
            for pin in cell.inputs + list(cell.three_state)}
