import os
import re
from pathlib import Path

import pytest

from strakel import pins, template
from strakel.errors import StrakelError
from conftest import CASES, ROOT, SUMMARY

DATA = template.load(ROOT / "tech" / "template.toml")


def least(case):
    return pins.access(pins.read_macro(CASES / case), DATA)["A"]


@pytest.mark.parametrize("case, expected", [
    ("pin_bar_two_columns.lef", 2),
    ("pin_bar_one_column.lef", 1),
    ("pin_bar_split_two_columns.lef", 2),
    ("pin_strip_no_column.lef", 0),
    ("pin_bar_apart_two_columns.lef", 2),
    ("pin_bar_crowded_no_column.lef", 0),
    ("pin_bar_stub_clear.lef", 2),
    ("pin_bar_stub_blocked.lef", 0),
    ("pin_bar_with_property.lef", 2),
])
def test_access_columns(case, expected):
    assert least(case)["columns"] == expected


def test_phases_of_the_site_against_the_router():
    assert pins.phases(0.48, 0.42) == [0.0, 0.06, 0.12, 0.18, 0.24, 0.3, 0.36]


@pytest.mark.parametrize("case", ["pin_bar_one_column.lef", "pin_strip_no_column.lef"])
def test_least_is_the_worst_phase(case):
    cell = pins.read_macro(CASES / case)
    pitch = DATA["tracks"]["Metal2"]["x_pitch"]
    rects = cell["pins"]["A"]["layers"]["Metal1"]
    landings = [tuple(landing) for landing in DATA["via1"]["metal1_landings"]]
    rules = {"metal1_spacing": 0.18, "metal2_spacing": 0.21, "metal2_width": 0.2}
    counts = {}
    for phase in pins.phases(0.48, pitch):
        tracks = [round(index * pitch - phase, 6) for index in range(1, 7)]
        counts[phase] = len(pins.columns(rects, [], [], (cell["width"], cell["height"]), tracks, landings, rules))
    worst = least(case)
    assert worst["columns"] == min(counts.values())
    assert counts[worst["phase"]] == worst["columns"]
    assert len(set(counts.values())) > 1


def test_pin_on_metal2_fails_the_rule():
    result = pins.access(pins.read_macro(CASES / "pin_with_metal2.lef"), DATA)
    assert result["A"]["other_layers"] == ["Metal2"]
    assert "A" in pins.failing(result)


@pytest.mark.parametrize("case, near", [("metal2_near_side.lef", 1), ("metal2_apart_from_side.lef", 0)])
def test_metal2_near_a_side_edge(case, near):
    assert len(pins.side_clearance(pins.read_macro(CASES / case), DATA)) == near


@pytest.mark.parametrize("case, message", [
    ("pin_garbled_rect.lef", "unparsed line"),
    ("pin_polygon.lef", "unparsed line 'POLYGON"),
    ("macro_without_size.lef", "no SIZE"),
    ("pin_not_closed.lef", "unparsed line 'PIN VSS'"),
    ("site_without_size.lef", "no MACRO"),
    ("no_such_file.lef", "cannot read"),
])
def test_garbled_lef_fails(case, message):
    with pytest.raises(StrakelError, match=message):
        pins.read_macro(CASES / case)


def test_pin_without_metal1_fails():
    with pytest.raises(StrakelError, match="no Metal1 shape"):
        least("pin_on_metal2_only.lef")


def test_kit_cells_are_read_and_measured():
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    names = re.findall(r"^MACRO\s+(\S+)", kit.read_text(), re.M)
    assert len(names) > 80
    for name in names:
        pins.read_macro(kit, name)
    for name in ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_inv_4"):
        result = pins.access(pins.read_macro(kit, name), DATA)
        SUMMARY.append(f"kit {name} Metal2 access columns, least per pin: "
                       + ", ".join(f"{pin} {worst['columns']}" for pin, worst in result.items()))


def pending_keys():
    keys = set()
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            keys.add(line.split()[0])
    return keys


CELLS = sorted(path.stem for path in (ROOT / "lef").glob("*.lef") if path.stem != "DoubleSite")


@pytest.mark.parametrize("cell", CELLS)
def test_committed_pins_meet_the_rule_or_are_listed(cell):
    result = pins.access(pins.read_macro(ROOT / "lef" / f"{cell}.lef"), DATA)
    short = pins.failing(result)
    listed = f"plan:{cell}:pin_access" in pending_keys()
    SUMMARY.append(f"{cell} Metal2 access columns, least per pin: "
                   + ", ".join(f"{name} {worst['columns']}" for name, worst in result.items())
                   + (" (listed miss in signoff/pending)" if listed else ""))
    if listed:
        assert short, f"plan:{cell}:pin_access is listed in signoff/pending but every pin meets the rule"
    else:
        assert not short, f"{cell} pins with fewer than {pins.LEAST_COLUMNS} access columns: {short}"


@pytest.mark.parametrize("cell", CELLS)
def test_committed_metal2_keeps_off_the_side_edges(cell):
    assert pins.side_clearance(pins.read_macro(ROOT / "lef" / f"{cell}.lef"), DATA) == []
