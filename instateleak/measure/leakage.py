# ------------------------------------------------------------------
# leakage.py: static supply current of every state
# ------------------------------------------------------------------
from dataclasses import dataclass, field

from .. import models, spice, states as logic

GMIN = 1e-15
BALANCE_SHARE = 0.01
GMIN_AGREEMENT = 0.01
GMIN_FLOOR = 0.05e-12
SETTLE_VOLTS = 1e-3
APPROACH_VOLTS = 1e-3
RAIL_SHARE = 0.10
EDGE_START = 1e-9
EDGE_TIME = 0.1e-9
# A driving output held at the other rail through 1 ohm carries tenths of a milliampere, a floating one the
# leakage of its off devices (nanoamperes at 125 C), so a microampere tells the two apart.
FLOAT_AMPS = 1e-6


@dataclass
class StateResult:
    state: logic.State
    outputs: dict                 # pin: volts at the operating point
    currents: dict                # pin: amperes into the cell, supplies and inputs
    power: float                  # watts from every supply, bias and input source
    power_fine: float             # the same at gmin 1e-16
    faults: list = field(default_factory=list)
    floating: tuple = ()          # outputs at high impedance
    rail: str = ""                # rail that the floating outputs were held at for the written power
    undriven: tuple = ()          # outputs that float in a cell whose descriptions give no three_state
    nodes: dict = field(default_factory=dict)   # internal node: volts at the operating point
    ends: list = field(default_factory=list)    # (entry label, {output or node: volts}) at each transient's end
    deck: str = ""


@dataclass
class Leakage:
    cell: object
    corner: object
    states: list
    functions: dict               # output: Liberty function
    bits: dict                    # output: truth table in state order
    kit_name: str = ""

    @property
    def faults(self):
        return self.floating_faults + self.state_faults

    @property
    def state_faults(self):
        return [f"state {result.state.when}: {fault}" for result in self.states for fault in result.faults]

    @property
    def floating_faults(self):
        return undriven_faults(self.kit_name, self.cell, self.states)

    @property
    def mean_power(self):
        return sum(result.power for result in self.states) / len(self.states)


# ------------------------------------------------------------------
# settle check
# ------------------------------------------------------------------

def past(value, limit):
    """Beyond a limit, with room for the rounding of the printed figures."""
    return value > limit * (1 + 1e-9) + 1e-18


def settled(end, half, operating, middle):
    """On the operating point's side of mid-supply, or still closing on it by more than 1 mV over the last half."""
    if (end > middle) == (operating > middle):
        return True
    return abs(end - operating) < abs(half - operating) - APPROACH_VOLTS * (1 + 1e-9)


def settle_faults(vdd, entries, outputs_op, nodes_op):
    """entries: (label, outputs at the end, nodes at the end, nodes halfway), one per neighbour.

    Outputs must agree with the operating point after every entry. A stack node left at the far rail by one
    neighbour recovers only through off devices (milliseconds), so the other nodes need one entry after
    which every node has settled.
    """
    faults = []
    for label, outputs_end, _, _ in entries:
        for pin, end in outputs_end.items():
            moved = abs(end - outputs_op[pin])
            if past(moved, SETTLE_VOLTS):
                faults.append(f"output {pin} is {moved * 1e3:.3f} mV from the transient's end (from {label}) "
                              f"at the operating point")
    if not entries:
        return faults + ["no transient reached the state"]
    middle = vdd / 2
    crossings = []
    for label, _, nodes_end, nodes_half in entries:
        crossed = [name for name, end in nodes_end.items()
                   if not settled(end, nodes_half[name], nodes_op[name], middle)]
        if not crossed:
            return faults
        name = crossed[0]
        crossings.append(f"node {name} ends at {nodes_end[name]:.4f} V from {label} ({nodes_half[name]:.4f} V "
                         f"halfway) and sits at {nodes_op[name]:.4f} V at the operating point")
    return faults + [f"no entry settles every node: {'; '.join(crossings)}"]


