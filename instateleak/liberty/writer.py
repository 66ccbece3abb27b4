# ------------------------------------------------------------------
# writer.py: Liberty text of the header and of each cell
# ------------------------------------------------------------------
import re
from dataclasses import dataclass

INDENT = "  "
CELL_BEGIN = "/* cell: {name} */"
CELL_END = "/* end cell: {name} */"


@dataclass
class LeakageState:
    when: str
    power: float                  # watts from every supply, bias and input source
    currents: dict                # pg pin: amperes into the cell


@dataclass
class TimingGroup:
    pin: str                      # related pin
    output: str
    sense: str
    when: str                     # empty for the arc that holds every side state
    sdf_cond: str
    rise: object                  # delay.Tables of the rising output (of 0 to Z for a disable arc)
    fall: object
    kind: str = "combinational"   # timing_type
    grid: object = None           # delay.Grid of its tables where it is not the cell's (three-state tables)
    untimed: tuple = ()           # output edges whose delay and transition are left out and whose energy is kept


@dataclass
class ConstraintGroup:
    pin: str                      # constrained pin
    related: str                  # clock, or the pin a recovery or removal is taken against
    kind: str                     # setup_rising, hold_rising, recovery_rising or removal_rising
    clock_slews: list             # seconds, index_1 (related_pin_transition)
    data_slews: list              # seconds, index_2 (constrained_pin_transition)
    rise: list                    # [clock][data] seconds of the pin's rising edge, or None
    fall: list


@dataclass
class CellModel:
    name: str
    area: float
    supplies: list                # (pin, pg_type)
    primary_power: str
    primary_ground: str
    inputs: dict                  # pin: PinCapacitance
    outputs: dict                 # pin: function
    states: list                  # LeakageState
    timing: list = ()             # TimingGroup
    grid: object = None           # delay.Grid of the tables
    three_state: dict = None      # output: condition
    floating: dict = None         # three-state output: PinCapacitance with the driver off
    flop: object = None           # states.Flop, written as an ff (IQ, IQN) group
    constraints: list = ()        # ConstraintGroup
    input_power: list = ()        # input_power.InputPower of the input edges that move no output

    @property
    def mean_power(self):
        return sum(state.power for state in self.states) / len(self.states)


def number(value):
    return f"{value:.6g}"


def library_name(kit, corner):
    return f"instateleak_{kit.name}__{corner.name}"


# ------------------------------------------------------------------
# header
# ------------------------------------------------------------------

def template_name(kind, shape):
    return f"{kind}_{shape[0]}x{shape[1]}"


def template_lines(group, kind, shape, first, second):
    """One template group of a shape, its indices numbered from 1 (each table gives its own)."""
    return [f"{INDENT}{group} ({template_name(kind, shape)}) {{", f"{INDENT * 2}variable_1 : {first};",
            f"{INDENT * 2}variable_2 : {second};",
            f"{INDENT * 2}index_1 (\"{', '.join(str(number) for number in range(1, shape[0] + 1))}\");",
            f"{INDENT * 2}index_2 (\"{', '.join(str(number) for number in range(1, shape[1] + 1))}\");", f"{INDENT}}}"]


def constraint_templates_text(shapes):
    """Two-axis templates of setup, hold, recovery and removal, and one-axis ones of pulse widths."""
    lines = [line for shape in sorted(set(shapes))
             for line in template_lines("lu_table_template", "constraint", shape, "related_pin_transition",
                                        "constrained_pin_transition")]
    for length in sorted({length for shape in shapes for length in shape}):
        lines += [f"{INDENT}lu_table_template (pulse_{length}) {{", f"{INDENT * 2}variable_1 : related_pin_transition;",
                  f"{INDENT * 2}index_1 (\"{', '.join(str(number) for number in range(1, length + 1))}\");",
                  f"{INDENT}}}"]
    return lines


