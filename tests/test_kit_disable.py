# ------------------------------------------------------------------
# test_kit_disable.py: disable tables against the kits' own
# ------------------------------------------------------------------
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from instateleak import kit as kits
from instateleak.liberty.header import unit_scale
from instateleak.measure import tables
from instateleak.reports import compare

ROOT = Path(__file__).resolve().parents[1]
KITS = {
    "sky130_fd_sc_hd": ("hd_tt_025", "sky130_fd_sc_hd__ebufn_2"),
    "sg13g2_stdcell":  ("sg13_typ_025", "sg13g2_ebufn_2"),
}
# the timing median's bound for plain netlists, or 15 ps where the kits release in 30 ps to 50 ps
SHARE, FLOOR = 0.25, 15e-12
# listed misses: sky130's release of a low output comes 17 ps to 60 ps ahead of the kit's and sg13g2's release
# of a high output 18.8 ps (32 %) after it at 1.26 ns (design review M3), and sky130's release of a high output is
# left out of its 25 C library, where its table jumps between grid points (design review K2)
MISSES = {("sky130_fd_sc_hd", "cell_rise"): "instateleak:disable-kit in signoff/pending, design review M3",
          ("sky130_fd_sc_hd", "cell_fall"): "left out of the library (instateleak:left-out row in signoff/pending, "
                                            "design review K2)",
          ("sg13g2_stdcell", "cell_fall"): "instateleak:disable-kit in signoff/pending, design review M3"}


def unquoted(value):
    return str(value).strip('"')


def disable_tables(top, cell):
    """{cell_rise, cell_fall: (slews, values at the least load)} of the disable arc, in seconds."""
    seconds = unit_scale(unquoted(top["time_unit"]))
    pin = next(pin for pin in cell.get_groups("pin") if pin["three_state"] is not None)
    found = {}
    for group in pin.get_groups("timing"):
        if unquoted(group["timing_type"]) != "three_state_disable":
            continue
        for table in group.groups:
            if table.group_name in ("cell_rise", "cell_fall"):
                slews = [float(value) * seconds for value in unquoted(table["index_1"][0]).split(",")]
                values = [[float(value) * seconds for value in unquoted(row).split(",")] for row in table["values"]]
                found[table.group_name] = (slews, [row[0] for row in values])
    assert found, "no three_state_disable arc"
    return found


def written(kit_name):
    library, name = KITS[kit_name]
    path = ROOT / "build" / library / "cells" / f"{name}.lib"
    assert path.is_file(), f"{path} is missing; build the libraries with 'make libs' first"
    top = parse_liberty(path.read_text())
    return disable_tables(top, top.get_groups("cell")[0])


def written_table(kit_name, kind):
    found = written(kit_name)
    if kind not in found:
        pytest.fail(f"{kind} of the three_state_disable arc is not in the written library")
    return found[kind]


def shipped(kit_name):
    kit = kits.load(kit_name)
    corner = kit.nominal_corner()
    path = kit.shipped_at(corner)["lib"]
    header, cells = compare.cut(path.read_text(), path, {KITS[kit_name][1]})
    top = parse_liberty(header[:header.rindex("}")] + cells[KITS[kit_name][1]] + "\n}\n")
    return disable_tables(top, top.get_groups("cell")[0])


def cases():
    return list(each_case())


def each_case():
    for kit_name in sorted(KITS):
        for kind in ("cell_rise", "cell_fall"):
            marks = [pytest.mark.xfail(reason=f"listed miss: {MISSES[kit_name, kind]}", strict=True)] \
                if (kit_name, kind) in MISSES else []
            yield pytest.param(kit_name, kind, marks=marks, id=f"{kit_name}-{kind}")


@pytest.mark.parametrize("kit_name, kind", cases())
def test_disable_against_the_kit_at_three_slews(kit_name, kind):
    ours, theirs = written_table(kit_name, kind), shipped(kit_name)[kind]
    slews = theirs[0]
    chosen = [slews[0], slews[len(slews) // 2], slews[-2]]
    for slew in chosen:
        value = tables.linear(ours[0], ours[1], slew)
        kit_value = tables.linear(theirs[0], theirs[1], slew)
        assert abs(value - kit_value) <= max(SHARE * abs(kit_value), FLOOR), \
            f"{kind} at {slew * 1e12:.4g} ps: {value * 1e12:.4g} ps written, {kit_value * 1e12:.4g} ps shipped"