def level_faults(vdd, outputs_op):
    faults = []
    for pin, volts in outputs_op.items():
        if past(min(abs(volts), abs(vdd - volts)), RAIL_SHARE * vdd):
            faults.append(f"output {pin} sits at {volts:.4f} V, more than 10 % of the supply from a rail")
    return faults


def undriven_outputs(vdd, entries, outputs_op):
    """Outputs of a combinational cell that nothing drives: a transient that reaches the state ends more than a
    tenth of the supply from the operating point. Such a cell has one operating point in each state, which a
    driven output reaches within picoseconds, so only a floating output keeps the level that its last transient
    left. Its level alone does not tell, because sg13g2_ebufn_2's floating Z sits 0.118 V from VDD with A
    high. entries: (label, outputs at the end)."""
    return tuple(pin for pin, volts in outputs_op.items()
                 if any(past(abs(ends[pin] - volts), RAIL_SHARE * vdd) for _, ends in entries))


def undriven_faults(kit_name, cell, rows):
    """One fault for each output that floats where the descriptions give no three_state, naming its states.
    Where the rows hold every state of the cell, the condition true in exactly those states is given too."""
    faults = []
    every = [state.values for state in logic.combinational(cell.inputs)]
    complete = cell.flop is None and [row.state.values for row in rows] == every
    for pin in cell.outputs:
        found = [row for row in rows if pin in row.undriven]
        if not found:
            continue
        levels = listed([f"{row.outputs[pin]:.4f} V" for row in found])
        farthest = max((abs(ends[pin] - row.outputs[pin]) for row in found for _, ends in row.ends if pin in ends),
                       default=0.0)
        condition = ""
        if complete:
            bits = tuple(int(pin in row.undriven) for row in rows)
            condition = f" (\"{logic.function_text(bits, cell.inputs)}\" is true in exactly those states)"
        faults.append(f"output {pin} floats in {listed([row.state.when for row in found])}: it sits at {levels} "
                      f"at the operating point, and the transients that reach {'it' if len(found) == 1 else 'them'} "
                      f"end up to {farthest:.4f} V away, more than 10 % of the supply, so nothing drives it, and "
                      f"cells/{kit_name or 'KIT'}.toml needs a three_state entry for {cell.name}{condition}")
    return faults