def templates_text(shapes):
    lines = []
    for shape in sorted(set(shapes)):
        lines += template_lines("lu_table_template", "delay", shape, "input_net_transition",
                                "total_output_net_capacitance")
        lines += template_lines("power_lut_template", "energy", shape, "input_transition_time",
                                "total_output_net_capacitance")
    return lines


def passive_templates_text(lengths):
    """One-axis energy templates of the input pins' own internal_power."""
    lines = []
    for length in sorted(set(lengths)):
        lines += [f"{INDENT}power_lut_template (passive_energy_{length}) {{",
                  f"{INDENT * 2}variable_1 : input_transition_time;",
                  f"{INDENT * 2}index_1 (\"{', '.join(str(number) for number in range(1, length + 1))}\");",
                  f"{INDENT}}}"]
    return lines


def header_text(header, kit, corner, shapes=(), constraint_shapes=(), passive_lengths=()):
    name = library_name(kit, corner)
    load_value, load_unit = header.capacitive_load_unit
    lines = [
        f"/* {name}: written by instateleak from its own ngspice runs of the kit's netlists. */",
        f"/* Units, thresholds and the form of the conditions follow the header of {header.library}. */",
        f"library ({name}) {{",
        f"{INDENT}delay_model : table_lookup;",
    ]
    lines += [f"{INDENT}{key} : \"{value}\";" for key, value in header.units.items()]
    lines += [f"{INDENT}capacitive_load_unit ({number(load_value)}, {load_unit});"]
    lines += [f"{INDENT}{key} : {number(value)};" for key, value in header.thresholds.items()]
    lines += [f"{INDENT}slew_derate_from_library : {number(header.slew_derate)};"]
    lines += [
        f"{INDENT}nom_process : 1;",
        f"{INDENT}nom_voltage : {number(corner.vdd)};",
        f"{INDENT}nom_temperature : {number(corner.temp)};",
        f"{INDENT}default_operating_conditions : {corner.name};",
        f"{INDENT}operating_conditions ({corner.name}) {{",
        f"{INDENT * 2}process : 1;",
        f"{INDENT * 2}voltage : {number(corner.vdd)};",
        f"{INDENT * 2}temperature : {number(corner.temp)};",
    ]
    lines += [f"{INDENT * 2}{key} : {value};" for key, value in header.condition_extras.items()]
    lines += [f"{INDENT}}}"]
    for supply, volts in header.voltage_map:
        lines.append(f"{INDENT}voltage_map ({supply}, {number(corner.vdd if volts > 0 else 0.0)});")
    lines += templates_text(shapes) + constraint_templates_text(constraint_shapes)
    lines += passive_templates_text(passive_lengths)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# cell
# ------------------------------------------------------------------

def table_lines(kind, name, slews, loads, values, scale, depth):
    inner, outer = INDENT * (depth + 1), INDENT * depth
    rows = [", ".join(number(value / scale) for value in row) for row in values]
    lines = [f"{outer}{kind} ({name}) {{",
             f"{inner}index_1 (\"{', '.join(number(value) for value in slews)}\");",
             f"{inner}index_2 (\"{', '.join(number(value) for value in loads)}\");"]
    lines.append(f"{inner}values ( \\")
    lines += [f"{inner}  \"{row}\"" + (", \\" if index < len(rows) - 1 else " \\") for index, row in enumerate(rows)]
    lines.append(f"{inner});")
    lines.append(f"{outer}}}")
    return lines


def cell_text(model, header):
    power_unit = header.scale("leakage_power_unit")
    current_unit = header.scale("current_unit")
    farads = header.capacitance_scale
    one, two, three = INDENT * 2, INDENT * 3, INDENT * 4
    lines = [INDENT + CELL_BEGIN.format(name=model.name), f"{INDENT}cell ({model.name}) {{",
             f"{one}area : {number(model.area)};",
             f"{one}cell_leakage_power : {number(model.mean_power / power_unit)};"]

    for pin, pg_type in model.supplies:
        lines += [f"{one}pg_pin ({pin}) {{", f"{two}pg_type : {pg_type};", f"{two}voltage_name : {pin};", f"{one}}}"]

    for state in model.states:
        lines += [f"{one}leakage_power () {{", f"{two}when : \"{state.when}\";",
                  f"{two}related_pg_pin : {model.primary_power};",
                  f"{two}value : {number(state.power / power_unit)};", f"{one}}}"]
    for state in model.states:
        lines += [f"{one}leakage_current () {{", f"{two}when : \"{state.when}\";"]
        for pin, amperes in state.currents.items():
            lines += [f"{two}pg_current ({pin}) {{", f"{three}value : {number(amperes / current_unit)};", f"{two}}}"]
        lines += [f"{one}}}"]

    if model.flop:
        flop = model.flop
        lines += [f"{one}ff (IQ, IQN) {{", f"{two}clocked_on : \"{flop.clock}\";",
                  f"{two}next_state : \"{flop.next_state}\";"]
        lines += [f"{two}{key} : \"{text}\";" for key, text in (("clear", flop.clear), ("preset", flop.preset)) if text]
        lines.append(f"{one}}}")

    for pin, capacitance in model.inputs.items():
        lines += [f"{one}pin ({pin}) {{", f"{two}direction : input;",
                  f"{two}related_power_pin : {model.primary_power};",
                  f"{two}related_ground_pin : {model.primary_ground};",
                  f"{two}capacitance : {number(capacitance.largest / farads)};",
                  f"{two}rise_capacitance : {number(capacitance.rise / farads)};",
                  f"{two}fall_capacitance : {number(capacitance.fall / farads)};"]
        if model.flop and pin == model.flop.clock:
            lines.append(f"{two}clock : true;")
        if model.grid:
            lines.append(f"{two}max_transition : {number(model.grid.slews[-1] / header.scale('time_unit'))};")
        for group in [group for group in model.constraints if group.pin == pin]:
            lines += constraint_lines(group, header.scale("time_unit"), two, three)
        for group in [group for group in model.input_power if group.pin == pin]:
            lines += input_power_lines(group, header, two, three)
        lines.append(f"{one}}}")
    seconds, farads = header.scale("time_unit"), header.capacitance_scale
    joules = farads * header.scale("voltage_unit") ** 2
    grid = model.grid
    for pin, function in model.outputs.items():
        lines += [f"{one}pin ({pin}) {{", f"{two}direction : output;", f"{two}function : \"{function}\";",
                  f"{two}related_power_pin : {model.primary_power};",
                  f"{two}related_ground_pin : {model.primary_ground};"]
        if pin in (model.three_state or {}):
            capacitance = model.floating[pin]
            lines += [f"{two}three_state : \"{model.three_state[pin]}\";",
                      f"{two}capacitance : {number(capacitance.largest / farads)};",
                      f"{two}rise_capacitance : {number(capacitance.rise / farads)};",
                      f"{two}fall_capacitance : {number(capacitance.fall / farads)};"]
        if grid:
            lines.append(f"{two}max_capacitance : {number(grid.loads[-1] / farads)};")
            for group in [group for group in model.timing if group.output == pin]:
                slews, loads, shape = indices(group.grid or grid, seconds, farads)
                lines += [f"{two}timing () {{", f"{three}related_pin : \"{group.pin}\";",
                          f"{three}timing_sense : {group.sense};", f"{three}timing_type : {group.kind};"]
                if group.when:
                    lines += [f"{three}when : \"{group.when}\";", f"{three}sdf_cond : \"{group.sdf_cond}\";"]
                for kind, tables, field in (("cell_rise", group.rise, "delay"), ("rise_transition", group.rise, "slew"),
                                            ("cell_fall", group.fall, "delay"), ("fall_transition", group.fall, "slew")):
                    if tables is None or tables.edge in group.untimed:
                        continue
                    if group.kind == "three_state_disable" and field == "slew":
                        # the output floats after a disable, so it has no transition of its own
                        lines += [f"{three}{kind} (scalar) {{", f"{INDENT * 5}values (\"0\");", f"{three}}}"]
                        continue
                    lines += table_lines(kind, template_name("delay", shape), slews, loads,
                                         getattr(tables, field), seconds, 3)
                lines.append(f"{two}}}")
            for group in [group for group in model.timing if group.output == pin and group.kind != "three_state_disable"
                          and (group.when or not any(other.when for other in model.timing
                                                     if (other.pin, other.output) == (group.pin, group.output)))]:
                slews, loads, shape = indices(group.grid or grid, seconds, farads)
                lines += [f"{two}internal_power () {{", f"{three}related_pin : \"{group.pin}\";"]
                if group.when:
                    lines.append(f"{three}when : \"{group.when}\";")
                for kind, tables in (("rise_power", group.rise), ("fall_power", group.fall)):
                    if tables is None:
                        continue
                    lines += table_lines(kind, template_name("energy", shape), slews, loads,
                                         tables.energy, joules, 3)
                lines.append(f"{two}}}")
        lines.append(f"{one}}}")

    lines += [f"{INDENT}}}", INDENT + CELL_END.format(name=model.name)]
    return "\n".join(lines) + "\n"