def listed(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def balance_faults(currents, nodes, vdd, gmin=GMIN):
    total = sum(currents.values())
    largest = max(abs(value) for value in currents.values())
    allowed = BALANCE_SHARE * largest + nodes * vdd * gmin
    if past(abs(total), allowed):
        return [f"source currents sum to {total * 1e12:.4g} pA, more than the {allowed * 1e12:.4g} pA allowed"]
    return []


def gmin_faults(power, power_fine):
    allowed = max(GMIN_AGREEMENT * abs(power), GMIN_FLOOR)
    if past(abs(power - power_fine), allowed):
        return [f"power is {power * 1e12:.4g} pW at gmin 1e-15 and {power_fine * 1e12:.4g} pW at 1e-16"]
    return []


# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------

def supply_sources(kit, cell, corner):
    return [{"node": spice.node(supply["pin"]), "volts": kit.level(supply, corner.vdd), "pin": supply["pin"]}
            for supply in kit.supplies]


def probes(cell):
    named = [(f"out{index}", f"v({spice.node(pin)})") for index, pin in enumerate(cell.outputs)]
    named += [(f"n{index}", f"v(xdut.{spice.node(name)})") for index, name in enumerate(cell.internal)]
    return named


# A flip-flop's keeper stacks hold nodes between two off devices (dfxtp_1's a_975_413# with CLK high), which
# move only through leakage and are still past mid-supply from their operating point after 100 us. Over the
# second half of 100 us they close on it by 5.2 mV or more, which the settle rule asks; over 1 us, by 0.1 mV.
FLOP_SETTLE = 100e-6
LOAD_EDGE  = 1e-9                 # clock edge that stores a flip-flop's bit
LOAD_WIDTH = 1e-9                 # clock pulse, and from its end to the inputs' own edge


def entries_of(cell, state):
    """(label, {input: [(time, level), ...]}) of each transient that reaches a state, the first level at time 0.
    A combinational state is entered from each neighbour that differs in one input. A flip-flop's is entered
    once: its bit is stored by a clock pulse (or forced by its clear or preset) and the inputs then take their
    levels."""
    levels = {pin: state.levels[pin] for pin in cell.inputs}
    flop = cell.flop
    if flop is None:
        return [(f"{pin} {'rise' if levels[pin] else 'fall'}",
                 {name: [(0.0, 1 - levels[name] if name == pin else levels[name]), (EDGE_START, levels[name])]
                  for name in levels})
                for pin in levels]
    bit = state.levels[flop.stored]
    # a forced state is entered from the other bit, so that a clear that forces nothing fails the settle check
    forced = flop.forced(levels) is not None
    loading = flop.loading(cell.inputs, levels, 1 - bit if forced else bit)
    steps = {name: [(0.0, loading[name]), (LOAD_EDGE + 2 * LOAD_WIDTH, levels[name])] for name in levels}
    steps[flop.clock] = [(0.0, 0), (LOAD_EDGE, 1), (LOAD_EDGE + LOAD_WIDTH, levels[flop.clock])]
    label = f"{1 - bit} stored by a {flop.clock} pulse, then forced" if forced else f"{bit} stored by a {flop.clock} pulse"
    return [(label, steps)]


def wave(steps, vdd):
    """(pwl text, final volts) of levels in time order, each change an edge of EDGE_TIME."""
    volts = [bit * vdd for _, bit in steps]
    points = [f"0 {volts[0]}"]
    for (time, _), before, after in zip(steps[1:], volts, volts[1:]):
        points.append(f"{time:.4g} {before} {time + EDGE_TIME:.4g} {after}")
    if len(steps) == 1:
        points.append(f"{EDGE_START:.4g} {volts[0]}")
    return " ".join(points), volts[-1]


def state_rows(cell, corner, state_list):
    rows = []
    for index, state in enumerate(state_list):
        entries = []
        for number, (label, steps) in enumerate(entries_of(cell, state)):
            waves = [(spice.node(pin), *wave(steps[pin], corner.vdd)) for pin in cell.inputs]
            entries.append({"index": number, "label": label, "waves": waves})
        entered = "entered from each neighbour" if cell.flop is None else entries[0]["label"]
        rows.append({"index": index, "label": state.label, "when": state.when, "entries": entries,
                     "entered": entered})
    return rows


def rails(kit, corner, three_state):
    """(rail pin, volts) at which three-state outputs are held: none for a cell without them."""
    if not three_state:
        return []
    return [(kit.primary_ground, 0.0), (kit.primary_power, corner.vdd)]


def cell_states(cell):
    """Every static state: the inputs' and, for a flip-flop, the stored bit's that can be held."""
    return cell.flop.states(cell.inputs) if cell.flop else logic.combinational(cell.inputs)


def stored_groups(cell, state_list):
    """[(nodeset, states)]: a flip-flop's states by stored bit and by the storage nodes that hold it, one deck
    each, because a bistable cell's operating point follows the nodeset of its deck."""
    if cell.flop is None:
        return [((), state_list)]
    groups = {}
    for state in state_list:
        bit = state.levels[cell.flop.stored]
        nodeset = tuple((node, bit if polarity else 1 - bit) for node, polarity in cell.flop.holding(state.levels))
        groups.setdefault(nodeset, []).append(state)
    return sorted(groups.items())


def decks(kit, cell, corner, state_list=None, netlist=None):
    """[(deck, states)] of a cell: one deck, or one a nodeset."""
    state_list = state_list or cell_states(cell)
    return [(deck(kit, cell, corner, group, netlist, "leakage" if not nodeset else f"leakage-{number}", nodeset),
             group) for number, (nodeset, group) in enumerate(stored_groups(cell, state_list), 1)]


def deck(kit, cell, corner, state_list=None, netlist=None, name="leakage", nodeset=()):
    """nodeset: (node, bit) of the storage nodes that hold a flip-flop's bit in every state of the deck."""
    state_list = state_list or cell_states(cell)
    nodeset = [(node, f"{bit * corner.vdd:.6g}") for node, bit in nodeset]
    settle = kit.bench["settle_ns"] * 1e-9 if cell.flop is None else FLOP_SETTLE
    sources = [spice.node(pin) for pin in kit.supply_pins + cell.inputs]
    held = [spice.node(pin) for pin in cell.three_state]
    text = spice.render(
        "leakage.sp", cell=cell, corner=corner, kit=kit, netlist=netlist or kit.netlist,
        models=models.source(kit, corner, netlist),
        supplies=supply_sources(kit, cell, corner), inputs=[spice.node(pin) for pin in cell.inputs],
        ports=[spice.node(port) for port in cell.ports], states=state_rows(cell, corner, state_list),
        probes=probes(cell), sources=sources, edge_start=f"{EDGE_START:.4g}",
        edge_end=f"{EDGE_START + EDGE_TIME:.4g}", step=f"{settle / 200:.4g}", stop=f"{EDGE_START + settle:.4g}",
        half=f"{EDGE_START + settle / 2:.4g}",
        max_step=f"{settle / 200:.4g}", held=held, held_sources=sources + [f"hold_{pin}" for pin in held],
        rails=[(spice.node(pin), f"{volts:.6g}") for pin, volts in rails(kit, corner, cell.three_state)],
        nodeset=[(spice.node(node), volts) for node, volts in nodeset])
    return spice.Deck(f"{cell.name}.{name}.{corner.name}", text, kit)


# ------------------------------------------------------------------
# reduction
# ------------------------------------------------------------------

def state_power(kit, levels, currents):
    """Power drawn from every supply, bias and input source at its level.

    An input held high feeds the gate leakage of an sg13g2 cell from the driver's supply, which the IDDQ
    of the part includes (sg13g2_a21oi_1 A1&A2&B1: 22 pW from VDD and 74 pW through the inputs).
    """
    return sum(levels[pin] * currents[pin] for pin in levels)


def held_power(kit, results, prefix, pins, held, at, rail):
    """(power, power at gmin 1e-16, currents, balance faults) of a state with the three-state outputs held at a
    rail. The holding source is no supply, so its current counts in the balance only."""
    name = spice.node(rail)
    currents = {pin: -results.need(f"{prefix}{name}_i_{spice.node(pin)}") for pin in pins}
    fine = {pin: -results.need(f"{prefix}{name}_fine_{spice.node(pin)}") for pin in pins}
    holds = {pin: -results.need(f"{prefix}{name}_i_hold_{spice.node(pin)}") for pin in held}
    return state_power(kit, at, currents), state_power(kit, at, fine), currents, holds


def floating_outputs(holds_by_rail):
    """Outputs whose holding current stays under FLOAT_AMPS at every rail."""
    pins = set().union(*(holds.keys() for holds in holds_by_rail.values()))
    return tuple(sorted(pin for pin in pins if all(abs(holds[pin]) < FLOAT_AMPS for holds in holds_by_rail.values())))


def condition_faults(floating, outputs, levels, three_state):
    """An output must float in exactly the states that its three_state condition names."""
    faults = []
    for pin in outputs:
        if pin not in three_state:
            continue
        expected = logic.evaluate(logic.parse(three_state[pin]), levels)
        if expected and pin not in floating:
            faults.append(f"output {pin} drives where three_state \"{three_state[pin]}\" says it floats")
        if not expected and pin in floating:
            faults.append(f"output {pin} floats where three_state \"{three_state[pin]}\" says it drives")
    return faults


def larger_rail(powers):
    """The rail whose held power is the larger: {rail: power} -> rail."""
    if not powers:
        raise ValueError("no held rail to pick from")
    return max(sorted(powers), key=lambda rail: powers[rail])


def reduce(kit, cell, corner, results, state_list=None, enforce_levels=True):
    """A state in which a three-state output floats is written with the larger supply power of the output held
    at either rail, and the rail is kept in the result."""
    three_state = cell.three_state
    state_list = state_list or cell_states(cell)
    levels = {supply["pin"]: kit.level(supply, corner.vdd) for supply in kit.supplies}
    nodes = len(cell.ports) + len(cell.internal)
    limit = kit.bench["max_points"]
    rows = []
    for index, state in enumerate(state_list):
        prefix = f"s{index}_"
        entries = []
        for number, (label, _) in enumerate(entries_of(cell, state)):
            start = f"{prefix}e{number}_"
            points = results.need(start + "points")
            if points > limit:
                raise spice.DeckError(f"deck {results.deck}: state {state.when} took {points:.0f} time points, "
                                      f"over {limit}")
            entries.append((label,
                            {pin: results.need(f"{start}out{k}") for k, pin in enumerate(cell.outputs)},
                            {name: results.need(f"{start}n{k}") for k, name in enumerate(cell.internal)},
                            {name: results.need(f"{start}half_n{k}") for k, name in enumerate(cell.internal)}))
        outputs_op = {pin: results.need(f"{prefix}op_out{k}") for k, pin in enumerate(cell.outputs)}
        nodes_op = {name: results.need(f"{prefix}op_n{k}") for k, name in enumerate(cell.internal)}
        pins = kit.supply_pins + cell.inputs
        currents = {pin: -results.need(f"{prefix}i_{spice.node(pin)}") for pin in pins}
        fine = {pin: -results.need(f"{prefix}fine_{spice.node(pin)}") for pin in pins}
        at = dict(levels, **{pin: bit * corner.vdd for pin, bit in state.values if pin in cell.inputs})
        power = state_power(kit, at, currents)
        power_fine = state_power(kit, at, fine)

        faults = balance_faults(currents, nodes, corner.vdd) + gmin_faults(power, power_fine)
        floating, rail = (), ""
        if three_state:
            held = {}
            for rail_pin, _ in rails(kit, corner, three_state):
                held[rail_pin] = held_power(kit, results, prefix, pins, list(three_state), at, rail_pin)
                faults += balance_faults(dict(held[rail_pin][2], **{f"hold {pin}": value for pin, value
                                                                    in held[rail_pin][3].items()}),
                                         nodes, corner.vdd)
            floating = floating_outputs({rail_pin: entry[3] for rail_pin, entry in held.items()})
            faults += condition_faults(floating, cell.outputs, state.levels, three_state)
            if floating:
                rail = larger_rail({rail_pin: entry[0] for rail_pin, entry in held.items()})
                power, power_fine, currents, _ = held[rail]
                faults += gmin_faults(power, power_fine)
        undriven = ()
        if enforce_levels:
            if not three_state and cell.flop is None:
                undriven = undriven_outputs(corner.vdd, [(label, ends) for label, ends, _, _ in entries], outputs_op)
            driven = [pin for pin in cell.outputs if pin not in floating and pin not in undriven]
            # a flip-flop's storage nodes are held to the outputs' rule
            watched = [node for node, _ in cell.flop.holding(state.levels)] if cell.flop else []
            ends_of = lambda ends, nodes: dict({pin: ends[pin] for pin in driven}, **{node: nodes[node] for node in watched})
            faults += settle_faults(corner.vdd, [(label, ends_of(ends, nodes), nodes, half)
                                                 for label, ends, nodes, half in entries],
                                    ends_of(outputs_op, nodes_op), nodes_op)
            faults += level_faults(corner.vdd, {pin: outputs_op[pin] for pin in driven})
            if cell.flop:
                faults += stored_faults(cell.flop, state.levels[cell.flop.stored], state.levels, outputs_op, nodes_op,
                                        corner.vdd)
        ends = [(label, dict(outputs_end, **nodes_end)) for label, outputs_end, nodes_end, _ in entries]
        rows.append(StateResult(state, outputs_op, currents, power, power_fine, faults, floating, rail, undriven,
                                nodes_op, ends, results.deck))

    bits = {pin: tuple(None if pin in row.floating or pin in row.undriven else int(row.outputs[pin] > corner.vdd / 2)
                       for row in rows)
            for pin in cell.outputs}
    if cell.flop:
        return Leakage(cell, corner, rows, stored_functions(cell.flop, rows, bits, cell.name, corner.vdd), bits,
                       kit.name)
    functions = {pin: logic.function_text(bits[pin], cell.inputs) for pin in cell.outputs}
    return Leakage(cell, corner, rows, functions, bits, kit.name)


def combined(kit, cell, corner, parts):
    """One Leakage of every state from [(results, states)] of a cell's decks, in the cell's state order."""
    found = [reduce(kit, cell, corner, results, group) for results, group in parts]
    if len(found) == 1:
        return found[0]
    order = {state: number for number, state in enumerate(cell_states(cell))}
    rows = sorted((row for part in found for row in part.states), key=lambda row: order[row.state])
    bits = {pin: tuple(None if pin in row.floating else int(row.outputs[pin] > corner.vdd / 2) for row in rows)
            for pin in cell.outputs}
    return Leakage(cell, corner, rows, stored_functions(cell.flop, rows, bits, cell.name, corner.vdd), bits,
                   kit.name)


def stored_faults(flop, bit, levels, outputs_op, nodes_op, vdd):
    """The stored bit must be the one the state names, at the output that names it and at every storage
    node."""
    faults = []
    expected = {flop.stored: bit * vdd}
    expected.update({node: (bit if polarity else 1 - bit) * vdd for node, polarity in flop.holding(levels)})
    for name, volts in expected.items():
        found = outputs_op[name] if name in outputs_op else nodes_op[name]
        if past(abs(found - volts), RAIL_SHARE * vdd):
            faults.append(f"{name} sits at {found:.4f} V, not at the stored {bit}")
    return faults


def stored_functions(flop, rows, bits, name="", vdd=None):
    """IQ or IQN for each output, from its level against the stored bit in every state. An output that follows
    neither fails, naming the states that break the nearer of the two (the stored bit on a tie)."""
    functions = {}
    stored = [row.state.levels[flop.stored] for row in rows]
    for pin, levels in bits.items():
        against = {"IQ": [row for row, level, bit in zip(rows, levels, stored) if level != bit],
                   "IQN": [row for row, level, bit in zip(rows, levels, stored) if level != 1 - bit]}
        nearer = min(("IQ", "IQN"), key=lambda function: len(against[function]))
        if against[nearer]:
            raise spice.DeckError(neither_text(flop, pin, nearer, against[nearer], name, vdd))
        functions[pin] = nearer
    return functions


def neither_text(flop, pin, nearer, rows, name, vdd):
    """The states in which an output breaks the function it follows elsewhere, with the levels of the output
    and of every storage node at the transient's end and at the operating point."""
    named = [pin] + list(dict.fromkeys(node for node, _, _ in flop.storage))
    shown = lambda volts: "not measured" if volts is None else f"{volts:.4f} V"
    parts, moved = [], False
    for row in rows:
        # a flip-flop's state is reached by one transient
        ends = row.ends[0][1] if row.ends else {}
        at_op = dict(row.nodes, **row.outputs)
        levels = [(item, ends.get(item), at_op.get(item)) for item in named]
        moved |= any(end is not None and op is not None and vdd is not None and past(abs(end - op), RAIL_SHARE * vdd)
                     for _, end, op in levels)
        deck = f" (deck {row.deck})" if row.deck else ""
        parts.append(f"state {row.state.when}{deck}: " + ", ".join(f"{item} {shown(end)} and {shown(op)}"
                                                                   for item, end, op in levels))
    relation = "the stored bit" if nearer == "IQ" else "the inverse of the stored bit"
    text = (f"output {pin} of {name or 'the flip-flop'} follows neither the stored bit nor its inverse, and is not at "
            f"{relation} in {listed([row.state.when for row in rows])}. Levels at the transient's end and at the "
            f"operating point, {'; '.join(parts)}")
    if moved:
        text += (". The operating point left the level that the transient stored, so a node that holds the bit in "
                 "these states may be missing from the storage list of the cell descriptions")
    return text