def input_power_lines(group, header, outer, inner):
    """An input pin's own internal_power in one state: the energy of each edge that moves no output."""
    joules = header.capacitance_scale * header.scale("voltage_unit") ** 2
    slews = ", ".join(number(value / header.scale("time_unit")) for value in group.slews)
    lines = [f"{outer}internal_power () {{", f"{inner}when : \"{group.when}\";"]
    for kind, values in (("rise_power", group.rise), ("fall_power", group.fall)):
        if values is None:
            continue
        lines += [f"{inner}{kind} (passive_energy_{len(group.slews)}) {{", f"{inner}{INDENT}index_1 (\"{slews}\");",
                  f"{inner}{INDENT}values (\"{', '.join(number(value / joules) for value in values)}\");",
                  f"{inner}}}"]
    return lines + [f"{outer}}}"]


def indices(grid, seconds, farads):
    """(slews, loads, shape) of a grid in the library's units."""
    slews = [value / seconds for value in grid.slews]
    loads = [value / farads for value in grid.loads]
    return slews, loads, (len(slews), len(loads))


def constraint_lines(group, seconds, outer, inner):
    """A setup, hold, recovery, removal or pulse-width group on its constrained pin; a pulse width has one axis,
    its own pin's slew."""
    clock = [value / seconds for value in group.clock_slews]
    lines = [f"{outer}timing () {{", f"{inner}related_pin : \"{group.related}\";",
             f"{inner}timing_type : {group.kind};"]
    depth = len(inner) // len(INDENT)
    for kind, values in (("rise_constraint", group.rise), ("fall_constraint", group.fall)):
        if values is None:
            continue
        if group.data_slews is None:
            rows = ", ".join(number(value / seconds) for value in values)
            lines += [f"{inner}{kind} (pulse_{len(clock)}) {{",
                      f"{inner}{INDENT}index_1 (\"{', '.join(number(value) for value in clock)}\");",
                      f"{inner}{INDENT}values (\"{rows}\");", f"{inner}}}"]
            continue
        shape = (len(group.clock_slews), len(group.data_slews))
        data = [value / seconds for value in group.data_slews]
        lines += table_lines(kind, template_name("constraint", shape), clock, data, values, seconds, depth)
    return lines + [f"{outer}}}"]


def library_text(header_part, cell_parts):
    return header_part + "".join(cell_parts) + "}\n"


def missing_templates(text):
    """Templates that a table names and the library does not define."""
    defined = set(re.findall(r"(?m)^\s*(?:lu_table|power_lut)_template\s*\(\s*(\w+)\s*\)", text))
    used = set(re.findall(r"(?m)^\s*(?:cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power|"
                          r"rise_constraint|fall_constraint)"
                          r"\s*\(\s*(\w+)\s*\)", text))
    return sorted(used - defined - {"scalar"})
